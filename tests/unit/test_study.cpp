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
