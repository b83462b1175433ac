// Boundary element solver tests
#include "field/bem.h"
#include "field/fem.h"
#include "field/green.h"
#include "geometry/section.h"
#include "stack/stack.h"

#include "expect_failure.h"
#include "kit_files.h"
#include "stripline.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <limits>
#include <optional>
#include <string>
#include <vector>

using esker::field::BemRefinement;
using esker::field::BemSolution;
using esker::field::Capacitance;
using esker::field::LayeredGreen;
using esker::field::check_physical;
using esker::field::compare;
using esker::field::format;
using esker::field::green_options;
using esker::field::lay_panels;
using esker::field::refine_bem;
using esker::field::solve_bem;
using esker::field::solve_fem;
using esker::geometry::GridOptions;
using esker::geometry::Layer;
using esker::geometry::Section;
using esker::stack::epsilon0;
using esker::stack::unbounded;

namespace {

LayeredGreen green_for(const Section& section) {
    return LayeredGreen(section.layers, section.ceiling, green_options(section));
}

BemSolution bem(const Section& section, int step = 0) {
    const LayeredGreen green = green_for(section);
    GridOptions options;
    options.step = step;
    return solve_bem(section, green, options);
}

// Plate of the given width with its bottom at z = 1
Section plate(double width, const std::vector<Layer>& layers) {
    Section section;
    section.name = "plate " + std::to_string(width);
    section.layers = layers;
    section.conductors = {{"plate", {{0.0, width, 1.0, 1.3}}}};
    return section;
}

// Two 0.5 um wires 0.5 um apart, mirror images about x = 0
Section pair(const std::vector<Layer>& layers, double bottom, double top) {
    Section section;
    section.name = "pair";
    section.layers = layers;
    section.conductors = {{"left", {{-0.75, -0.25, bottom, top}}}, {"right", {{0.25, 0.75, bottom, top}}}};
    section.truncation = 0.0;
    return section;
}

}  // namespace

TEST(Bem, CentredStripline) {
    const Section section = centred_stripline();
    const LayeredGreen green = green_for(section);
    const BemRefinement refinement = refine_bem(section, green, 4, GridOptions{});
    const auto size = [](const BemSolution& solution) { return std::to_string(solution.panels) + " panels"; };
    EXPECT_LT(expect_converging(refinement, size), 1e-3);
}

// Area term from the lower-face charge of two plates, differenced so the edges cancel
TEST(Bem, ParallelPlates) {
    struct Stack {
        const char* name;
        std::vector<Layer> layers;
        double expected;
    };
    const std::vector<Stack> stacks{
        {"one dielectric", {{0.0, unbounded, 3.9}}, epsilon0 * 3.9 / 1.0},
        {"two slabs in series", {{0.0, 0.5, 4.0}, {0.5, unbounded, 2.5}}, epsilon0 / (0.5 / 4.0 + 0.5 / 2.5)},
    };
    for (const auto& stack : stacks) {
        const BemSolution narrow = bem(plate(20.0, stack.layers), 1);
        const BemSolution wide = bem(plate(40.0, stack.layers), 1);
        const double area = (wide.lower(0, 0) - narrow.lower(0, 0)) / 20.0;
        const double error = (area - stack.expected) / stack.expected;
        std::cout << "  " << stack.name << ": lower faces " << narrow.lower(0, 0) << " and " << wide.lower(0, 0)
                  << " aF/um, area term " << area << " aF/um^2 (expect " << stack.expected << "), error "
                  << 100.0 * error << " % (" << wide.panels << " panels)\n";
        EXPECT_LT(std::abs(error), 1e-4) << stack.name;
    }
}

// A face on an interface is solved from the conductor's side. Moving the interface by 1 nm
// either way moves the answer by a few 1e-4, where the wrong side's reflection of 0.09 would
// move the face's self term by about 9%, and FEM must agree
TEST(Bem, FaceOnInterface) {
    const double bottom = 1.0, top = 1.36;
    auto layers_at = [&](double interface) {
        return std::vector<Layer>{{0.0, interface, 4.4}, {interface, top + 0.3, 3.7}, {top + 0.3, unbounded, 4.1}};
    };
    const BemSolution on = bem(pair(layers_at(bottom), bottom, top), 1);
    const BemSolution below = bem(pair(layers_at(bottom - 1e-3), bottom, top), 1);
    const BemSolution above = bem(pair(layers_at(bottom + 1e-3), bottom, top), 1);
    std::cout << "  on the interface\n" << format(on.capacitance);
    const double shift_below = compare(below.capacitance, on.capacitance).relative;
    const double shift_above = compare(above.capacitance, on.capacitance).relative;
    std::cout << "  interface 1 nm lower: change " << 100.0 * shift_below << " %, 1 nm higher: " << 100.0 * shift_above
              << " %\n";
    EXPECT_LT(shift_below, 1e-3);
    EXPECT_LT(shift_above, 1e-3);

    GridOptions fine;
    fine.step = 2;
    const auto fem = solve_fem(pair(layers_at(bottom), bottom, top), fine);
    const double spread = compare(on.capacitance, fem.capacitance).relative;
    std::cout << "  FEM\n" << format(fem.capacitance) << "  spread " << 100.0 * spread << " %\n";
    EXPECT_LT(spread, 5e-3);
}

// Cs is symmetric with a positive diagonal, negative couplings and non-negative ground
// capacitances (thesis Section 2.4.2); a garbled copy fails the same check
TEST(Bem, SymmetricAndDominant) {
    const Section section = pair({{0.0, 1.2, 4.4}, {1.2, unbounded, 3.9}}, 1.0, 1.36);
    const BemSolution solution = bem(section, 1);
    std::cout << format(solution.capacitance);
    const Eigen::VectorXd ground = solution.capacitance.ground();
    const double asymmetry = std::abs(ground(0) - ground(1)) / ground(0);
    std::cout << "  ground left " << ground(0) << ", right " << ground(1) << ", relative difference " << asymmetry
              << '\n';
    EXPECT_LT(asymmetry, 1e-9);
    EXPECT_NO_THROW(check_physical(solution.capacitance, 1e-9, "bem pair"));
    for (int row = 0; row < 2; ++row)
        EXPECT_GT(solution.capacitance.matrix(row, row), std::abs(solution.capacitance.matrix(row, 1 - row)));

    Capacitance garbled = solution.capacitance;
    garbled.matrix(0, 1) = -garbled.matrix(0, 1);
    expect_failure([&] { check_physical(garbled, 1e-9, "garbled bem pair"); }, {"garbled bem pair"});
    garbled = solution.capacitance;
    garbled.matrix(0, 1) *= 1.01;
    expect_failure([&] { check_physical(garbled, 1e-9, "lopsided bem pair"); }, {"lopsided bem pair"});
    garbled = solution.capacitance;
    garbled.matrix(0, 1) = garbled.matrix(1, 0) = -1.1 * garbled.matrix(0, 0);
    expect_failure([&] { check_physical(garbled, 1e-9, "dominated bem pair"); }, {"dominated bem pair"});
}

// Minimum met1 pair of the kit's nominal stack: BEM against FEM
TEST(Bem, Met1PairAgainstFem) {
    const auto stack = esker::stack::read_stack(kit_tech(), "");
    const auto& met1 = stack.plane("met1");
    Section section;
    section.name = "met1 pair";
    section.layers = esker::geometry::layers_of(stack);
    section.conductors = {{"left", {{0.0, 0.14, met1.bottom, met1.top}}}, {"right", {{0.28, 0.42, met1.bottom, met1.top}}}};
    const LayeredGreen green = green_for(section);
    const BemRefinement refinement = refine_bem(section, green, 3, GridOptions{});
    GridOptions fine;
    fine.step = 2;
    const auto fem = solve_fem(section, fine);
    std::cout << "  BEM\n" << format(refinement.steps.back().capacitance) << "  FEM\n" << format(fem.capacitance);
    const double spread = compare(refinement.steps.back().capacitance, fem.capacitance).relative;
    std::cout << "  BEM change " << 100.0 * refinement.last_change.relative << " % at " << refinement.last_change.where
              << ", spread to FEM " << 100.0 * spread << " %, tables " << green.table_entries() << " entries, tail "
              << green.worst_tail() << " um/aF\n";
    EXPECT_LT(refinement.last_change.relative, 1e-3);
    EXPECT_LT(spread, 5e-3);
}

// Two abutting rectangles of one net solve as the single rectangle they make
TEST(Bem, AbuttingRectanglesOfOneNet) {
    const std::vector<Layer> layers{{0.0, unbounded, 3.9}};
    Section whole;
    whole.name = "whole";
    whole.layers = layers;
    whole.conductors = {{"wire", {{0.0, 0.6, 1.0, 1.36}}}};
    Section halves = whole;
    halves.name = "halves";
    halves.conductors = {{"wire", {{0.0, 0.3, 1.0, 1.36}, {0.3, 0.6, 1.0, 1.36}}}};
    const LayeredGreen green = green_for(whole);
    EXPECT_EQ(lay_panels(halves, green, GridOptions{}).size() % 2, 0u);
    const BemSolution one = bem(whole, 1), two = bem(halves, 1);
    const double difference = compare(two.capacitance, one.capacitance).relative;
    std::cout << "  one rectangle " << one.capacitance.matrix(0, 0) << " aF/um (" << one.panels << " panels), two "
              << two.capacitance.matrix(0, 0) << " aF/um (" << two.panels << " panels), difference "
              << 100.0 * difference << " %\n";
    EXPECT_LT(difference, 1e-3);
}

TEST(Bem, RejectsWhatItCannotSolve) {
    Section grounded = plate(1.0, {{0.0, unbounded, 3.9}});
    grounded.conductors[0].rects[0].z0 = 0.0;
    expect_failure([&] { bem(grounded); }, {"plate", "touches the ground plane"});

    Section disturbed = plate(1.0, {{0.0, unbounded, 3.9}});
    disturbed.windows.push_back({{-1.0, 2.0, 0.5, 1.8}, 1.0});
    expect_failure([&] { bem(disturbed); }, {"window of its own"});

    Section roofed = centred_stripline();
    roofed.conductors[0].rects[0] = {-0.5, 0.5, 1.5, 2.0};
    expect_failure([&] { bem(roofed); }, {"reaches the ceiling"});

    const Section section = centred_stripline();
    const LayeredGreen green = green_for(section);
    expect_failure([&] { refine_bem(section, green, 2, GridOptions{}); }, {"at least three steps"});

    Section other = section;
    other.layers[0].permittivity = 4.0;
    expect_failure([&] { solve_bem(other, green, GridOptions{}); }, {"built for another stack"});
}
