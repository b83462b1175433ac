// Characterisation rules
#include "characterise/characterise.h"
#include "characterise/setup.h"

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
    // hd inv_2 at ss with A low: 1.212e-16 W at 1e-18 against 1.112e-16 W at 1e-21
    EXPECT_THROW(converged_leakage(1.21153e-16, 1.11161e-16, "ss"), std::runtime_error);
    EXPECT_THROW(converged_leakage(1.11161e-16, 1.21153e-16, "ss"), std::runtime_error);
    EXPECT_DOUBLE_EQ(converged_leakage(4.08442e-13, 4.08442e-13, "tt"), 4.08442e-13);
    // 2% of the larger value is the limit
    EXPECT_NO_THROW(converged_leakage(1.0e-12, 0.981e-12, "edge"));
    EXPECT_THROW(converged_leakage(1.0e-12, 0.979e-12, "edge"), std::runtime_error);
    EXPECT_THROW(converged_leakage(0.979e-12, 1.0e-12, "edge"), std::runtime_error);
    EXPECT_DOUBLE_EQ(converged_leakage(0.0, 0.0, "zero"), 0.0);
}

TEST(Setup, ProjectSetupReads) {
    auto setup = read_setup(std::string(ESKER_SOURCE_DIR) + "/config/characterise.toml");
    EXPECT_DOUBLE_EQ(setup.corner("ss").vdd, 1.44);
    EXPECT_EQ(setup.library("hdll").prefix, "sky130_fd_sc_hdll__");
    EXPECT_EQ(setup.cell("inv_2").outputs.at(0).first, "Y");
    EXPECT_THROW(setup.library("nokit"), std::runtime_error);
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
