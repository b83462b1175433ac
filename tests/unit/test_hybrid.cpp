// Hybrid element solver tests
#include "field/bem.h"
#include "field/fem.h"
#include "field/green.h"
#include "field/hybrid.h"
#include "geometry/section.h"
#include "geometry/window.h"
#include "stack/stack.h"

#include "expect_failure.h"
#include "kit_files.h"
#include "stripline.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <map>
#include <string>
#include <vector>

using esker::field::BemRefinement;
using esker::field::Capacitance;
using esker::field::HybridRefinement;
using esker::field::HybridSolution;
using esker::field::LayeredGreen;
using esker::field::compare;
using esker::field::format;
using esker::field::green_options;
using esker::field::refine_bem;
using esker::field::refine_hybrid;
using esker::field::solve_fem;
using esker::field::solve_hybrid;
using esker::field::transformer;
using esker::geometry::Case;
using esker::geometry::GridOptions;
using esker::geometry::Section;
using esker::geometry::Window;
using esker::geometry::Wire;

namespace {

const esker::stack::Stack& nominal() {
    static const esker::stack::Stack stack = esker::stack::read_stack(kit_tech(), "");
    return stack;
}

const std::map<std::string, double>& spacings() {
    static const std::map<std::string, double> rules = esker::geometry::read_lef_spacings(kit_lef());
    return rules;
}

// minimum met1 wires at minimum spacing in their default window
Section met1_wires(int count) {
    Case study;
    study.name = "met1 x" + std::to_string(count);
    const double width = 0.14, spacing = spacings().at("met1");
    const char* names[] = {"left", "middle", "right"};
    for (int index = 0; index < count; ++index)
        study.wires.push_back({names[index], "met1", index * (width + spacing), width});
    Section section = esker::geometry::build_section(study, nominal());
    esker::geometry::place_windows(section, study, nominal(), spacings());
    return section;
}

LayeredGreen green_for(const Section& section) {
    return LayeredGreen(section.layers, section.ceiling, green_options(section));
}

void print_steps(const HybridRefinement& refinement) {
    for (std::size_t step = 0; step < refinement.steps.size(); ++step) {
        const HybridSolution& solution = refinement.steps[step];
        std::cout << "  step " << step << ": " << solution.unknowns() << " unknowns (" << solution.window_panels
                  << " window panels), eigenvalue ratio " << solution.conditioning << ", " << solution.seconds
                  << " s\n"
                  << format(solution.capacitance);
    }
}

}  // namespace

// Every panel's charge goes in halves to its two end nodes
TEST(Hybrid, TransformerColumnsSumToOne) {
    const Eigen::MatrixXd t = Eigen::MatrixXd(transformer(5, {{0, 1}, {1, 2}, {2, 3}, {3, 4}, {4, 0}, {2, 2}}));
    for (Eigen::Index column = 0; column < t.cols(); ++column) EXPECT_DOUBLE_EQ(t.col(column).sum(), 1.0);
    EXPECT_DOUBLE_EQ(t(1, 0), 0.5);
    EXPECT_DOUBLE_EQ(t(0, 0), 0.5);
    EXPECT_DOUBLE_EQ(t(2, 5), 1.0);
    expect_failure([] { transformer(3, {{0, 3}}); }, {"beyond the node count"});

    // the window panels of a solved region end on its numbered nodes, two each
    const Section section = met1_wires(1);
    const LayeredGreen green = green_for(section);
    const auto regions = esker::geometry::window_regions(section);
    ASSERT_EQ(regions.size(), 1u);
    const auto grid = esker::field::build_region_grid(section, regions[0], green, GridOptions{});
    const Eigen::MatrixXd region_t = Eigen::MatrixXd(transformer(grid.grid.nodes(), grid.ends));
    std::cout << "  " << grid.panels.size() << " window panels on " << grid.grid.nodes() << " nodes\n";
    for (Eigen::Index column = 0; column < region_t.cols(); ++column) EXPECT_DOUBLE_EQ(region_t.col(column).sum(), 1.0);
    EXPECT_DOUBLE_EQ(region_t.sum(), static_cast<double>(grid.panels.size()));
}

// The thesis's k2 = k1 check: a window of the stack's own dielectric reproduces BEM
TEST(Hybrid, OwnDielectricWindowReproducesBem) {
    const Section section = met1_wires(1);
    const LayeredGreen green = green_for(section);
    const HybridRefinement hybrid = refine_hybrid(section, green, 3, GridOptions{});
    const BemRefinement bem = refine_bem(section, green, 3, GridOptions{});
    print_steps(hybrid);
    std::cout << "  BEM\n" << format(bem.steps.back().capacitance);
    double previous = 1.0;
    for (std::size_t step = 0; step < hybrid.steps.size(); ++step) {
        const double difference = compare(hybrid.steps[step].capacitance, bem.steps.back().capacitance).relative;
        std::cout << "  step " << step << " against the finest BEM: " << 100.0 * difference << " %\n";
        EXPECT_LT(difference, previous) << "step " << step;
        previous = difference;
    }
    EXPECT_LT(previous, 1e-3);
    EXPECT_LT(hybrid.last_change.relative, 1e-2);
}

// Two minimum met1 wires are mirror images, so their ground capacitances must agree at every step
TEST(Hybrid, Met1PairEqualGrounds) {
    const Section section = met1_wires(2);
    const LayeredGreen green = green_for(section);
    const HybridRefinement hybrid = refine_hybrid(section, green, 3, GridOptions{});
    print_steps(hybrid);
    for (std::size_t step = 0; step < hybrid.steps.size(); ++step) {
        const Eigen::VectorXd ground = hybrid.steps[step].capacitance.ground();
        const double difference = std::abs(ground(0) - ground(1)) / std::max(ground(0), ground(1));
        std::cout << "  step " << step << ": grounds " << ground(0) << " and " << ground(1) << " aF/um, "
                  << 100.0 * difference << " % apart, block eigenvalues " << hybrid.steps[step].smallest_eigenvalue
                  << " to " << hybrid.steps[step].largest_eigenvalue << " aF/um\n";
        EXPECT_LT(difference, 1e-4) << "step " << step;
        EXPECT_GT(hybrid.steps[step].conditioning, 1e-3) << "step " << step;
    }

    // A nodal block's smallest eigenvalue falls with the node count even when every mode is
    // stiff, so the ratio above halves per step; per boundary node it must hold still
    for (std::size_t step = 1; step < hybrid.steps.size(); ++step) {
        const auto per_node = [&](std::size_t at) {
            return hybrid.steps[at].smallest_eigenvalue * static_cast<double>(hybrid.steps[at].boundary);
        };
        std::cout << "  step " << step << ": smallest eigenvalue times boundary nodes " << per_node(step)
                  << " aF/um, " << per_node(step - 1) << " the step before\n";
        EXPECT_LT(std::abs(per_node(step) / per_node(step - 1) - 1.0), 0.02) << "step " << step;
    }
    const BemRefinement bem = refine_bem(section, green, 3, GridOptions{});
    const double spread = compare(hybrid.steps.back().capacitance, bem.steps.back().capacitance).relative;
    std::cout << "  against the finest BEM: " << 100.0 * spread << " %\n";
    EXPECT_LT(spread, 2e-2);
}

// A window holding only dielectric one spacing beside an outside wire leaves Cs as BEM has it,
// where FEM shows that a window of twice the permittivity there moves Cs by more than 1%
TEST(Hybrid, DielectricOnlyWindow) {
    Case study;
    study.name = "met1 wire beside a window";
    study.wires.push_back({"wire", "met1", 0.0, 0.14});
    Section section = esker::geometry::build_section(study, nominal());
    const auto& met1 = nominal().plane("met1");
    const double spacing = spacings().at("met1");
    section.windows.push_back({{0.14 + spacing, 0.84 + spacing, met1.bottom + 0.1, met1.top + 0.2}, std::nullopt});
    const LayeredGreen green = green_for(section);
    const HybridRefinement hybrid = refine_hybrid(section, green, 3, GridOptions{});
    const BemRefinement bem = refine_bem(section, green, 3, GridOptions{});
    print_steps(hybrid);
    std::cout << "  BEM\n" << format(bem.steps.back().capacitance);
    EXPECT_GT(hybrid.steps.back().interior, 0u);
    EXPECT_GT(hybrid.steps.back().conductor_panels, 0u);
    const double difference = compare(hybrid.steps.back().capacitance, bem.steps.back().capacitance).relative;
    std::cout << "  against the finest BEM: " << 100.0 * difference << " %\n";
    EXPECT_LT(difference, 1e-3);

    GridOptions options;
    options.step = 1;
    Section doubled = section;
    doubled.windows[0].permittivity = 2.0 * section.permittivity_at(0.5 * (met1.bottom + met1.top));
    const double plain = solve_fem(section, options).capacitance.matrix(0, 0);
    const double dense = solve_fem(doubled, options).capacitance.matrix(0, 0);
    std::cout << "  FEM " << plain << " aF/um, " << dense << " with the window's permittivity doubled\n";
    EXPECT_GT(dense / plain - 1.0, 1e-2);
}

// A window whose edges lie on faces of the wire inside it leaves those faces to the outside
// region, so they keep their panels
TEST(Hybrid, WindowEdgeOnAnInsideWiresFace) {
    const Section plain = met1_wires(1);
    const auto& met1 = nominal().plane("met1");
    const auto& box = plain.windows[0].box;
    Section on_bottom = plain, on_side = plain;
    on_bottom.windows[0].box = {0.0, 0.14, met1.bottom, box.z1};
    on_side.windows[0].box = {0.0, box.x1, box.z0, box.z1};
    const LayeredGreen green = green_for(plain);
    const BemRefinement bem = refine_bem(plain, green, 3, GridOptions{});
    for (const Section* section : {&on_bottom, &on_side}) {
        const HybridRefinement hybrid = refine_hybrid(*section, green, 3, GridOptions{});
        const double difference = compare(hybrid.steps.back().capacitance, bem.steps.back().capacitance).relative;
        std::cout << "  window " << section->windows[0].box.x0 << " to " << section->windows[0].box.x1 << ", "
                  << section->windows[0].box.z0 << " to " << section->windows[0].box.z1 << ": "
                  << hybrid.steps.back().conductor_panels << " conductor panels, "
                  << hybrid.steps.back().capacitance.matrix(0, 0) << " aF/um, " << 100.0 * difference
                  << " % from the finest BEM\n";
        EXPECT_GT(hybrid.steps.back().conductor_panels, 0u);
        EXPECT_LT(difference, 1e-3);
    }
}

// Wide plates with a window of its own permittivity in their gap: the coupling per um of
// width, two widths differenced, is the series formula of the gap's layers. A grounded
// ceiling takes the upper plate's top-face charge, which would otherwise reach the lower
// plate's margins and grow with the logarithm of the width.
TEST(Hybrid, WindowSeriesPlates) {
    struct Setup {
        std::vector<esker::geometry::Layer> layers;
        double window;
        double expected;   // aF/um^2
    };
    const double lower_top = 0.8, upper_bottom = 1.4, window_bottom = 0.9, window_top = 1.3;
    const double unbounded = esker::stack::unbounded, epsilon0 = esker::stack::epsilon0;
    const std::vector<Setup> setups{
        {{{0.0, unbounded, 3.9}}, 7.8, epsilon0 / (0.2 / 3.9 + 0.4 / 7.8)},
        {{{0.0, unbounded, 3.9}}, 3.9, epsilon0 * 3.9 / 0.6},
        {{{0.0, 1.15, 3.0}, {1.15, unbounded, 4.5}}, 7.0, epsilon0 / (0.1 / 3.0 + 0.4 / 7.0 + 0.1 / 4.5)}};
    for (const Setup& setup : setups) {
        double coupling[2][2];
        const double widths[2] = {3.0, 6.0};
        for (int index = 0; index < 2; ++index) {
            const double width = widths[index];
            Section section;
            section.name = "plates " + std::to_string(width);
            section.layers = setup.layers;
            section.conductors = {{"lower", {{-1.0, width + 1.0, 0.5, lower_top}}},
                                  {"upper", {{0.0, width, upper_bottom, upper_bottom + 0.3}}}};
            section.windows = {{{-0.3, width + 0.3, window_bottom, window_top}, setup.window}};
            section.ceiling = 2.0;
            const LayeredGreen green = green_for(section);
            GridOptions options;
            options.step = 1;
            coupling[0][index] = -solve_fem(section, options).capacitance.matrix(0, 1);
            coupling[1][index] = -solve_hybrid(section, green, options).capacitance.matrix(0, 1);
        }
        for (int solver = 0; solver < 2; ++solver) {
            const double area = (coupling[solver][1] - coupling[solver][0]) / (widths[1] - widths[0]);
            std::cout << "  " << (solver == 0 ? "FEM" : "hybrid") << " " << area << " aF/um^2 against "
                      << setup.expected << " in series\n";
            EXPECT_NEAR(area, setup.expected, 1e-3 * setup.expected);
        }
    }
}

// A window that names the stack's own permittivity solves as one that names none
TEST(Hybrid, NamedOwnPermittivityChangesNothing) {
    Case study;
    study.name = "met1 wire beside a level window";
    study.wires.push_back({"wire", "met1", 0.0, 0.14});
    Section unnamed = esker::geometry::build_section(study, nominal());
    const auto& met1 = nominal().plane("met1");
    unnamed.windows.push_back({{0.28, 0.84, met1.bottom + 0.01, met1.top - 0.01}, std::nullopt});
    Section named = unnamed;
    named.windows[0].permittivity = unnamed.permittivity_at(0.5 * (met1.bottom + met1.top));
    const LayeredGreen green = green_for(unnamed);
    GridOptions options;
    options.step = 1;
    const HybridSolution with = solve_hybrid(named, green, options), without = solve_hybrid(unnamed, green, options);
    const double difference = compare(with.capacitance, without.capacitance).relative;
    std::cout << "  named " << with.capacitance.matrix(0, 0) << ", unnamed " << without.capacitance.matrix(0, 0)
              << " aF/um, " << difference << " apart\n";
    EXPECT_LT(difference, 1e-12);
}

// A window of lower permittivity around a wire lowers its capacitance, as FEM finds
TEST(Hybrid, DisturbedWindowAgainstFem) {
    Case study;
    study.name = "met1 wire in air";
    study.wires.push_back({"wire", "met1", 0.0, 0.14});
    study.window_permittivity = 1.0;
    Section section = esker::geometry::build_section(study, nominal());
    esker::geometry::place_windows(section, study, nominal(), spacings());
    const LayeredGreen green = green_for(section);
    GridOptions options;
    options.step = 2;
    const HybridSolution hybrid = solve_hybrid(section, green, options);
    const auto fem = solve_fem(section, options);
    const Section undisturbed = met1_wires(1);
    const HybridSolution plain = solve_hybrid(undisturbed, green, options);
    std::cout << "  hybrid\n" << format(hybrid.capacitance) << "  FEM\n" << format(fem.capacitance) << "  undisturbed\n"
              << format(plain.capacitance);
    EXPECT_LT(hybrid.capacitance.matrix(0, 0), plain.capacitance.matrix(0, 0));
    EXPECT_LT(compare(hybrid.capacitance, fem.capacitance).relative, 2e-2);
}

TEST(Hybrid, RejectsWhatItCannotSolve) {
    const Section section = met1_wires(1);
    const LayeredGreen green = green_for(section);
    Section bare = section;
    bare.windows.clear();
    expect_failure([&] { solve_hybrid(bare, green, GridOptions{}); }, {"at least one window"});

    // a zero-thickness strip outside every window: the direct formulation needs a closed face
    Section strip = section;
    auto& flat = strip.conductors[0].rects[0];
    flat.z1 = flat.z0;
    const double shift = strip.windows[0].box.x1 - flat.x0 + 0.5;
    flat.x0 += shift;
    flat.x1 += shift;
    expect_failure([&] { solve_hybrid(strip, green, GridOptions{}); }, {"zero-thickness conductor left", "inside one window"});

    // one on the window's top edge has triangles on one side only
    Section on_edge = section;
    auto& edge = on_edge.conductors[0].rects[0];
    edge.z0 = edge.z1 = on_edge.windows[0].box.z1;
    expect_failure([&] { solve_hybrid(on_edge, green, GridOptions{}); }, {"zero-thickness conductor left", "inside one window"});

    Section on_interface = section;
    on_interface.windows[0].box.z0 = nominal().plane("met1").bottom;
    expect_failure([&] { solve_hybrid(on_interface, green, GridOptions{}); }, {"window 1"});

    expect_failure([&] { refine_hybrid(section, green, 2, GridOptions{}); }, {"at least three steps"});
}

// The zero-thickness centred stripline inside one window, held by the window's FEM, against
// its closed form
TEST(Hybrid, CentredStripline) {
    Section section = centred_stripline();
    section.windows = {{{-stripline_width, stripline_width, 0.25 * stripline_spacing, 0.75 * stripline_spacing}, {}}};
    const LayeredGreen green = green_for(section);
    const HybridRefinement refinement = refine_hybrid(section, green, 4, GridOptions{});
    const auto size = [](const HybridSolution& solution) { return std::to_string(solution.unknowns()) + " unknowns"; };
    EXPECT_LT(expect_converging(refinement, size), 5e-3);
}
