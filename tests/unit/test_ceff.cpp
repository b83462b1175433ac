// Effective capacitance and stage delay tests
#include "interconnect/ladder.h"
#include "timing/ceff.h"
#include "timing/stage_bench.h"

#include "expect_failure.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

using namespace esker;
using esker::interconnect::FarEnd;
using esker::interconnect::Ladder;
using esker::interconnect::Pi;
using esker::interconnect::Piece;
using esker::interconnect::Waveform;

namespace {

constexpr double fF = 1e-15;
constexpr double ps = 1e-12;

// a driver whose delay grows by `slope` (s/F) and whose slew is fixed
timing::DriverTables fixed_slew(double delay, double slope, double slew) {
    return [=](double load) {
        timing::DriverPoint point;
        point.delay = delay + slope * load;
        point.slope = slope;
        point.slew = slew;
        return point;
    };
}

// a driver into a lumped load: delay and slew both grow with it
timing::DriverTables linear_driver(double resistance) {
    return [=](double load) {
        timing::DriverPoint point;
        point.delay = 10 * ps + resistance * std::log(2.0) * load;
        point.slope = resistance * std::log(2.0);
        point.slew = 5 * ps + resistance * std::log(4.0) * load;
        return point;
    };
}

// an inverter arc: 3 slews by 4 loads, every corner different
timing::TimingArc inverter_arc() {
    timing::Table delay;
    delay.index1 = {0.05, 0.2, 0.6};
    delay.index2 = {0.002, 0.01, 0.04, 0.1};
    delay.values.resize(3, 4);
    delay.values << 0.020, 0.041, 0.110, 0.240,
                    0.035, 0.058, 0.131, 0.266,
                    0.071, 0.098, 0.178, 0.322;
    timing::Table slew = delay;
    slew.values << 0.015, 0.050, 0.170, 0.410,
                   0.040, 0.068, 0.183, 0.428,
                   0.110, 0.131, 0.226, 0.470;
    timing::TimingArc arc;
    arc.related_pin = "A";
    arc.timing_sense = "negative_unate";
    arc.tables = {{"cell_fall", delay}, {"fall_transition", slew}, {"cell_rise", delay}, {"rise_transition", slew}};
    return arc;
}

}  // namespace

TEST(Ceff, NoResistanceGivesTheTotal) {
    const auto ceff = timing::effective_capacitance(Pi{3 * fF, 0.0, 7 * fF}, linear_driver(2000.0), {});
    std::cout << "  " << ceff.delay_capacitance / fF << " and " << ceff.slew_capacitance / fF << " fF in "
              << ceff.steps << " steps\n";
    EXPECT_NEAR(ceff.delay_capacitance, 10 * fF, 1e-9 * fF);
    EXPECT_NEAR(ceff.slew_capacitance, 10 * fF, 1e-9 * fF);
    EXPECT_NEAR(ceff.delay, 10 * ps + 2000.0 * std::log(2.0) * 10 * fF, 1e-6 * ps);
}

TEST(Ceff, FallsBetweenNearAndTotalAsResistanceGrows) {
    double previous = 30 * fF;
    for (double resistance : {10.0, 100.0, 1e3, 1e4, 1e5}) {
        const auto ceff = timing::effective_capacitance(Pi{5 * fF, resistance, 25 * fF}, linear_driver(2000.0), {});
        std::cout << "  R_pi " << resistance << " ohm: Ceff " << ceff.delay_capacitance / fF << " fF, slew Ceff "
                  << ceff.slew_capacitance / fF << " fF\n";
        EXPECT_GT(ceff.delay_capacitance, 5 * fF);
        EXPECT_LT(ceff.delay_capacitance, previous);
        EXPECT_GT(ceff.slew_capacitance, ceff.delay_capacitance);
        previous = ceff.delay_capacitance;
    }
}

// a ramp of fixed length into C_near and R in series with C_far: the charge delivered by the
// 50% point is C_near / 2 + C_far (T/2 - tau (1 - exp(-T/(2 tau)))) / T
TEST(Ceff, RampIntoOneRcByHand) {
    const Pi pi{5 * fF, 1000.0, 20 * fF};
    const double tau = 20 * ps, ramp = 100 * ps;
    const double expected = 5 * fF + 20 * fF * (1.0 - 2.0 * tau / ramp * (1.0 - std::exp(-ramp / (2.0 * tau))));
    const auto ceff = timing::effective_capacitance(pi, fixed_slew(30 * ps, 1e3, 0.6 * ramp), {});
    std::cout << "  Ceff " << ceff.delay_capacitance / fF << " fF, by hand " << expected / fF << " fF\n";
    EXPECT_NEAR(ceff.delay_capacitance / expected, 1.0, 1e-6);
    EXPECT_NEAR(expected / fF, 17.65668, 1e-5);
}

// the slew falls as the eighth power of the load, so a slow ramp sees the whole pi and a fast
// one little more than its near capacitor, and each step overshoots the last
TEST(Ceff, OscillatingTableFailsAfterFiftySteps) {
    timing::DriverTables swinging = [](double load) {
        timing::DriverPoint point;
        point.delay = 50 * ps;
        point.slope = 1e3;
        point.slew = 100 * ps * std::pow(10 * fF / load, 8);
        return point;
    };
    expect_failure([&] { timing::effective_capacitance(Pi{2 * fF, 5000.0, 20 * fF}, swinging, {}); },
                   {"still changed", "after 50 steps"});
}

TEST(Ceff, TableThatFallsWithLoadFails) {
    expect_failure([] { timing::effective_capacitance(Pi{2 * fF, 0.0, 3 * fF}, fixed_slew(50 * ps, -1e3, 20 * ps), {}); },
                   {"does not rise with load"});
    expect_failure([] { timing::effective_capacitance(Pi{0.0, 100.0, 0.0}, linear_driver(1000.0), {}); },
                   {"needs a pi with capacitance"});
}

TEST(Ceff, ZeroLengthNetGivesThePinCapacitances) {
    Ladder receiver;
    receiver.capacitance = {4.46 * fF};
    const Pi pi = timing::ceff_pi(receiver, 0.0);
    const auto stage = timing::stage_delay(receiver, pi, linear_driver(2500.0), {});
    std::cout << "  Ceff " << stage.ceff.delay_capacitance / fF << " fF, wire " << stage.wire_delay / ps << " ps\n";
    EXPECT_NEAR(stage.ceff.delay_capacitance, 4.46 * fF, 1e-9 * fF);
    EXPECT_NEAR(stage.wire_delay, 0.0, 1e-6 * ps);
    EXPECT_NEAR(stage.far_crossing, stage.ceff.delay, 1e-6 * ps);

    // an ebufn_2 driver adds its own Z to the receiver's pin
    Ladder ebufn;
    ebufn.capacitance = {4.701 * fF};
    const Pi with_z = timing::ceff_pi(ebufn, 4.696 * fF);
    EXPECT_NEAR(timing::effective_capacitance(with_z, linear_driver(2500.0), {}).delay_capacitance, 9.397 * fF, 1e-9 * fF);

    // a ladder whose segments carry no resistance is lumped as well
    Ladder shorted;
    shorted.resistance = {0.0};
    shorted.capacitance = {1 * fF, 3.46 * fF};
    EXPECT_NEAR(timing::ceff_pi(shorted, 0.0).near, 4.46 * fF, 1e-9 * fF);
}

// on a lumped load the receiver sees the driver's own slew, the table's at the total
TEST(Ceff, ReceiverSlewOfALumpedLoadIsTheTables) {
    Ladder load;
    load.capacitance = {12 * fF};
    const auto stage = timing::stage_delay(load, timing::ceff_pi(load, 0.0), linear_driver(2500.0), {});
    const double table = linear_driver(2500.0)(12 * fF).slew;
    std::cout << "  receiver slew " << stage.receiver_slew / ps << " ps, table " << table / ps << " ps\n";
    EXPECT_NEAR(stage.receiver_slew / table, 1.0, 1e-6);
    EXPECT_NEAR(stage.ceff.slew / table, 1.0, 1e-9);
}

// the lumped driver's tail reaches 80% at the crossing plus R C ln(5/2)
TEST(Ceff, TailThroughTheResistanceByHand) {
    const auto ceff = timing::effective_capacitance(Pi{10 * fF, 0.0, 0.0}, linear_driver(2000.0), {});
    const double rate = 1.0 / (2000.0 * 10 * fF);
    EXPECT_NEAR(ceff.waveform.tail_rate / rate, 1.0, 1e-9);
    const double high = ceff.waveform.crossing + std::log(2.5) / rate;
    EXPECT_NEAR(ceff.waveform.near.value(high), 0.8, 1e-9);
    EXPECT_NEAR(ceff.waveform.near.value(ceff.waveform.crossing), 0.5, 1e-9);
    EXPECT_NEAR(ceff.waveform.near.value(ceff.waveform.start), 0.0, 1e-9);
}

// one section R into C driven by a ramp, then by a decay, against the closed forms
TEST(FarEnd, OneSectionAgainstClosedForm) {
    const double resistance = 1000.0, capacitance = 50 * fF, tau = resistance * capacitance, ramp = 80 * ps;
    const FarEnd far(Ladder{{resistance}, {0.0, capacitance}});
    const Waveform drive = interconnect::ramp_waveform(10 * ps, ramp);
    for (double time : {20 * ps, 60 * ps, 90 * ps}) {
        const double since = time - 10 * ps;
        const double expected = (since - tau * (1.0 - std::exp(-since / tau))) / ramp;
        std::cout << "  ramp at " << time / ps << " ps: " << far.value(drive, time) << " by hand " << expected << '\n';
        EXPECT_NEAR(far.value(drive, time), expected, 1e-12);
    }
    const double after = 150 * ps;
    const double at_end = (ramp - tau * (1.0 - std::exp(-ramp / tau))) / ramp;
    const double expected = 1.0 - (1.0 - at_end) * std::exp(-(after - 10 * ps - ramp) / tau);
    EXPECT_NEAR(far.value(drive, after), expected, 1e-12);

    // a decay at the section's own rate, where the closed form turns into t exp(-t / tau)
    Waveform decay;
    decay.pieces = {Piece{0.0, 1.0, 0.0, {{1.0, 1.0 / tau}}}};
    const double time = 70 * ps;
    EXPECT_NEAR(far.value(decay, time), 1.0 - std::exp(-time / tau) - time / tau * std::exp(-time / tau), 1e-12);
    decay.pieces.front().decays.front().second = 1.5 / tau;
    const double lambda = 1.0 / tau, rate = 1.5 / tau;
    EXPECT_NEAR(far.value(decay, time),
                1.0 - std::exp(-lambda * time) - lambda / (lambda - rate) * (std::exp(-rate * time) - std::exp(-lambda * time)),
                1e-12);
}

TEST(FarEnd, NodeWithoutCapacitorFails) {
    expect_failure([] { FarEnd(Ladder{{100.0, 100.0}, {0.0, 0.0, 1 * fF}}); }, {"capacitor on every node"});
}

TEST(Crossing, FindsTheFirstAndFailsWithoutOne) {
    auto rising = [](double time) { return time * time; };
    EXPECT_NEAR(interconnect::first_crossing(rising, 0.25, 0.0, 0.1), 0.5, 1e-12);
    expect_failure([&] { interconnect::first_crossing(rising, 1e6, 0.0, 0.1, 50); }, {"no crossing", "50 steps"});
}

TEST(DriverTables, OffTheGridAndInTheLastIntervalByHand) {
    timing::Conventions hdll;
    hdll.slew_derate = 0.75;
    const timing::TimingArc arc = inverter_arc();

    // real slew 0.09 ns is index 0.12, a third of the way from 0.05 to 0.2 is at 0.1
    const auto tables = timing::arc_tables(hdll, arc, "fall", 0.09e-9);
    const double row = (0.12 - 0.05) / 0.15;
    auto by_hand = [&](const Eigen::MatrixXd& values, int column, double across) {
        const double low = values(0, column) + row * (values(1, column) - values(0, column));
        const double high = values(0, column + 1) + row * (values(1, column + 1) - values(0, column + 1));
        return low + across * (high - low);
    };
    const auto inside = tables(0.025e-12);
    EXPECT_NEAR(inside.delay, by_hand(arc.tables.at("cell_fall").values, 1, 0.5) * 1e-9, 1e-18);
    EXPECT_NEAR(inside.slew, 0.75 * by_hand(arc.tables.at("fall_transition").values, 1, 0.5) * 1e-9, 1e-18);
    EXPECT_FALSE(inside.extrapolated);

    // last interval of both axes: real slew 0.375 ns is index 0.5
    const auto last = timing::arc_tables(hdll, arc, "rise", 0.375e-9)(0.085e-12);
    const double across = (0.085 - 0.04) / 0.06, down = (0.5 - 0.2) / 0.4;
    const auto& values = arc.tables.at("cell_rise").values;
    const double top = values(1, 2) + across * (values(1, 3) - values(1, 2));
    const double bottom = values(2, 2) + across * (values(2, 3) - values(2, 2));
    std::cout << "  last interval: " << last.delay / ps << " ps\n";
    EXPECT_NEAR(last.delay, (top + down * (bottom - top)) * 1e-9, 1e-18);
    EXPECT_FALSE(last.extrapolated);

    // beyond the last load the lookup is flagged
    EXPECT_TRUE(timing::arc_tables(hdll, arc, "rise", 0.375e-9)(0.2e-12).extrapolated);
    EXPECT_TRUE(timing::arc_tables(hdll, arc, "rise", 0.01e-9)(0.05e-12).extrapolated);
    expect_failure([&] { timing::arc_tables(hdll, arc, "either", 1e-10); }, {"rise or fall"});
}

TEST(SlopeInLoad, ContinuousAndExactOnALine) {
    const timing::Table table = inverter_arc().tables.at("cell_fall");
    const auto& values = table.values;
    auto interval = [&](int column) { return (values(0, column + 1) - values(0, column)) / (table.index2[column + 1] - table.index2[column]); };

    // at interval midpoints the interval's own slope, held beyond the first and last
    EXPECT_NEAR(timing::slope_in_index2(table, 0.05, 0.006), interval(0), 1e-12);
    EXPECT_NEAR(timing::slope_in_index2(table, 0.05, 0.025), interval(1), 1e-12);
    EXPECT_NEAR(timing::slope_in_index2(table, 0.05, 0.001), interval(0), 1e-12);
    EXPECT_NEAR(timing::slope_in_index2(table, 0.05, 0.2), interval(2), 1e-12);

    // no step at a grid point, and linear between midpoints
    const double below = timing::slope_in_index2(table, 0.05, 0.01 - 1e-9);
    const double above = timing::slope_in_index2(table, 0.05, 0.01 + 1e-9);
    std::cout << "  slope either side of 0.01 pF: " << below << " and " << above << '\n';
    EXPECT_NEAR(below, above, 1e-5);
    const double fraction = (0.01 - 0.006) / (0.025 - 0.006);
    EXPECT_NEAR(timing::slope_in_index2(table, 0.05, 0.01), interval(0) + fraction * (interval(1) - interval(0)), 1e-12);

    // a table linear in load has its own slope everywhere
    timing::Table line = table;
    for (int row = 0; row < 3; ++row)
        for (int column = 0; column < 4; ++column) line.values(row, column) = 0.01 * row + 2.5 * table.index2[column];
    for (double load : {0.001, 0.01, 0.03, 0.3}) EXPECT_NEAR(timing::slope_in_index2(line, 0.3, load), 2.5, 1e-12);
}

TEST(Thresholds, FallingEdgeReadsAsRising) {
    timing::Conventions conventions;
    conventions.output_threshold_fall = 40.0;
    conventions.slew_lower_fall = 10.0;
    conventions.slew_upper_fall = 90.0;
    const auto fall = timing::edge_thresholds(conventions, "fall");
    EXPECT_NEAR(fall.delay, 0.6, 1e-12);
    EXPECT_NEAR(fall.low, 0.1, 1e-12);
    EXPECT_NEAR(fall.high, 0.9, 1e-12);
    const auto rise = timing::edge_thresholds(conventions, "rise");
    EXPECT_NEAR(rise.delay, 0.5, 1e-12);
    EXPECT_NEAR(rise.low, 0.2, 1e-12);
    expect_failure([&] { timing::edge_thresholds(conventions, "up"); }, {"rise or fall"});
}

// a lumped net: the stage is the driver alone, and the receiver sees the driver's waveform
TEST(Stage, ResistiveNetAddsWireDelay) {
    Ladder loaded = interconnect::uniform_ladder(1800.0, 144 * fF, 16);
    loaded.capacitance.back() += 4.7 * fF;
    const Pi pi = timing::ceff_pi(loaded, 0.0);
    const auto stage = timing::stage_delay(loaded, pi, linear_driver(300.0), {});
    std::cout << "  Ceff " << stage.ceff.delay_capacitance / fF << " fF of " << loaded.total_capacitance() / fF
              << ", driver " << stage.ceff.delay / ps << " ps, wire " << stage.wire_delay / ps << " ps\n";
    EXPECT_LT(stage.ceff.delay_capacitance, loaded.total_capacitance());
    EXPECT_GT(stage.wire_delay, 0.0);

    // the wire delay lies below the ladder's Elmore delay behind an ideal step, which it nears
    EXPECT_LT(stage.wire_delay, interconnect::elmore_delays(loaded).back());
    EXPECT_GT(stage.receiver_slew, stage.ceff.slew * 0.5);
}
