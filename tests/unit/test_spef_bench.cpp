// spef bench parsing and comparison tests
#include "interconnect/spef_bench.h"

#include "expect_failure.h"

#include <gtest/gtest.h>

#include <iostream>
#include <string>

using namespace esker::interconnect;

namespace {

std::string case_path(const std::string& name) {
    return std::string(ESKER_SOURCE_DIR) + "/tests/cases/spef/" + name + ".toml";
}

const std::string script_output =
    "Startpoint: in (input port)\n"
    "timing 0.05 rise driver_delay 0.279072 driver_slew 0.552271 wire_delay 0.180688 load_slew 0.651981\n"
    "timing 0.05 fall driver_delay 0.068351 driver_slew 0.197407 wire_delay 0.187731 load_slew 0.414034\n"
    "timing 0.5 rise driver_delay 0.496408 driver_slew 0.565770 wire_delay 0.177964 load_slew 0.662745\n"
    "timing 0.5 fall driver_delay 0.245696 driver_slew 0.297919 wire_delay 0.171064 load_slew 0.459479\n";

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("test text lacks " + from);
    return text.replace(at, from.size(), to);
}

Timings one_edge(double delay) {
    Timings timings;
    timings[{"0.05", "rise"}] = {delay, 0.1, 0.05, 0.2};
    return timings;
}

}  // namespace

TEST(SpefBenchSetup, ReadsTheSampleNets) {
    const auto setup = read_spef_bench(case_path("good"));
    ASSERT_EQ(setup.nets.size(), 1u);
    EXPECT_EQ(setup.nets[0].name, "met1_1mm");
    EXPECT_EQ(setup.nets[0].wire, "wire");
    EXPECT_DOUBLE_EQ(setup.nets[0].length, 1000.0);
    EXPECT_EQ(setup.input_slews, (std::vector<double>{0.05, 0.5}));
    EXPECT_EQ(setup.receiver_output, "Y");
    const auto project = read_spef_bench(std::string(ESKER_SOURCE_DIR) + "/config/interconnect.toml");
    std::cout << "  the project's set-up holds " << project.nets.size() << " nets\n";
    EXPECT_GE(project.nets.size(), 4u);
}

TEST(SpefBenchSetup, RejectsBadSetups) {
    expect_failure([] { read_spef_bench(case_path("slews_decreasing")); }, {"input_slews must increase"});
    expect_failure([] { read_spef_bench(case_path("name_repeated")); }, {"net 2", "repeats"});
    expect_failure([] { read_spef_bench(case_path("name_not_identifier")); }, {"1mm_met1", "Verilog identifier"});
    expect_failure([] { read_spef_bench(case_path("no_receiver_output")); }, {"receiver_output"});
    expect_failure([] { read_spef_bench(case_path("no_net")); }, {"[[spef.net]]"});
    expect_failure([] { read_spef_bench(case_path("zero_length")); }, {"net 1", "length must be positive"});
    expect_failure([] { read_spef_bench(case_path("missing")); }, {"missing"});
}

TEST(SpefBenchTimings, ReadsEverySlewAndEdge) {
    const auto timings = parse_timings(script_output, {0.05, 0.5}, "sta.log");
    ASSERT_EQ(timings.size(), 4u);
    EXPECT_DOUBLE_EQ(timings.at({"0.5", "fall"}).wire_delay, 0.171064);
    EXPECT_DOUBLE_EQ(timings.at({"0.05", "rise"}).load_slew, 0.651981);
}

TEST(SpefBenchTimings, GarbledOrMissingLinesFail) {
    expect_failure([] { parse_timings(replaced(script_output, "0.180688", "0.18.0688"), {0.05, 0.5}, "sta.log"); },
                   {"sta.log:2", "garbled"});
    expect_failure([] { parse_timings(replaced(script_output, "wire_delay 0.187731", "wire 0.187731"), {0.05, 0.5},
                                      "sta.log"); },
                   {"sta.log:3", "garbled"});
    expect_failure([] { parse_timings(replaced(script_output, "0.05 fall", "0.05 up"), {0.05, 0.5}, "sta.log"); },
                   {"sta.log:3"});
    expect_failure([] { parse_timings(replaced(script_output, "0.459479", "0.459479 9"), {0.05, 0.5}, "sta.log"); },
                   {"sta.log:5"});
    expect_failure([] { parse_timings(replaced(script_output, "0.5 fall", "0.5 rise"), {0.05, 0.5}, "sta.log"); },
                   {"sta.log:5", "second timing line"});
    expect_failure([] { parse_timings(replaced(script_output, "timing 0.5 fall", "nothing"), {0.05, 0.5}, "sta.log"); },
                   {"no timing line for slew 0.5 fall"});
    expect_failure([] { parse_timings(script_output, {0.05}, "sta.log"); }, {"not asked for"});
    expect_failure([] { parse_timings("", {0.05}, "empty.log"); }, {"no timing line"});
}

TEST(SpefBenchTimings, CountsWarningsAndErrors) {
    const std::string log = "Warning: tiny.lib line 3, unknown attribute\n"
                            "Error: top.v line 2, syntax error\n"
                            "a line that says Warning later\n"
                            "Warnings off\n";
    EXPECT_EQ(count_messages(log), 3);
    EXPECT_EQ(count_messages(script_output), 0);
}

// 5% of 100 ps is 5 ps; below 40 ps the 2 ps floor holds
TEST(SpefBenchCompare, StageBoundByHand) {
    EXPECT_DOUBLE_EQ(stage_bound(0.1), 0.005);
    EXPECT_DOUBLE_EQ(stage_bound(0.02), 0.002);
    EXPECT_DOUBLE_EQ(stage_bound(0.04), 0.002);
    EXPECT_DOUBLE_EQ(stage_bound(-0.1), 0.005);
}

TEST(SpefBenchCompare, JustPastEachLimit) {
    // 5.02 ps off 100 ps, and 4.98
    auto past = compare_timings(one_edge(0.10502), one_edge(0.1), {"rise"}, "net");
    auto within = compare_timings(one_edge(0.10498), one_edge(0.1), {"rise"}, "net");
    std::cout << "  5.02 ps off 100 ps: " << past[0].ratio << ", 4.98 ps: " << within[0].ratio << '\n';
    EXPECT_GT(past[0].ratio, 1.0);
    EXPECT_LT(within[0].ratio, 1.0);
    EXPECT_NEAR(past[0].ratio, 1.004, 1e-9);
    EXPECT_NEAR(past[0].relative, 0.0502, 1e-9);

    // 2.01 ps off 20 ps, and 1.99
    past = compare_timings(one_edge(0.02201), one_edge(0.02), {"rise"}, "net");
    within = compare_timings(one_edge(0.01801), one_edge(0.02), {"rise"}, "net");
    EXPECT_NEAR(past[0].ratio, 1.005, 1e-9);
    EXPECT_NEAR(within[0].ratio, 0.995, 1e-9);

    // each quantity is compared
    ASSERT_EQ(past.size(), 4u);
    EXPECT_NE(past[2].where.find("wire delay"), std::string::npos);
}

TEST(SpefBenchCompare, OnlyTheEdgesAskedForAndNoneMissing) {
    Timings both = one_edge(0.1);
    both[{"0.05", "fall"}] = {0.5, 0.1, 0.05, 0.2};
    const auto rise = compare_timings(one_edge(0.1), both, {"rise"}, "net");
    EXPECT_EQ(rise.size(), 4u);
    expect_failure([&] { compare_timings(one_edge(0.1), both, {"rise", "fall"}, "net"); }, {"0.05 fall"});
    expect_failure([&] { compare_timings(both, both, {"either"}, "net"); }, {"nothing to compare"});
}

TEST(SpefBenchCompare, WorstInEitherOrder) {
    Comparison small{"small", 0.0, 0.0, 0.3, 0.02};
    Comparison large{"large", 0.0, 0.0, 1.7, 0.01};
    EXPECT_EQ(worst_comparison({small, large}).where, "large");
    EXPECT_EQ(worst_comparison({large, small}).where, "large");
    EXPECT_EQ(worst_comparison({small, large}, &Comparison::relative).where, "small");
    EXPECT_EQ(worst_comparison({large, small}, &Comparison::relative).where, "small");
    expect_failure([] { worst_comparison({}); }, {"no comparison"});
}
