// Settled arc check
#include "characterise/settled.h"
#include "characterise/measure.h"
#include "expect_failure.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace esker;
using namespace esker::characterise;

namespace {

const std::string cases_dir = std::string(ESKER_SOURCE_DIR) + "/tests/cases/settled/";
const std::string unit_dir = cases_dir + "unit/";
const std::string arcs_template = std::string(ESKER_SOURCE_DIR) + "/decks/check_arcs.sp";

const std::string a21oi_key = "hd/a21oi_2/A1-Y/negative_unate/cell_rise/0.01611/0.002365/tt";
const std::string xor_key = "hd/xor2_1/B-X/negative_unate/cell_rise/0.0157/0.0008/tt";
const std::string hdll_xor_key = "hdll/xor2_1/B-X/negative_unate/cell_rise/0.4543/0.00082/tt";

// A small table around the a21oi_2 point, every entry different
timing::Table demo_table(double base) {
    timing::Table table;
    table.index1 = {0.01, 0.02, 0.05};
    table.index2 = {0.001, 0.002, 0.005};
    table.values.resize(3, 3);
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            table.values(i, j) =
                base + 0.5 * table.index1[i] + 6.0 * table.index2[j] + 40.0 * table.index1[i] * table.index2[j];
    return table;
}

timing::TimingArc demo_timing(const std::string& related) {
    timing::TimingArc arc;
    arc.related_pin = related;
    arc.timing_sense = "negative_unate";
    arc.tables["cell_rise"] = demo_table(0.07);
    arc.tables["cell_fall"] = demo_table(0.04);
    arc.tables["rise_transition"] = demo_table(0.06);
    arc.tables["fall_transition"] = demo_table(0.03);
    return arc;
}

// a21oi_2 as the characteriser writes it, Y carrying no capacitance of its own
timing::Cell demo_a21oi() {
    timing::Cell cell;
    cell.name = "sky130_fd_sc_hd__a21oi_2";
    timing::Pin y;
    y.name = "Y";
    y.direction = "output";
    y.function = "!((A1&A2)|B1)";
    y.timing = {demo_timing("A1"), demo_timing("A2"), demo_timing("B1")};
    cell.pins = {y};
    return cell;
}

CellSetup a21oi() {
    CellSetup cell;
    cell.name = "a21oi_2";
    cell.inputs = {"A1", "A2", "B1"};
    cell.outputs = {{"Y", "!((A1&A2)|B1)"}};
    return cell;
}

const Arc& arc_from(const std::vector<Arc>& arcs, const std::string& input) {
    for (const auto& arc : arcs)
        if (arc.input == input) return arc;
    throw std::runtime_error("no arc from " + input);
}

Fields a21oi_fields() {
    return {{"title", "sky130_fd_sc_hd__a21oi_2 settled arc timing at tt"},
            {"models", "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"},
            {"process", "tt"},
            {"netlist", "build/extracted/sky130_fd_sc_hd__a21oi_2.spice"},
            {"temperature", "25"},
            {"vdd", "1.8"},
            {"ports", "in_a1 in_a2 in_b1 vgnd vgnd vpwr vpwr out_y"},
            {"cell", "sky130_fd_sc_hd__a21oi_2"}};
}

bool holds_line(const std::string& text, const std::string& wanted) {
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (line == wanted) return true;
    return false;
}

// A run per delay, numbered r0 on, with ngspice's values in seconds
Measures measured(const std::vector<double>& delays_ps) {
    Measures measures;
    for (std::size_t index = 0; index < delays_ps.size(); ++index) {
        measures.values["r" + std::to_string(index) + "_delay"] = delays_ps[index] * 1e-12;
        measures.values["r" + std::to_string(index) + "_slew"] = 60e-12;
    }
    return measures;
}

std::vector<ArcRun> numbered_runs(std::size_t count) {
    std::vector<ArcRun> runs(count);
    for (std::size_t index = 0; index < count; ++index) runs[index].id = "r" + std::to_string(index);
    return runs;
}

Comparison timed(double simulated_ps, double table_ps) {
    Comparison comparison = compare_timing(a21oi_key, "hd a21oi_2 A1->Y negative_unate cell_rise", simulated_ps, table_ps);
    std::cout << "  " << comparison_line(comparison) << '\n';
    return comparison;
}

// One timed point with the listing of the test file applied
SettledResult judged(const std::string& key, double simulated_ps, double table_ps,
                     const std::map<std::string, double>& listed) {
    SettledResult result;
    result.key = key;
    result.side = "A2 high, B1 low";
    result.comparison = compare_timing(key, key, simulated_ps, table_ps);
    std::vector<SettledResult> results{result};
    auto problems = apply_listing(results, listed);
    std::cout << "  " << key << ": ngspice " << simulated_ps << " ps, table " << table_ps << " ps, "
              << verdict_text(results[0].verdict) << (results[0].failed() ? ", fails" : ", stands") << '\n';
    return results[0];
}

const std::map<std::string, double>& listed_tt() {
    static const auto listed = listed_settled_misses(unit_dir + "pending", "hd", "tt");
    return listed;
}

}  // namespace

TEST(SettledCases, ReadsTheCommittedPoints) {
    auto cases = read_settled_cases(cases_dir + "tt.toml");
    EXPECT_EQ(cases.corner, "tt");
    ASSERT_EQ(cases.points.size(), 3u);
    for (const auto& point : cases.points) std::cout << "  " << point.where << ": " << point.key(cases.corner) << '\n';
    EXPECT_EQ(cases.points[0].key("tt"), a21oi_key);
    EXPECT_EQ(cases.points[1].key("tt"), xor_key);
    EXPECT_EQ(cases.points[2].key("tt"), hdll_xor_key);

    const auto& first = cases.points[0];
    EXPECT_EQ(first.library, "hd");
    EXPECT_EQ(first.cell, "a21oi_2");
    EXPECT_EQ(first.input, "A1");
    EXPECT_EQ(first.output, "Y");
    EXPECT_EQ(first.sense, "negative_unate");
    EXPECT_EQ(first.table, "cell_rise");
    EXPECT_DOUBLE_EQ(first.slew, 0.01611);
    EXPECT_DOUBLE_EQ(first.load, 0.002365);
    EXPECT_EQ(first.name(), "hd a21oi_2 A1->Y negative_unate cell_rise");
    EXPECT_NE(cases.points[2].where.find("tt.toml: point 3 at line"), std::string::npos);
}

TEST(SettledCases, GarbledOrMissingEntryFails) {
    auto fails = [](const std::string& file, const std::vector<std::string>& parts) {
        std::vector<std::string> named{file};
        named.insert(named.end(), parts.begin(), parts.end());
        expect_failure([&] { read_settled_cases(unit_dir + file); }, named);
    };
    fails("missing_key.toml", {"point 2 at line 14", "needs 'load_pf'"});
    fails("unknown_key.toml", {"point 1 at line 4", "unknown key 'side'"});
    fails("slew_text.toml", {"point 1", "'slew_ns' must be a number"});
    fails("cell_number.toml", {"point 1", "'cell' must be text"});
    fails("unknown_table.toml", {"point 1", "table 'rise_transition' is not cell_rise or cell_fall"});
    fails("unknown_sense.toml", {"point 1", "sense 'inverting'"});
    fails("zero_slew.toml", {"point 1", "'slew_ns' must be above zero"});
    fails("negative_load.toml", {"point 1", "'load_pf' must be above zero"});
    fails("no_corner.toml", {"needs 'corner'"});
    fails("no_point.toml", {"needs at least one [[point]]"});
    fails("repeated.toml", {"point 2", "repeats the point " + a21oi_key});
    fails("garbled.toml", {"line 4"});
    expect_failure([] { read_settled_cases(unit_dir + "nothing_here.toml"); }, {"nothing_here.toml"});
}

TEST(SettledRuns, OnlyTheTablesEdgeFromEverySideState) {
    timing::Conventions conventions;
    const auto arcs = sensitised_arcs(Function("!((A1&A2)|B1)"), {"A1", "A2", "B1"}, "Y");
    const TimingPoint point{"settled", 0.01611, 0.002365};

    // B1 moves Y with A1 and A2 in any of three states but both high
    std::vector<ArcRun> runs;
    add_point_runs(runs, demo_a21oi(), conventions, a21oi(), arc_from(arcs, "B1"), point, true);
    ASSERT_EQ(runs.size(), 3u);
    for (const auto& run : runs) {
        std::cout << "  " << run.id << " " << run.arc << ", A1 " << run.before.at("A1") << " A2 " << run.before.at("A2")
                  << ", Y " << (run.output_rises ? "rising" : "falling") << '\n';
        EXPECT_TRUE(run.output_rises);
        EXPECT_FALSE(run.input_rises);
        EXPECT_FALSE(run.before.at("A1") && run.before.at("A2"));
        EXPECT_DOUBLE_EQ(run.attached, 0.002365);
        EXPECT_NEAR(run.ramp, 0.01611 / 0.6, 1e-15);
    }
    EXPECT_EQ(runs.back().id, "r2");

    // cell_fall of A1 numbers on, with A1 rising into A2 high and B1 low
    add_point_runs(runs, demo_a21oi(), conventions, a21oi(), arc_from(arcs, "A1"), point, false);
    ASSERT_EQ(runs.size(), 4u);
    EXPECT_EQ(runs.back().id, "r3");
    EXPECT_TRUE(runs.back().input_rises);
    EXPECT_FALSE(runs.back().output_rises);
    EXPECT_EQ(runs.back().before, (Assignment{{"A1", false}, {"A2", true}, {"B1", false}}));

    // with no edge asked for, both come
    std::vector<ArcRun> both;
    add_point_runs(both, demo_a21oi(), conventions, a21oi(), arc_from(arcs, "A1"), point);
    EXPECT_EQ(both.size(), 2u);

    // a point outside the grid or an arc the Liberty lacks can't be run
    std::vector<ArcRun> outside;
    expect_failure([&] {
        add_point_runs(outside, demo_a21oi(), conventions, a21oi(), arc_from(arcs, "A1"), {"settled", 0.06, 0.002}, true);
    }, {"outside the table's grid"});
    timing::Cell no_b1 = demo_a21oi();
    no_b1.pins[0].timing.pop_back();
    expect_failure([&] { written_table(no_b1, arc_from(arcs, "B1"), "cell_rise"); },
                   {"no timing group for B1->Y negative_unate"});
}

TEST(SettledRuns, DeckStartsFromTheOperatingPoint) {
    timing::Conventions hdll;
    hdll.slew_derate = 0.75;
    const auto arcs = sensitised_arcs(Function("!((A1&A2)|B1)"), {"A1", "A2", "B1"}, "Y");
    std::vector<ArcRun> runs;
    add_point_runs(runs, demo_a21oi(), hdll, a21oi(), arc_from(arcs, "A1"), {"settled", 0.01611, 0.002365}, true);
    ASSERT_EQ(runs.size(), 1u);
    std::vector<std::string> measures;
    std::string deck = arcs_deck(read_text(arcs_template), a21oi_fields(), a21oi(), runs, hdll, 1.8, measures);
    std::cout << "  " << measures.size() << " measures, " << std::count(deck.begin(), deck.end(), '\n') << " lines\n";

    // flat at the starting levels until t0, then one straight ramp, and no initial conditions taken
    EXPECT_TRUE(holds_line(deck, "vin_a1 in_a1 0 pwl(0 {a1_before} {t0} {a1_before} {t0+ramp} {a1_after})"));
    EXPECT_TRUE(holds_line(deck, "alterparam a1_before=1.8"));
    EXPECT_TRUE(holds_line(deck, "alterparam a1_after=0"));
    EXPECT_TRUE(holds_line(deck, "alterparam a2_before=1.8"));
    EXPECT_TRUE(holds_line(deck, "alterparam b1_before=0"));
    EXPECT_TRUE(holds_line(deck, "alterparam ramp=" + spice_number(0.01611 * 0.75 / 0.6 * 1e-9)));
    EXPECT_TRUE(holds_line(deck, "alterparam load_y=" + spice_number(0.002365e-12)));
    EXPECT_EQ(deck.find("uic"), std::string::npos);
    EXPECT_TRUE(holds_line(deck, "meas tran r0_delay trig v(in_a1) val=0.9 fall=1 targ v(out_y) val=0.9 rise=1"));
    EXPECT_EQ(measures, (std::vector<std::string>{"r0_delay", "r0_slew"}));
}

TEST(SettledRuns, SlowestStateInEitherOrder) {
    timing::Conventions conventions;
    auto runs = numbered_runs(2);
    for (const auto& delays : std::vector<std::vector<double>>{{82.3, 79.1}, {79.1, 82.3}}) {
        SlowestRun found = slowest_run(runs, measured(delays), conventions);
        std::cout << "  delays " << delays[0] << " and " << delays[1] << " ps: r" << found.index << " at "
                  << found.delay * 1e3 << " ps\n";
        EXPECT_EQ(found.index, delays[0] > delays[1] ? 0u : 1u);
        EXPECT_NEAR(found.delay, 0.0823, 1e-12);
    }
}

TEST(SettledRuns, FailedOrMissingMeasureFails) {
    timing::Conventions conventions;
    auto runs = numbered_runs(2);
    Measures failed = measured({82.3, 79.1});
    failed.values.erase("r1_delay");
    failed.failed.insert("r1_delay");
    expect_failure([&] { slowest_run(runs, failed, conventions); }, {"r1_delay failed"});
    Measures missing = measured({82.3, 79.1});
    missing.values.erase("r0_delay");
    expect_failure([&] { slowest_run(runs, missing, conventions); }, {"r0_delay is missing"});
    expect_failure([&] { slowest_run({}, measured({}), conventions); }, {"no run"});
}

TEST(SettledBound, JustPastFivePercentOrTheFloorMisses) {
    // 5% of an 82 ps delay is 4.1 ps
    EXPECT_FALSE(timed(82.0, 77.89).passed);
    EXPECT_TRUE(timed(82.0, 77.91).passed);
    EXPECT_FALSE(timed(82.0, 86.11).passed);
    EXPECT_TRUE(timed(82.0, 86.09).passed);

    // below 40 ps the 2 ps floor is the larger
    EXPECT_FALSE(timed(30.0, 27.99).passed);
    EXPECT_TRUE(timed(30.0, 28.01).passed);
    EXPECT_FALSE(timed(30.0, 32.01).passed);
    EXPECT_TRUE(timed(30.0, 31.99).passed);

    // the difference is over the ngspice value
    EXPECT_NEAR(*timed(82.31, 77.30).difference_pct, 100.0 * (82.31 - 77.30) / 82.31, 1e-9);
}

TEST(SettledListing, ReadsRowsOfTheLibraryAndCorner) {
    const auto& tt = listed_tt();
    ASSERT_EQ(tt.size(), 2u);
    EXPECT_NEAR(tt.at(a21oi_key), 6.1, 1e-9);
    EXPECT_NEAR(tt.at(xor_key), 5.9, 1e-9);

    auto hdll = listed_settled_misses(unit_dir + "pending", "hdll", "tt");
    ASSERT_EQ(hdll.size(), 1u);
    EXPECT_NEAR(hdll.at(hdll_xor_key), 5.6, 1e-9);
    auto ss = listed_settled_misses(unit_dir + "pending", "hd", "ss");
    ASSERT_EQ(ss.size(), 1u);
    EXPECT_NEAR(ss.begin()->second, 7.2, 1e-9);
    EXPECT_TRUE(listed_settled_misses(unit_dir + "pending", "hd", "ff").empty());
    std::cout << "  " << tt.size() << " rows at hd tt, " << hdll.size() << " at hdll tt, " << ss.size()
              << " at hd ss\n";
}

TEST(SettledListing, GarbledRowFails) {
    expect_failure([] { listed_settled_misses(unit_dir + "pending_seven_parts", "hd", "tt"); },
                   {"pending_seven_parts: line 1", "eight parts"});
    expect_failure([] { listed_settled_misses(unit_dir + "pending_empty_part", "hd", "tt"); },
                   {"pending_empty_part: line 1", "eight parts"});
    expect_failure([] { listed_settled_misses(unit_dir + "pending_trailing_slash", "hd", "tt"); },
                   {"pending_trailing_slash: line 2", "eight parts"});
    expect_failure([] { listed_settled_misses(unit_dir + "pending_no_error", "hd", "tt"); },
                   {"line 1", "measured error first"});
    expect_failure([] { listed_settled_misses(unit_dir + "pending_no_reason", "hd", "tt"); },
                   {"line 1", "measured error first"});
    expect_failure([] { listed_settled_misses(unit_dir + "pending_twice", "hd", "tt"); },
                   {"line 2", "listed twice"});

    // a garbled row fails whatever library and corner the check is of
    expect_failure([] { listed_settled_misses(unit_dir + "pending_seven_parts", "hdll", "ss"); }, {"eight parts"});
    expect_failure([] { listed_settled_misses(unit_dir + "no_such_pending", "hd", "tt"); }, {"no_such_pending"});
}

TEST(SettledListing, UnlistedMissFailsAndUnlistedPassStands) {
    auto miss = judged(hdll_xor_key, 100.0, 94.9, listed_tt());
    EXPECT_EQ(miss.verdict, Verdict::miss);
    EXPECT_TRUE(miss.failed());
    auto pass = judged(hdll_xor_key, 100.0, 95.1, listed_tt());
    EXPECT_EQ(pass.verdict, Verdict::pass);
    EXPECT_FALSE(pass.failed());
}

TEST(SettledListing, ListedMissWithinItsMarginStands) {
    // listed at 6.1%, so it may miss by up to 6.3%, either way
    for (double table : {93.71, 106.29}) {
        auto within = judged(a21oi_key, 100.0, table, listed_tt());
        EXPECT_EQ(within.verdict, Verdict::listed_miss);
        EXPECT_FALSE(within.failed());
        ASSERT_TRUE(within.listed_pct.has_value());
        EXPECT_NEAR(*within.listed_pct, 6.1, 1e-9);
    }
    for (double table : {93.69, 106.31}) {
        auto past = judged(a21oi_key, 100.0, table, listed_tt());
        EXPECT_EQ(past.verdict, Verdict::past_listing);
        EXPECT_TRUE(past.failed());
    }

    // a smaller miss than listed is still a listed miss
    auto smaller = judged(a21oi_key, 100.0, 94.5, listed_tt());
    EXPECT_EQ(smaller.verdict, Verdict::listed_miss);
}

TEST(SettledListing, ListedPointThatPassesFails) {
    auto inside = judged(a21oi_key, 100.0, 95.1, listed_tt());
    EXPECT_EQ(inside.verdict, Verdict::listed_pass);
    EXPECT_TRUE(inside.failed());
    auto floor = judged(a21oi_key, 30.0, 28.01, listed_tt());
    EXPECT_EQ(floor.verdict, Verdict::listed_pass);
    EXPECT_TRUE(floor.failed());
    auto outside = judged(a21oi_key, 100.0, 94.9, listed_tt());
    EXPECT_EQ(outside.verdict, Verdict::listed_miss);
    EXPECT_FALSE(outside.failed());
}

TEST(SettledListing, RowNamingNoPointFails) {
    // both hd tt rows named: no problem
    std::vector<SettledResult> results(2);
    results[0].key = a21oi_key;
    results[0].comparison = compare_timing(a21oi_key, a21oi_key, 82.31, 77.30);
    results[1].key = xor_key;
    results[1].comparison = compare_timing(xor_key, xor_key, 90.0, 84.7);
    EXPECT_TRUE(apply_listing(results, listed_tt()).empty());
    SettledOutcome outcome;
    outcome.results = results;
    EXPECT_TRUE(outcome.passed());

    // the xor2_1 row names no point of these results
    results.pop_back();
    auto problems = apply_listing(results, listed_tt());
    ASSERT_EQ(problems.size(), 1u);
    std::cout << "  " << problems[0] << '\n';
    EXPECT_NE(problems[0].find(xor_key), std::string::npos);
    outcome.results = results;
    outcome.problems = problems;
    EXPECT_FALSE(outcome.passed());
    EXPECT_FALSE(SettledOutcome{}.passed());
}

TEST(SettledListing, PointNotMadeFailsListedOrNot) {
    for (const std::string& key : {a21oi_key, hdll_xor_key}) {
        std::vector<SettledResult> results(1);
        results[0].key = key;
        results[0].comparison = not_made(key, key, "ps", 5.0, "measure r0_delay failed");
        apply_listing(results, listed_tt());
        std::cout << "  " << key << ": " << verdict_text(results[0].verdict) << '\n';
        EXPECT_EQ(results[0].verdict, Verdict::not_made);
        EXPECT_TRUE(results[0].failed());
        EXPECT_NE(settled_line(results[0]).find("not made (measure r0_delay failed), fail"), std::string::npos);
    }
}

TEST(SettledListing, LineShowsTheTableAgainstNgspice) {
    auto cases = read_settled_cases(cases_dir + "tt.toml");
    std::vector<SettledResult> results(1);
    results[0].point = cases.points[0];
    results[0].key = cases.points[0].key("tt");
    results[0].side = "A2 high, B1 low";
    results[0].comparison = compare_timing(results[0].key, results[0].key, 82.31, 77.30);
    apply_listing(results, listed_tt());
    std::string line = settled_line(results[0]);
    std::cout << "  " << line << '\n';
    EXPECT_EQ(line, "hd a21oi_2 A1->Y negative_unate cell_rise at 0.01611 ns, 0.002365 pF: table 77.30 ps, "
                    "ngspice 82.31 ps with A2 high, B1 low, table -6.09%, limit 5% or 2 ps, listed miss (listed 6.1%)");

    // a listed point that passes, or misses past its margin, says what its row needs
    results[0].comparison = compare_timing(results[0].key, results[0].key, 82.31, 80.0);
    apply_listing(results, listed_tt());
    std::cout << "  " << settled_line(results[0]) << '\n';
    EXPECT_NE(settled_line(results[0]).find("pass while listed (listed 6.1%), fail, so its pending row must go"),
              std::string::npos);
    results[0].comparison = compare_timing(results[0].key, results[0].key, 82.31, 76.0);
    apply_listing(results, listed_tt());
    std::cout << "  " << settled_line(results[0]) << '\n';
    EXPECT_NE(settled_line(results[0]).find("miss past its listing (listed 6.1%), fail, so its pending row is stale"),
              std::string::npos);
}
