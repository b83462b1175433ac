// Cell functions and arcs
#include "characterise/logic.h"

#include <gtest/gtest.h>

using namespace esker::characterise;

TEST(Function, EvaluatesLibertySyntax) {
    Function nand3("!(A&B&C)");
    EXPECT_TRUE(nand3.evaluate({{"A", true}, {"B", false}, {"C", true}}));
    EXPECT_FALSE(nand3.evaluate({{"A", true}, {"B", true}, {"C", true}}));

    Function a21oi("!((A1 A2)+B1)");
    EXPECT_TRUE(a21oi.evaluate({{"A1", true}, {"A2", false}, {"B1", false}}));
    EXPECT_FALSE(a21oi.evaluate({{"A1", true}, {"A2", true}, {"B1", false}}));

    Function xor2("A^B");
    EXPECT_TRUE(xor2.evaluate({{"A", true}, {"B", false}}));
    EXPECT_FALSE(xor2.evaluate({{"A", true}, {"B", true}}));

    Function primed("A'");
    EXPECT_TRUE(primed.evaluate({{"A", false}}));
    EXPECT_EQ(Function("(A&!B) | (!A&B)").variables(), (std::vector<std::string>{"A", "B"}));
}

TEST(Function, GarbledTextFails) {
    EXPECT_THROW(Function("(A&B"), std::runtime_error);
    EXPECT_THROW(Function("A&"), std::runtime_error);
    EXPECT_THROW(Function("A#B"), std::runtime_error);
    EXPECT_THROW(Function("!").evaluate({}), std::runtime_error);
}

TEST(Function, UnknownPinFails) {
    Function inverter("!A");
    EXPECT_THROW(inverter.evaluate({{"B", true}}), std::runtime_error);
    EXPECT_THROW(sensitised_arcs(Function("!(A&C)"), {"A", "B"}, "Y"), std::runtime_error);
}

TEST(Arcs, InverterHasOneNegativeArc) {
    auto arcs = sensitised_arcs(Function("(!A)"), {"A"}, "Y");
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].input, "A");
    EXPECT_EQ(arcs[0].timing_sense(), "negative_unate");
    ASSERT_EQ(arcs[0].states.size(), 1u);
    EXPECT_FALSE(arcs[0].states[0].output_follows);
}

TEST(Arcs, Nand3SideStatesHoldTheOthersHigh) {
    auto arcs = sensitised_arcs(Function("!(A&B&C)"), {"A", "B", "C"}, "Y");
    ASSERT_EQ(arcs.size(), 3u);
    for (const auto& arc : arcs) {
        ASSERT_EQ(arc.states.size(), 1u) << arc.input;
        for (const auto& [pin, level] : arc.states[0].side) EXPECT_TRUE(level) << pin;
    }
}

TEST(Arcs, A21oiHasThreeSideStatesOnB1) {
    auto arcs = sensitised_arcs(Function("!((A1&A2)|B1)"), {"A1", "A2", "B1"}, "Y");
    ASSERT_EQ(arcs.size(), 3u);
    EXPECT_EQ(arcs[2].input, "B1");
    EXPECT_EQ(arcs[2].states.size(), 3u);
    EXPECT_EQ(arcs[0].states.size(), 1u);
}

TEST(Arcs, XorGivesBothSensesOfEachInput) {
    auto arcs = sensitised_arcs(Function("(A^B)"), {"A", "B"}, "X");
    ASSERT_EQ(arcs.size(), 4u);
    EXPECT_EQ(arcs[0].input, "A");
    EXPECT_EQ(arcs[0].timing_sense(), "positive_unate");
    ASSERT_EQ(arcs[0].states.size(), 1u);
    EXPECT_FALSE(arcs[0].states[0].side.at("B"));
    EXPECT_EQ(arcs[1].timing_sense(), "negative_unate");
    EXPECT_TRUE(arcs[1].states[0].side.at("B"));
    EXPECT_EQ(arcs[3].input, "B");
    EXPECT_EQ(arcs[3].timing_sense(), "negative_unate");
}

TEST(Arcs, ThreeStateBufferHasEnableAndDisableArcs) {
    auto arcs = sensitised_arcs(Function("(A)"), {"A", "TE_B"}, "Z", "(TE_B)");
    ASSERT_EQ(arcs.size(), 3u);

    // A only with the driver on
    EXPECT_EQ(arcs[0].name(), "A->Z positive_unate");
    EXPECT_EQ(arcs[0].timing_sense(), "positive_unate");
    ASSERT_EQ(arcs[0].states.size(), 1u);
    EXPECT_FALSE(arcs[0].states[0].side.at("TE_B"));

    // TE_B falling enables, with Z leaving the other rail for A
    EXPECT_EQ(arcs[1].name(), "TE_B->Z three_state_enable");
    EXPECT_EQ(arcs[1].timing_sense(), "negative_unate");
    EXPECT_FALSE(arcs[1].acts_on_rise);
    ASSERT_EQ(arcs[1].states.size(), 2u);
    EXPECT_FALSE(arcs[1].states[0].side.at("A"));
    EXPECT_TRUE(arcs[1].states[0].output_follows);   // Z falls as TE_B falls
    EXPECT_FALSE(arcs[1].states[1].output_follows);  // Z rises as TE_B falls

    EXPECT_EQ(arcs[2].name(), "TE_B->Z three_state_disable");
    EXPECT_EQ(arcs[2].timing_sense(), "positive_unate");
    EXPECT_TRUE(arcs[2].acts_on_rise);

    EXPECT_THROW(sensitised_arcs(Function("(A)"), {"A", "TE_B"}, "Z", "(EN)"), std::runtime_error);
}

TEST(Arcs, CellArcsFollowTheOrderOfItsOutputs) {
    CellSetup cell;
    cell.name = "two_outputs";
    cell.inputs = {"A", "TE_B"};
    cell.outputs = {{"Z", "(A)"}, {"Y", "!A"}};
    cell.three_state = {{"Z", "(TE_B)"}};
    auto arcs = cell_arcs(cell);
    ASSERT_EQ(arcs.size(), 4u);
    EXPECT_EQ(arcs[0].name(), "A->Z positive_unate");
    EXPECT_EQ(arcs[2].name(), "TE_B->Z three_state_disable");
    EXPECT_EQ(arcs[3].name(), "A->Y negative_unate");
    ASSERT_EQ(arcs[3].states.size(), 2u);  // TE_B low and high, as Y is always driven

    cell.outputs = {{"Z", "(A)"}, {"Y", "!EN"}};
    EXPECT_THROW(cell_arcs(cell), std::runtime_error);
}

TEST(Arcs, WhenText) {
    EXPECT_EQ(when_text({{"B", true}, {"A", false}}, {"A", "B"}), "!A&B");
    EXPECT_EQ(when_text({}, {"A"}), "");
    auto states = all_states({"A", "B"});
    ASSERT_EQ(states.size(), 4u);
    EXPECT_FALSE(states[1].at("A"));
    EXPECT_TRUE(states[1].at("B"));
}

TEST(Slowest, PicksTheGreatestInEitherOrder) {
    EXPECT_EQ(slowest({0.120, 0.135}), 1u);
    EXPECT_EQ(slowest({0.135, 0.120}), 0u);
    EXPECT_EQ(slowest({-0.010, -0.004, -0.020}), 1u);
    EXPECT_EQ(slowest({0.1, 0.1}), 0u);
    EXPECT_THROW(slowest({}), std::runtime_error);
}
