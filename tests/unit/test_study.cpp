// Bench set-up and worst-figure tests
#include "field/study.h"

#include "expect_failure.h"

#include <gtest/gtest.h>

#include <iostream>
#include <string>
#include <set>
#include <vector>

using esker::field::CaseResult;
using esker::field::InterconnectSetup;
using esker::field::PlateResult;
using esker::field::read_interconnect_setup;
using esker::field::left_out;
using esker::field::listed_spread_misses;
using esker::field::worst_bem_change;
using esker::field::worst_hybrid_change;
using esker::field::worst_case;
using esker::field::worst_spread;
using esker::field::worst_plate;

namespace {

std::string setup_path(const std::string& name) {
    return std::string(ESKER_SOURCE_DIR) + "/tests/cases/interconnect/" + name + ".toml";
}

PlateResult plate(const std::string& upper, const std::string& lower, double error) {
    PlateResult result;
    result.upper = upper;
    result.lower = lower;
    result.error = error;
    return result;
}

CaseResult study(const std::string& name, double grid, double domain) {
    CaseResult result;
    result.name = name;
    result.fem.emplace();
    result.fem->last_change = {grid, "C(a,a)"};
    result.fem->truncation_change = {domain, "Cg(a)"};
    return result;
}

CaseResult compared(const std::string& name, double bem_change, double spread) {
    CaseResult result;
    result.name = name;
    result.bem.emplace();
    result.bem->last_change = {bem_change, "C(a,a)"};
    result.spread = esker::field::Difference{spread, "Cg(a)"};
    return result;
}

// a 2 x 2 matrix with diagonal d and coupling -c
esker::field::Capacitance pair_matrix(double diagonal, double coupling) {
    esker::field::Capacitance capacitance;
    capacitance.names = {"a", "b"};
    capacitance.matrix.resize(2, 2);
    capacitance.matrix << diagonal, -coupling, -coupling, diagonal;
    return capacitance;
}

CaseResult hybrid_steps(const std::string& name, const std::vector<double>& diagonals, double change) {
    CaseResult result;
    result.name = name;
    result.hybrid.emplace();
    result.fem.emplace();
    for (std::size_t step = 0; step < diagonals.size(); ++step) {
        esker::field::HybridSolution hybrid;
        hybrid.capacitance = pair_matrix(diagonals[step], 10.0);
        hybrid.interior = 100 * (step + 1);
        hybrid.seconds = static_cast<double>(step + 1);
        result.hybrid->steps.push_back(hybrid);
        esker::field::FemSolution fem;
        fem.capacitance = pair_matrix(diagonals[diagonals.size() - 1 - step], 10.0);
        fem.unknowns = 1000 * (step + 1);
        result.fem->steps.push_back(fem);
    }
    result.hybrid->last_change = {change, "C(a,a)"};
    return result;
}

std::string pending_path(const std::string& name) {
    return std::string(ESKER_SOURCE_DIR) + "/tests/cases/interconnect/" + name;
}

}  // namespace

TEST(Study, SetupReads) {
    const InterconnectSetup setup = read_interconnect_setup(setup_path("good"));
    std::cout << "  tech " << setup.tech << ", " << setup.steps << " steps, plates " << setup.plate_widths[0]
              << " and " << setup.plate_widths[1] << " um\n";
    EXPECT_EQ(setup.variant("tt"), "");
    EXPECT_EQ(setup.variant("ss"), "hrhc");
    EXPECT_EQ(setup.steps, 3);
    EXPECT_EQ(setup.tech.find("$PDK_ROOT"), std::string::npos);
    expect_failure([&] { setup.variant("nocorner"); }, {"no extract variant for corner 'nocorner'"});
}

TEST(Study, ProjectSetupReads) {
    const InterconnectSetup setup = read_interconnect_setup(std::string(ESKER_SOURCE_DIR) + "/config/interconnect.toml");
    EXPECT_EQ(setup.variant("tt"), "");
    EXPECT_EQ(setup.variant("ss"), "hrhc");
    EXPECT_EQ(setup.variant("ff"), "lrlc");
}

TEST(Study, BadSetupsFail) {
    expect_failure([] { read_interconnect_setup(setup_path("absent")); }, {"absent.toml"});
    expect_failure([] { read_interconnect_setup(setup_path("garbled")); }, {"garbled.toml", "line"});
    expect_failure([] { read_interconnect_setup(setup_path("no_tech")); }, {"no_tech.toml", "'tech'"});
    expect_failure([] { read_interconnect_setup(setup_path("two_steps")); }, {"two_steps.toml", "at least 3"});
    expect_failure([] { read_interconnect_setup(setup_path("bem_two_steps")); }, {"bem_two_steps.toml", "bem.steps"});
    expect_failure([] { read_interconnect_setup(setup_path("hybrid_two_steps")); },
                   {"hybrid_two_steps.toml", "hybrid.steps"});
    expect_failure([] { read_interconnect_setup(setup_path("no_disturbed")); }, {"no_disturbed.toml", "'disturbed'"});
    expect_failure([] { read_interconnect_setup(setup_path("hybrid_no_divisions")); },
                   {"hybrid_no_divisions.toml", "hybrid.divisions"});
    expect_failure([] { read_interconnect_setup(setup_path("one_width")); }, {"one_width.toml", "two widths"});
    expect_failure([] { read_interconnect_setup(setup_path("widths_reversed")); }, {"widths_reversed.toml", "larger"});
    expect_failure([] { read_interconnect_setup(setup_path("no_margin")); }, {"no_margin.toml", "margin"});
}

// The larger magnitude wins whatever its sign and place in the list
TEST(Study, WorstPlateEitherOrder) {
    const std::vector<PlateResult> first{plate("met1", "", 0.002), plate("met2", "met1", -0.005)};
    const std::vector<PlateResult> second{plate("met2", "met1", -0.005), plate("met1", "", 0.002)};
    for (const auto& results : {first, second}) {
        const auto worst = worst_plate(results);
        std::cout << "  worst " << worst.name << " " << worst.value << '\n';
        EXPECT_DOUBLE_EQ(worst.value, 0.005);
        EXPECT_EQ(worst.name, "met2_met1");
    }
    const auto reversed = worst_plate({plate("met1", "", -0.003), plate("li", "", 0.004)});
    EXPECT_EQ(reversed.name, "li");
    expect_failure([] { worst_plate({}); }, {"no plate"});
}

// A case's figure is its larger change, grid or domain, and the worst case is the largest figure
TEST(Study, WorstCaseEitherOrder) {
    const std::vector<CaseResult> first{study("grid_bound", 0.004, 0.001), study("domain_bound", 0.002, 0.006)};
    const std::vector<CaseResult> second{study("domain_bound", 0.002, 0.006), study("grid_bound", 0.004, 0.001)};
    for (const auto& results : {first, second}) {
        const auto worst = worst_case(results);
        std::cout << "  worst " << worst.name << " " << worst.value << '\n';
        EXPECT_DOUBLE_EQ(worst.value, 0.006);
        EXPECT_EQ(worst.name, "domain_bound");
    }
    EXPECT_EQ(&first[0].fem->worst(), &first[0].fem->last_change);
    EXPECT_EQ(&first[1].fem->worst(), &first[1].fem->truncation_change);
    expect_failure([] { worst_case({}); }, {"no case"});
}

// The worst BEM change and spread in either order; a listed miss is left out only while it
// misses the limit and lies within the margin of its listed spread, either way
TEST(Study, WorstSpreadSkipsListedMisses) {
    const std::vector<CaseResult> first{compared("small", 0.0002, 0.004), compared("large", 0.0001, 0.03)};
    const std::vector<CaseResult> second{compared("large", 0.0001, 0.03), compared("small", 0.0002, 0.004)};
    for (const auto& results : {first, second}) {
        const auto spread = worst_spread(results, {});
        const auto change = worst_bem_change(results);
        std::cout << "  worst spread " << spread.name << " " << spread.value << ", worst BEM change " << change.name
                  << " " << change.value << '\n';
        EXPECT_EQ(spread.name, "large");
        EXPECT_DOUBLE_EQ(spread.value, 0.03);
        EXPECT_EQ(change.name, "small");

        // listed at 3%, and just below the drift allowed
        const auto left = worst_spread(results, {{"large", 0.03}});
        std::cout << "  with large listed at 3%: " << left.name << " " << left.value << '\n';
        EXPECT_EQ(left.name, "small");
        const auto drifted = worst_spread(results, {{"large", 0.03 - esker::field::listed_margin + 1e-6}});
        EXPECT_EQ(drifted.name, "small");

        // listed at 2.7%, so 3% is past the margin and counts
        const auto risen = worst_spread(results, {{"large", 0.027}});
        std::cout << "  with large listed at 2.7%: " << risen.name << " " << risen.value << '\n';
        EXPECT_EQ(risen.name, "large");

        // listed at 9%, far above what it measures, so it counts too
        const auto stale = worst_spread(results, {{"large", 0.09}});
        std::cout << "  with large listed at 9%: " << stale.name << " " << stale.value << '\n';
        EXPECT_EQ(stale.name, "large");
        EXPECT_EQ(worst_spread(results, {{"large", 0.03 + esker::field::listed_margin - 1e-6}}).name, "small");
        EXPECT_EQ(worst_spread(results, {{"large", 0.03 + esker::field::listed_margin + 1e-6}}).name, "large");
    }

    // just past the limit a listed case stays out, just within it counts
    const CaseResult above = compared("above", 0.0, 0.0201), below = compared("below", 0.0, 0.0199);
    EXPECT_TRUE(left_out(above, {{"above", 0.0201}}));
    EXPECT_FALSE(left_out(below, {{"below", 0.0199}}));
    EXPECT_FALSE(left_out(above, {{"other", 0.0201}}));

    // a listed case back within the limit counts again
    const std::vector<CaseResult> mended{compared("small", 0.0002, 0.004), compared("back", 0.0001, 0.019)};
    EXPECT_EQ(worst_spread(mended, {{"back", 0.023}}).name, "back");
    EXPECT_FALSE(left_out(mended[1], {{"back", 0.023}}));
    EXPECT_TRUE(left_out(first[1], {{"large", 0.03}}));

    EXPECT_EQ(worst_spread(first, {{"large", 0.03}, {"small", 0.001}}).name, "small");
    const std::vector<CaseResult> missing{compared("x", 0.0, 0.025), compared("y", 0.0, 0.021)};
    expect_failure([&] { worst_spread(missing, {{"x", 0.025}, {"y", 0.021}}); }, {"every case is left out"});
    expect_failure([] { worst_spread({}, {}); }, {"no case"});
    CaseResult lone;
    lone.name = "lone";
    expect_failure([&] { worst_spread({lone}, {}); }, {"lone", "no solver spread"});
    expect_failure([&] { worst_bem_change({lone}); }, {"lone", "no BEM refinement"});
}

// Spread rows of the pending list by corner, with their listed spread; other rows and
// corners are not taken, and a row without its spread fails
TEST(Study, ListedSpreadMisses) {
    const auto tt = listed_spread_misses(pending_path("pending_spread"), "tt");
    const auto ss = listed_spread_misses(pending_path("pending_spread"), "ss");
    std::cout << "  tt lists " << tt.size() << ", ss lists " << ss.size() << '\n';
    ASSERT_EQ(tt.size(), 2u);
    EXPECT_DOUBLE_EQ(tt.at("met1_pair_s1x"), 0.023);
    EXPECT_DOUBLE_EQ(tt.at("li_three"), 0.021);
    ASSERT_EQ(ss.size(), 1u);
    EXPECT_DOUBLE_EQ(ss.at("met5_three"), 0.026);
    EXPECT_TRUE(listed_spread_misses(pending_path("pending_spread"), "ff").empty());
    expect_failure([] { listed_spread_misses(pending_path("absent_pending"), "tt"); }, {"absent_pending"});
    expect_failure([] { listed_spread_misses(pending_path("pending_spread_garbled"), "tt"); },
                   {"pending_spread_garbled", "line 2", "esker:spread:met2_three/tt", "measured spread"});
    expect_failure([] { listed_spread_misses(pending_path("pending_spread_no_case"), "ff"); },
                   {"pending_spread_no_case", "line 2", "must name a case and a corner"});
}

// The widest pair of three solvers, whichever order they come in, named by the pair
TEST(Study, WidestSpreadOfThree) {
    const auto fem = pair_matrix(100.0, 40.0), bem = pair_matrix(101.0, 40.0), hybrid = pair_matrix(97.0, 40.0);
    const std::vector<std::vector<std::pair<std::string, esker::field::Capacitance>>> orders{
        {{"FEM", fem}, {"BEM", bem}, {"hybrid", hybrid}},
        {{"hybrid", hybrid}, {"BEM", bem}, {"FEM", fem}},
        {{"BEM", bem}, {"hybrid", hybrid}, {"FEM", fem}}};
    for (const auto& finest : orders) {
        const auto widest = esker::field::widest_spread(finest);
        ASSERT_TRUE(widest.has_value());
        std::cout << "  widest " << widest->relative << " at " << widest->where << '\n';
        EXPECT_TRUE(widest->where.find("BEM") != std::string::npos);
        EXPECT_TRUE(widest->where.find("hybrid") != std::string::npos);
        EXPECT_GT(widest->relative, esker::field::spread(bem, fem).relative);
        EXPECT_DOUBLE_EQ(widest->relative, esker::field::spread(hybrid, bem).relative);
    }
    EXPECT_FALSE(esker::field::widest_spread({{"FEM", fem}}).has_value());
    EXPECT_FALSE(esker::field::widest_spread({}).has_value());
}

// The worst hybrid change in either order, and a case without the hybrid fails
TEST(Study, WorstHybridChangeEitherOrder) {
    const CaseResult small = hybrid_steps("small", {99.0, 100.0, 100.1}, 0.001);
    const CaseResult large = hybrid_steps("large", {95.0, 99.0, 100.0}, 0.01);
    for (const auto& results : {std::vector<CaseResult>{small, large}, std::vector<CaseResult>{large, small}}) {
        const auto worst = worst_hybrid_change(results);
        EXPECT_EQ(worst.name, "large");
        EXPECT_DOUBLE_EQ(worst.value, 0.01);
    }
    CaseResult lone;
    lone.name = "lone";
    expect_failure([&] { worst_hybrid_change({lone}); }, {"lone", "no hybrid refinement"});
}

// The cheapest step within the target is the first one, and none is given when no step gets there
TEST(Study, CostAtTheSameAccuracy) {
    const CaseResult result = hybrid_steps("case", {98.0, 99.7, 100.1}, 0.004);
    const auto reference = pair_matrix(100.0, 10.0);
    const auto hybrid = esker::field::hybrid_cost(result, reference, 0.005);
    ASSERT_TRUE(hybrid.has_value());
    EXPECT_EQ(hybrid->step, 1);
    EXPECT_EQ(hybrid->unknowns, 200u);
    EXPECT_DOUBLE_EQ(hybrid->seconds, 2.0);
    // the FEM steps run 100.1, 99.7, 98: its first step is already within the target
    const auto fem = esker::field::fem_cost(result, reference, 0.005);
    ASSERT_TRUE(fem.has_value());
    EXPECT_EQ(fem->step, 0);
    EXPECT_EQ(fem->unknowns, 1000u);
    // step 1 is 0.3 off a ground capacitance of 90, 0.333%: just within and just past the target
    EXPECT_FALSE(esker::field::hybrid_cost(result, pair_matrix(120.0, 10.0), 0.005).has_value());
    EXPECT_EQ(esker::field::hybrid_cost(result, reference, 0.0034)->step, 1);
    EXPECT_EQ(esker::field::hybrid_cost(result, reference, 0.0033)->step, 2);
    CaseResult bare;
    bare.name = "bare";
    expect_failure([&] { esker::field::hybrid_cost(bare, reference, 0.005); }, {"bare", "no hybrid steps"});
    expect_failure([&] { esker::field::fem_cost(bare, reference, 0.005); }, {"bare", "no FEM steps"});
}
