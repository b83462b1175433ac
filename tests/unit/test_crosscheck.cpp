// Library cross-check
#include "characterise/crosscheck.h"
#include "characterise/measure.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>

using namespace esker;
using namespace esker::characterise;

namespace {

const std::string gaps_lib = std::string(ESKER_SOURCE_DIR) + "/tests/cases/nand2_liberty_gaps.lib";
const std::string three_state_lib = std::string(ESKER_SOURCE_DIR) + "/tests/cases/ebufn_liberty_gaps.lib";
const std::string off_template = std::string(ESKER_SOURCE_DIR) + "/decks/check_off_capacitance.sp";
const std::string arcs_template = std::string(ESKER_SOURCE_DIR) + "/decks/check_arcs.sp";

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

CellSetup ebufn() {
    CellSetup cell;
    cell.name = "ebufn_2";
    cell.inputs = {"A", "TE_B"};
    cell.outputs = {{"Z", "(A)"}};
    cell.three_state = {{"Z", "(TE_B)"}};
    return cell;
}

Fields ebufn_fields() {
    return {{"title", "sky130_fd_sc_hd__ebufn_2 three-state output capacitance at tt"},
            {"models", "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"},
            {"process", "tt"},
            {"netlist", "build/extracted/sky130_fd_sc_hd__ebufn_2.spice"},
            {"temperature", "25"},
            {"vdd", "1.8"},
            {"ports", "in_a in_te_b vgnd vgnd vpwr vpwr out_z"},
            {"cell", "sky130_fd_sc_hd__ebufn_2"}};
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) lines.push_back(line);
    return lines;
}

bool starts_with(const std::string& text, const std::string& start) {
    return text.compare(0, start.size(), start) == 0;
}

// A table on the characteriser's first ebufn_2 grid, every entry different
timing::Table demo_table(double base) {
    timing::Table table;
    table.index1 = {0.01, 0.0230506, 0.0531329};
    table.index2 = {0.005195, 0.005951, 0.007849, 0.012615, 0.024584};
    table.values.resize(3, 5);
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 5; ++j)
            table.values(i, j) =
                base + 0.5 * table.index1[i] + 6.0 * table.index2[j] + 40.0 * table.index1[i] * table.index2[j];
    return table;
}

timing::TimingArc demo_timing(const std::string& related, const std::string& sense, const std::string& type) {
    timing::TimingArc arc;
    arc.related_pin = related;
    arc.timing_sense = sense;
    arc.timing_type = type;
    arc.tables["cell_rise"] = demo_table(0.08);
    arc.tables["cell_fall"] = demo_table(0.11);
    arc.tables["rise_transition"] = demo_table(0.03);
    arc.tables["fall_transition"] = demo_table(0.02);
    return arc;
}

// ebufn_2 as the characteriser writes it, Z measuring 4.7 fF with the driver off
timing::Cell demo_ebufn() {
    timing::Cell cell;
    cell.name = "sky130_fd_sc_hd__ebufn_2";
    timing::Pin z;
    z.name = "Z";
    z.direction = "output";
    z.function = "(A)";
    z.three_state = "(TE_B)";
    z.capacitance = 0.0047;
    z.timing = {demo_timing("A", "positive_unate", "combinational"),
                demo_timing("TE_B", "negative_unate", "three_state_enable")};
    cell.pins = {z};
    return cell;
}

std::vector<Arc> ebufn_arcs() {
    return sensitised_arcs(Function("(A)"), {"A", "TE_B"}, "Z", "(TE_B)");
}

// Lines of one run's block, its comment and destroy left out
std::vector<std::string> block_of(const std::vector<std::string>& lines, const std::string& id) {
    std::vector<std::string> block;
    bool inside = false;
    for (const auto& line : lines) {
        if (starts_with(line, "* " + id + ": ")) inside = true;
        else if (inside && line == "destroy all") break;
        else if (inside) block.push_back(line);
    }
    return block;
}

bool holds_line(const std::vector<std::string>& lines, const std::string& wanted) {
    return std::find(lines.begin(), lines.end(), wanted) != lines.end();
}

// A print line of ngspice for each measure, the value in fF
std::string log_of(const std::vector<std::string>& names, double value) {
    std::string log;
    for (const auto& name : names) log += name + " = " + std::to_string(value) + "e-15\n";
    return log;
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

TEST(Compare, PercentTextCarriesItsSign) {
    EXPECT_EQ(percent_text(5.034), "+5.03%");
    EXPECT_EQ(percent_text(-1.3), "-1.30%");
    EXPECT_EQ(percent_text(std::numeric_limits<double>::infinity()), "inf%");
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

TEST(Crosscheck, OffStatesFollowTheThreeStateCondition) {
    EXPECT_EQ(off_states("(TE_B)", {"A", "TE_B"}), (std::vector<std::size_t>{1, 3}));
    EXPECT_EQ(off_states("!OE", {"A", "OE"}), (std::vector<std::size_t>{0, 2}));
    EXPECT_NE(error_of([] { off_states("(TE_B&!TE_B)", {"A", "TE_B"}); }).find("holds in no input state"),
              std::string::npos);
    EXPECT_NE(error_of([] { off_states("(OE)", {"A", "TE_B"}); }).find("names OE, which is not an input"),
              std::string::npos);
}

TEST(Crosscheck, OffCapacitanceDeckHoldsTheDriverOff) {
    std::vector<std::string> measures;
    std::string deck = off_capacitance_deck(read_text(off_template), ebufn_fields(), ebufn(), 1.8, measures);
    auto lines = lines_of(deck);
    std::cout << "  " << lines.size() << " lines, " << measures.size() << " measures" << '\n';

    // 19 levels in each of !A&TE_B and A&TE_B
    ASSERT_EQ(measures.size(), 38u);
    EXPECT_EQ(measures.front(), "off_z_s1_l00");
    EXPECT_EQ(measures.back(), "off_z_s3_l18");
    EXPECT_EQ(deck.find("{{"), std::string::npos);

    // the source on Z, and no load anywhere
    EXPECT_NE(std::find(lines.begin(), lines.end(), "vout_z out_z 0 dc 0 ac 0"), lines.end());
    EXPECT_EQ(deck.find("cload"), std::string::npos);
    EXPECT_EQ(std::count(lines.begin(), lines.end(), "alter vout_z acmag=1"), 38);
    EXPECT_NE(deck.find("let off_z_s3_l09 = imag(-i(vout_z))/(2*pi*100000)"), std::string::npos);
    EXPECT_NE(std::find(lines.begin(), lines.end(), "alter vout_z dc=1.8"), lines.end());

    // TE_B at vdd in every run, A low and high, and no AC on an input
    int te_b = 0, a_low = 0, a_high = 0, runs = 0;
    for (const auto& line : lines) {
        if (starts_with(line, "alter vin_te_b ")) {
            EXPECT_EQ(line, "alter vin_te_b dc=1.8");
            ++te_b;
        }
        if (line == "alter vin_a dc=0") ++a_low;
        if (line == "alter vin_a dc=1.8") ++a_high;
        if (starts_with(line, "ac ")) ++runs;
        EXPECT_FALSE(starts_with(line, "alter vin_") && line.find("acmag") != std::string::npos) << line;
        EXPECT_FALSE(starts_with(line, "vin_") && line.find(" ac ") != std::string::npos) << line;
    }
    EXPECT_EQ(te_b, 38);
    EXPECT_EQ(a_low, 19);
    EXPECT_EQ(a_high, 19);
    EXPECT_EQ(runs, 38);

    CellSetup plain = ebufn();
    plain.three_state.clear();
    EXPECT_NE(error_of([&] { off_capacitance_deck(read_text(off_template), ebufn_fields(), plain, 1.8, measures); })
                  .find("has no three-state output"),
              std::string::npos);
}

TEST(Crosscheck, OffCapacitanceMeanOverSwingThenStates) {
    std::vector<std::string> measures;
    off_capacitance_deck(read_text(off_template), ebufn_fields(), ebufn(), 1.8, measures);
    const std::vector<std::size_t> states{1, 3};

    // 4.6 fF at every level when !A&TE_B, 5.2 fF when A&TE_B
    std::vector<std::string> low(measures.begin(), measures.begin() + 19);
    std::vector<std::string> high(measures.begin() + 19, measures.end());
    auto values = require_measures(log_of(low, 4.6) + log_of(high, 5.2), measures, "off_capacitance/deck.sp");
    auto means = off_capacitance_means(values, "Z", states, 1.8);
    ASSERT_EQ(means.size(), 2u);
    EXPECT_NEAR(means[0], 0.0046, 1e-12);
    EXPECT_NEAR(means[1], 0.0052, 1e-12);

    // a measure that is missing, garbled or failed never reads as zero
    auto missing = values;
    missing.erase("off_z_s3_l07");
    EXPECT_NE(error_of([&] { off_capacitance_means(missing, "Z", states, 1.8); }).find("off_z_s3_l07 is missing"),
              std::string::npos);
    auto garbled = values;
    garbled["off_z_s1_l04"] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_NE(error_of([&] { off_capacitance_means(garbled, "Z", states, 1.8); }).find("off_z_s1_l04 is not a finite"),
              std::string::npos);
    std::string log = log_of(low, 4.6) + log_of(high, 5.2);
    std::string broken = log;
    std::size_t at = broken.find("off_z_s3_l07 = ");
    broken.replace(at, broken.find('\n', at) - at, "off_z_s3_l07 = 5.2e-1x5");
    EXPECT_NE(error_of([&] { require_measures(broken, measures, "off_capacitance/deck.sp"); })
                  .find("off_z_s3_l07 has no number"),
              std::string::npos);
    std::string failed = log;
    at = failed.find("off_z_s1_l09 = ");
    failed.replace(at, failed.find('\n', at) - at, "off_z_s1_l09 = failed");
    EXPECT_NE(error_of([&] { require_measures(failed, measures, "off_capacitance/deck.sp"); })
                  .find("off_z_s1_l09 failed"),
              std::string::npos);
    std::string cut = log;
    cut.erase(cut.find("off_z_s1_l18 = "));
    EXPECT_NE(error_of([&] { require_measures(cut, measures, "off_capacitance/deck.sp"); }).find("off_z_s1_l18"),
              std::string::npos);
    EXPECT_NE(error_of([] { off_capacitance_means({}, "Z", {}, 1.8); }).find("no state"), std::string::npos);
}

TEST(Crosscheck, MissingOffCapacitanceInTheLibertyFails) {
    const timing::Library library = timing::read_library_file(three_state_lib);
    const timing::Cell* cell = library.cell("demo_ebufn");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->pin("Z")->three_state, "(TE_B)");
    EXPECT_NE(error_of([&] { liberty_capacitance(*cell, "Z"); }).find("demo_ebufn pin Z has no capacitance"),
              std::string::npos);

    Comparison comparison = judge("capacitance_z", "Z capacitance, driver off", "pF", "ac", 20.0,
                                  [] { return 0.0049; }, [&] { return liberty_capacitance(*cell, "Z"); });
    std::cout << "  " << comparison_line(comparison) << '\n';
    EXPECT_FALSE(comparison.passed);
    EXPECT_NE(comparison.missing.find("demo_ebufn pin Z has no capacitance"), std::string::npos);
    EXPECT_NE(comparison_line(comparison).find("not made (demo_ebufn pin Z has no capacitance), miss"),
              std::string::npos);
    EXPECT_DOUBLE_EQ(*comparison.value, 0.0049);
    EXPECT_FALSE(comparison.reference);

    // a failed deck on the simulated side is kept with the Liberty's reason
    Comparison both = judge(
        "capacitance_z", "Z capacitance, driver off", "pF", "ac", 20.0,
        []() -> double { throw std::runtime_error("off_capacitance/deck.sp: measure off_z_s1_l00 failed"); },
        [&] { return liberty_capacitance(*cell, "Z"); });
    EXPECT_FALSE(both.passed);
    EXPECT_NE(both.missing.find("off_z_s1_l00 failed; demo_ebufn pin Z has no capacitance"), std::string::npos);
}

TEST(ArcTiming, PointsFromTheTablesOwnGrid) {
    auto points = timing_points(demo_table(0.1));
    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0].place, "grid");
    EXPECT_DOUBLE_EQ(points[0].slew, 0.0230506);
    EXPECT_DOUBLE_EQ(points[0].load, 0.012615);
    EXPECT_EQ(points[1].place, "between");
    EXPECT_DOUBLE_EQ(points[1].slew, 0.5 * (0.0230506 + 0.0531329));
    EXPECT_DOUBLE_EQ(points[1].load, 0.5 * (0.012615 + 0.024584));

    timing::Table small = demo_table(0.1);
    small.index2.pop_back();
    small.values.conservativeResize(3, 4);
    EXPECT_NE(error_of([&] { timing_points(small); }).find("3 slews by 4 loads"), std::string::npos);
}

TEST(ArcTiming, BilinearBetweenCornersThatAllDiffer) {
    timing::Table table;
    table.index1 = {0.02, 0.05};
    table.index2 = {0.010, 0.020};
    table.values.resize(2, 2);
    table.values << 0.150, 0.210, 0.185, 0.262;

    // 30% of the way along the slew axis, 60% along the load axis
    double slew = 0.02 + 0.3 * 0.03;
    double load = 0.010 + 0.6 * 0.010;
    double expected = 0.7 * 0.4 * 0.150 + 0.7 * 0.6 * 0.210 + 0.3 * 0.4 * 0.185 + 0.3 * 0.6 * 0.262;
    std::cout << "  table at " << slew << " ns, " << load << " pF: " << table_value(table, slew, load) << " ns\n";
    EXPECT_NEAR(table_value(table, slew, load), expected, 1e-12);
    EXPECT_NEAR(table_value(table, 0.05, 0.010), 0.185, 1e-12);
    EXPECT_NE(error_of([&] { table_value(table, 0.06, 0.015); }).find("outside the table's grid"), std::string::npos);
}

TEST(ArcTiming, BoundIsFivePercentOrTwoPicoseconds) {
    auto timed = [](double simulated, double table) {
        Comparison comparison = compare_timing("a_z_grid_cell_rise", "A->Z cell_rise", simulated, table);
        std::cout << "  " << comparison_line(comparison) << '\n';
        return comparison;
    };

    // 5% of a 200 ps simulated delay is 10 ps
    EXPECT_TRUE(timed(200.0, 209.9).passed);
    EXPECT_TRUE(timed(200.0, 190.1).passed);
    EXPECT_FALSE(timed(200.0, 210.1).passed);
    EXPECT_FALSE(timed(200.0, 189.9).passed);

    // below 40 ps the 2 ps floor is the larger
    EXPECT_TRUE(timed(20.0, 21.99).passed);
    EXPECT_TRUE(timed(20.0, 18.01).passed);
    EXPECT_FALSE(timed(20.0, 22.01).passed);
    EXPECT_FALSE(timed(20.0, 17.99).passed);

    EXPECT_NE(comparison_line(timed(20.0, 21.0)).find("-5.00%, limit 5% or 2 ps, pass"), std::string::npos);
    EXPECT_NEAR(*timed(200.0, 210.1).difference_pct, -5.05, 1e-9);
    EXPECT_FALSE(timed(std::numeric_limits<double>::quiet_NaN(), 20.0).passed);
}

TEST(ArcTiming, DeckHoldsTheOutputForEnableRunsOnly) {
    timing::Conventions conventions;
    auto runs = arc_runs(demo_ebufn(), conventions, ebufn(), ebufn_arcs());
    std::vector<std::string> measures;
    Fields fields = ebufn_fields();
    fields["title"] = "sky130_fd_sc_hd__ebufn_2 arc timing at tt";
    std::string deck = arcs_deck(read_text(arcs_template), fields, ebufn(), runs, conventions, 1.8, measures);
    auto lines = lines_of(deck);
    std::cout << "  " << runs.size() << " runs, " << measures.size() << " measures, " << lines.size() << " lines\n";

    // A->Z both ways and TE_B->Z with A low and high, at two points
    ASSERT_EQ(runs.size(), 8u);
    ASSERT_EQ(measures.size(), 16u);
    EXPECT_EQ(measures.front(), "r0_delay");
    EXPECT_EQ(measures.back(), "r7_slew");
    EXPECT_EQ(deck.find("{{"), std::string::npos);

    // the hold on Z, released over 1 ps from t0
    EXPECT_TRUE(holds_line(lines, "vrail_z rail_z 0 {z_rail}"));
    EXPECT_TRUE(holds_line(lines, "vgrip_z grip_z 0 pwl(0 {z_grip} {t0} {z_grip} {t0+1p} 0)"));
    EXPECT_TRUE(holds_line(lines, "bhold_z out_z rail_z i=v(grip_z)*(v(out_z)-v(rail_z))"));
    EXPECT_TRUE(holds_line(lines, "vin_te_b in_te_b 0 pwl(0 {te_b_before} {t0} {te_b_before} {t0+ramp} {te_b_after})"));

    for (const auto& run : runs) {
        auto block = block_of(lines, run.id);
        std::cout << "  " << run.id << " " << run.arc << ", Z " << (run.output_rises ? "rising" : "falling") << ", "
                  << run.point.place << ", " << block.size() << " lines\n";

        // the attached load is the index less Z's 4.7 fF
        EXPECT_NEAR(run.attached, run.point.load - 0.0047, 1e-15);
        EXPECT_TRUE(holds_line(block, "alterparam load_z=" + spice_number((run.point.load - 0.0047) * 1e-12)))
            << run.id;
        EXPECT_TRUE(holds_line(block, "alterparam ramp=" + spice_number(run.point.slew / 0.6 * 1e-9))) << run.id;

        if (run.enable) {
            // TE_B falls with Z held at the rail it leaves
            EXPECT_TRUE(holds_line(block, "alterparam te_b_before=1.8")) << run.id;
            EXPECT_TRUE(holds_line(block, "alterparam te_b_after=0")) << run.id;
            EXPECT_TRUE(holds_line(block, "alterparam z_grip=1")) << run.id;
            EXPECT_TRUE(holds_line(block, std::string("alterparam z_rail=") + (run.output_rises ? "0" : "1.8")))
                << run.id;
            EXPECT_TRUE(holds_line(block, std::string("alterparam a_after=") + (run.output_rises ? "1.8" : "0")))
                << run.id;
            std::string delay = "meas tran " + run.id + "_delay trig v(in_te_b) val=0.9 fall=1 targ v(out_z) val=0.9 ";
            EXPECT_TRUE(holds_line(block, delay + (run.output_rises ? "rise" : "fall") + "=1")) << run.id;
        } else {
            // Z driven throughout, TE_B low
            EXPECT_TRUE(holds_line(block, "alterparam te_b_before=0")) << run.id;
            EXPECT_TRUE(holds_line(block, "alterparam te_b_after=0")) << run.id;
            EXPECT_TRUE(holds_line(block, "alterparam z_grip=0")) << run.id;
            EXPECT_EQ(run.input_rises, run.output_rises) << run.id;
        }
    }
    EXPECT_EQ(std::count_if(runs.begin(), runs.end(), [](const ArcRun& run) { return run.enable; }), 4);
    EXPECT_TRUE(holds_line(block_of(lines, "r0"),
                           "meas tran r0_slew trig v(out_z) val=0.36 rise=1 targ v(out_z) val=1.44 rise=1"));

    // Z's capacitance must be in the Liberty, since the index counts it
    timing::Cell without = demo_ebufn();
    without.pins[0].capacitance.reset();
    EXPECT_NE(error_of([&] { arc_runs(without, conventions, ebufn(), ebufn_arcs()); }).find("pin Z has no capacitance"),
              std::string::npos);
    timing::Cell no_enable = demo_ebufn();
    no_enable.pins[0].timing.pop_back();
    EXPECT_NE(error_of([&] { arc_runs(no_enable, conventions, ebufn(), ebufn_arcs()); })
                  .find("no timing group for TE_B->Z three_state_enable"),
              std::string::npos);
}

TEST(ArcTiming, SlewUnderTheLibrarysDerate) {
    timing::Conventions hdll;
    hdll.slew_derate = 0.75;
    auto runs = arc_runs(demo_ebufn(), hdll, ebufn(), ebufn_arcs());
    EXPECT_NEAR(runs.front().ramp, runs.front().point.slew * 0.75 / 0.6, 1e-15);

    Measures measures;
    measures.values = {{"r0_delay", 154.4e-12}, {"r0_slew", 90e-12}};
    ArcMeasure measure = arc_measure(measures, runs.front(), hdll);
    EXPECT_NEAR(measure.delay, 0.1544, 1e-12);
    EXPECT_NEAR(measure.slew, 0.120, 1e-12);
}

TEST(ArcTiming, MissingOrFailedMeasureFails) {
    timing::Conventions conventions;
    auto runs = arc_runs(demo_ebufn(), conventions, ebufn(), ebufn_arcs());
    std::vector<std::string> measures;
    arcs_deck(read_text(arcs_template), ebufn_fields(), ebufn(), runs, conventions, 1.8, measures);
    std::set<std::string> may_fail(measures.begin(), measures.end());

    // r5's enabling edge never reaches 50%
    std::string log = log_of(measures, 120.0);
    std::size_t at = log.find("r5_delay = ");
    log.replace(at, log.find('\n', at) - at, "r5_delay = failed");
    Measures read = read_measures(log, measures, may_fail, "arcs/deck.sp");
    EXPECT_TRUE(read.failed.count("r5_delay"));
    EXPECT_NO_THROW(arc_measure(read, runs[4], conventions));
    EXPECT_NE(error_of([&] { arc_measure(read, runs[5], conventions); }).find("r5_delay failed"), std::string::npos);

    Measures missing = read;
    missing.values.erase("r2_slew");
    EXPECT_NE(error_of([&] { arc_measure(missing, runs[2], conventions); }).find("r2_slew is missing"),
              std::string::npos);
    Measures flat = read;
    flat.values["r3_slew"] = 0.0;
    EXPECT_NE(error_of([&] { arc_measure(flat, runs[3], conventions); }).find("r3_slew is not above zero"),
              std::string::npos);

    // a comparison whose run failed is not made, and never passes
    Comparison comparison = judge_timing(
        "te_b_z_enable_grid_cell_rise", "TE_B->Z three_state_enable cell_rise", [&] {
            return arc_measure(read, runs[5], conventions).delay * 1e3; }, [] { return 115.2; });
    std::cout << "  " << comparison_line(comparison) << '\n';
    EXPECT_FALSE(comparison.passed);
    EXPECT_NE(comparison.missing.find("r5_delay failed"), std::string::npos);
    EXPECT_DOUBLE_EQ(*comparison.reference, 115.2);

    // a measure cut from the log stops the deck
    std::string cut = log_of(measures, 120.0);
    cut.erase(cut.find("r7_slew = "));
    EXPECT_NE(error_of([&] { read_measures(cut, measures, may_fail, "arcs/deck.sp"); }).find("r7_slew"),
              std::string::npos);
}
