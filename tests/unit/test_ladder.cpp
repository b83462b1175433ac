// Ladder, moment, pi and segment-count tests
#include "interconnect/ladder.h"

#include "expect_failure.h"
#include "scratch_dir.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <string>

namespace fs = std::filesystem;
using namespace esker::interconnect;

namespace {

// R1 = 100, R2 = 300 ohm; 1, 2 and 3 fF from the driver end out
Ladder two_segments() {
    Ladder ladder;
    ladder.resistance = {100.0, 300.0};
    ladder.capacitance = {1e-15, 2e-15, 3e-15};
    return ladder;
}

void expect_relative(double value, double expected, double tolerance, const std::string& what) {
    std::cout << "  " << what << ": " << std::setprecision(7) << value << " against " << expected << std::defaultfloat << '\n';
    EXPECT_NEAR(value / expected, 1.0, tolerance) << what;
}

}  // namespace

TEST(Ladder, UniformSplitsEachSegmentIntoHalves) {
    const Ladder ladder = uniform_ladder(800.0, 40e-15, 4);
    ASSERT_EQ(ladder.segments(), 4u);
    ASSERT_EQ(ladder.nodes(), 5u);
    EXPECT_DOUBLE_EQ(ladder.resistance[2], 200.0);
    EXPECT_DOUBLE_EQ(ladder.capacitance[0], 5e-15);
    EXPECT_DOUBLE_EQ(ladder.capacitance[2], 10e-15);
    EXPECT_DOUBLE_EQ(ladder.capacitance[4], 5e-15);
    EXPECT_NEAR(ladder.total_capacitance(), 40e-15, 1e-28);
}

TEST(Ladder, RejectsNoSegmentAndNoValue) {
    expect_failure([] { uniform_ladder(800.0, 40e-15, 0); }, {"at least one segment"});
    expect_failure([] { uniform_ladder(0.0, 40e-15, 8); }, {"positive"});
    expect_failure([] { uniform_ladder(800.0, -1e-15, 8); }, {"positive"});
    Ladder broken = two_segments();
    broken.capacitance.pop_back();
    expect_failure([&] { driving_point_moments(broken); }, {"one node more"});
}

// by hand: far end 3 fF; through 300 ohm y2 = -300 (3f)^2, y3 = 300^2 (3f)^3; add 2 fF;
// through 100 ohm y2 -= 100 (5f)^2, y3 -= 2 100 5f y2 and += 100^2 (5f)^3; add 1 fF
TEST(Moments, TwoSegmentLadderByHand) {
    const Moments moments = driving_point_moments(two_segments());
    expect_relative(moments.y1, 6e-15, 1e-12, "y1");
    expect_relative(moments.y2, -5.2e-27, 1e-12, "y2");
    expect_relative(moments.y3, 6.38e-39, 1e-12, "y3");
}

TEST(Moments, ElmoreOfTwoSegmentLadderByHand) {
    const auto delays = elmore_delays(two_segments());
    ASSERT_EQ(delays.size(), 3u);
    EXPECT_DOUBLE_EQ(delays[0], 0.0);
    expect_relative(delays[1], 100.0 * 5e-15, 1e-12, "Elmore to node 1");
    expect_relative(delays[2], 100.0 * 5e-15 + 300.0 * 3e-15, 1e-12, "Elmore to node 2");
}

// closed form of a uniform line: y1 = C, y2 = -RC^2/3, y3 = 2R^2C^3/15, so C_near = C/6,
// R_pi = 12R/25, C_far = 5C/6; the ladder's error falls as 1/N^2
TEST(Pi, UniformLineAgainstClosedForm) {
    const double resistance = 893.0;
    const double capacitance = 72e-15;
    const Pi pi = pi_model(driving_point_moments(uniform_ladder(resistance, capacitance, 1024)));
    expect_relative(pi.near, capacitance / 6.0, 1e-5, "C_near");
    expect_relative(pi.resistance, 12.0 * resistance / 25.0, 1e-5, "R_pi");
    expect_relative(pi.far, 5.0 * capacitance / 6.0, 1e-5, "C_far");
}

TEST(Pi, LumpedLoadGoesFar) {
    Ladder ladder = uniform_ladder(100.0, 1e-15, 64);
    ladder.capacitance.back() += 100e-15;
    const Pi pi = pi_model(driving_point_moments(ladder));
    std::cout << "  near " << pi.near << " F, R " << pi.resistance << " ohm, far " << pi.far << " F\n";
    EXPECT_GT(pi.far, 0.99 * 100e-15);
    EXPECT_LT(pi.near, 1e-15);
    EXPECT_NEAR(pi.near + pi.far, 101e-15, 1e-27);
}

TEST(Pi, RejectsUnphysicalMoments) {
    expect_failure([] { pi_model({1e-15, 1e-27, 1e-39}); }, {"y2 must be negative"});
    expect_failure([] { pi_model({1e-15, -1e-27, -1e-39}); }, {"y3 positive"});
    expect_failure([] { pi_model({1e-15, -1e-27, 1e-40}); }, {"negative near capacitor"});
}

// a near-lumped RC: the step crosses 50% at RC ln 2
TEST(FarEndDelay, StepIntoLumpedLoad) {
    Ladder ladder;
    ladder.resistance = {1.0};
    ladder.capacitance = {1e-20, 100e-15};
    const double delay = far_end_delay(ladder, 999.0, 0.0);
    expect_relative(delay, 1000.0 * 100e-15 * std::log(2.0), 1e-6, "step delay");
}

// a ramp much slower than the network reaches the Elmore delay from the source
TEST(FarEndDelay, SlowRampReachesElmore) {
    Ladder ladder = uniform_ladder(893.0, 72e-15, 16);
    ladder.capacitance.back() += 4.7e-15;
    const double driver = 2500.0;
    const double elmore = driver * ladder.total_capacitance() + elmore_delays(ladder).back();
    const double delay = far_end_delay(ladder, driver, 2000.0 * elmore);
    expect_relative(delay, elmore, 1e-6, "slow-ramp delay");
}

TEST(FarEndDelay, RejectsMissingDriverAndNodeWithoutCapacitor) {
    expect_failure([] { far_end_delay(two_segments(), 0.0, 1e-10); }, {"positive driver resistance"});
    Ladder open = two_segments();
    open.capacitance[1] = 0.0;
    expect_failure([&] { far_end_delay(open, 1000.0, 1e-10); }, {"capacitor on every node"});
}

// each delay follows from the change asked of its doubling, measured against the new value
TEST(Segments, StopsOnlyBelowTheTolerance) {
    auto after = [](double change) { return 1.0 / (1.0 - change); };

    // just past 0.1% from 8 to 16, settled from 16 to 32
    const double past = after(1.0005e-3);
    const auto longer = choose_segments([&](int segments) { return segments == 8 ? 1.0 : past; });
    std::cout << "  0.10005% at 16 segments: chose " << longer.segments << '\n';
    EXPECT_EQ(longer.segments, 32);
    EXPECT_EQ(longer.tried.size(), 3u);

    // just under 0.1% from 8 to 16
    const double under = after(0.9995e-3);
    const auto shorter = choose_segments([&](int segments) { return segments == 8 ? 1.0 : under; });
    std::cout << "  0.09995% at 16 segments: chose " << shorter.segments << '\n';
    EXPECT_EQ(shorter.segments, 16);
    EXPECT_NEAR(shorter.change, 0.9995e-3, 1e-12);
}

TEST(Segments, FailsAtTheDoublingLimit) {
    expect_failure([] { choose_segments([](int segments) { return static_cast<double>(segments); }); },
                   {"after 7 doublings", "1024 segments"});
    expect_failure([] { choose_segments([](int) { return -1.0; }); }, {"not positive"});
}

// a bare line behind a small driver under a step, where the count matters most: the change
// over 4 to 8 segments decides, just either side of it, whether the search stops at 8 or 16
TEST(Segments, BareLineJustEitherSideOfTheTolerance) {
    auto delay_of = [](int segments) { return far_end_delay(uniform_ladder(1000.0, 100e-15, segments), 1.0, 0.0); };
    const double change = std::abs(delay_of(8) - delay_of(4)) / delay_of(8);
    std::cout << "  change from 4 to 8 segments: " << 100.0 * change << "%\n";
    EXPECT_EQ(choose_segments(delay_of, 2, 1.01 * change).segments, 8);
    EXPECT_EQ(choose_segments(delay_of, 2, 0.99 * change).segments, 16);
    expect_failure([&] { choose_segments(delay_of, 2, 1e-6, 3); }, {"after 3 doublings", "from 8 to 16"});
}

TEST(Segments, ResistiveNetSettles) {
    const auto search = choose_segments([](int segments) {
        Ladder ladder = uniform_ladder(1786.0, 144e-15, segments);
        ladder.capacitance.back() += 4.7e-15;
        return far_end_delay(ladder, 1200.0, 60e-12);
    });
    std::cout << "  2 mm of minimum met1 behind 1.2 kohm: " << search.segments << " segments, change "
              << 100.0 * search.change << "%\n";
    EXPECT_LT(search.change, segment_tolerance);
    EXPECT_GE(search.segments, 16);
}

TEST(Spice, SubcircuitHoldsEveryElement) {
    const std::string text = spice_subcircuit(two_segments(), "wire");
    std::cout << text;
    EXPECT_NE(text.find(".subckt wire near far\n"), std::string::npos);
    EXPECT_NE(text.find("R1 near n1 100\n"), std::string::npos);
    EXPECT_NE(text.find("R2 n1 far 300\n"), std::string::npos);
    EXPECT_NE(text.find("C0 near 0 1e-15\n"), std::string::npos);
    EXPECT_NE(text.find("C2 far 0 3e-15\n"), std::string::npos);
    EXPECT_NE(text.find(".ends wire\n"), std::string::npos);
}

// second simulation: ngspice runs the written subcircuit behind the driver resistance
TEST(FarEndDelay, AgreesWithNgspice) {
    const double driver = 2400.0;
    const double ramp = 80e-12;
    const double receiver = 4.7e-15;
    const Ladder wire = uniform_ladder(893.0, 72e-15, 32);
    Ladder loaded = wire;
    loaded.capacitance.back() += receiver;
    const double delay = far_end_delay(loaded, driver, ramp);

    // deck with a 0 to 1 V ramp starting at 100 ps
    const ScratchDir scratch("esker_ladder");
    const fs::path folder = scratch.path();
    {
        std::ofstream deck(folder / "ladder.sp");
        deck << "ladder far-end delay\n"
             << spice_subcircuit(wire, "wire") << "Vin source 0 PWL(0 0 100p 0 " << 100e-12 + ramp << " 1)\n"
             << "Rdriver source near " << driver << "\n"
             << "Xwire near far wire\n"
             << "Cload far 0 " << receiver << "\n"
             << ".tran 0.05p 2n\n"
             << ".measure tran far_delay trig v(source) val=0.5 rise=1 targ v(far) val=0.5 rise=1\n"
             << ".end\n";
    }
    const std::string command =
        "cd '" + folder.string() + "' && ngspice -b ladder.sp > ngspice.log 2>&1";
    const int status = std::system(command.c_str());
    std::ifstream log(folder / "ngspice.log");
    std::stringstream text;
    text << log.rdbuf();
    ASSERT_EQ(status, 0) << "ngspice failed:\n" << text.str();

    double simulated = 0.0;
    const std::string line_start = "far_delay";
    std::string line;
    bool found = false;
    while (std::getline(text, line)) {
        const auto at = line.find(line_start);
        if (at == std::string::npos || line.find('=') == std::string::npos) continue;
        found = std::sscanf(line.c_str() + line.find('=') + 1, "%lf", &simulated) == 1;
        if (found) break;
    }
    ASSERT_TRUE(found) << "no far_delay in the ngspice log:\n" << text.str();
    expect_relative(delay, simulated, 0.01, "far-end delay against ngspice");
}
