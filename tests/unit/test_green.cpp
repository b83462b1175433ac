// Layered Green's function tests
#include "field/green.h"
#include "geometry/section.h"
#include "stack/stack.h"

#include "expect_failure.h"
#include "kit_files.h"
#include "spectral_reference.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <iostream>
#include <optional>
#include <string>
#include <vector>

using esker::field::GreenOptions;
using esker::field::Image;
using esker::field::LayeredGreen;
using esker::geometry::Layer;
using esker::stack::epsilon0;
using esker::stack::unbounded;

namespace {

std::vector<Layer> kit_layers() { return esker::geometry::layers_of(esker::stack::read_stack(kit_tech(), "")); }

GreenOptions reaching(double reach, double height) {
    GreenOptions options;
    options.reach = reach;
    options.height = height;
    return options;
}

struct Point {
    double dx, z, zs;
};

// G by table and images against a reference value
void expect_close(const char* what, double value, double reference, double tolerance) {
    const double relative = std::abs(value - reference) / std::abs(reference);
    std::cout << "  " << what << ": " << value << " against " << reference << " um/aF, relative " << relative << '\n';
    EXPECT_LT(relative, tolerance) << what;
}

}  // namespace

// Source and field point in a layer over the ground plane under a half space of another
// permittivity: the image series of the thesis (Section 2.5.2) in two dimensions
TEST(Green, TwoSlabImageSeries) {
    for (const auto& [lower, upper] : {std::array<double, 2>{3.9, 7.0}, std::array<double, 2>{7.0, 3.9}}) {
        const LayeredGreen green({{0.0, 1.0, lower}, {1.0, unbounded, upper}}, std::nullopt, reaching(8.0, 2.0));
        std::cout << "  layer " << lower << " under " << upper << '\n';
        for (const Point& point : {Point{0.3, 0.5, 0.2}, Point{0.0, 0.9, 0.3}, Point{0.14, 1.0, 1.0},
                                   Point{0.01, 0.99, 0.98}, Point{7.0, 0.6, 0.8}}) {
            const double series = reference::image_series_two_slab(lower, 1.0, upper, point.dx, point.z, point.zs);
            expect_close("series", green.value(point.dx, point.z, 0, point.zs, 0), series, 1e-6);
        }
    }
}

// The kit's stack against direct quadrature of the whole spectral integral, at the image
// point of a met2 source inside met1 and at two points of a met1 bottom face
TEST(Green, KitStackAgainstDirectQuadrature) {
    const std::vector<Layer> layers = kit_layers();
    const LayeredGreen green(layers, std::nullopt, reaching(10.0, 7.0));
    const int met1 = green.slab_at(1.55, true), met2 = green.slab_at(2.2, true);

    const double image_point = reference::direct_green(layers, std::nullopt, 0.0, 1.700, 2.3122);
    expect_close("dx 0, z 1.700 in met1, zs 2.3122 in met2", green.value(0.0, 1.700, met1, 2.3122, met2), image_point,
                 1e-6);
    expect_close("the same, source and field swapped", green.value(0.0, 2.3122, met2, 1.700, met1), image_point, 1e-6);

    const double face = reference::direct_green(layers, std::nullopt, 0.14, 1.3761, 1.3761);
    expect_close("met1 bottom face, dx 0.14, from the met1 level slab",
                 green.value(0.14, 1.3761, met1, 1.3761, met1), face, 1e-6);
    expect_close("the same from the slab below", green.value(0.14, 1.3761, met1 - 1, 1.3761, met1 - 1), face, 1e-6);

    for (const Point& point : {Point{0.5, 1.0, 1.5}, Point{3.0, 6.0, 0.4}, Point{0.07, 1.0361, 1.3761}}) {
        const int slab = green.slab_at(point.z, true), source = green.slab_at(point.zs, false);
        const std::string what = "dx " + std::to_string(point.dx) + ", z " + std::to_string(point.z) + ", zs " +
                                 std::to_string(point.zs);
        expect_close(what.c_str(), green.value(point.dx, point.z, slab, point.zs, source),
                     reference::direct_green(layers, std::nullopt, point.dx, point.z, point.zs), 1e-6);
    }
    std::cout << "  largest spectral tail " << green.worst_tail() << " um/aF\n";
    EXPECT_LE(green.worst_tail(), 1e-9);
}

// Under a grounded ceiling each table holds a 1/k^2 pole at small k, which must cancel
// through the common column like the 1/k pole of an open stack
TEST(Green, CeilingAgainstDirectQuadrature) {
    const std::vector<Layer> layers{{0.0, 0.5, 4.0}, {0.5, 1.2, 2.5}, {1.2, unbounded, 3.2}};
    const double ceiling = 2.0;
    const LayeredGreen green(layers, ceiling, reaching(6.0, 0.0));
    for (const Point& point : {Point{0.0, 0.3, 0.9}, Point{0.14, 1.0, 1.0}, Point{2.5, 1.9, 0.2},
                               Point{0.4, 1.5, 1.7}, Point{5.0, 0.8, 1.1}}) {
        const int slab = green.slab_at(point.z, true), source = green.slab_at(point.zs, true);
        const std::string what = "dx " + std::to_string(point.dx) + ", z " + std::to_string(point.z) + ", zs " +
                                 std::to_string(point.zs);
        expect_close(what.c_str(), green.value(point.dx, point.z, slab, point.zs, source),
                     reference::direct_green(layers, ceiling, point.dx, point.z, point.zs), 1e-6);
    }
}

// The spectral form against transfer matrices, and the remainder's decay at the image point
TEST(Green, SpectralForm) {
    const std::vector<Layer> layers = kit_layers();
    const LayeredGreen green(layers, std::nullopt, reaching(10.0, 7.0));
    const int met1 = green.slab_at(1.55, true), met2 = green.slab_at(2.2, true), li = green.slab_at(1.0, true);
    struct Placed {
        double z;
        int slab;
        double zs;
        int source;
    };
    for (double k : {0.01, 0.7, 5.0, 40.0})
        for (const Placed& point : {Placed{1.700, met1, 2.3122, met2}, Placed{1.3761, met1, 1.3761, met1},
                                    Placed{1.0, li, 1.6, met1}}) {
            const double value = green.spectral(k, point.z, point.slab, point.zs, point.source);
            const double expected = reference::spectral(layers, std::nullopt, k, point.z, point.zs) / epsilon0;
            const double relative = std::abs(value - expected) / std::abs(expected);
            std::cout << "  k " << k << ", z " << point.z << ", zs " << point.zs << ": " << value << " against "
                      << expected << ", relative " << relative << '\n';
            EXPECT_LT(relative, 1e-10);
        }

    // the remainder keeps no image of the met2 slab, so it decays with k at z = 1.700
    const double scale = green.scale(met1, met2);
    const double last = green.spectral_remainder(40.0 / scale, 1.700, met1, 2.3122, met2);
    std::cout << "  remainder at k = " << 40.0 / scale << ": " << last << " (scale " << scale << " um)\n";
    EXPECT_LT(std::abs(last), 1e-12);
}

// Table lookups against the remainder integrated directly, off the grid in both axes and
// in the last interval of each
TEST(Green, TableOffGrid) {
    const std::vector<Layer> layers{{0.0, 0.4, 3.9}, {0.4, 0.76, 2.9}, {0.76, 1.2, 4.6}, {1.2, unbounded, 4.0}};
    const double reach = 6.0;
    const LayeredGreen green(layers, std::nullopt, reaching(reach, 2.0));
    const int middle = 1;

    // remainder by Gauss-Legendre panels in k, no table
    auto direct = [&](double dx, double z, double zs) {
        const double last = 60.0 / green.scale(middle, middle);
        double sum = 0.0;
        const int panels = 4000;
        const double width = last / panels;
        static const double nodes[4] = {-0.8611363115940526, -0.3399810435848563, 0.3399810435848563,
                                        0.8611363115940526};
        static const double weights[4] = {0.3478548451374538, 0.6521451548625461, 0.6521451548625461,
                                          0.3478548451374538};
        for (int panel = 0; panel < panels; ++panel)
            for (int m = 0; m < 4; ++m) {
                const double k = width * (panel + 0.5 + 0.5 * nodes[m]);
                sum += 0.5 * width * weights[m] * green.spectral_remainder(k, z, middle, zs, middle) * std::cos(k * dx);
            }
        return sum / M_PI;
    };

    // corners of the table's domain all differ
    const std::vector<Point> corners{{0.0, 0.4, 0.4}, {reach, 0.4, 0.4}, {0.0, 0.76, 0.4}, {reach, 0.76, 0.76}};
    std::vector<double> values;
    for (const Point& corner : corners) values.push_back(green.remainder(corner.dx, corner.z, middle, corner.zs, middle));
    for (std::size_t a = 0; a < values.size(); ++a)
        for (std::size_t b = a + 1; b < values.size(); ++b) EXPECT_NE(values[a], values[b]);

    for (const Point& point : {Point{0.0123, 0.4371, 0.5519}, Point{1.2345, 0.6017, 0.4003}, Point{5.9991, 0.7597, 0.7531},
                               Point{5.9991, 0.4002, 0.4001}, Point{0.5, 0.7599, 0.4002}}) {
        const double table = green.remainder(point.dx, point.z, middle, point.zs, middle);
        const double expected = direct(point.dx, point.z, point.zs);
        const double error = std::abs(table - expected);
        std::cout << "  dx " << point.dx << ", z " << point.z << ", zs " << point.zs << ": table " << table
                  << ", direct " << expected << ", error " << error << " um/aF\n";
        EXPECT_LT(error, 1e-8);
    }

    expect_failure([&] { green.remainder(reach * 1.01, 0.5, middle, 0.5, middle); }, {"dx", "beyond the reach"});
    EXPECT_NO_THROW(green.remainder(reach, 0.5, middle, 0.5, middle));
    expect_failure([&] { green.remainder(1.0, 0.5, 0, 0.5, middle); }, {"z = 0.5", "outside slab 0"});
}

// A tail just past the limit stops the table; the same table passes just above its tail
TEST(Green, TailLimit) {
    const std::vector<Layer> layers{{0.0, 0.4, 3.9}, {0.4, 0.76, 2.9}, {0.76, unbounded, 4.6}};
    const LayeredGreen measured(layers, std::nullopt, reaching(2.0, 1.0));
    measured.remainder(0.1, 0.5, 1, 0.5, 1);
    const double tail = measured.worst_tail();
    std::cout << "  tail of the middle slab's table " << tail << " um/aF\n";
    ASSERT_GT(tail, 0.0);

    GreenOptions tight = reaching(2.0, 1.0);
    tight.tail_limit = 0.99 * tail;
    const LayeredGreen failing(layers, std::nullopt, tight);
    expect_failure([&] { failing.remainder(0.1, 0.5, 1, 0.5, 1); }, {"spectral tail", "exceeds"});
    tight.tail_limit = 1.01 * tail;
    const LayeredGreen passing(layers, std::nullopt, tight);
    EXPECT_NO_THROW(passing.remainder(0.1, 0.5, 1, 0.5, 1));
}

// The images of a slab pair: own slab takes source, ground and interface images, a pair of
// slabs only the transmitted source, and every set sums to zero weight
TEST(Green, ImageTerms) {
    const LayeredGreen green({{0.0, 0.5, 4.0}, {0.5, 1.0, 2.0}, {1.0, unbounded, 3.0}}, std::nullopt,
                             reaching(1.0, 2.0));
    for (int slab = 0; slab < 3; ++slab)
        for (int source = 0; source < 3; ++source) {
            double total = 0.0;
            for (const Image& image : green.images(slab, source)) total += image.weight;
            std::cout << "  slabs " << slab << ", " << source << ": " << green.images(slab, source).size()
                      << " terms, weights sum to " << total << '\n';
            EXPECT_NEAR(total, 0.0, 1e-15);
        }
    EXPECT_EQ(green.images(1, 1).size(), 5u);
    EXPECT_EQ(green.images(2, 0).size(), 2u);

    // transmitted through two interfaces: 2 eps0 / (4 + 2) then 2 eps1 / (2 + 3)
    const double transmitted = (2.0 * 4.0 / 6.0) * (2.0 * 2.0 / 5.0);
    EXPECT_NEAR(green.images(2, 0)[0].weight, -transmitted / (2.0 * M_PI * epsilon0 * 4.0), 1e-15);
}

TEST(Green, BadInputsFail) {
    const GreenOptions options = reaching(1.0, 2.0);
    expect_failure([&] { LayeredGreen({}, std::nullopt, options); }, {"at least one layer"});
    expect_failure([&] { LayeredGreen({{0.0, 1.0, 3.9}, {1.1, unbounded, 4.0}}, std::nullopt, options); },
                   {"contiguous"});
    expect_failure([&] { LayeredGreen({{0.0, 1.0, 3.9}}, std::nullopt, options); }, {"open or end at a ceiling"});
    expect_failure([&] { LayeredGreen({{0.0, 1.0, -3.9}, {1.0, unbounded, 4.0}}, std::nullopt, options); },
                   {"permittivity"});
    expect_failure([&] { LayeredGreen({{0.0, unbounded, 3.9}}, std::nullopt, reaching(0.0, 1.0)); }, {"reach"});

    // points above the given height of the open top slab
    const LayeredGreen open({{0.0, 1.0, 3.9}, {1.0, unbounded, 4.0}}, std::nullopt, reaching(1.0, 0.0));
    expect_failure([&] { open.remainder(0.1, 1.5, 1, 1.2, 1); }, {"no height"});
    const LayeredGreen roofed({{0.0, unbounded, 3.9}}, 2.0, options);
    expect_failure([&] { roofed.slab_at(2.5, true); }, {"above the ceiling"});
    expect_failure([&] { roofed.slab_at(-0.1, true); }, {"below the ground plane"});
}

namespace {

// a point with the slabs that hold it, and the side of the zs difference for a source on an interface
struct Placed {
    double dx, z;
    int slab;
    double zs;
    int source, side;
};

constexpr double difference_step = 1e-3;  // um, five-point differences of the reference

// The tables hold G to a few 1e-13 um/aF, and that error changes over a table cell of a few
// 10 nm, so the gradient keeps an absolute error near 1e-10 um/aF/um where G has decayed
constexpr double gradient_floor = 2e-10;  // um/aF/um

// source_gradient against differences of direct quadrature; returns the error over
// 1e-6 |grad G| + gradient_floor, which must stay below 1
double gradient_error(const LayeredGreen& green, const std::vector<Layer>& layers, std::optional<double> ceiling,
                      const Placed& point) {
    const std::array<double, 2> value = green.source_gradient(point.dx, point.z, point.slab, point.zs, point.source);
    const std::array<double, 2> expected = reference::direct_green_gradient(layers, ceiling, point.dx, point.z,
                                                                            point.zs, difference_step, point.side);
    const double size = std::hypot(expected[0], expected[1]);
    const double error = std::hypot(value[0] - expected[0], value[1] - expected[1]);
    std::cout << "  dx " << point.dx << ", z " << point.z << " (slab " << point.slab << "), zs " << point.zs << " (slab "
              << point.source << "): (" << value[0] << ", " << value[1] << ") against (" << expected[0] << ", "
              << expected[1] << ") um/aF/um, error " << error << ", relative " << error / size << '\n';
    return error / (1e-6 * size + gradient_floor);
}

}  // namespace

// The gradient at the source against five-point differences of direct quadrature, at the
// points of the value tests, within 1e-6 of |grad G| plus the tables' floor. A source on an
// interface takes the difference from its own slab.
TEST(Green, SourceGradientAgainstDirectQuadrature) {
    const std::vector<Layer> layers = kit_layers();
    const LayeredGreen green(layers, std::nullopt, reaching(10.0, 7.0));
    const int met1 = green.slab_at(1.55, true), met2 = green.slab_at(2.2, true), below = met1 - 1;
    std::vector<Placed> points{{0.0, 1.700, met1, 2.3122, met2, 0},     {0.0, 2.3122, met2, 1.700, met1, 0},
                               {0.14, 1.3761, met1, 1.3761, met1, 1},   {0.14, 1.3761, below, 1.3761, below, -1},
                               {0.14, 1.3761, met1, 1.3761, below, -1}, {0.14, 1.3761, below, 1.3761, met1, 1}};
    for (const Point& point : {Point{0.5, 1.0, 1.5}, Point{3.0, 6.0, 0.4}, Point{0.07, 1.0361, 1.3761}})
        points.push_back({point.dx, point.z, green.slab_at(point.z, true), point.zs, green.slab_at(point.zs, false),
                          point.zs == 1.3761 ? -1 : 0});
    double worst = 0.0;
    for (const Placed& point : points) {
        const double error = gradient_error(green, layers, std::nullopt, point);
        worst = std::max(worst, error);
        EXPECT_LT(error, 1.0);
    }
    std::cout << "  worst error " << worst << " of the tolerance\n";

    // eps dG/dzs is the same from either side of the met1 bottom interface
    const std::array<double, 2> above = green.source_gradient(0.3, 1.2, below, 1.3761, met1);
    const std::array<double, 2> under = green.source_gradient(0.3, 1.2, below, 1.3761, below);
    const double flux = std::abs(green.permittivity(met1) * above[1] - green.permittivity(below) * under[1]) /
                        std::abs(green.permittivity(below) * under[1]);
    std::cout << "  eps dG/dzs at the met1 bottom from above and below, relative difference " << flux << '\n';
    EXPECT_LT(flux, 1e-6);
}

TEST(Green, CeilingSourceGradientAgainstDirectQuadrature) {
    const std::vector<Layer> layers{{0.0, 0.5, 4.0}, {0.5, 1.2, 2.5}, {1.2, unbounded, 3.2}};
    const double ceiling = 2.0;
    const LayeredGreen green(layers, ceiling, reaching(6.0, 0.0));
    double worst = 0.0;
    for (const Point& point : {Point{0.0, 0.3, 0.9}, Point{0.14, 1.0, 1.0}, Point{2.5, 1.9, 0.2},
                               Point{0.4, 1.5, 1.7}, Point{0.3, 0.8, 1.2}}) {
        const int side = point.zs == 1.2 ? 1 : 0;
        const double error = gradient_error(
            green, layers, ceiling,
            {point.dx, point.z, green.slab_at(point.z, true), point.zs, green.slab_at(point.zs, true), side});
        worst = std::max(worst, error);
        EXPECT_LT(error, 1.0);
    }
    std::cout << "  worst error " << worst << " of the tolerance\n";
}

// The remainder's gradient is the slope of the same interpolant, so central differences
// 1e-7 um wide inside one table cell match it, off the grid and in each axis's last interval
TEST(Green, RemainderGradientMatchesDifferences) {
    const std::vector<Layer> layers{{0.0, 0.4, 3.9}, {0.4, 0.76, 2.9}, {0.76, 1.2, 4.6}, {1.2, unbounded, 4.0}};
    const double reach = 6.0, step = 1e-7;
    const LayeredGreen green(layers, std::nullopt, reaching(reach, 2.0));
    struct Case {
        double dx, z;
        int slab;
        double zs;
        int source;
    };
    const std::vector<Case> cases{
        {0.0123, 0.4371, 1, 0.5519, 1}, {1.2345, 0.6017, 1, 0.4003, 1}, {5.9991, 0.7597, 1, 0.7531, 1},
        {-0.5, 0.7599, 1, 0.4002, 1},   {0.3, 0.55, 1, 0.55, 1},        {0.0, 0.61, 1, 0.47, 1},
        {0.2113, 0.9137, 2, 0.5531, 1}, {0.2113, 0.5531, 1, 0.9137, 2}, {5.9991, 1.1997, 2, 0.4003, 1},
        {-2.71, 0.0021, 0, 1.1989, 2},  {0.77, 1.7993, 3, 0.3001, 0},   {0.77, 1.4321, 3, 1.9987, 3}};
    for (const Case& item : cases) {
        const auto remainder = [&](double dx, double zs) { return green.remainder(dx, item.z, item.slab, zs, item.source); };
        const std::array<double, 2> slope = green.remainder_gradient(item.dx, item.z, item.slab, item.zs, item.source);
        const std::array<double, 2> expected{
            -(remainder(item.dx + step, item.zs) - remainder(item.dx - step, item.zs)) / (2.0 * step),
            (remainder(item.dx, item.zs + step) - remainder(item.dx, item.zs - step)) / (2.0 * step)};
        const double size = std::max(std::hypot(expected[0], expected[1]), 1e-3);
        const double error = std::hypot(slope[0] - expected[0], slope[1] - expected[1]) / size;
        std::cout << "  dx " << item.dx << ", z " << item.z << " (slab " << item.slab << "), zs " << item.zs
                  << " (slab " << item.source << "): (" << slope[0] << ", " << slope[1] << ") against (" << expected[0]
                  << ", " << expected[1] << "), relative " << error << '\n';
        EXPECT_LT(error, 1e-6);
    }

    // the same range checks as the remainder
    expect_failure([&] { green.remainder_gradient(reach * 1.01, 0.5, 1, 0.5, 1); }, {"dx", "beyond the reach"});
    expect_failure([&] { green.remainder_gradient(1.0, 0.5, 0, 0.5, 1); }, {"z = 0.5", "outside slab 0"});
    expect_failure([&] { green.remainder_gradient(1.0, 0.5, 1, 0.5, 4); }, {"no slab 4"});
    expect_failure([&] { green.source_gradient(1.0, 2.5, 3, 2.4, 3); }, {"z + zs", "outside"});
    expect_failure([&] { green.permittivity(-1); }, {"no slab -1"});
}
