// Deck filling
#include "characterise/deck.h"

#include <gtest/gtest.h>

using namespace esker::characterise;

TEST(Fill, ReplacesEveryPlaceholder) {
    std::string text = "* {{title}}\n.temp {{temperature}}\nvvpwr vpwr 0 {vdd}\n.param x={{temperature}}\n";
    std::string deck = fill(text, {{"title", "inv_2 at tt"}, {"temperature", "25"}}, "cell.sp");
    EXPECT_EQ(deck, "* inv_2 at tt\n.temp 25\nvvpwr vpwr 0 {vdd}\n.param x=25\n");
}

TEST(Fill, MissingFieldFailsAndNamesIt) {
    try {
        fill("tran {{step}} {{stop}}", {{"step", "1p"}}, "transient.sp");
        FAIL() << "no throw";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("transient.sp"), std::string::npos);
        EXPECT_NE(std::string(error.what()).find("stop"), std::string::npos);
    }
}

TEST(Fill, UnusedFieldFails) {
    EXPECT_THROW(fill("tran {{step}}", {{"step", "1p"}, {"stpo", "2n"}}, "transient.sp"), std::runtime_error);
}

TEST(Fill, UnclosedPlaceholderFails) {
    EXPECT_THROW(fill("tran {{step", {{"step", "1p"}}, "transient.sp"), std::runtime_error);
}

TEST(Fill, ShippedTemplatesFillWithTheirFields) {
    std::string leakage = read_text(std::string(ESKER_SOURCE_DIR) + "/decks/leakage.sp");
    std::string deck = fill(leakage, {{"when", "!A"}, {"levels", "alterparam a_lo=0"}, {"id", "leak_s0"},
                                      {"vdd", "1.8"}, {"gmin", "1e-21"}, {"check_gmin", "1e-24"}},
                            "leakage.sp");
    EXPECT_NE(deck.find("let leak_s0 = -i(vvpwr)*1.8"), std::string::npos);
}

TEST(SpiceNumber, KeepsNineDigits) {
    EXPECT_EQ(spice_number(1.6666666666e-11), "1.66666667e-11");
    EXPECT_EQ(spice_number(25), "25");
}
