// Bench set-up and worst-figure tests
#include "field/study.h"

#include "expect_failure.h"

#include <gtest/gtest.h>

#include <iostream>
#include <string>
#include <vector>

using esker::field::CaseResult;
using esker::field::InterconnectSetup;
using esker::field::PlateResult;
using esker::field::read_interconnect_setup;
using esker::field::worst_case;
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
    result.fem.last_change = {grid, "C(a,a)"};
    result.fem.truncation_change = {domain, "Cg(a)"};
    return result;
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
    EXPECT_EQ(&first[0].fem.worst(), &first[0].fem.last_change);
    EXPECT_EQ(&first[1].fem.worst(), &first[1].fem.truncation_change);
    expect_failure([] { worst_case({}); }, {"no case"});
}
