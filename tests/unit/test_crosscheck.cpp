// Library cross-check
#include "characterise/crosscheck.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <stdexcept>
#include <string>

using namespace esker;
using namespace esker::characterise;

namespace {

const std::string gaps_lib = std::string(ESKER_SOURCE_DIR) + "/tests/cases/nand2_liberty_gaps.lib";

std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        std::cout << "  error: " << error.what() << '\n';
        return error.what();
    }
    return "";
}

Comparison against(double value, double reference) {
    Comparison comparison = compare("capacitance_a", "A capacitance", "pF", value, reference, 20.0);
    std::cout << "  " << comparison_line(comparison) << '\n';
    return comparison;
}

const timing::Cell& gaps_cell() {
    static const timing::Library library = timing::read_library_file(gaps_lib);
    const timing::Cell* cell = library.cell("demo_nand2");
    if (!cell) throw std::runtime_error(gaps_lib + " has no demo_nand2");
    return *cell;
}

const std::vector<std::string> nand_inputs{"A", "B"};

Assignment state(bool a, bool b) {
    return {{"A", a}, {"B", b}};
}

}  // namespace

TEST(Compare, JustPastTheLimitOnEachSideMisses) {
    EXPECT_FALSE(against(0.0047 * 1.201, 0.0047).passed);
    EXPECT_FALSE(against(0.0047 * 0.799, 0.0047).passed);
    EXPECT_FALSE(against(0.0094, 0.0047).passed);
}

TEST(Compare, JustInsideTheLimitPasses) {
    Comparison high = against(0.0047 * 1.199, 0.0047);
    Comparison low = against(0.0047 * 0.801, 0.0047);
    EXPECT_TRUE(high.passed);
    EXPECT_TRUE(low.passed);
    EXPECT_NEAR(*high.difference_pct, 19.9, 1e-9);
    EXPECT_NEAR(*low.difference_pct, -19.9, 1e-9);
    EXPECT_NE(comparison_line(high).find("+19.90%, limit 20%, pass"), std::string::npos);
}

TEST(Compare, NegativeReferenceUsesItsMagnitude) {
    // a fall_power below zero
    EXPECT_TRUE(against(-0.0026 * 1.199, -0.0026).passed);
    EXPECT_TRUE(against(-0.0026 * 0.801, -0.0026).passed);
    EXPECT_FALSE(against(-0.0026 * 1.201, -0.0026).passed);
    EXPECT_FALSE(against(-0.0026 * 0.799, -0.0026).passed);
    EXPECT_FALSE(against(0.0026, -0.0026).passed);
    EXPECT_NEAR(*against(-0.0026 * 1.1, -0.0026).difference_pct, -10.0, 1e-9);
}

TEST(Compare, ZeroReferencePassesOnlyZero) {
    Comparison zero = against(0.0, 0.0);
    EXPECT_TRUE(zero.passed);
    EXPECT_EQ(*zero.difference_pct, 0.0);

    Comparison above = against(1e-9, 0.0);
    Comparison below = against(-1e-9, 0.0);
    EXPECT_FALSE(above.passed);
    EXPECT_FALSE(below.passed);
    EXPECT_TRUE(std::isinf(*above.difference_pct));
    EXPECT_NE(comparison_line(above).find("inf%"), std::string::npos);
}

TEST(Compare, NumberThatIsNotFiniteFails) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    Comparison value = against(nan, 0.0047);
    Comparison reference = against(0.0047, inf);
    EXPECT_FALSE(value.passed);
    EXPECT_FALSE(reference.passed);
    EXPECT_NE(value.missing.find("simulated value"), std::string::npos);
    EXPECT_NE(reference.missing.find("Liberty value"), std::string::npos);
    EXPECT_FALSE(value.difference_pct);
}

TEST(Compare, ComparisonNotMadeNeverPasses) {
    Comparison missing = not_made("leakage_s1", "leakage when A", "nW", 20.0, "measure leak_s1 is missing");
    std::cout << "  " << comparison_line(missing) << '\n';
    EXPECT_FALSE(missing.passed);
    EXPECT_NE(comparison_line(missing).find("not made (measure leak_s1 is missing), miss"), std::string::npos);
    EXPECT_FALSE(not_made("energy_rise", "A->Y rise_power", "pJ", 20.0, "").missing.empty());

    CrosscheckOutcome outcome;
    EXPECT_FALSE(outcome.passed());
    outcome.comparisons.push_back(against(0.0047, 0.0047));
    EXPECT_TRUE(outcome.passed());
    outcome.comparisons.push_back(missing);
    EXPECT_FALSE(outcome.passed());
}

TEST(Swing, TrapezoidMeanOverUnevenLevels) {
    // linear C(v) is exact under the trapezoid rule
    std::vector<double> levels{0.0, 0.3, 1.0, 1.8};
    std::vector<double> linear;
    for (double level : levels) linear.push_back(1.0 + 2.0 * level);
    EXPECT_NEAR(mean_over_swing(levels, linear), 2.8, 1e-12);
    EXPECT_NEAR(mean_over_swing(levels, {4.7, 4.7, 4.7, 4.7}), 4.7, 1e-12);

    // a peak in the middle of the swing
    EXPECT_NEAR(mean_over_swing({0.0, 1.0, 2.0}, {1.0, 3.0, 1.0}), 2.0, 1e-12);
    EXPECT_NEAR(mean_over_swing({0.0, 0.5, 2.0}, {1.0, 3.0, 1.0}), 2.0, 1e-12);
}

TEST(Swing, GarbledSweepFails) {
    EXPECT_NE(error_of([] { mean_over_swing({0.0, 0.9, 1.8}, {1.0, 2.0}); }).find("3 levels but 2 values"),
              std::string::npos);
    EXPECT_NE(error_of([] { mean_over_swing({0.9}, {1.0}); }).find("two levels"), std::string::npos);
    EXPECT_NE(error_of([] { mean_over_swing({}, {}); }).find("two levels"), std::string::npos);
    EXPECT_NE(error_of([] { mean_over_swing({0.0, 0.9, 0.9}, {1.0, 2.0, 3.0}); }).find("entry 3"),
              std::string::npos);
    EXPECT_NE(error_of([] { mean_over_swing({0.0, 1.8, 0.9}, {1.0, 2.0, 3.0}); }).find("don't increase"),
              std::string::npos);
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_NE(error_of([&] { mean_over_swing({0.0, 0.9, 1.8}, {1.0, nan, 3.0}); }).find("entry 2"),
              std::string::npos);
}

TEST(Pulse, FullRampFromTheSlewIndex) {
    timing::Conventions twenty_eighty;
    EXPECT_NEAR(full_ramp_ns(twenty_eighty, 0.01), 0.01 / 0.6, 1e-15);

    timing::Conventions thirty_seventy;
    thirty_seventy.slew_lower_rise = 30.0;
    thirty_seventy.slew_upper_rise = 70.0;
    thirty_seventy.slew_derate = 0.5;
    EXPECT_NEAR(full_ramp_ns(thirty_seventy, 0.1), 0.125, 1e-15);

    timing::Conventions garbled;
    garbled.slew_lower_rise = 80.0;
    garbled.slew_upper_rise = 20.0;
    EXPECT_THROW(full_ramp_ns(garbled, 0.01), std::runtime_error);
}

TEST(Pulse, InternalEnergyLessLoadAndLeakage) {
    // 52.724 fJ from VPWR, 12.873 fF at 1.8 V, 3 nW over 1.5 ns
    double expected = (52.724e-15 - 12.873e-15 * 1.8 * 1.8 - 3e-9 * 1.5e-9) * 1e12;
    EXPECT_NEAR(internal_energy_pj(52.724e-15, 0.012873, 1.8, 3.0, 1.5), expected, 1e-12);
    EXPECT_NEAR(internal_energy_pj(52.724e-15, 0.012873, 1.8, 0.0, 1.5), 0.011015, 1e-6);
}

TEST(LibertyReference, PinCapacitance) {
    EXPECT_DOUBLE_EQ(liberty_capacitance(gaps_cell(), "A"), 0.0021);
    EXPECT_NE(error_of([] { liberty_capacitance(gaps_cell(), "C"); }).find("demo_nand2 has no pin C"),
              std::string::npos);
    EXPECT_NE(error_of([] { liberty_capacitance(gaps_cell(), "B"); }).find("pin B has no capacitance"),
              std::string::npos);
}

TEST(LibertyReference, LeakageByState) {
    EXPECT_DOUBLE_EQ(liberty_leakage(gaps_cell(), state(false, false), nand_inputs), 1.25);
    EXPECT_DOUBLE_EQ(liberty_leakage(gaps_cell(), state(false, true), nand_inputs), 2.5);
    EXPECT_DOUBLE_EQ(liberty_leakage(gaps_cell(), state(true, false), nand_inputs), 4.0);
    EXPECT_NE(error_of([] { liberty_leakage(gaps_cell(), state(true, true), nand_inputs); })
                  .find("no leakage_power when A&B"),
              std::string::npos);
}

TEST(LibertyReference, LeakageWhenThatIsNotOneState) {
    timing::Cell cell;
    cell.name = "demo_nand2";

    // "A" holds in two states of two inputs, so it stands for neither
    cell.leakage = {{"A", 3.0}};
    EXPECT_NE(error_of([&] { liberty_leakage(cell, state(true, false), nand_inputs); }).find("no leakage_power"),
              std::string::npos);

    cell.leakage = {{"A&!B", 3.0}, {"!B&A", 3.5}};
    EXPECT_NE(error_of([&] { liberty_leakage(cell, state(true, false), nand_inputs); }).find("two leakage_power"),
              std::string::npos);

    cell.leakage = {{"A&!C", 3.0}};
    EXPECT_NE(error_of([&] { liberty_leakage(cell, state(true, false), nand_inputs); }).find("\"A&!C\""),
              std::string::npos);

    cell.leakage = {{"A&(!B", 3.0}};
    EXPECT_THROW(liberty_leakage(cell, state(true, false), nand_inputs), std::runtime_error);
}

TEST(LibertyReference, PowerOnAndOffTheGrid) {
    EXPECT_NEAR(liberty_power(gaps_cell(), "Y", "A", "rise_power", 0.01, 0.001), 0.010, 1e-12);
    EXPECT_NEAR(liberty_power(gaps_cell(), "Y", "A", "fall_power", 0.1, 0.1), -0.0012, 1e-12);

    // off the grid in both axes, in the last interval of each
    double slew = (0.07 - 0.01) / (0.1 - 0.01);
    double load = (0.04 - 0.01) / (0.1 - 0.01);
    double expected = (1 - slew) * (1 - load) * 0.012 + (1 - slew) * load * 0.020 + slew * (1 - load) * 0.014 +
                      slew * load * 0.025;
    EXPECT_NEAR(liberty_power(gaps_cell(), "Y", "A", "rise_power", 0.07, 0.04), expected, 1e-12);
}

TEST(LibertyReference, MissingPowerTableOrPinFails) {
    EXPECT_NE(error_of([] { liberty_power(gaps_cell(), "Y", "B", "fall_power", 0.01, 0.01); })
                  .find("from B has no fall_power table"),
              std::string::npos);
    EXPECT_NE(error_of([] { liberty_power(gaps_cell(), "Y", "C", "rise_power", 0.01, 0.01); })
                  .find("no internal_power from C"),
              std::string::npos);
    EXPECT_NE(error_of([] { liberty_power(gaps_cell(), "Z", "A", "rise_power", 0.01, 0.01); }).find("no pin Z"),
              std::string::npos);
    EXPECT_THROW(liberty_power(gaps_cell(), "Y", "A", "cell_rise", 0.01, 0.01), std::runtime_error);
}
