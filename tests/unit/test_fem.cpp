// Finite element solver tests
#include "field/fem.h"
#include "geometry/grid.h"
#include "stack/stack.h"

#include "expect_failure.h"
#include "kit_files.h"
#include "stripline.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

using esker::field::FemRefinement;
using esker::field::FemSolution;
using esker::field::check_physical;
using esker::field::format;
using esker::field::refine_fem;
using esker::field::solve_fem;
using esker::geometry::GridOptions;
using esker::geometry::Layer;
using esker::geometry::Section;
using esker::geometry::Window;
using esker::geometry::build_grid;
using esker::geometry::graded_axis;
using esker::stack::epsilon0;
using esker::stack::unbounded;

namespace {

constexpr double plate_bottom = 1.0;
constexpr double plate_thickness = 0.3;

// Plate of the given width over the ground plane, left edge at x = 0
Section plate_over_ground(double width, const std::vector<Layer>& layers) {
    Section section;
    section.name = "plate " + std::to_string(width);
    section.layers = layers;
    section.conductors = {{"plate", {{0.0, width, plate_bottom, plate_bottom + plate_thickness}}}};
    section.truncation = 400.0;
    return section;
}

struct PlateFigures {
    double lower = 0.0;  // lower-face capacitance per um of width
    double total = 0.0;  // matrix entry per um of width
};

// Difference a 100 um plate and a 50 um plate, so the edges cancel
PlateFigures plate_per_area(const std::vector<Layer>& layers, const std::vector<Window>& windows = {}) {
    Section narrow = plate_over_ground(50.0, layers);
    Section wide = plate_over_ground(100.0, layers);
    narrow.windows = windows;
    wide.windows = windows;
    const FemSolution narrow_solution = solve_fem(narrow, GridOptions{}, plate_bottom);
    const FemSolution wide_solution = solve_fem(wide, GridOptions{}, plate_bottom);
    std::cout << "  lower 50 um " << narrow_solution.lower(0, 0) << " aF/um, 100 um "
              << wide_solution.lower(0, 0) << " aF/um (" << wide_solution.unknowns << " unknowns, "
              << wide_solution.seconds << " s)\n";
    PlateFigures figures;
    figures.lower = (wide_solution.lower(0, 0) - narrow_solution.lower(0, 0)) / 50.0;
    figures.total = (wide_solution.capacitance.matrix(0, 0) - narrow_solution.capacitance.matrix(0, 0)) / 50.0;
    return figures;
}

// Wire whose top is at the grounded ceiling
Section wire_to_ceiling() {
    Section section;
    section.name = "high wire";
    section.layers = {{0.0, unbounded, 3.9}};
    section.conductors = {{"a", {{0.0, 1.0, 1.0, 2.0}}}};
    section.ceiling = 2.0;
    return section;
}

bool holds(const std::vector<double>& axis, double value) {
    return std::any_of(axis.begin(), axis.end(), [&](double node) { return std::abs(node - value) <= 1e-12; });
}

std::size_t count_within(const std::vector<double>& axis, double start, double end) {
    return static_cast<std::size_t>(std::count_if(axis.begin(), axis.end(),
                                                  [&](double node) { return node > start && node < end; }));
}

}  // namespace

TEST(Fem, ParallelPlateAreaTerm) {
    const PlateFigures figures = plate_per_area({{0.0, unbounded, 3.9}});

    // eps0 eps / d with d = 1.0 um
    const double expected = epsilon0 * 3.9 / 1.0;
    const double error = (figures.lower - expected) / expected;
    std::cout << "  area term " << figures.lower << " aF/um^2 (expect " << expected << "), error "
              << 100.0 * error << " %\n";
    EXPECT_LT(std::abs(error), 1e-4);
}

TEST(Fem, SeriesSlabsUseLowerFace) {
    const PlateFigures figures = plate_per_area({{0.0, 0.5, 4.0}, {0.5, unbounded, 2.5}});

    // Two slabs in series: eps0 / (0.5 / 4.0 + 0.5 / 2.5)
    const double expected = epsilon0 / (0.5 / 4.0 + 0.5 / 2.5);
    const double lower_error = (figures.lower - expected) / expected;
    const double total_error = (figures.total - expected) / expected;
    std::cout << "  lower face " << figures.lower << " aF/um^2, total " << figures.total << " aF/um^2 (expect "
              << expected << ")\n";
    std::cout << "  lower face error " << 100.0 * lower_error << " %, total error " << 100.0 * total_error << " %\n";
    EXPECT_LT(std::abs(lower_error), 1e-4);

    // The matrix entry carries the top face's field too
    EXPECT_GT(std::abs(total_error), 3e-3);
}

TEST(Fem, CentredStripline) {
    const FemRefinement refinement = refine_fem(centred_stripline(), 4, GridOptions{});
    ASSERT_EQ(refinement.steps.size(), 4u);
    const auto size = [](const FemSolution& solution) { return std::to_string(solution.unknowns) + " unknowns"; };
    EXPECT_LT(expect_converging(refinement, size), 5e-3);

    std::cout << "  truncation " << refinement.steps.back().truncation << " um, doubled "
              << refinement.doubled.truncation << " um, change " << 100.0 * refinement.truncation_change.relative
              << " %\n";
    EXPECT_DOUBLE_EQ(refinement.doubled.truncation, 2.0 * refinement.steps.back().truncation);
    EXPECT_LT(refinement.truncation_change.relative, 1e-4);
}

TEST(Fem, SymmetricPair) {
    Section section;
    section.name = "pair";
    section.layers = {{0.0, unbounded, 3.9}};
    section.conductors = {{"left", {{-0.75, -0.25, 1.0, 1.36}}}, {"right", {{0.25, 0.75, 1.0, 1.36}}}};
    const FemSolution solution = solve_fem(section, GridOptions{});
    std::cout << format(solution.capacitance);

    const Eigen::VectorXd ground = solution.capacitance.ground();
    const double asymmetry = std::abs(ground(0) - ground(1)) / ground(0);
    std::cout << "  ground left " << ground(0) << ", right " << ground(1) << ", relative difference " << asymmetry
              << '\n';
    EXPECT_LT(asymmetry, 1e-9);
    EXPECT_EQ(solution.capacitance.matrix(0, 1), solution.capacitance.matrix(1, 0));
    EXPECT_LT(solution.capacitance.matrix(0, 1), 0.0);
    EXPECT_NO_THROW(check_physical(solution.capacitance, 1e-6, "symmetric pair"));
}

TEST(Fem, RefinementNeedsThreeSteps) {
    Section section = plate_over_ground(1.0, {{0.0, unbounded, 3.9}});
    expect_failure([&] { refine_fem(section, 2, GridOptions{}); }, {"three steps"});
    expect_failure([&] { refine_fem(section, 0, GridOptions{}); }, {"three steps"});
}

TEST(Fem, GradedAxisNested) {
    const std::vector<double> breakpoints = {-80.0, -0.5, 0.0, 0.36, 0.5, 2.0, 81.0};
    const std::vector<double> corners = {-0.5, 0.0, 0.36, 0.5};
    std::vector<std::vector<double>> steps;
    for (int step = 0; step < 4; ++step) {
        steps.push_back(graded_axis(breakpoints, corners, 0.02, 0.3, step));
        std::cout << "  step " << step << ": " << steps.back().size() << " nodes\n";
    }

    for (std::size_t step = 0; step < steps.size(); ++step) {
        const std::vector<double>& axis = steps[step];
        EXPECT_TRUE(std::is_sorted(axis.begin(), axis.end()));
        EXPECT_EQ(axis.front(), breakpoints.front());
        EXPECT_EQ(axis.back(), breakpoints.back());
        for (double breakpoint : breakpoints)
            EXPECT_NE(std::find(axis.begin(), axis.end(), breakpoint), axis.end())
                << "step " << step << " misses breakpoint " << breakpoint;
    }

    // Each interval's cells double, and every node stays a node
    for (std::size_t step = 0; step + 1 < steps.size(); ++step) {
        for (std::size_t interval = 0; interval + 1 < breakpoints.size(); ++interval) {
            const double start = breakpoints[interval], end = breakpoints[interval + 1];
            const std::size_t cells = count_within(steps[step], start, end) + 1;
            const std::size_t finer = count_within(steps[step + 1], start, end) + 1;
            EXPECT_EQ(finer, 2 * cells) << "step " << step << ", interval " << start << " to " << end;
        }
        for (double node : steps[step])
            EXPECT_TRUE(holds(steps[step + 1], node)) << "node " << node << " of step " << step << " is lost";
    }
}

TEST(Fem, GradedAxisRejectsBadSizes) {
    const std::vector<double> breakpoints = {0.0, 1.0};
    expect_failure([&] { graded_axis(breakpoints, {0.0}, 0.0, 0.3, 0); }, {"positive"});
    expect_failure([&] { graded_axis(breakpoints, {0.0}, -0.1, 0.3, 0); }, {"positive"});
    expect_failure([&] { graded_axis(breakpoints, {0.0}, 0.1, 0.0, 0); }, {"positive"});
    expect_failure([&] { graded_axis(breakpoints, {0.0}, 0.1, -0.3, 0); }, {"positive"});
}

TEST(Fem, GridRejectsBadSections) {
    const std::vector<Layer> layers = {{0.0, unbounded, 3.9}};

    Section empty;
    empty.name = "empty";
    empty.layers = layers;
    expect_failure([&] { build_grid(empty, GridOptions{}); }, {"empty", "no conductor"});

    // Side by side, and one on top of the other
    Section touching;
    touching.name = "touching";
    touching.layers = layers;
    touching.conductors = {{"a", {{0.0, 1.0, 1.0, 1.36}}}, {"b", {{1.0, 2.0, 1.0, 1.36}}}};
    expect_failure([&] { build_grid(touching, GridOptions{}); }, {"touching", "a and b touch"});
    Section stacked = touching;
    stacked.name = "stacked";
    stacked.conductors = {{"a", {{0.0, 1.0, 1.0, 1.36}}}, {"b", {{0.5, 1.5, 1.36, 1.72}}}};
    expect_failure([&] { build_grid(stacked, GridOptions{}); }, {"stacked", "a and b touch"});

    // One net's own rectangles may touch
    Section joined = touching;
    joined.name = "joined";
    joined.conductors = {{"a", {{0.0, 1.0, 1.0, 1.36}, {1.0, 2.0, 1.0, 1.36}}}};
    EXPECT_NO_THROW(build_grid(joined, GridOptions{}));

    // Up to the ceiling, with a given cell size
    GridOptions given;
    given.smallest = 0.05;
    expect_failure([&] { build_grid(wire_to_ceiling(), given); }, {"high wire", "reaches the ceiling"});
}

TEST(Fem, GridNamesCeilingWithDefaultCellSize) {
    expect_failure([&] { build_grid(wire_to_ceiling(), GridOptions{}); }, {"high wire", "reaches the ceiling"});
}

TEST(Fem, WindowPermittivity) {
    const std::vector<Layer> layers = {{0.0, unbounded, 4.0}};

    // Window over both plates' footprints with 20 um margin, filling the gap
    auto window = [](double permittivity) {
        Window result;
        result.box = {-20.0, 120.0, 0.0, plate_bottom};
        result.permittivity = permittivity;
        return result;
    };
    const PlateFigures air = plate_per_area(layers, {window(1.0)});
    const PlateFigures oxide = plate_per_area(layers, {window(4.0)});
    const PlateFigures plain = plate_per_area(layers);

    // Area terms eps0 / 1.0 and 4 eps0 / 1.0, so the ratio is exactly 1 / 4
    const double ratio = air.lower / oxide.lower;
    std::cout << "  area term eps 1 " << air.lower << ", eps 4 " << oxide.lower << ", no window " << plain.lower
              << " aF/um^2, ratio " << ratio << " (expect 0.25)\n";
    EXPECT_LT(air.lower, oxide.lower);
    EXPECT_NEAR(ratio, 0.25, 0.25 * 1e-3);
    EXPECT_NEAR(air.lower, epsilon0 * 1.0 / 1.0, epsilon0 * 1e-3);
    EXPECT_NEAR(oxide.lower, plain.lower, plain.lower * 1e-4);

    // One plate alone, with and without the low-permittivity window
    Section single = plate_over_ground(10.0, layers);
    const double lower_oxide = solve_fem(single, GridOptions{}, plate_bottom).lower(0, 0);
    single.windows = {window(1.0)};
    const double lower_air = solve_fem(single, GridOptions{}, plate_bottom).lower(0, 0);
    std::cout << "  10 um plate lower face eps 4 " << lower_oxide << ", eps 1 " << lower_air << " aF/um\n";
    EXPECT_LT(lower_air, lower_oxide);
}

// A domain cut 5 um from a met5 wire converges on its grid and is still 30% low, so the
// refinement figure must take the change at twice the distance as well
TEST(Fem, SmallDomainShowsInTheFigure) {
    const esker::stack::Stack stack = esker::stack::read_stack(kit_tech(), "");
    const auto& met5 = stack.plane("met5");
    Section section;
    section.name = "met5 wire in a small domain";
    section.layers = esker::geometry::layers_of(stack);
    section.conductors = {{"wire", {{0.0, 1.6, met5.bottom, met5.top}}}};
    section.truncation = 5.0;

    const auto small = esker::field::refine_fem(section, 3, {});
    std::cout << "  grid change " << 100.0 * small.last_change.relative << "%, domain change "
              << 100.0 * small.truncation_change.relative << "%\n";
    EXPECT_LT(small.last_change.relative, 0.01);
    EXPECT_GT(small.truncation_change.relative, 0.1);
    EXPECT_EQ(&small.worst(), &small.truncation_change);

    section.truncation = 0.0;
    const auto full = esker::field::refine_fem(section, 3, {});
    std::cout << "  default domain: grid change " << 100.0 * full.last_change.relative << "%, domain change "
              << 100.0 * full.truncation_change.relative << "%\n";
    EXPECT_LT(full.worst().relative, 0.01);
    EXPECT_EQ(&full.worst(), &full.last_change);
}
