// Wire resistance, table drive and net tests
#include "interconnect/net.h"

#include "expect_failure.h"
#include "kit_files.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <string>

using namespace esker;
using namespace esker::interconnect;

namespace {

timing::Table table(const std::vector<std::vector<double>>& rows) {
    timing::Table result;
    result.index1 = {0.1, 0.5, 1.0};
    result.index2 = {0.01, 0.05, 0.2};
    result.values.resize(3, 3);
    for (int row = 0; row < 3; ++row)
        for (int column = 0; column < 3; ++column) result.values(row, column) = rows[row][column];
    return result;
}

// one inverter whose corners all differ; `stronger_fall` puts the smaller slope on the fall tables
timing::Library library(bool stronger_fall) {
    const auto strong = table({{0.08, 0.20, 0.65}, {0.12, 0.25, 0.72}, {0.18, 0.33, 0.83}});
    const auto weak = table({{0.10, 0.30, 1.00}, {0.15, 0.36, 1.09}, {0.22, 0.45, 1.20}});
    const auto strong_slew = table({{0.05, 0.20, 0.70}, {0.09, 0.24, 0.76}, {0.15, 0.31, 0.86}});
    const auto weak_slew = table({{0.07, 0.30, 1.10}, {0.11, 0.35, 1.16}, {0.17, 0.42, 1.28}});

    timing::TimingArc arc;
    arc.related_pin = "A";
    arc.timing_sense = "negative_unate";
    arc.tables["cell_fall"] = stronger_fall ? strong : weak;
    arc.tables["fall_transition"] = stronger_fall ? strong_slew : weak_slew;
    arc.tables["cell_rise"] = stronger_fall ? weak : strong;
    arc.tables["rise_transition"] = stronger_fall ? weak_slew : strong_slew;

    timing::Pin input;
    input.name = "A";
    input.direction = "input";
    input.capacitance = 0.0047;
    timing::Pin output;
    output.name = "Y";
    output.direction = "output";
    output.timing.push_back(arc);

    timing::Cell cell;
    cell.name = "inv";
    cell.pins = {input, output};
    timing::Library result;
    result.name = "hand";
    result.cells.push_back(cell);
    return result;
}

}  // namespace

// 125 mohm per square over 0.14 um
TEST(WireResistance, MinimumMet1ByHand) {
    const auto stack = stack::read_stack(kit_tech(), "");
    const double resistance = wire_resistance(stack, "met1", 0.14);
    std::cout << "  minimum met1: " << resistance << " ohm/um\n";
    EXPECT_NEAR(resistance, 0.125 / 0.14, 1e-12);
    EXPECT_NEAR(wire_resistance(stack, "li", 0.17), 12.8 / 0.17, 1e-12);
    expect_failure([&] { wire_resistance(stack, "met1", 0.0); }, {"width must be positive"});
    expect_failure([&] { wire_resistance(stack, "nokit", 0.14); }, {"nokit"});
}

// slew 0.75 ns and load 0.12 pF lie off the grid in the last interval of both axes: the
// rows at 0.75 ns are the means of the last two rows, so the fall delay runs 0.29 to
// 0.775 ns over 0.05 to 0.2 pF (3.2333 kohm, over ln 2 4664.7 ohm) and the rise delay
// 0.405 to 1.145 ns (7117.4 ohm); the fall slew at 0.12 pF is 0.275 + 0.4667 (0.81 - 0.275)
// = 0.52467 ns, a ramp of 0.87444 ns over 20 to 80%
TEST(TableDrive, StrongerEdgeByHandOffTheGrid) {
    const Drive fall = table_drive(library(true), "inv", "Y", 0.75e-9, 0.12e-12);
    std::cout << "  " << fall.arc << ": " << fall.resistance << " ohm, ramp " << fall.ramp_time << " s\n";
    EXPECT_EQ(fall.arc, "A cell_fall");
    EXPECT_NEAR(fall.resistance, (0.775 - 0.29) / 0.15 * 1e3 / std::log(2.0), 1e-6);
    EXPECT_NEAR(fall.ramp_time, (0.275 + 0.07 / 0.15 * (0.81 - 0.275)) / 0.6 * 1e-9, 1e-18);

    // the same tables on the other edge pick the rise
    const Drive rise = table_drive(library(false), "inv", "Y", 0.75e-9, 0.12e-12);
    std::cout << "  " << rise.arc << ": " << rise.resistance << " ohm\n";
    EXPECT_EQ(rise.arc, "A cell_rise");
    EXPECT_NEAR(rise.resistance, fall.resistance, 1e-6);
}

TEST(TableDrive, LoadsOutsideTheGridTakeTheNearestInterval) {
    const Drive beyond = table_drive(library(true), "inv", "Y", 0.75e-9, 0.3e-12);
    EXPECT_NEAR(beyond.resistance, (0.775 - 0.29) / 0.15 * 1e3 / std::log(2.0), 1e-6);
    const Drive below = table_drive(library(true), "inv", "Y", 0.75e-9, 0.005e-12);
    std::cout << "  below the grid: " << below.resistance << " ohm\n";
    EXPECT_NEAR(below.resistance, (0.29 - 0.15) / 0.04 * 1e3 / std::log(2.0), 1e-6);
}

TEST(TableDrive, MissingCellPinOrTablesFail) {
    expect_failure([] { table_drive(library(true), "nand", "Y", 1e-10, 1e-14); }, {"no cell nand"});
    expect_failure([] { table_drive(library(true), "inv", "Z", 1e-10, 1e-14); }, {"no pin Z"});
    expect_failure([] { table_drive(library(true), "inv", "A", 1e-10, 1e-14); }, {"no delay and transition"});
    auto flat = library(true);
    flat.cells[0].pins[1].timing[0].tables["cell_fall"].values.setConstant(0.2);
    flat.cells[0].pins[1].timing[0].tables["cell_rise"].values.setConstant(0.2);
    expect_failure([&] { table_drive(flat, "inv", "Y", 1e-10, 1e-14); }, {"does not rise with load"});
}

TEST(PinCapacitance, EdgeValueElsePinValueInFarads) {
    auto cells = library(true);
    EXPECT_NEAR(pin_capacitance(cells, "inv", "A", "rise"), 4.7e-15, 1e-27);
    cells.cells[0].pins[0].rise_capacitance = 0.0046;
    cells.cells[0].pins[0].fall_capacitance = 0.0043;
    EXPECT_NEAR(pin_capacitance(cells, "inv", "A", "rise"), 4.6e-15, 1e-27);
    EXPECT_NEAR(pin_capacitance(cells, "inv", "A", "fall"), 4.3e-15, 1e-27);
    expect_failure([&] { pin_capacitance(cells, "inv", "A", "either"); }, {"rise or fall"});
    expect_failure([] { pin_capacitance(library(true), "inv", "Y", "rise"); }, {"has no capacitance"});
}

TEST(Net, LadderIsWireOnlyAndThePiHoldsTheReceiver) {
    NetSpec spec{"met1_1mm", 0.125 / 0.14, 72.0, 1000.0};
    Drive drive;
    drive.resistance = 2500.0;
    drive.ramp_time = 100e-12;
    const Net net = build_net(spec, 4.7e-15, 4.3e-15, drive);
    std::cout << "  " << net.search.segments << " segments, rise pi " << net.rise.pi.near << " / "
              << net.rise.pi.resistance << " / " << net.rise.pi.far << ", Elmore " << net.rise.elmore << " s\n";
    EXPECT_NEAR(net.wire.total_capacitance(), 72e-15, 1e-27);
    EXPECT_NEAR(net.wire.total_resistance(), 892.857, 1e-3);
    EXPECT_NEAR(net.rise.loaded.total_capacitance(), 76.7e-15, 1e-27);
    EXPECT_NEAR(net.rise.pi.near + net.rise.pi.far, 76.7e-15, 1e-27);
    EXPECT_NEAR(net.fall.pi.near + net.fall.pi.far, 76.3e-15, 1e-27);
    EXPECT_GT(net.rise.pi.far, net.fall.pi.far);
    EXPECT_EQ(net.wire.segments(), static_cast<std::size_t>(net.search.segments));
    EXPECT_LT(net.search.change, segment_tolerance);
    EXPECT_NEAR(net_load(spec, 4.7e-15), 76.7e-15, 1e-27);

    // Elmore to the far end of a uniform line with a lumped end load: RC/2 + R C_load
    EXPECT_NEAR(net.rise.elmore, 892.857 * (72e-15 / 2.0 + 4.7e-15), 1e-15);
    EXPECT_NEAR(net.fall.elmore, 892.857 * (72e-15 / 2.0 + 4.3e-15), 1e-15);
}

TEST(Net, RejectsEmptyNets) {
    Drive drive;
    drive.resistance = 2500.0;
    drive.ramp_time = 100e-12;
    expect_failure([&] { build_net({"short", 1.0, 72.0, 0.0}, 4.7e-15, 4.7e-15, drive); }, {"short", "length"});
    expect_failure([&] { build_net({"open", 0.0, 72.0, 10.0}, 4.7e-15, 4.7e-15, drive); }, {"open", "per length"});
}
