// Documents' examples tests
#include "field/documents.h"
#include "field/study.h"
#include "geometry/section.h"

#include "expect_failure.h"
#include "stripline.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <string>
#include <vector>

using esker::field::Capacitance;
using esker::field::Example;
using esker::field::InterconnectSetup;
using esker::field::centred_stripline_capacitance;
using esker::field::documents_report;
using esker::field::matrix_entry;
using esker::field::read_examples;
using esker::field::run_examples;
using esker::field::to_af_per_um;
using esker::geometry::Section;

namespace {

std::string examples_case(const std::string& name) {
    return std::string(ESKER_SOURCE_DIR) + "/tests/cases/examples_errors/" + name + ".toml";
}

void expect_read_failure(const std::string& name, const std::vector<std::string>& parts) {
    const std::string path = examples_case(name);
    std::vector<std::string> expected = parts;
    expected.push_back(path);
    expect_failure([&] { read_examples(path); }, expected);
}

}  // namespace

// Borkowski Section 5.1's reference C_ex(1,1) = 107.5 pF/m, by hand:
// 107.5 pF/m = 107.5e-12 F/m = 107.5e-12 * 1e18 aF / (1e6 um) = 107.5 aF/um
TEST(Documents, PicofaradPerMetreByHand) {
    const double by_hand = 107.5e-12 * 1e18 / 1e6;
    EXPECT_NEAR(by_hand, 107.5, 1e-9);
    EXPECT_DOUBLE_EQ(to_af_per_um(107.5, "pF/m"), by_hand);
    // a factor of 1000 either way would be fF/um or F/km
    EXPECT_DOUBLE_EQ(to_af_per_um(0.1075, "fF/um"), 107.5);
    EXPECT_DOUBLE_EQ(to_af_per_um(107.5, "aF/um"), 107.5);
    EXPECT_NEAR(to_af_per_um(107.5e-12, "F/m"), 107.5, 1e-9);
    expect_failure([] { to_af_per_um(1.0, "pF/in"); }, {"unit 'pF/in'"});
    expect_failure([] { to_af_per_um(1.0, ""); }, {"unit ''"});
}

// The conformal map at w = 1 um, b = 2 um, eps 3.9: k = sech(pi/4) = 0.754940, k' = tanh(pi/4)
// = 0.655794, K(k') = 1.798966, K(k) = 1.918344, C = 4 * 8.854 * 3.9 * 1.798966 / 1.918344
TEST(Documents, StriplineClosedFormByHand) {
    const double by_hand = 4.0 * 8.854 * 3.9 * 1.798966 / 1.918344;
    const Section section = centred_stripline();
    const double closed = centred_stripline_capacitance(section);
    std::cout << "  closed form " << closed << " aF/um, by hand " << by_hand << '\n';
    EXPECT_NEAR(closed, by_hand, 1e-5 * by_hand);
    EXPECT_NEAR(closed, centred_stripline_capacitance(), 1e-12 * closed);

    Section off = section;
    off.conductors[0].rects[0].z0 = off.conductors[0].rects[0].z1 = 0.8;
    expect_failure([&] { centred_stripline_capacitance(off); }, {"stripline", "not midway"});
    Section thick = section;
    thick.conductors[0].rects[0].z1 = 1.1;
    expect_failure([&] { centred_stripline_capacitance(thick); }, {"not of zero thickness"});
    Section open = section;
    open.ceiling.reset();
    expect_failure([&] { centred_stripline_capacitance(open); }, {"needs a ceiling"});
}

// On the interface of 3.9 below and 1 above, each half of the one-dielectric field keeps its
// own permittivity: C = (3.9 + 1) / (2 * 3.9) of the one-dielectric value
TEST(Documents, StriplineOnInterfaceClosedFormByHand) {
    const double by_hand = (3.9 + 1.0) / (2.0 * 3.9) * 4.0 * 8.854 * 3.9 * 1.798966 / 1.918344;
    Section section = centred_stripline();
    section.layers = {{0.0, 1.0, 3.9}, {1.0, esker::stack::unbounded, 1.0}};
    const double closed = centred_stripline_capacitance(section);
    std::cout << "  closed form " << closed << " aF/um, by hand " << by_hand << '\n';
    EXPECT_NEAR(closed, by_hand, 1e-5 * by_hand);

    Section elsewhere = section;
    elsewhere.layers = {{0.0, 0.8, 3.9}, {0.8, esker::stack::unbounded, 1.0}};
    expect_failure([&] { centred_stripline_capacitance(elsewhere); }, {"meet at the strip"});
}

TEST(Documents, MatrixEntries) {
    Capacitance capacitance;
    capacitance.names = {"a", "b"};
    capacitance.matrix.resize(2, 2);
    capacitance.matrix << 10.0, -3.0, -3.0, 7.0;
    EXPECT_DOUBLE_EQ(matrix_entry(capacitance, "ground a"), 7.0);
    EXPECT_DOUBLE_EQ(matrix_entry(capacitance, "ground b"), 4.0);
    EXPECT_DOUBLE_EQ(matrix_entry(capacitance, "self a"), 10.0);
    EXPECT_DOUBLE_EQ(matrix_entry(capacitance, "self b"), 7.0);
    EXPECT_DOUBLE_EQ(matrix_entry(capacitance, "coupling a b"), 3.0);
    EXPECT_DOUBLE_EQ(matrix_entry(capacitance, "coupling b a"), 3.0);
    expect_failure([&] { matrix_entry(capacitance, "ground c"); }, {"no net c"});
    expect_failure([&] { matrix_entry(capacitance, "coupling a a"); }, {"with itself"});
    expect_failure([&] { matrix_entry(capacitance, "total a"); }, {"'total a'"});
    expect_failure([&] { matrix_entry(capacitance, "ground"); }, {"'ground'"});
}

TEST(Documents, CommittedExamplesRead) {
    const std::string path = std::string(ESKER_SOURCE_DIR) + "/tests/cases/documents/examples.toml";
    const std::vector<Example> examples = read_examples(path);
    ASSERT_EQ(examples.size(), 11u);
    EXPECT_EQ(examples[0].closed_form, "centred stripline");
    EXPECT_EQ(examples[1].closed_form, "centred stripline");
    std::size_t values = 0;
    for (const auto& example : examples) {
        std::cout << "  " << example.name << ": " << example.values.size() << " values\n";
        values += example.values.size();
        if (example.closed_form.empty()) {
            EXPECT_FALSE(example.not_solved.empty()) << example.name;
        }
    }
    EXPECT_GT(values, 50u);
}

TEST(Documents, GarbledFails) { expect_read_failure("garbled", {"line 2"}); }
TEST(Documents, CaseAndReasonFail) { expect_read_failure("both", {"line 2", "example 1", "not both"}); }
TEST(Documents, NeitherCaseNorReasonFails) { expect_read_failure("neither", {"line 2", "example 1", "either"}); }
TEST(Documents, MissingCaseFails) { expect_read_failure("missing_case", {"line 2", "absent.toml", "does not exist"}); }
TEST(Documents, GarbledNumberFails) { expect_read_failure("bad_number", {"line 8", "value 1", "'26.0x'"}); }
TEST(Documents, UnknownUnitFails) { expect_read_failure("bad_unit", {"line 8", "value 1", "unit 'pF/in'"}); }
TEST(Documents, SolvedValueWithoutEntryFails) { expect_read_failure("no_entry", {"line 8", "value 1", "'entry'"}); }
TEST(Documents, ExampleWithoutSectionFails) { expect_read_failure("no_section", {"line 2", "'section'"}); }
TEST(Documents, MissingFileFails) { expect_read_failure("absent", {}); }

TEST(Documents, UnknownNetFailsTheRun) {
    const std::string path = examples_case("unknown_net");
    const auto examples = read_examples(path);
    InterconnectSetup setup;
    expect_failure([&] { run_examples(examples, path, setup); }, {"no net absent"});
}

// The stripline solved by the three solvers at three steps each stands within 1% of its
// closed form, and the report carries it, the printed values and the reason for the other
TEST(Documents, RunAndReport) {
    const std::string path = examples_case("good");
    const auto examples = read_examples(path);
    InterconnectSetup setup;   // three steps of each solver
    const auto runs = run_examples(examples, path, setup);
    ASSERT_EQ(runs.size(), 4u);
    for (const std::size_t row : {0u, 1u}) {
        ASSERT_TRUE(runs[row].closed_form.has_value());
        const double closed = *runs[row].closed_form;
        const auto& result = *runs[row].result;
        for (const auto* finest : {&result.fem->steps.back().capacitance, &result.bem->steps.back().capacitance,
                                   &result.hybrid->steps.back().capacitance}) {
            const double value = matrix_entry(*finest, "ground strip");
            std::cout << "  " << runs[row].example.name << ": " << value << " aF/um against " << closed << '\n';
            EXPECT_LT(std::abs(value - closed) / closed, 1e-2);
        }
    }
    EXPECT_FALSE(runs[3].result.has_value());

    const std::string report = documents_report(runs, setup);
    for (const std::string part : {"| ground strip | 129.527 | FEM |", "| ground strip | 129.527 | BEM |",
                                   "| ground strip | 129.527 | hybrid |", "| ground strip | 81.370 | hybrid |",
                                   "| ground strip | 129.500 | BEM |", "| 0.1295 | fF/um | 129.5 |",
                                   "| 107:5 | pF/m | 107.5 |", "Not solved: its geometry is only in a figure.",
                                   "| not solved | \"a test document\", Section 1.2 | no: a test summary |"})
        EXPECT_NE(report.find(part), std::string::npos) << "report lacks '" << part << "'";
}

// A wire across a slab interface and a strip in a window above it, by all three solvers; a
// case with no window solves by FEM and the hybrid refuses it
TEST(Documents, OwnStackSolves) {
    const std::string folder = std::string(ESKER_SOURCE_DIR) + "/tests/cases/section/";
    InterconnectSetup setup;
    const auto study = esker::geometry::read_case(folder + "own_stack_two_slabs.toml");
    const Section section = esker::geometry::build_section(study);
    const auto green = esker::field::section_green(section);
    const auto result = esker::field::solve_case(study, section, setup, {true, true, true}, &green);
    ASSERT_TRUE(result.spread.has_value());
    std::cout << "  spread " << 100.0 * result.spread->relative << " % at " << result.spread->where << '\n';
    EXPECT_LT(result.spread->relative, esker::field::spread_limit);
    EXPECT_TRUE(result.problems.empty());

    const auto bare = esker::geometry::read_case(folder + "own_stack_no_window.toml");
    const Section open = esker::geometry::build_section(bare);
    const auto open_green = esker::field::section_green(open);
    const auto fem = esker::field::solve_case(bare, open, setup, {true, false, false}, nullptr);
    EXPECT_TRUE(fem.fem.has_value());
    expect_failure([&] { esker::field::solve_case(bare, open, setup, {false, false, true}, &open_green); },
                   {"own_stack_no_window", "at least one window"});
}
