// Spectral reference tests
#include "spectral_reference.h"

#include "expect_failure.h"

#include <gtest/gtest.h>

#include <array>
#include <chrono>
#include <cmath>
#include <iostream>
#include <limits>
#include <optional>
#include <sstream>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

using esker::geometry::Layer;
using reference::direct_green;
using reference::direct_green_integral;
using reference::epsilon0;
using reference::image_series_two_planes;
using reference::image_series_two_slab;
using reference::Integral;
using reference::pi;
using reference::spectral;

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

struct Point {
    double dx;
    double z;
    double zs;
};

// The sky130 nominal stack, written out because the reference must not read the kit
std::vector<Layer> sky130_nominal() {
    return {{0.0, 0.3262, 3.910},    {0.3262, 0.5062, 2.908}, {0.5062, 0.9361, 4.572}, {0.9361, 1.0361, 3.766},
            {1.0361, 1.3761, 4.385}, {1.3761, 1.7361, 3.736}, {1.7361, 2.0061, 4.082}, {2.0061, 2.3661, 3.362},
            {2.3661, 2.7861, 4.089}, {2.7861, 3.6311, 3.667}, {3.6311, 4.0211, 3.701}, {4.0211, 4.8661, 3.844},
            {4.8661, 5.3711, 3.897}, {5.3711, 6.6311, 3.897}, {6.6311, infinity, 3.897}};
}

std::string text(double value, int digits = 6) {
    std::ostringstream out;
    out.precision(digits);
    out << value;
    return out.str();
}

std::string density(double k, double z, double zs) {
    return "g(k = " + text(k) + ", z = " + text(z) + ", zs = " + text(zs) + ")";
}

std::string where(const Point& point) {
    return "dx = " + text(point.dx) + " z = " + text(point.z) + " zs = " + text(point.zs);
}

double relative(double value, double expected) {
    return std::abs(value - expected) / std::abs(expected);
}

void expect_close(const std::string& label, double value, const std::string& against, double expected,
                  double tolerance) {
    const double difference = relative(value, expected);
    std::cout << "  " << label << ": " << text(value, 15) << ", " << against << " " << text(expected, 15)
              << ", relative " << text(difference, 3) << '\n';
    EXPECT_LE(difference, tolerance) << label;
}

void print_estimate(const Integral& integral) {
    std::cout << "    error estimate " << text(integral.error, 3) << " um/aF from " << integral.intervals
              << " intervals\n";
}

// One dielectric over the ground, in closed form
double single_green(double eps, const Point& point) {
    const double near = point.dx * point.dx + (point.z - point.zs) * (point.z - point.zs);
    return std::log1p(4.0 * point.z * point.zs / near) / (4.0 * pi * epsilon0 * eps);
}

double single_spectral(double eps, double k, double z, double zs) {
    if (k == 0.0) return std::min(z, zs) / eps;
    return -std::exp(-k * std::abs(z - zs)) * std::expm1(-2.0 * k * std::min(z, zs)) / (2.0 * eps * k);
}

// A layer eps1 of thickness d under a half space eps2, both points in the layer
double two_slab_spectral(double eps1, double d, double eps2, double k, double z, double zs) {
    const double contrast = (eps1 - eps2) / (eps1 + eps2);
    const double reflected = contrast * std::exp(-k * (2.0 * d - z - zs));
    return -std::expm1(-2.0 * k * std::min(z, zs)) * (std::exp(-k * std::abs(z - zs)) + reflected) /
           (2.0 * eps1 * k * (1.0 + contrast * std::exp(-2.0 * k * d)));
}

// One dielectric between plates, in closed form from the conformal map
double strip_green(double eps, double height, const Point& point) {
    const double across = std::sinh(0.5 * pi * point.dx / height);
    const double apart = across * across + std::pow(std::sin(0.5 * pi * (point.z - point.zs) / height), 2);
    const double excess = std::sin(pi * point.z / height) * std::sin(pi * point.zs / height);
    return std::log1p(excess / apart) / (4.0 * pi * epsilon0 * eps);
}

double strip_spectral(double eps, double height, double k, double z, double zs) {
    const double lower = std::min(z, zs);
    const double upper = std::max(z, zs);
    return std::sinh(k * lower) * std::sinh(k * (height - upper)) / (eps * k * std::sinh(k * height));
}

double seconds_since(std::chrono::steady_clock::time_point start) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

}  // namespace

TEST(SpectralReference, SingleDielectricMatchesClosedForm) {
    const double eps = 3.9;
    const std::vector<Layer> layers = {{0.0, infinity, eps}};

    // spectral density from k = 0 to 1e5
    for (const auto& [k, z, zs] : {std::tuple{0.0, 0.4, 1.1}, std::tuple{1e-9, 0.4, 1.1}, std::tuple{1e-3, 0.4, 1.1},
                                   std::tuple{1.0, 0.4, 1.1}, std::tuple{37.0, 0.4, 1.1}, std::tuple{1e3, 0.8, 0.8},
                                   std::tuple{1e4, 0.8, 0.8}, std::tuple{1e5, 0.8, 0.8}}) {
        expect_close(density(k, z, zs), spectral(layers, std::nullopt, k, z, zs), "closed form",
                     single_spectral(eps, k, z, zs), 1e-12);
    }

    // Green's function, with one point just off the singular one
    const std::vector<Point> points = {{0.0, 0.4, 1.1}, {0.14, 0.8, 0.8}, {0.7, 0.2, 1.5}, {0.0, 0.8, 0.800001}};
    for (const Point& point : points) {
        const Integral integral = direct_green_integral(layers, std::nullopt, point.dx, point.z, point.zs);
        expect_close("direct " + where(point), integral.value, "closed form", single_green(eps, point), 1e-9);
        print_estimate(integral);
    }
}

TEST(SpectralReference, TwoSlabsMatchImageSeries) {
    const double thickness = 1.0;
    const std::vector<Point> points = {
        {0.5, 0.3, 0.6}, {0.0, 0.2, 0.7}, {0.14, 0.5, 0.5}, {0.3, 0.97, 0.99}, {0.14, 0.98, 0.98}};

    for (const auto& [lower, upper] : {std::pair{3.9, 7.0}, std::pair{7.0, 3.9}}) {
        std::cout << "  eps1 = " << lower << " under eps2 = " << upper << '\n';
        const std::vector<Layer> layers = {{0.0, thickness, lower}, {thickness, infinity, upper}};

        // spectral density against the two-slab solution
        for (const auto& [k, z, zs] : {std::tuple{1e-6, 0.3, 0.97}, std::tuple{0.5, 0.3, 0.97},
                                       std::tuple{20.0, 0.3, 0.97}, std::tuple{3e3, 0.97, 0.99},
                                       std::tuple{1e5, 0.98, 0.98}}) {
            expect_close(density(k, z, zs), spectral(layers, std::nullopt, k, z, zs), "two-slab form",
                         two_slab_spectral(lower, thickness, upper, k, z, zs), 1e-12);
        }

        // Green's function against the images
        for (const Point& point : points) {
            const Integral integral = direct_green_integral(layers, std::nullopt, point.dx, point.z, point.zs);
            expect_close("direct " + where(point), integral.value, "images",
                         image_series_two_slab(lower, thickness, upper, point.dx, point.z, point.zs), 1e-9);
            print_estimate(integral);
        }
    }
}

TEST(SpectralReference, CeilingMatchesTwoPlaneImages) {
    const double eps = 3.9;
    const double height = 2.0;
    const std::vector<Layer> layers = {{0.0, height, eps}};
    const std::vector<Point> points = {
        {0.3, 0.5, 1.2}, {0.0, 0.5, 1.5}, {0.14, 1.0, 1.0}, {1.0, 1.9, 1.95}, {3.0, 0.2, 0.3}};

    // spectral density between the plates
    for (const double k : {0.0, 1e-6, 0.5, 20.0, 300.0}) {
        const double expected =
            k == 0.0 ? 0.5 * (height - 1.2) / (eps * height) : strip_spectral(eps, height, k, 0.5, 1.2);
        expect_close(density(k, 0.5, 1.2), spectral(layers, height, k, 0.5, 1.2), "closed form", expected, 1e-12);
    }

    // images against the conformal map, then the Green's function against the images
    for (const Point& point : points) {
        const double images = image_series_two_planes(eps, height, point.dx, point.z, point.zs);
        expect_close("images " + where(point), images, "conformal map", strip_green(eps, height, point), 1e-12);
        const Integral integral = direct_green_integral(layers, height, point.dx, point.z, point.zs);
        expect_close("direct " + where(point), integral.value, "images", images, 1e-9);
        print_estimate(integral);
    }
}

TEST(SpectralReference, Sky130StackIsContinuousAndReciprocal) {
    const std::vector<Layer> layers = sky130_nominal();
    const std::vector<Point> points = {{0.0, 1.700, 2.3122}, {0.14, 1.3761, 1.3761}};
    const std::vector<double> wavenumbers = {0.0, 1e-4, 0.3, 4.0, 60.0, 1e3, 1e5};

    // g on both sides of every interface
    for (const Point& point : points) {
        double worst = 0.0;
        for (std::size_t index = 1; index < layers.size(); ++index) {
            const double interface = layers[index].bottom;
            for (const double k : wavenumbers) {
                const double below = spectral(layers, std::nullopt, k, std::nextafter(interface, 0.0), point.zs);
                const double above = spectral(layers, std::nullopt, k, std::nextafter(interface, infinity), point.zs);
                if (below == 0.0 && above == 0.0) continue;
                worst = std::max(worst, relative(above, below));
                EXPECT_LE(relative(above, below), 1e-10) << "interface " << interface << " k " << k;
            }
        }
        std::cout << "  zs = " << point.zs << ": g jumps by at most " << text(worst, 3) << " relative across "
                  << layers.size() - 1 << " interfaces at k = 0 to 1e5\n";
    }

    // eps dg/dz on both sides, by one-sided second-order differences
    {
        const double k = 4.0;
        const double step = 1e-5;
        const double source = 2.3122;
        const auto g = [&](double z) { return spectral(layers, std::nullopt, k, z, source); };
        double worst = 0.0;
        for (std::size_t index = 1; index < layers.size(); ++index) {
            const double interface = layers[index].bottom;
            const double centre = g(interface);
            const double downward = (3.0 * centre - 4.0 * g(interface - step) + g(interface - 2.0 * step)) / (2.0 * step);
            const double upward = (-3.0 * centre + 4.0 * g(interface + step) - g(interface + 2.0 * step)) / (2.0 * step);
            const double below = layers[index - 1].permittivity * downward;
            const double above = layers[index].permittivity * upward;
            const double size = std::max(std::abs(below), k * layers[index].permittivity * centre);
            worst = std::max(worst, std::abs(above - below) / size);
        }
        std::cout << "  zs = " << source << ", k = " << k << ": eps dg/dz jumps by at most " << text(worst, 3)
                  << " relative\n";
        EXPECT_LE(worst, 1e-7);
    }

    // Swap z and zs, which moves the Wronskian from one point to the other. Rounding of the growth
    // between them is k |z - zs| times the unit roundoff, so the bound grows with it.
    {
        const std::vector<std::pair<double, double>> pairs = {
            {1.700, 2.3122}, {0.1, 1.3761}, {0.4, 6.0}, {2.9, 7.5}, {6.7, 9.0}, {1.37, 1.38}, {2.0061, 2.01}};
        double worst = 0.0;
        for (const auto& [z, zs] : pairs)
            for (const double k : wavenumbers) {
                const double forward = spectral(layers, std::nullopt, k, z, zs);
                const double backward = spectral(layers, std::nullopt, k, zs, z);
                if (forward == 0.0 && backward == 0.0) continue;
                const double bound = 1e-15 * (10.0 + k * std::abs(z - zs));
                worst = std::max(worst, relative(backward, forward) / bound);
                EXPECT_LE(relative(backward, forward), bound) << "z " << z << " zs " << zs << " k " << k;
            }
        std::cout << "  g(k; z, zs) and g(k; zs, z) differ by at most " << text(worst, 3)
                  << " of 1e-15 (10 + k |z - zs|) relative\n";
    }

    // Green's function at the two points, and with z and zs swapped
    for (const Point& point : points) {
        const auto start = std::chrono::steady_clock::now();
        const Integral integral = direct_green_integral(layers, std::nullopt, point.dx, point.z, point.zs);
        const double seconds = seconds_since(start);
        const double swapped = direct_green(layers, std::nullopt, point.dx, point.zs, point.z);
        std::cout << "  direct " << where(point) << ": " << text(integral.value, 15) << " um/aF, error estimate "
                  << text(integral.error, 3) << " (" << text(integral.error / std::abs(integral.value), 3)
                  << " relative) from "
                  << integral.intervals << " intervals in " << text(seconds, 2) << " s, swapped differs by "
                  << text(relative(swapped, integral.value), 3) << '\n';
        EXPECT_LE(integral.error, 1e-10 * std::abs(integral.value));
        EXPECT_LE(relative(swapped, integral.value), 1e-10);
    }
}

TEST(SpectralReference, CoincidentPointThrows) {
    const std::vector<Layer> layers = {{0.0, infinity, 3.9}};
    expect_failure([&] { direct_green(layers, std::nullopt, 0.0, 0.8, 0.8); }, {"direct_green", "singular"});
    expect_failure([&] { direct_green(sky130_nominal(), std::nullopt, 0.0, 1.3761, 1.3761); },
                   {"direct_green", "singular"});
    expect_failure([&] { image_series_two_slab(3.9, 1.0, 7.0, 0.0, 0.5, 0.5); }, {"image_series_two_slab", "singular"});
    expect_failure([&] { image_series_two_planes(3.9, 2.0, 0.0, 0.5, 0.5); }, {"image_series_two_planes", "singular"});

    // just off the point, and on the ground where G vanishes
    const Point near{1e-9, 0.8, 0.8};
    expect_close("direct " + where(near), direct_green(layers, std::nullopt, near.dx, near.z, near.zs), "closed form",
                 single_green(3.9, near), 1e-9);
    EXPECT_EQ(direct_green(layers, std::nullopt, 0.0, 0.0, 0.8), 0.0);
}

TEST(SpectralReference, RejectsBadInput) {
    const std::vector<Layer> open = {{0.0, 1.0, 3.9}, {1.0, infinity, 7.0}};
    const std::vector<Layer> closed = {{0.0, 1.0, 3.9}, {1.0, 2.0, 7.0}};

    // layers and ceiling
    expect_failure([&] { spectral({}, std::nullopt, 1.0, 0.5, 0.5); }, {"layers", "none"});
    expect_failure([&] { spectral({{0.0, 1.0, 3.9}, {1.1, infinity, 7.0}}, std::nullopt, 1.0, 0.5, 0.5); },
                   {"layer 2", "does not meet"});
    expect_failure([&] { spectral({{0.1, infinity, 3.9}}, std::nullopt, 1.0, 0.5, 0.5); }, {"layer 1", "ground"});
    expect_failure([&] { spectral({{0.0, 1.0, 0.0}, {1.0, infinity, 7.0}}, std::nullopt, 1.0, 0.5, 0.5); },
                   {"layer 1", "permittivity"});
    expect_failure([&] { spectral({{0.0, infinity, 3.9}, {1.0, infinity, 7.0}}, std::nullopt, 1.0, 0.5, 0.5); },
                   {"layer 1", "infinity"});
    expect_failure([&] { spectral(closed, std::nullopt, 1.0, 0.5, 0.5); }, {"layers", "no ceiling"});
    expect_failure([&] { spectral(closed, 1.0, 1.0, 0.5, 0.5); }, {"ceiling", "top layer"});

    // k at and just below zero
    expect_close("g(k = 0, z = 0.5, zs = 0.7)", spectral(open, std::nullopt, 0.0, 0.5, 0.7), "g(k = 1e-12)",
                 spectral(open, std::nullopt, 1e-12, 0.5, 0.7), 1e-11);
    expect_failure([&] { spectral(open, std::nullopt, -1e-300, 0.5, 0.7); }, {"k", "negative"});
    expect_failure([&] { spectral(open, std::nullopt, std::nan(""), 0.5, 0.7); }, {"k", "nan"});

    // heights at and just past the ground and the ceiling
    EXPECT_EQ(spectral(closed, 2.0, 1.0, 0.0, 0.7), 0.0);
    EXPECT_EQ(spectral(closed, 2.0, 1.0, 2.0, 0.7), 0.0);
    expect_failure([&] { spectral(closed, 2.0, 1.0, -1e-12, 0.7); }, {"z", "ground"});
    expect_failure([&] { spectral(closed, 2.0, 1.0, 0.5, std::nextafter(2.0, 3.0)); }, {"zs", "ceiling"});
    expect_failure([&] { direct_green(open, std::nullopt, std::nan(""), 0.5, 0.7); }, {"dx", "finite"});
    expect_failure([&] { direct_green(open, std::nullopt, 0.1, infinity, 0.7); }, {"z", "finite"});

    // image series limits
    EXPECT_NO_THROW(image_series_two_slab(3.9, 1.0, 7.0, 0.1, 1.0, 0.5));
    expect_failure([&] { image_series_two_slab(3.9, 1.0, 7.0, 0.1, std::nextafter(1.0, 2.0), 0.5); },
                   {"z", "lower layer"});
    expect_failure([&] { image_series_two_slab(3.9, 0.0, 7.0, 0.1, 0.0, 0.0); }, {"d", "positive"});
    expect_failure([&] { image_series_two_slab(3.9, 1.0, -7.0, 0.1, 0.5, 0.5); }, {"eps2", "positive"});
    expect_failure([&] { image_series_two_planes(3.9, 2.0, 0.1, 0.5, -1e-12); }, {"zs", "plates"});
}

TEST(SpectralReference, EpsilonSettlesOrThrows) {
    // alternating harmonic series
    const reference::Limit limit = reference::detail::accelerate(
        [](int index) { return (index % 2 == 0 ? 1.0 : -1.0) / (index + 1); }, 100, 1e-13, "alternating harmonic");
    expect_close("alternating harmonic after " + std::to_string(limit.terms) + " terms", limit.value, "ln 2",
                 std::log(2.0), 1e-13);

    // a series that wanders
    expect_failure(
        [] {
            reference::detail::accelerate([](int index) { return index * std::cos(double(index) * index); }, 200, 1e-13,
                                          "wandering series");
        },
        {"wandering series", "did not settle"});
}

namespace {

// gradient of the single-dielectric closed form at the source, x' = x - dx
std::array<double, 2> single_gradient(double eps, const Point& point) {
    const double sum = point.z + point.zs, difference = point.z - point.zs;
    const double far = point.dx * point.dx + sum * sum, near = point.dx * point.dx + difference * difference;
    const double factor = 1.0 / (4.0 * pi * epsilon0 * eps);
    return {-factor * (2.0 * point.dx / far - 2.0 * point.dx / near),
            factor * (2.0 * sum / far + 2.0 * difference / near)};
}

double gradient_error(const std::array<double, 2>& value, const std::array<double, 2>& expected) {
    return std::hypot(value[0] - expected[0], value[1] - expected[1]) / std::hypot(expected[0], expected[1]);
}

}  // namespace

// Five-point differences of 1e-3 um against the closed form, centred and from either side
TEST(SpectralReference, GradientMatchesClosedForm) {
    const double eps = 3.9, step = 1e-3;
    const std::vector<Layer> layers = {{0.0, infinity, eps}};
    for (const Point& point : {Point{0.14, 0.8, 0.8}, Point{0.0, 0.4, 1.1}, Point{0.7, 0.2, 1.5}}) {
        const std::array<double, 2> expected = single_gradient(eps, point);
        for (const int side : {0, 1, -1}) {
            const std::array<double, 2> value =
                reference::direct_green_gradient(layers, std::nullopt, point.dx, point.z, point.zs, step, side);
            const double error = gradient_error(value, expected);
            std::cout << "  " << where(point) << ", side " << side << ": (" << text(value[0], 12) << ", "
                      << text(value[1], 12) << ") against (" << text(expected[0], 12) << ", "
                      << text(expected[1], 12) << "), relative " << text(error, 3) << '\n';
            EXPECT_LT(error, 1e-8);
        }
    }
}

// eps dG/dzs is continuous through an interface, where dG/dzs itself jumps by the permittivity ratio
TEST(SpectralReference, GradientFluxIsContinuousAtInterface) {
    const double lower = 3.9, upper = 7.0, step = 1e-3;
    const std::vector<Layer> layers = {{0.0, 1.0, lower}, {1.0, infinity, upper}};
    for (const Point& point : {Point{0.3, 0.5, 1.0}, Point{0.14, 1.0, 1.0}, Point{0.2, 1.6, 1.0}}) {
        const auto below = reference::direct_green_gradient(layers, std::nullopt, point.dx, point.z, point.zs, step, -1);
        const auto above = reference::direct_green_gradient(layers, std::nullopt, point.dx, point.z, point.zs, step, 1);
        const double flux = relative(upper * above[1], lower * below[1]);
        const double along = relative(above[0], below[0]);
        std::cout << "  " << where(point) << ": eps dG/dzs " << text(lower * below[1], 12) << " below, "
                  << text(upper * above[1], 12) << " above, relative " << text(flux, 3) << "; dG/dx' relative "
                  << text(along, 3) << '\n';
        EXPECT_LT(flux, 1e-7);
        EXPECT_LT(along, 1e-9);
        EXPECT_GT(relative(above[1], below[1]), 0.1);
    }
}

TEST(SpectralReference, GradientRejectsBadInput) {
    const std::vector<Layer> layers = {{0.0, 1.0, 3.9}, {1.0, infinity, 7.0}};
    const auto gradient = [&](double zs, double step, int side) {
        reference::direct_green_gradient(layers, std::nullopt, 0.3, 0.5, zs, step, side);
    };
    expect_failure([&] { gradient(0.7, 0.0, 0); }, {"step", "positive"});
    expect_failure([&] { gradient(0.7, std::nan(""), 0); }, {"step", "positive"});
    expect_failure([&] { gradient(0.7, 1e-3, 2); }, {"side"});
    expect_failure([&] { gradient(1.0, 1e-3, 0); }, {"crosses the interface at 1"});
    expect_failure([&] { gradient(0.997, 1e-3, 1); }, {"crosses the interface at 1"});
    expect_failure([&] { gradient(1.003, 1e-3, -1); }, {"crosses the interface at 1"});
    expect_failure([&] { gradient(0.003, 1e-3, -1); }, {"crosses the interface at 0"});
    EXPECT_NO_THROW(gradient(0.996, 1e-3, 1));
    EXPECT_NO_THROW(gradient(1.0, 1e-3, 1));
    EXPECT_NO_THROW(gradient(1.0, 1e-3, -1));
}
