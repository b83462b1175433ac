// Stage bench tests
#include "timing/stage_bench.h"

#include "expect_failure.h"

#include <gtest/gtest.h>

#include <iostream>

using namespace esker;
using esker::interconnect::Comparison;

namespace {

const std::string cases = ESKER_SOURCE_DIR "/tests/cases/stage/";

// one point whose own stage delay is off ngspice's by `error`
timing::StagePoint point(const std::string& library, const std::string& driver, const std::string& net, double spice,
                         double error) {
    timing::StagePoint point;
    point.library = library;
    point.driver = driver;
    point.net = net;
    point.edge = "fall";
    point.input_slew = 75e-12;
    point.spice.stage_delay = spice;
    point.own.far_crossing = spice * (1.0 + error);
    point.kit.far_crossing = spice;
    point.opensta.stage_delay = spice;
    return point;
}

// an xor-like cell with both senses from A
timing::Cell xor_cell() {
    timing::Cell cell;
    cell.name = "xor";
    timing::Pin out;
    out.name = "X";
    for (const char* sense : {"positive_unate", "negative_unate"}) {
        timing::TimingArc arc;
        arc.related_pin = "A";
        arc.timing_sense = sense;
        out.timing.push_back(arc);
    }
    cell.pins.push_back(out);
    return cell;
}

}  // namespace

TEST(StageSetup, ReadsDriversSidesAndNets) {
    const auto setup = timing::read_stage_bench(cases + "good.toml");
    ASSERT_EQ(setup.drivers.size(), 2u);
    EXPECT_EQ(setup.drivers[1].cell, "xor2_1");
    EXPECT_EQ(setup.drivers[1].side.at("B"), false);
    ASSERT_EQ(setup.nets.size(), 2u);
    EXPECT_EQ(timing::net_drivers(setup, setup.nets[0]).size(), 2u);
    const auto only = timing::net_drivers(setup, setup.nets[1]);
    ASSERT_EQ(only.size(), 1u);
    EXPECT_EQ(only.front().cell, "xor2_1");
    EXPECT_EQ(setup.input_slews, (std::vector<double>{0.075, 0.4}));
}

TEST(StageSetup, GarbledOrWrongFilesFail) {
    expect_failure([] { timing::read_stage_bench(cases + "garbled.toml"); }, {"garbled.toml"});
    expect_failure([] { timing::read_stage_bench(cases + "unknown_key.toml"); }, {"unknown_key.toml", "load"});
    expect_failure([] { timing::read_stage_bench(cases + "side_level.toml"); }, {"side_level.toml", "0 or 1"});
    expect_failure([] { timing::read_stage_bench(cases + "repeated_driver.toml"); }, {"inv_2 repeats"});
    expect_failure([] { timing::read_stage_bench(cases + "unknown_net_driver.toml"); }, {"drivers must name"});
    expect_failure([] { timing::read_stage_bench(cases + "slews_decreasing.toml"); }, {"must increase"});
    expect_failure([] { timing::read_stage_bench(cases + "no_net.toml"); }, {"[[stage.net]]"});
    expect_failure([] { timing::read_stage_bench(cases + "missing.toml"); }, {"missing.toml"});
}

TEST(StageArc, SenseFollowsTheSideState) {
    const characterise::Function function("(A^B)");
    const timing::Cell cell = xor_cell();
    const timing::StageDriver low{"xor", "A", {{"B", false}}};
    const timing::StageDriver high{"xor", "A", {{"B", true}}};
    EXPECT_EQ(timing::stage_arc(cell, "X", low, function).timing_sense, "positive_unate");
    EXPECT_EQ(timing::stage_arc(cell, "X", high, function).timing_sense, "negative_unate");

    // an input that the side state holds still, and a sense the cell lacks
    expect_failure([&] { timing::stage_arc(cell, "X", low, characterise::Function("(A&B)")); }, {"does not switch"});
    timing::Cell one = cell;
    one.pins[0].timing.pop_back();
    expect_failure([&] { timing::stage_arc(one, "X", high, function); }, {"0 negative_unate arcs"});
    expect_failure([&] { timing::stage_arc(cell, "Y", low, function); }, {"no pin Y"});
}

TEST(StageListed, ReadsDriversAndPointsOfTheCorner) {
    const auto tt = timing::listed_stage_misses(cases + "pending", "tt");
    EXPECT_EQ(tt.drivers, (std::set<std::string>{"hdll/a21oi_2"}));
    ASSERT_EQ(tt.points.size(), 1u);
    EXPECT_NEAR(tt.points.at("hd/nand3_1/li_50um/fall/0.075"), 0.0538, 1e-12);
    const auto ff = timing::listed_stage_misses(cases + "pending", "ff");
    EXPECT_NEAR(ff.points.at("hdll/inv_2/li_50um/fall/0.4"), 0.0506, 1e-12);
    expect_failure([] { timing::listed_stage_misses(cases + "pending_garbled", "tt"); }, {"line 1", "must name"});
    expect_failure([] { timing::listed_stage_misses(cases + "pending_bad_edge", "tt"); }, {"line 1", "must name"});
    expect_failure([] { timing::listed_stage_misses(cases + "pending_no_error", "tt"); }, {"line 1", "measured error"});
    expect_failure([] { timing::listed_stage_misses(cases + "missing", "tt"); }, {"cannot read"});
}

TEST(StageGate, WorstPickedInBothOrders) {
    const auto small = point("hd", "inv_2", "met1_1mm", 200e-12, 0.03);
    const auto large = point("hdll", "inv_2", "met1_1mm", 300e-12, -0.07);
    for (const auto& points : {std::vector{small, large}, std::vector{large, small}}) {
        const Comparison worst = interconnect::worst_comparison(timing::stage_comparisons(points, timing::Source::own));
        std::cout << "  worst: " << worst.where << " ratio " << worst.ratio << '\n';
        EXPECT_EQ(worst.where, large.where());
        EXPECT_NEAR(worst.ratio, 0.07 / 0.05, 1e-9);
    }
}

TEST(StageGate, JustPastEachBound) {
    // 5% of 200 ps, and 2 ps of 30 ps
    auto ratio = [](double spice, double own) {
        auto stage = point("hd", "inv_2", "met1_1mm", spice, own / spice - 1.0);
        return timing::stage_comparisons({stage}, timing::Source::own).front().ratio;
    };
    EXPECT_GT(ratio(200e-12, 210.02e-12), 1.0);
    EXPECT_LT(ratio(200e-12, 209.98e-12), 1.0);
    EXPECT_GT(ratio(30e-12, 32.01e-12), 1.0);
    EXPECT_LT(ratio(30e-12, 31.99e-12), 1.0);
}

TEST(StageGate, ListedMissStaysOutOnlyWhileItMisses) {
    std::vector<timing::StagePoint> points{point("hd", "nand3_1", "li_50um", 120e-12, 0.0538),
                                           point("hd", "nand3_1", "li_50um", 120e-12, 0.02),
                                           point("hd", "inv_2", "li_50um", 120e-12, 0.02)};
    points[1].edge = "rise";
    EXPECT_EQ(points[0].key(), "hd/nand3_1/li_50um/fall/0.075");
    timing::StageListed listed;
    listed.points["hd/nand3_1/li_50um/fall/0.075"] = 0.0538;
    std::vector<std::string> notes;
    auto gated = timing::gated_comparisons(points, listed, notes);

    // the listed point alone stays out, the other edge of its case counts
    ASSERT_EQ(gated.size(), 2u);
    EXPECT_EQ(gated.front().where, points[1].where());
    EXPECT_NE(notes.front().find("left out"), std::string::npos);

    // another point of the case past the bound fails the figure
    points[1].own.far_crossing = 120e-12 * 1.055;
    notes.clear();
    gated = timing::gated_comparisons(points, listed, notes);
    EXPECT_GT(interconnect::worst_comparison(gated).ratio, 1.0);

    // drifted past the margin, it counts again
    listed.points["hd/nand3_1/li_50um/fall/0.075"] = 0.0510;
    notes.clear();
    gated = timing::gated_comparisons(points, listed, notes);
    EXPECT_EQ(gated.size(), 3u);
    EXPECT_NE(notes.front().find("has moved"), std::string::npos);

    // within the bound now, it counts and its row can go
    listed.points.clear();
    listed.points["hd/inv_2/li_50um/fall/0.075"] = 0.02;
    notes.clear();
    gated = timing::gated_comparisons(points, listed, notes);
    EXPECT_EQ(gated.size(), 3u);
    EXPECT_NE(notes.front().find("can go"), std::string::npos);

    // a point the run lacks, and a run left with nothing
    listed.points = {{"hd/a21oi_2/li_50um/fall/0.075", 0.06}};
    expect_failure([&] { timing::gated_comparisons(points, listed, notes); }, {"not a point of this run"});
    listed.points = {{"hd/nand3_1/li_50um/fall/0.075", 0.0538}};
    expect_failure([&] { timing::gated_comparisons({points[0]}, listed, notes); }, {"nothing to hold"});
}

TEST(StageLines, ReadsTimesAndFailsOnGarbledOrRepeated) {
    const std::string text =
        "Startpoint: in\n"
        "stage 0.1 inv_2_met1_1mm rise driver_delay 0.3 driver_slew 0.4 stage_delay 0.35 receiver_slew 0.6\n";
    const auto lines = timing::parse_stage_lines(text, "sta.log");
    const auto& times = lines.at({"0.1", "inv_2_met1_1mm", "rise"});
    EXPECT_NEAR(times.driver_delay, 0.3e-9, 1e-21);
    EXPECT_NEAR(times.wire_delay, 0.05e-9, 1e-21);
    EXPECT_NEAR(times.receiver_slew, 0.6e-9, 1e-21);
    expect_failure([&] { timing::parse_stage_lines(text + text, "sta.log"); }, {"sta.log:4", "second stage line"});
    expect_failure([] { timing::parse_stage_lines("stage 0.1 x up driver_delay 1 driver_slew 1 stage_delay 1 receiver_slew 1\n", "sta.log"); },
                   {"sta.log:1", "garbled"});
    expect_failure([] { timing::parse_stage_lines("stage 0.1 x rise driver_delay 1 driver_slew nan stage_delay 1 receiver_slew 1\n", "sta.log"); },
                   {"garbled"});
}
