// Characterisation rules
#include "characterise/characterise.h"
#include "characterise/deck.h"
#include "characterise/setup.h"
#include "config/toml_file.h"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <gtest/gtest.h>

using namespace esker::characterise;

TEST(ArcBound, FivePercentOrTwoPicoseconds) {
    // 5% of 100 ps is 5 ps
    EXPECT_TRUE(within_arc_bound(0.1049, 0.100));
    EXPECT_FALSE(within_arc_bound(0.1051, 0.100));
    EXPECT_FALSE(within_arc_bound(0.0949, 0.100));
    // below 40 ps the 2 ps floor governs
    EXPECT_TRUE(within_arc_bound(0.0219, 0.020));
    EXPECT_FALSE(within_arc_bound(0.0221, 0.020));
    EXPECT_TRUE(within_arc_bound(-0.0129, -0.0148));
    EXPECT_FALSE(within_arc_bound(-0.0127, -0.0148));
}

TEST(LoadIndex, OutputPinCapacitanceIsPartOfTheIndex) {
    // hd ebufn_2 at tt: first index 3.2537 fF with Z's own 2.754 fF leaves 0.4997 fF attached
    EXPECT_NEAR(attached_load(0.0032537, 0.002754), 0.0004997, 1e-10);
    EXPECT_DOUBLE_EQ(attached_load(0.0005, 0.0), 0.0005);
    EXPECT_THROW(attached_load(0.002754, 0.002754), std::runtime_error);
    EXPECT_THROW(attached_load(0.0027, 0.002754), std::runtime_error);
    EXPECT_NO_THROW(attached_load(0.0027541, 0.002754));
    EXPECT_THROW(attached_load(0.001, -0.0001), std::runtime_error);
}

TEST(Growth, SplitsMarkedIntervalsAtTheirMidpoints) {
    std::vector<double> axis{0.01, 0.1, 1.5};
    EXPECT_EQ(split_intervals(axis, {false, true}), (std::vector<double>{0.01, 0.1, 0.8, 1.5}));
    EXPECT_EQ(split_intervals(axis, {true, false}), (std::vector<double>{0.01, 0.055, 0.1, 1.5}));
    EXPECT_EQ(split_intervals(axis, {false, false}), axis);
    EXPECT_THROW(split_intervals(axis, {true}), std::runtime_error);
}

TEST(Growth, SplitsTheWorstIntervalsWithinTheIndexCount) {
    // three intervals miss, but the axis has room for two more points
    std::vector<double> ratios{1.4, 0.6, 3.0, 2.2};
    EXPECT_EQ(choose_splits(ratios, 2), (std::vector<bool>{false, false, true, true}));
    EXPECT_EQ(choose_splits(ratios, 5), (std::vector<bool>{true, false, true, true}));
    EXPECT_EQ(choose_splits(ratios, 0), (std::vector<bool>{false, false, false, false}));

    // unequal values in both orders, and a tie going to the earlier interval
    EXPECT_EQ(choose_splits({1.2, 1.3}, 1), (std::vector<bool>{false, true}));
    EXPECT_EQ(choose_splits({1.3, 1.2}, 1), (std::vector<bool>{true, false}));
    EXPECT_EQ(choose_splits({1.5, 1.5}, 1), (std::vector<bool>{true, false}));

    // just within the bound is never split
    EXPECT_EQ(choose_splits({1.0, 1.0001}, 2), (std::vector<bool>{false, true}));
}

TEST(OutputCapacitance, ChargeOverTheSwing) {
    // 7.87 fC over 1.8 V on both edges of one state, 9.44 and 8.62 fC in the other
    EXPECT_NEAR(output_capacitance({7.87e-15, 7.87e-15, 9.44e-15, 8.62e-15}, 1.8, "Z"), 33.8e-15 / 4 / 1.8, 1e-21);
    EXPECT_THROW(output_capacitance({7.87e-15, -7.87e-15}, 1.8, "Z"), std::runtime_error);
    EXPECT_THROW(output_capacitance({7.87e-15, 0.0}, 1.8, "Z"), std::runtime_error);
    EXPECT_THROW(output_capacitance({}, 1.8, "Z"), std::runtime_error);
    EXPECT_THROW(output_capacitance({7.87e-15}, 0.0, "Z"), std::runtime_error);
    EXPECT_THROW(output_capacitance({std::nan("")}, 1.8, "Z"), std::runtime_error);
}

TEST(Midpoint, ErrorAgainstTheBound) {
    MidpointError within{"A->Y cell_rise", 0.055, 0.105, 0.4270, 0.4284};
    EXPECT_TRUE(within.within_bound());
    EXPECT_NEAR(within.error_ps(), 1.4, 1e-9);
    MidpointError miss{"A->Y cell_fall", 0.055, 0.105, 0.200, 0.220};
    EXPECT_FALSE(miss.within_bound());
    EXPECT_NEAR(miss.bound_ratio(), 20.0 / 11.0, 1e-9);
}

TEST(Midpoint, WorstIsFurthestPastItsBoundInEitherOrder) {
    // 3 ps on 20 ps is 1.5 bounds; 8 ps on 200 ps is 0.8 bounds
    MidpointError small{"A->Y cell_fall", 0.01, 0.0005, 0.023, 0.020};
    MidpointError large{"A->Y cell_fall", 1.5, 0.33, 0.208, 0.200};
    EXPECT_EQ(worst_midpoint({small, large}), 0u);
    EXPECT_EQ(worst_midpoint({large, small}), 1u);
    EXPECT_EQ(worst_midpoint({small, small}), 0u);
    EXPECT_THROW(worst_midpoint({}), std::runtime_error);
}

TEST(Leakage, TwoGminsMustAgree) {
    // hd inv_2 at ss with A low: 4.279e-15 W at gmin 1e-15 against 1.112e-16 W at 1e-21
    EXPECT_THROW(converged_leakage(4.279e-15, 1.11161e-16, "ss"), std::runtime_error);
    EXPECT_THROW(converged_leakage(1.11161e-16, 4.279e-15, "ss"), std::runtime_error);
    EXPECT_DOUBLE_EQ(converged_leakage(4.08442e-13, 4.08442e-13, "tt"), 4.08442e-13);

    // 2% of the larger value is the limit
    EXPECT_NO_THROW(converged_leakage(1.0e-12, 0.981e-12, "edge"));
    EXPECT_THROW(converged_leakage(1.0e-12, 0.979e-12, "edge"), std::runtime_error);
    EXPECT_THROW(converged_leakage(0.979e-12, 1.0e-12, "edge"), std::runtime_error);
    EXPECT_DOUBLE_EQ(converged_leakage(0.0, 0.0, "zero"), 0.0);

    // below 5e-15 W the floor of 1e-16 W governs: hdll nand3_1 at ss read -4.0e-17 and -0 W
    EXPECT_DOUBLE_EQ(converged_leakage(-3.9968e-17, -0.0, "floor"), -3.9968e-17);
    EXPECT_NO_THROW(converged_leakage(3.0e-16, 2.01e-16, "floor"));
    EXPECT_THROW(converged_leakage(3.0e-16, 1.99e-16, "floor"), std::runtime_error);
    EXPECT_THROW(converged_leakage(1.99e-16, 3.0e-16, "floor"), std::runtime_error);
}

TEST(Setup, TextKeyNamesItsFault) {
    const toml::table table = toml::parse("name = \"inv_2\"\nnumber = 2\nempty = \"\"\n");
    EXPECT_EQ(esker::config::need_text(table, "name", "here"), "inv_2");
    auto message = [&](const std::string& key) {
        try {
            esker::config::need_text(table, key, "here");
        } catch (const std::runtime_error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };
    EXPECT_EQ(message("cell"), "here: needs 'cell'");
    EXPECT_EQ(message("number"), "here: 'number' must be text");
    EXPECT_EQ(message("empty"), "here: 'empty' is empty");
}

TEST(Setup, ProjectSetupReads) {
    auto setup = read_setup(std::string(ESKER_SOURCE_DIR) + "/config/characterise.toml");
    EXPECT_DOUBLE_EQ(setup.corner("ss").vdd, 1.44);
    EXPECT_EQ(setup.library("hdll").prefix, "sky130_fd_sc_hdll__");
    EXPECT_EQ(setup.cell("inv_2").outputs.at(0).first, "Y");
    EXPECT_TRUE(setup.cell("inv_2").three_state.empty());
    EXPECT_EQ(setup.cell("ebufn_2").three_state.at("Z"), "(TE_B)");
    EXPECT_THROW(setup.library("nokit"), std::runtime_error);
    EXPECT_EQ(setup.netlist("sky130_fd_sc_hd__inv_2"), "build/extracted/sky130_fd_sc_hd__inv_2.spice");

    // every {cell} of the pattern is replaced
    setup.netlists = "{cell}/{cell}.spice";
    EXPECT_EQ(setup.netlist("x"), "x/x.spice");
}

TEST(Setup, GarbledSetupFails) {
    EXPECT_THROW(read_setup(std::string(ESKER_SOURCE_DIR) + "/tests/cases/setup_garbled.toml"), std::runtime_error);
    EXPECT_THROW(read_setup(std::string(ESKER_SOURCE_DIR) + "/tests/cases/setup_no_corner.toml"), std::runtime_error);
    EXPECT_THROW(read_setup("/nonexistent/setup.toml"), std::runtime_error);
}

TEST(Netlist, PortsInSubcktOrder) {
    std::string netlist = std::string(ESKER_SOURCE_DIR) + "/tests/cases/inv_ports.spice";
    EXPECT_EQ(subckt_ports(netlist, "sky130_fd_sc_hd__inv_2"),
              (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_THROW(subckt_ports(netlist, "sky130_fd_sc_hd__inv_4"), std::runtime_error);
}

TEST(Lef, AreaFromSize) {
    std::string lef = std::string(ESKER_SOURCE_DIR) + "/tests/cases/cells.lef";
    EXPECT_NEAR(lef_area(lef, "demo_inv_2"), 1.38 * 2.72, 1e-12);
    EXPECT_NEAR(lef_area(lef, "demo_inv_4"), 1.84 * 2.72, 1e-12);
    EXPECT_THROW(lef_area(lef, "demo_bad"), std::runtime_error);
    EXPECT_THROW(lef_area(lef, "demo_absent"), std::runtime_error);
}

TEST(Rebuild, CellAbsentFromTheCommittedLibraryStaysOut) {
    // the committed library lacks inv_2, so nothing is simulated and nothing fails
    auto previous = std::filesystem::current_path();
    std::filesystem::current_path(ESKER_SOURCE_DIR);
    Options options;
    options.setup = "tests/cases/setup_rebuild.toml";
    options.library = "hd";
    options.corner = "tt";
    options.cells = {"inv_2"};
    options.grid_from = "tests/cases/nand2_liberty_gaps.lib";
    options.work = std::filesystem::temp_directory_path() / "esker_rebuild_test";
    Outcome outcome = characterise(options);
    std::filesystem::current_path(previous);
    ASSERT_EQ(outcome.cells.size(), 1u);
    EXPECT_FALSE(outcome.cells[0].written);
    EXPECT_FALSE(outcome.cells[0].error);
    EXPECT_NE(outcome.cells[0].reason.find("not in tests/cases/nand2_liberty_gaps.lib"), std::string::npos);
    EXPECT_EQ(outcome.cells[0].transients, 0u);
    EXPECT_TRUE(outcome.library.cells.empty());
}

namespace {

// Characterises the three-state buffer with the fake simulator, which answers
// every measure; FAKE_FAIL and FAKE_XD_CROSSES steer what it fails
Outcome fake_three_state_run(const std::string& fail, bool crosses, const std::string& folder,
                             const std::string& slow_blocks = "", bool grow = false) {
    auto previous = std::filesystem::current_path();
    std::filesystem::current_path(ESKER_SOURCE_DIR);
    setenv("FAKE_FAIL", fail.c_str(), 1);
    setenv("FAKE_SLOW_BLOCKS", slow_blocks.c_str(), 1);
    if (crosses)
        setenv("FAKE_XD_CROSSES", "1", 1);
    else
        unsetenv("FAKE_XD_CROSSES");
    Options options;
    options.setup = "tests/cases/setup_ebufn.toml";
    options.library = "hd";
    options.corner = "tt";
    options.cells = {"ebufn_2"};
    options.jobs = 2;
    options.grow = grow;
    options.simulator = std::string(ESKER_SOURCE_DIR) + "/tests/cases/fake_ngspice";
    options.work = (std::filesystem::temp_directory_path() / folder).string();
    Outcome outcome;
    try {
        outcome = characterise(options);
    } catch (...) {
        std::filesystem::current_path(previous);
        throw;
    }
    std::filesystem::current_path(previous);
    unsetenv("FAKE_FAIL");
    unsetenv("FAKE_XD_CROSSES");
    unsetenv("FAKE_SLOW_BLOCKS");
    return outcome;
}

const ArcOutcome* find_arc(const CellOutcome& cell, const std::string& name) {
    for (const auto& arc : cell.arcs)
        if (arc.name == name) return &arc;
    return nullptr;
}

}  // namespace

TEST(ThreeState, FailedDisableMeasureListsTheArcAndWritesTheCell) {
    Outcome outcome = fake_three_state_run("", false, "esker_three_state_listed");
    ASSERT_EQ(outcome.cells.size(), 1u);
    const CellOutcome& cell = outcome.cells[0];
    ASSERT_TRUE(cell.written) << cell.reason;

    const ArcOutcome* disable = find_arc(cell, "TE_B->Z three_state_disable");
    ASSERT_NE(disable, nullptr);
    EXPECT_FALSE(disable->written);
    EXPECT_NE(disable->reason.find("no crossing"), std::string::npos);
    ASSERT_NE(find_arc(cell, "TE_B->Z three_state_enable"), nullptr);
    EXPECT_TRUE(find_arc(cell, "TE_B->Z three_state_enable")->written);
    EXPECT_TRUE(find_arc(cell, "A->Z positive_unate")->written);

    // Z is three-state, with the capacitance the fake's 9 fC over 1.8 V gives
    ASSERT_EQ(outcome.library.cells.size(), 1u);
    const auto* pin = outcome.library.cells[0].pin("Z");
    ASSERT_NE(pin, nullptr);
    EXPECT_EQ(pin->three_state, "(TE_B)");
    ASSERT_TRUE(pin->capacitance);
    EXPECT_NEAR(*pin->capacitance, 0.005, 1e-12);
    ASSERT_EQ(pin->timing.size(), 2u);
    EXPECT_EQ(pin->timing[0].timing_type, "combinational");
    EXPECT_EQ(pin->timing[1].timing_type, "three_state_enable");
    EXPECT_EQ(pin->timing[1].timing_sense, "negative_unate");

    // the kit's first index, 3.2537 fF with its own Z of 2.754 fF, moved onto the measured 5 fF
    EXPECT_NEAR(pin->timing[0].tables.at("cell_rise").index2.front(), 0.0032537 - 0.002754 + 0.005, 1e-12);

    // Both edges draw the fake's same energy over the same window, so rise less fall
    // is the C*V^2 of the whole index, Z's own 5 fF included, as OpenSTA counts the net
    for (const auto& power : pin->internal_power) {
        if (power.related_pin != "A") continue;
        double index = power.rise_power->index2.front();
        double rise = power.rise_power->values(0, 0);
        double fall = power.fall_power->values(0, 0);
        EXPECT_NEAR(rise - fall, -index * 1.8 * 1.8, 1e-9);
        EXPECT_GT(std::abs(rise - fall) - (index - 0.005) * 1.8 * 1.8, 0.01);
    }

    // one internal power group per side state of the enable, by its when
    std::vector<std::string> whens;
    for (const auto& power : pin->internal_power)
        if (power.related_pin == "TE_B") whens.push_back(power.when);
    EXPECT_EQ(whens, (std::vector<std::string>{"!A", "A"}));
}

TEST(ThreeState, FailedMeasureElsewhereLeavesTheCellOut) {
    Outcome outcome = fake_three_state_run("p00000_d1", false, "esker_three_state_failed");
    ASSERT_EQ(outcome.cells.size(), 1u);
    EXPECT_FALSE(outcome.cells[0].written);
    EXPECT_TRUE(outcome.cells[0].error);
    EXPECT_NE(outcome.cells[0].reason.find("p00000_d1 failed"), std::string::npos) << outcome.cells[0].reason;
    EXPECT_TRUE(outcome.library.cells.empty());

    // an enabling-edge measure is no different
    Outcome enable = fake_three_state_run("p00049_de", false, "esker_three_state_enable_failed");
    EXPECT_FALSE(enable.cells[0].written);
    EXPECT_NE(enable.cells[0].reason.find("p00049_de failed"), std::string::npos) << enable.cells[0].reason;

    // and nor is the output capacitance run
    Outcome capacitance = fake_three_state_run("cz0_qf", false, "esker_three_state_capacitance_failed");
    EXPECT_FALSE(capacitance.cells[0].written);
    EXPECT_NE(capacitance.cells[0].reason.find("cz0_qf failed"), std::string::npos) << capacitance.cells[0].reason;
}

TEST(ThreeState, ArcThatMissesTakesItsCellOut) {
    // every enable midpoint reads twice the table, so that arc grows and still misses
    Outcome outcome = fake_three_state_run("", false, "esker_three_state_grown", "enables", true);
    ASSERT_EQ(outcome.cells.size(), 1u);
    const CellOutcome& cell = outcome.cells[0];
    EXPECT_FALSE(cell.written);
    EXPECT_FALSE(cell.error);
    EXPECT_NE(cell.reason.find("TE_B->Z three_state_enable is left out"), std::string::npos) << cell.reason;
    EXPECT_TRUE(outcome.library.cells.empty());

    const ArcOutcome* enable = find_arc(cell, "TE_B->Z three_state_enable");
    ASSERT_NE(enable, nullptr);
    EXPECT_NE(enable->reason.find("misses"), std::string::npos) << enable->reason;
    // 7 indices grow to 13, then one more split fills the axis at 14
    EXPECT_EQ(enable->rounds, 2);
    EXPECT_EQ(enable->grid.slews.size(), 14u);
    EXPECT_EQ(enable->grid.loads.size(), 14u);

    // A's own arc met the bound on the kit's grid
    const ArcOutcome* combinational = find_arc(cell, "A->Z positive_unate");
    ASSERT_NE(combinational, nullptr);
    EXPECT_TRUE(combinational->reason.empty()) << combinational->reason;
    EXPECT_EQ(combinational->grid.slews.size(), 7u);
}

TEST(ThreeState, OutputThatMovesAfterDisableStopsTheCell) {
    Outcome outcome = fake_three_state_run("", true, "esker_three_state_crosses");
    ASSERT_EQ(outcome.cells.size(), 1u);
    EXPECT_FALSE(outcome.cells[0].written);
    EXPECT_TRUE(outcome.cells[0].error);
    EXPECT_NE(outcome.cells[0].reason.find("after the driver was turned off"), std::string::npos)
        << outcome.cells[0].reason;
}

TEST(ThreeState, EnableBlockHoldsTheOutputAtTheOtherRail) {
    fake_three_state_run("", false, "esker_three_state_deck");
    std::string deck = read_text(
        (std::filesystem::temp_directory_path() / "esker_three_state_deck/hd/tt/ebufn_2/round0/deck.sp").string());

    // the hold: a conductance from Z to a rail that falls to zero at t0
    EXPECT_NE(deck.find("bhold_z out_z hold_z i=v(hold_z_on)*(v(out_z)-v(hold_z))"), std::string::npos);
    EXPECT_NE(deck.find("vhold_z_on hold_z_on 0 pwl(0 {z_on} {t0} {z_on} {t0+1p} 0)"), std::string::npos);

    // an enable with A high: TE_B from high to low, Z held low first and timed rising
    std::size_t block = deck.find("* TE_B enables Z");
    ASSERT_NE(block, std::string::npos);
    std::size_t rising = deck.find("side A\n", block);
    ASSERT_NE(rising, std::string::npos);
    std::string text = deck.substr(rising, deck.find("destroy all", rising) - rising);
    EXPECT_NE(text.find("alterparam te_b_lo=1.8\nalterparam te_b_hi=0"), std::string::npos) << text;
    EXPECT_NE(text.find("alterparam a_lo=1.8\nalterparam a_hi=1.8"), std::string::npos) << text;
    EXPECT_NE(text.find("alterparam z_rail=0\nalterparam z_on=1"), std::string::npos) << text;
    EXPECT_NE(text.find("val=0.9 fall=1 targ v(out_z) val=0.9 rise=1"), std::string::npos) << text;

    // the disabling edge: a run of its own from the driven output, the hold released
    std::size_t disabling = deck.find("destroy all", rising);
    std::string back = deck.substr(disabling, deck.find("destroy all", disabling + 1) - disabling);
    EXPECT_NE(back.find("alterparam te_b_lo=0\nalterparam te_b_hi=1.8"), std::string::npos) << back;
    EXPECT_NE(back.find("alterparam z_rail=0\nalterparam z_on=0"), std::string::npos) << back;
    EXPECT_NE(back.find("reset\ntran "), std::string::npos) << back;
    EXPECT_NE(back.find("_xd trig v(in_te_b) val=0.9 rise=1 targ"), std::string::npos) << back;
    EXPECT_EQ(back.find("td="), std::string::npos) << back;

    // A's own arc keeps the driver on
    std::size_t combinational = deck.find("* A to Z");
    ASSERT_NE(combinational, std::string::npos);
    std::string arc = deck.substr(combinational, deck.find("reset", combinational) - combinational);
    EXPECT_NE(arc.find("alterparam te_b_lo=0\nalterparam te_b_hi=0"), std::string::npos) << arc;
    EXPECT_NE(arc.find("alterparam z_rail=0\nalterparam z_on=0"), std::string::npos) << arc;

    // the output capacitance deck: TE_B high, Z swung by its own source, no load on it
    std::string outputs = read_text(
        (std::filesystem::temp_directory_path() / "esker_three_state_deck/hd/tt/ebufn_2/round_outputs/deck.sp")
            .string());
    EXPECT_NE(outputs.find("vout out_z 0 pwl("), std::string::npos);
    EXPECT_EQ(outputs.find("cload"), std::string::npos);
    EXPECT_NE(outputs.find("alterparam a_level=0\nalterparam te_b_level=1.8"), std::string::npos);
    EXPECT_NE(outputs.find("alterparam a_level=1.8\nalterparam te_b_level=1.8"), std::string::npos);
    EXPECT_EQ(outputs.find("te_b_level=0\n"), std::string::npos);
}

TEST(Transient, EachInputEdgeRunsFromASettledCell) {
    fake_three_state_run("", false, "esker_settled_edges");
    std::string deck = read_text(
        (std::filesystem::temp_directory_path() / "esker_settled_edges/hd/tt/ebufn_2/round0/deck.sp").string());

    // one input edge per source, flat before t0
    EXPECT_NE(deck.find("vin_a in_a 0 pwl(0 {a_lo} {t0} {a_lo} {t0+ramp} {a_hi})\n"), std::string::npos) << deck;
    EXPECT_EQ(deck.find("width"), std::string::npos);

    // A rising in one run, falling in the next, each measured from t0
    std::size_t block = deck.find("* A to Z");
    ASSERT_NE(block, std::string::npos);
    std::size_t first_end = deck.find("destroy all", block);
    std::size_t second_end = deck.find("destroy all", first_end + 1);
    ASSERT_NE(second_end, std::string::npos);
    std::string rising = deck.substr(block, first_end - block);
    std::string falling = deck.substr(first_end, second_end - first_end);
    std::cout << "  rising run:\n" << rising << "  falling run:\n" << falling;

    EXPECT_NE(rising.find("alterparam a_lo=0\nalterparam a_hi=1.8"), std::string::npos);
    EXPECT_NE(falling.find("alterparam a_lo=1.8\nalterparam a_hi=0"), std::string::npos);
    for (const std::string* run : {&rising, &falling}) {
        EXPECT_NE(run->find("alterparam te_b_lo=0\nalterparam te_b_hi=0"), std::string::npos);
        EXPECT_NE(run->find("reset\ntran "), std::string::npos);
        EXPECT_EQ(run->find("td="), std::string::npos);
    }
    EXPECT_NE(rising.find("_d1 trig v(in_a) val=0.9 rise=1 targ v(out_z) val=0.9 rise=1"), std::string::npos);
    EXPECT_NE(falling.find("_d2 trig v(in_a) val=0.9 fall=1 targ v(out_z) val=0.9 fall=1"), std::string::npos);

    // both energy windows are t0 to t1, the end of each run
    std::string window = rising.substr(rising.find("_e1 integ i(vvpwr) from="));
    window = window.substr(window.find("from="), window.find('\n') - window.find("from="));
    EXPECT_NE(falling.find("_e2 integ i(vvpwr) " + window), std::string::npos) << window;
    std::string stop = window.substr(window.find("to=") + 3);
    EXPECT_NE(rising.find(" " + stop + " 0 "), std::string::npos) << stop;
}

TEST(Setup, ThreeStateOnAPinThatIsNoOutputFails) {
    EXPECT_THROW(read_setup(std::string(ESKER_SOURCE_DIR) + "/tests/cases/setup_three_state_unknown.toml"),
                 std::runtime_error);
}
