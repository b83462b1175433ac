// Deck filling
#include "characterise/deck.h"
#include "characterise/runner.h"

#include "expect_failure.h"
#include "scratch_dir.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>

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

namespace {

// a deck in root/run that includes root/cell.spice
std::string deck_in(const std::string& root, const std::string& cell) {
    namespace fs = std::filesystem;
    fs::create_directories(fs::path(root) / "run");
    esker::characterise::write_text((fs::path(root) / "cell.spice").string(), cell);
    esker::characterise::write_text((fs::path(root) / "run" / "deck.sp").string(),
                                    "* stage deck\n.include \"" + (fs::path(root) / "cell.spice").string() +
                                        "\"\n.control\nmeas tran s0r_d0n0_t trig v(in) val=0.9 rise=1\n.endc\n.end\n");
    return (fs::path(root) / "run").string();
}

}  // namespace

TEST(DeckCache, KeyFollowsTheTextNotTheRoot) {
    const ScratchDir scratch("esker_key");
    const std::string spinit = scratch.file("spinit");
    esker::characterise::write_text(spinit, "set ngbehavior=hsa\n");
    const std::string first = esker::characterise::deck_key(deck_in(scratch.file("a"), ".subckt cell\n"), spinit,
                                                             scratch.file("a"));
    const std::string moved = esker::characterise::deck_key(deck_in(scratch.file("b"), ".subckt cell\n"), spinit,
                                                            scratch.file("b"));
    const std::string changed = esker::characterise::deck_key(deck_in(scratch.file("c"), ".subckt cell2\n"), spinit,
                                                              scratch.file("c"));
    std::cout << "  keys " << first << ", " << moved << ", " << changed << '\n';
    EXPECT_EQ(first, moved);
    EXPECT_NE(first, changed);

    // a changed spinit, and an include that can't be read or is garbled
    esker::characterise::write_text(spinit, "set ngbehavior=ps\n");
    EXPECT_NE(esker::characterise::deck_key(scratch.file("a") + "/run", spinit, scratch.file("a")), first);
    std::filesystem::remove(scratch.file("b") + "/cell.spice");
    expect_failure([&] { esker::characterise::deck_key(scratch.file("b") + "/run", spinit, scratch.file("b")); },
                   {"cell.spice"});
    esker::characterise::write_text(scratch.file("c") + "/run/deck.sp", "* deck\n.include \"cell.spice\n");
    expect_failure([&] { esker::characterise::deck_key(scratch.file("c") + "/run", spinit, scratch.file("c")); },
                   {"garbled include"});
}

TEST(DeckCache, KeptRunIsReusedAndAnEmptyCacheNeverHits) {
    const ScratchDir scratch("esker_cache");
    const std::string spinit = scratch.file("spinit");
    esker::characterise::write_text(spinit, "set ngbehavior=hsa\n");
    const std::string folder = deck_in(scratch.file("a"), ".subckt cell\n");
    const std::string simulator = std::string(ESKER_SOURCE_DIR) + "/tests/cases/fake_ngspice";
    const std::string cache = scratch.file("cache");

    auto first = esker::characterise::run_decks_cached({folder}, 1, scratch.file("jobs"), spinit, cache,
                                                       scratch.file("a"), simulator);
    EXPECT_EQ(first.hits, 0);
    esker::characterise::keep_run(folder, cache, first.keys.front());
    std::filesystem::remove(std::filesystem::path(folder) / "run.log");
    auto second = esker::characterise::run_decks_cached({folder}, 1, scratch.file("jobs"), spinit, cache,
                                                        scratch.file("a"), simulator);
    std::cout << "  hits " << first.hits << " then " << second.hits << '\n';
    EXPECT_EQ(second.hits, 1);
    EXPECT_TRUE(std::filesystem::exists(std::filesystem::path(folder) / "run.log"));
    EXPECT_EQ(second.seconds.front(), 0.0);
    auto none = esker::characterise::run_decks_cached({folder}, 1, scratch.file("jobs"), spinit, "",
                                                      scratch.file("a"), simulator);
    EXPECT_EQ(none.hits, 0);
}
