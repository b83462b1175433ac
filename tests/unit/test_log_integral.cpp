// Log kernel integral tests
#include "field/log_integral.h"

#include "expect_failure.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <limits>
#include <queue>
#include <string>
#include <tuple>
#include <vector>

using esker::field::Segment;
using esker::field::gauss_distance;
using esker::field::log_integral;
using esker::field::log_integral_closed;
using esker::field::log_integral_gauss;

namespace {

// Gauss-Kronrod 7-15 on [-1, 1], non-negative nodes; the Gauss nodes are the odd entries
constexpr double kronrod_nodes[8] = {
    0.991455371120812639206854697526329, 0.949107912342758524526189684047851,
    0.864864423359769072789712788640926, 0.741531185599394439863864773280788,
    0.586087235467691130294144845693013, 0.405845151377397166906606412076961,
    0.207784955007898467600689403773245, 0.0};
constexpr double kronrod_weights[8] = {
    0.022935322010529224963732008058970, 0.063092092629978553290700663189204,
    0.104790010322250183839876322541518, 0.140653259715525918745189590510238,
    0.169004726639267902826583426598550, 0.190350578064785409913256402421014,
    0.204432940075298892414161999234649, 0.209482141084727828012999174891714};
constexpr double gauss_weights[4] = {
    0.129484966168869693270611432679082, 0.279705391489276667901467771423780,
    0.381830050505118944950369775488975, 0.417959183673469387755102040816327};

struct Piece {
    double low = 0.0;
    double high = 0.0;
    double value = 0.0;
    double error = 0.0;

    bool operator<(const Piece& other) const { return error < other.error; }
};

Piece kronrod(const std::function<double(double)>& function, double low, double high) {
    const double center = 0.5 * (low + high);
    const double half = 0.5 * (high - low);
    const double middle = function(center);
    double kronrod_sum = kronrod_weights[7] * middle;
    double gauss_sum = gauss_weights[3] * middle;
    for (int k = 0; k < 7; ++k) {
        const double pair = function(center - half * kronrod_nodes[k]) + function(center + half * kronrod_nodes[k]);
        kronrod_sum += kronrod_weights[k] * pair;
        if (k % 2 == 1) gauss_sum += gauss_weights[k / 2] * pair;
    }
    return {low, high, half * kronrod_sum, half * std::abs(kronrod_sum - gauss_sum)};
}

// Global adaptive Gauss-Kronrod over [breaks.front(), breaks.back()], starting with one
// piece between each pair of breaks. The piece of largest error is halved until the sum
// of errors is below `tolerance`. The piece count and the narrowest piece are capped
// because the error at a singular end only halves with each split, and nodes closer to
// a break than rounding can resolve would land on the singularity itself.
double adaptive(const std::function<double(double)>& function, std::vector<double> breaks, double tolerance) {
    std::sort(breaks.begin(), breaks.end());
    std::priority_queue<Piece> pieces;
    double error = 0.0;
    for (std::size_t k = 0; k + 1 < breaks.size(); ++k) {
        if (breaks[k + 1] <= breaks[k]) continue;
        const Piece piece = kronrod(function, breaks[k], breaks[k + 1]);
        error += piece.error;
        pieces.push(piece);
    }

    // halve the worst piece
    const double narrowest = 1e-12 * (breaks.back() - breaks.front());
    while (error > tolerance && pieces.size() < 400 && pieces.top().high - pieces.top().low > narrowest) {
        const Piece worst = pieces.top();
        pieces.pop();
        const double middle = 0.5 * (worst.low + worst.high);
        const Piece left = kronrod(function, worst.low, middle);
        const Piece right = kronrod(function, middle, worst.high);
        error += left.error + right.error - worst.error;
        pieces.push(left);
        pieces.push(right);
    }

    double value = 0.0;
    while (!pieces.empty()) {
        value += pieces.top().value;
        pieces.pop();
    }
    return value;
}

// parameter of the projection of (x, z) on the segment's line, from its first end
double projection(const Segment& segment, double x, double z) {
    const double length = segment.length();
    return ((x - segment.x0) * (segment.x1 - segment.x0) + (z - segment.z0) * (segment.z1 - segment.z0)) / length;
}

// Double integral of ln|p - q| by nested adaptive quadrature. The outer integral is
// split where the source ends project on the field, the inner one at the foot of p on
// the source, which is every place the integrand is singular or has a kink.
double reference_integral(const Segment& field, const Segment& source) {
    const double field_length = field.length();
    const double source_length = source.length();
    const double field_cos = (field.x1 - field.x0) / field_length;
    const double field_sin = (field.z1 - field.z0) / field_length;
    const double source_cos = (source.x1 - source.x0) / source_length;
    const double source_sin = (source.z1 - source.z0) / source_length;

    const auto inner = [&](double s) {
        const double x = field.x0 + s * field_cos;
        const double z = field.z0 + s * field_sin;
        const auto kernel = [&](double t) {
            const double dx = x - (source.x0 + t * source_cos);
            const double dz = z - (source.z0 + t * source_sin);
            return 0.5 * std::log(dx * dx + dz * dz);
        };
        const double foot = std::clamp(projection(source, x, z), 0.0, source_length);
        return adaptive(kernel, {0.0, foot, source_length}, 1e-15 * source_length);
    };

    const double first = std::clamp(projection(field, source.x0, source.z0), 0.0, field_length);
    const double second = std::clamp(projection(field, source.x1, source.z1), 0.0, field_length);
    return adaptive(inner, {0.0, first, second, field_length}, 1e-14 * field_length * source_length);
}

std::string scientific(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.2e", value);
    return text;
}

std::string digits(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.15g", value);
    return text;
}

double relative(double value, double reference) { return std::abs(value - reference) / std::abs(reference); }

void expect_reference(const std::string& name, const Segment& field, const Segment& source) {
    const double value = log_integral(field, source);
    const double reference = reference_integral(field, source);
    std::cout << "  " << name << ": " << digits(value) << " against " << digits(reference) << ", relative "
              << scientific(relative(value, reference)) << '\n';
    EXPECT_TRUE(std::isfinite(value)) << name;
    EXPECT_LT(relative(value, reference), 1e-10) << name;
}

Segment horizontal(double x0, double x1, double z) { return {x0, z, x1, z}; }
Segment vertical(double x, double z0, double z1) { return {x, z0, x, z1}; }

// longer length times gauss_distance times the factor, between the midpoints
double switch_distance(const Segment& first, const Segment& second, double factor) {
    return factor * gauss_distance * std::max(first.length(), second.length());
}

}  // namespace

TEST(LogIntegral, SelfIntegralOfOneSegment) {
    for (const double length : {0.14, 2.5}) {
        const double expected = length * length * (std::log(length) - 1.5);
        const double flat = log_integral(horizontal(0.3, 0.3 + length, 1.2), horizontal(0.3, 0.3 + length, 1.2));
        const double upright = log_integral(vertical(-0.7, 0.4, 0.4 + length), vertical(-0.7, 0.4, 0.4 + length));
        std::cout << "  length " << length << ": horizontal " << digits(flat) << ", vertical " << digits(upright)
                  << ", L^2 (ln L - 3/2) " << digits(expected) << '\n';
        EXPECT_LT(relative(flat, expected), 1e-14);
        EXPECT_LT(relative(upright, expected), 1e-14);
    }
}

TEST(LogIntegral, ParallelPairsMatchQuadrature) {
    expect_reference("horizontal at h = 0.36, overlapping partly", horizontal(0.0, 1.0, 0.0),
                     horizontal(0.55, 1.7, 0.36));
    expect_reference("horizontal at h = 1e-6, overlapping partly", horizontal(0.0, 1.0, 0.0),
                     horizontal(0.55, 1.7, 1e-6));
    expect_reference("collinear, touching end to end", horizontal(0.0, 0.8, 0.2), horizontal(0.8, 1.5, 0.2));
    expect_reference("collinear, disjoint", horizontal(0.0, 0.8, 0.2), horizontal(1.1, 1.6, 0.2));
    expect_reference("collinear, overlapping", horizontal(0.0, 0.8, 0.2), horizontal(0.5, 1.4, 0.2));
    expect_reference("identical", horizontal(0.2, 1.1, 0.3), horizontal(0.2, 1.1, 0.3));
    expect_reference("vertical at a gap of 0.14", vertical(0.0, 0.0, 0.36), vertical(0.14, 0.0, 0.36));
    expect_reference("vertical at a gap of 0.14, offset", vertical(0.0, 0.0, 0.36), vertical(0.14, 0.2, 0.9));
}

TEST(LogIntegral, PerpendicularPairsMatchQuadrature) {
    expect_reference("corner (L)", horizontal(0.0, 0.5, 0.0), vertical(0.0, 0.0, 0.36));
    expect_reference("vertical ending on the middle (T)", horizontal(0.0, 1.0, 0.0), vertical(0.5, 0.0, 0.36));
    expect_reference("crossing", horizontal(0.0, 1.0, 0.0), vertical(0.3, -0.2, 0.4));
    expect_reference("vertical field, horizontal source", vertical(0.0, 0.0, 0.36), horizontal(0.2, 0.9, 0.5));
    expect_reference("disjoint", horizontal(0.0, 0.6, 0.0), vertical(0.9, 0.2, 0.7));
}

TEST(LogIntegral, FarPairsMatchQuadratureEitherSideOfSwitch) {
    const Segment field = horizontal(0.0, 0.5, 0.0);
    const Segment parallel = horizontal(0.0, 0.3, 0.0);
    const Segment upright = vertical(0.0, 0.0, 0.4);
    for (const double factor : {0.99, 1.01}) {
        const std::string side = factor < 1.0 ? "closed form" : "Gauss-Legendre";
        const double collinear = switch_distance(field, parallel, factor);
        const double stacked = switch_distance(field, parallel, factor);
        const double crosswise = switch_distance(field, upright, factor);

        // midpoints `distance` apart, along x, along z and on the diagonal
        const Segment along = horizontal(0.25 + collinear - 0.15, 0.25 + collinear + 0.15, 0.0);
        const Segment above = horizontal(0.1, 0.4, stacked);
        const double diagonal = crosswise / std::sqrt(2.0);
        const Segment slanting = vertical(0.25 + diagonal, diagonal - 0.2, diagonal + 0.2);
        expect_reference(side + ", collinear at " + digits(collinear), field, along);
        expect_reference(side + ", stacked at " + digits(stacked), field, above);
        expect_reference(side + ", perpendicular at " + digits(crosswise), field, slanting);
    }
}

TEST(LogIntegral, MethodsAgreeAtSwitch) {
    struct Pair {
        std::string name;
        Segment field;
        Segment source;
    };
    const double distance = gauss_distance * 0.5;
    const double diagonal = distance / std::sqrt(2.0);
    const std::vector<Pair> pairs = {
        {"collinear, equal lengths", horizontal(0.0, 0.5, 0.0), horizontal(distance, distance + 0.5, 0.0)},
        {"stacked, equal lengths", horizontal(0.0, 0.5, 0.0), horizontal(0.0, 0.5, distance)},
        {"side by side, vertical", vertical(0.0, 0.0, 0.5), vertical(distance, 0.0, 0.5)},
        {"collinear, lengths 0.5 and 0.2", horizontal(0.0, 0.5, 0.0),
         horizontal(0.15 + distance, 0.35 + distance, 0.0)},
        {"perpendicular, diagonal", horizontal(0.0, 0.5, 0.0),
         vertical(0.25 + diagonal, diagonal - 0.25, diagonal + 0.25)},
    };
    double worst = 0.0;
    for (const Pair& pair : pairs) {
        const double closed = log_integral_closed(pair.field, pair.source);
        const double gauss = log_integral_gauss(pair.field, pair.source);
        const double difference = relative(gauss, closed);
        std::cout << "  " << pair.name << ": closed " << digits(closed) << ", Gauss-Legendre " << digits(gauss)
                  << ", relative " << scientific(difference) << '\n';
        EXPECT_LT(difference, 1e-13) << pair.name;
        worst = std::max(worst, difference);
    }
    std::cout << "  worst agreement at " << gauss_distance << " lengths: " << scientific(worst) << '\n';

    // just inside and just past the switch
    const Segment field = horizontal(0.0, 0.5, 0.0);
    for (const double factor : {1.0 - 1e-9, 1.0 + 1e-9}) {
        const double center = 0.25 + switch_distance(field, field, factor);
        const Segment source = horizontal(center - 0.25, center + 0.25, 0.0);
        const double value = log_integral(field, source);
        const bool past = factor > 1.0;
        std::cout << "  midpoints " << digits(center - 0.25) << " apart: " << digits(value) << ", "
                  << (past ? "Gauss-Legendre" : "closed form") << " expected\n";
        EXPECT_EQ(value, past ? log_integral_gauss(field, source) : log_integral_closed(field, source));
    }
}

TEST(LogIntegral, SymmetricAndFreeOfOrientation) {
    struct Pair {
        std::string name;
        Segment field;
        Segment source;
    };
    const std::vector<Pair> pairs = {
        {"parallel, lengths 0.7 and 0.25", horizontal(0.1, 0.8, 0.0), horizontal(0.45, 0.7, 0.36)},
        {"collinear, lengths 0.7 and 0.25", vertical(0.2, 0.1, 0.8), vertical(0.2, 0.6, 0.85)},
        {"perpendicular, lengths 0.7 and 0.25", horizontal(0.1, 0.8, 0.0), vertical(0.3, -0.1, 0.15)},
        {"far, lengths 0.7 and 0.25", horizontal(0.1, 0.8, 0.0), vertical(6.0, 2.0, 2.25)},
    };
    const auto reversed = [](const Segment& segment) {
        return Segment{segment.x1, segment.z1, segment.x0, segment.z0};
    };
    for (const Pair& pair : pairs) {
        const double base = log_integral(pair.field, pair.source);
        double worst = 0.0;
        for (const Segment& field : {pair.field, reversed(pair.field)})
            for (const Segment& source : {pair.source, reversed(pair.source)}) {
                worst = std::max(worst, relative(log_integral(field, source), base));
                worst = std::max(worst, relative(log_integral(source, field), base));
            }
        std::cout << "  " << pair.name << ": " << digits(base) << ", worst of 8 orders and directions "
                  << scientific(worst) << '\n';
        EXPECT_LE(worst, 2.0 * std::numeric_limits<double>::epsilon()) << pair.name;
    }
}

TEST(LogIntegral, RejectsSlantedSegment) {
    const Segment flat = horizontal(0.0, 1.0, 0.0);
    expect_failure([&] { log_integral({0.0, 0.0, 1.0, 0.5}, flat); }, {"field", "slanted"});
    expect_failure([&] { log_integral(flat, {0.2, 0.3, 0.2 + 1e-12, 0.9}); }, {"source", "slanted"});
}

TEST(LogIntegral, RejectsZeroLengthSegment) {
    const Segment flat = horizontal(0.0, 1.0, 0.0);
    expect_failure([&] { log_integral(flat, {0.4, 0.2, 0.4, 0.2}); }, {"source", "zero length"});
    expect_failure([&] { log_integral({0.0, 0.0, 0.0, 0.0}, flat); }, {"field", "zero length"});

    // a short segment is still accepted and looks like a point from afar
    const double length = 1e-6;
    const Segment speck = vertical(0.5, 0.3, 0.3 + length);
    const double height = 0.3 + 0.5 * length;
    const double value = log_integral(speck, flat);
    const auto kernel = [&](double x) { return 0.5 * std::log((x - 0.5) * (x - 0.5) + height * height); };
    const double point = length * adaptive(kernel, {0.0, 0.5, 1.0}, 1e-15);
    std::cout << "  " << length << " um segment 0.3 above: " << digits(value) << ", as a point " << digits(point)
              << ", relative " << scientific(relative(value, point)) << '\n';
    EXPECT_TRUE(std::isfinite(value));
    EXPECT_LT(relative(value, point), 1e-6);
}

TEST(LogIntegral, RejectsCoordinateThatIsNotFinite) {
    const Segment flat = horizontal(0.0, 1.0, 0.0);
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinity = std::numeric_limits<double>::infinity();
    expect_failure([&] { log_integral(flat, {0.0, nan, 1.0, nan}); }, {"source", "not finite"});
    expect_failure([&] { log_integral({0.0, 0.0, infinity, 0.0}, flat); }, {"field", "not finite"});
}

namespace {

using esker::field::double_layer_integral;

// Double layer integral by nested adaptive quadrature of n.(y - x) / |y - x|^2 itself. The
// inner integral is split at the foot of x on the source, the outer one where the source
// ends project on the field and where the field meets the source's line.
double reference_double_layer(const Segment& field, const Segment& source, double normal_x, double normal_z) {
    const double field_length = field.length(), source_length = source.length();
    const double field_cos = (field.x1 - field.x0) / field_length, field_sin = (field.z1 - field.z0) / field_length;
    const double source_cos = (source.x1 - source.x0) / source_length;
    const double source_sin = (source.z1 - source.z0) / source_length;

    const auto inner = [&](double s) {
        const double x = field.x0 + s * field_cos, z = field.z0 + s * field_sin;
        const auto kernel = [&](double t) {
            const double dx = source.x0 + t * source_cos - x, dz = source.z0 + t * source_sin - z;
            return (normal_x * dx + normal_z * dz) / (dx * dx + dz * dz);
        };
        const double foot = std::clamp(projection(source, x, z), 0.0, source_length);
        return adaptive(kernel, {0.0, foot, source_length}, 1e-15);
    };

    std::vector<double> breaks{0.0, field_length, std::clamp(projection(field, source.x0, source.z0), 0.0, field_length),
                               std::clamp(projection(field, source.x1, source.z1), 0.0, field_length)};

    // where the field crosses the source's line
    const double across0 = (field.x0 - source.x0) * source_sin - (field.z0 - source.z0) * source_cos;
    const double across1 = (field.x1 - source.x0) * source_sin - (field.z1 - source.z0) * source_cos;
    if (across0 != across1) breaks.push_back(std::clamp(field_length * across0 / (across0 - across1), 0.0, field_length));
    return adaptive(inner, breaks, 1e-14 * field_length);
}

// error against the brute force, in units of pi times the field length, which bounds the integral
void expect_double_layer(const std::string& name, const Segment& field, const Segment& source, double normal_x,
                         double normal_z) {
    const double value = double_layer_integral(field, source, normal_x, normal_z);
    const double reference = reference_double_layer(field, source, normal_x, normal_z);
    const double error = std::abs(value - reference) / (M_PI * field.length());
    std::cout << "  " << name << ", normal (" << normal_x << ", " << normal_z << "): " << digits(value) << " against "
              << digits(reference) << ", error " << scientific(error) << " of pi L\n";
    EXPECT_TRUE(std::isfinite(value)) << name;
    EXPECT_LT(error, 1e-11) << name;

    // the other normal turns the sign exactly
    EXPECT_EQ(double_layer_integral(field, source, -normal_x, -normal_z), -value) << name;
}

}  // namespace

TEST(DoubleLayerIntegral, PairsMatchQuadrature) {
    for (const double sign : {1.0, -1.0}) {
        expect_double_layer("parallel, overlapping partly", horizontal(0.0, 1.0, 0.0), horizontal(0.3, 1.5, 0.2), 0.0,
                            sign);
        expect_double_layer("parallel, h = 1e-3", horizontal(0.0, 1.0, 0.0), horizontal(0.5, 2.0, 1e-3), 0.0, sign);
        expect_double_layer("parallel vertical, offset", vertical(0.0, 0.0, 0.36), vertical(0.14, 0.2, 0.9), sign, 0.0);
        expect_double_layer("parallel, source below", horizontal(0.2, 0.6, 0.5), horizontal(0.0, 0.14, 0.1), 0.0,
                            sign);
        expect_double_layer("perpendicular, vertical source", horizontal(0.0, 1.0, 0.0), vertical(1.3, 0.1, 0.9), sign,
                            0.0);
        expect_double_layer("perpendicular, horizontal source", vertical(0.0, 0.0, 0.36), horizontal(0.2, 0.9, 0.5),
                            0.0, sign);
        expect_double_layer("field across the source line past its end", vertical(2.0, -0.3, 0.6),
                            horizontal(0.0, 1.0, 0.0), 0.0, sign);
        expect_double_layer("corner, horizontal field", horizontal(0.0, 0.5, 0.0), vertical(0.0, 0.0, 0.36), sign, 0.0);
        expect_double_layer("corner, vertical field", vertical(0.0, 0.0, 0.36), horizontal(0.0, 0.5, 0.0), 0.0, sign);
        expect_double_layer("corner at the far ends", horizontal(0.0, 0.5, 0.36), vertical(0.5, 0.0, 0.36), sign, 0.0);
        expect_double_layer("far parallel", horizontal(0.0, 0.5, 0.0), horizontal(3.0, 3.3, 1.5), 0.0, sign);
        expect_double_layer("far perpendicular", horizontal(0.0, 0.5, 0.0), vertical(2.5, 1.0, 1.4), sign, 0.0);
        expect_double_layer("far, field across the source line", vertical(4.0, -0.1, 0.3), horizontal(0.0, 0.5, 0.0),
                            0.0, sign);

        // either side of the switch to Gauss-Legendre
        const Segment field = horizontal(0.0, 0.5, 0.0);
        for (const double factor : {0.99, 1.01}) {
            const double diagonal = switch_distance(field, field, factor) / std::sqrt(2.0);
            expect_double_layer("diagonal at " + digits(factor) + " of the switch", field,
                                horizontal(diagonal, diagonal + 0.5, diagonal), 0.0, sign);
            expect_double_layer("perpendicular at " + digits(factor) + " of the switch", field,
                                vertical(0.25 + diagonal, diagonal - 0.25, diagonal + 0.25), sign, 0.0);
        }

        // either side of each change in the far point count, source nearly in line with the field
        for (const double reach : {14.9, 15.1, 39.9, 40.1, 74.9, 75.1}) {
            const double start = 0.25 + std::sqrt(0.25 * 0.25 * reach * reach - 0.02 * 0.02);
            expect_double_layer("nearly in line at a reach of " + digits(reach), field,
                                horizontal(start, start + 0.5, 0.02), 0.0, sign);
        }
    }
}

// Collinear pairs and a panel on itself give exactly zero, the principal value on a flat panel
TEST(DoubleLayerIntegral, CollinearIsZero) {
    for (const auto& [name, field, source] :
         {std::tuple{"itself", horizontal(0.2, 1.1, 0.3), horizontal(0.2, 1.1, 0.3)},
          std::tuple{"overlapping", horizontal(0.0, 0.8, 0.2), horizontal(0.5, 1.4, 0.2)},
          std::tuple{"end to end", vertical(0.1, 0.0, 0.5), vertical(0.1, 0.5, 0.9)},
          std::tuple{"far apart", horizontal(0.0, 0.3, 0.0), horizontal(5.0, 5.4, 0.0)}}) {
        const bool flat = source.z0 == source.z1;
        const double value = double_layer_integral(field, source, flat ? 0.0 : 1.0, flat ? 1.0 : 0.0);
        const double reference = reference_double_layer(field, source, flat ? 0.0 : 1.0, flat ? 1.0 : 0.0);
        std::cout << "  " << name << ": " << value << ", quadrature " << reference << '\n';
        EXPECT_EQ(value, 0.0) << name;
    }
}

// Over a closed curve with normals into it the angle integral is -2 pi inside, -pi on a
// smooth part of the boundary and 0 outside. A circle of radius R with the field point at
// its centre gives n.(y - x) = -R and |y - x|^2 = R^2, so -2 pi R / R = -2 pi.
TEST(DoubleLayerIntegral, RectangleClosesTheAngle) {
    const double width = 2.0, height = 1.0;
    struct Face {
        Segment segment;
        double normal_x, normal_z;
    };
    const std::vector<Face> faces{{horizontal(0.0, width, 0.0), 0.0, 1.0},
                                  {horizontal(0.0, width, height), 0.0, -1.0},
                                  {vertical(0.0, 0.0, height), 1.0, 0.0},
                                  {vertical(width, 0.0, height), -1.0, 0.0}};
    const auto total = [&](const Segment& field) {
        double sum = 0.0;
        for (const Face& face : faces) sum += double_layer_integral(field, face.segment, face.normal_x, face.normal_z);
        return sum;
    };
    struct Case {
        std::string name;
        Segment field;
        double angle;
    };
    const std::vector<Case> cases{
        {"bottom face", horizontal(0.0, width, 0.0), -M_PI},
        {"part of the top face", horizontal(0.3, 0.9, height), -M_PI},
        {"left face", vertical(0.0, 0.0, height), -M_PI},
        {"piece of the right face at a corner", vertical(width, 0.0, 0.01), -M_PI},
        {"inside", horizontal(0.5, 1.5, 0.4), -2.0 * M_PI},
        {"outside, right", vertical(2.5, 0.0, 1.0), 0.0},
        {"outside, above", horizontal(0.5, 1.5, 1.3), 0.0},
        {"outside, far", horizontal(20.0, 21.0, 5.0), 0.0},
        {"outside, on the line of the top face", horizontal(2.1, 3.0, height), 0.0},
    };
    for (const Case& item : cases) {
        const double sum = total(item.field), expected = item.angle * item.field.length();
        const double error = std::abs(sum - expected) / (M_PI * item.field.length());
        std::cout << "  " << item.name << ": " << digits(sum) << ", expected " << digits(expected) << ", error "
                  << scientific(error) << " of pi L\n";
        EXPECT_LT(error, 1e-13) << item.name;
    }
}

TEST(DoubleLayerIntegral, RejectsBadInput) {
    const Segment flat = horizontal(0.0, 1.0, 0.0), upright = vertical(1.5, 0.0, 1.0);
    const double nan = std::numeric_limits<double>::quiet_NaN();
    expect_failure([&] { double_layer_integral(flat, upright, 0.0, 1.0); }, {"not a unit normal"});
    expect_failure([&] { double_layer_integral(upright, flat, 1.0, 0.0); }, {"not a unit normal"});
    expect_failure([&] { double_layer_integral(upright, flat, 0.0, 0.5); }, {"not a unit normal"});
    expect_failure([&] { double_layer_integral(upright, flat, 0.0, 0.0); }, {"not a unit normal"});
    expect_failure([&] { double_layer_integral(upright, flat, 0.0, nan); }, {"not a unit normal"});
    expect_failure([&] { double_layer_integral(flat, {0.0, 0.0, 1.0, 0.5}, 0.0, 1.0); }, {"source", "slanted"});
    expect_failure([&] { double_layer_integral({0.4, 0.2, 0.4, 0.2}, flat, 0.0, 1.0); }, {"field", "zero length"});
    expect_failure([&] { double_layer_integral(flat, {0.0, nan, 1.0, nan}, 0.0, 1.0); }, {"source", "not finite"});
}
