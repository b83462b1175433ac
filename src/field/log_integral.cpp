// Galerkin integrals of the log kernel
#include "field/log_integral.h"

#include "field/quadrature.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <utility>

namespace esker::field {

double Segment::length() const { return std::hypot(x1 - x0, z1 - z0); }

namespace {

constexpr double pi = 3.14159265358979323846;

// Gauss-Legendre rule on [-1, 1]
struct LegendreRule {
    int points;
    double nodes[6];
    double weights[6];
};

constexpr LegendreRule three_points = {
    3,
    {-7.74596669241483377036e-1, 0.0, 7.74596669241483377036e-1},
    {5.55555555555555555556e-1, 8.88888888888888888889e-1, 5.55555555555555555556e-1}};
constexpr LegendreRule four_points = {
    4,
    {-8.61136311594052575224e-1, -3.39981043584856264803e-1, 3.39981043584856264803e-1,
     8.61136311594052575224e-1},
    {3.47854845137453857373e-1, 6.52145154862546142627e-1, 6.52145154862546142627e-1,
     3.47854845137453857373e-1}};
constexpr LegendreRule five_points = {
    5,
    {-9.06179845938663992798e-1, -5.38469310105683091036e-1, 0.0, 5.38469310105683091036e-1,
     9.06179845938663992798e-1},
    {2.36926885056189087514e-1, 4.78628670499366468041e-1, 5.68888888888888888889e-1,
     4.78628670499366468041e-1, 2.36926885056189087514e-1}};
constexpr LegendreRule six_points = {
    6,
    {-9.32469514203152027812e-1, -6.61209386466264513661e-1, -2.38619186083196908631e-1,
     2.38619186083196908631e-1, 6.61209386466264513661e-1, 9.32469514203152027812e-1},
    {1.7132449237917034504e-1, 3.6076157304813860757e-1, 4.6791393457269104739e-1,
     4.6791393457269104739e-1, 3.6076157304813860757e-1, 1.7132449237917034504e-1}};

// Picks the fewest points that keep this segment's share of the error below 2.5e-14 of
// the product of the lengths. `reach` is the distance from this segment's midpoint to the nearest point of
// the other, in half lengths of this one. The bounds hold for a log singularity on the
// segment's own line, the worst place for it. Six points serve from reach 5.8 on, and
// every pair beyond gauss_distance = 4 has a reach of at least 7.
const LegendreRule& rule_for(double reach) {
    if (reach >= 75.0) return three_points;
    if (reach >= 21.0) return four_points;
    if (reach >= 10.0) return five_points;
    return six_points;
}

// validated segment, ends in ascending order
struct Panel {
    double x0 = 0.0, z0 = 0.0, x1 = 0.0, z1 = 0.0;
    bool horizontal = true;

    double length() const { return horizontal ? x1 - x0 : z1 - z0; }
    double middle_x() const { return 0.5 * (x0 + x1); }
    double middle_z() const { return 0.5 * (z0 + z1); }
};

[[noreturn]] void reject(const Segment& segment, const char* role, const char* problem) {
    std::ostringstream message;
    message << std::setprecision(15) << "log integral: " << role << " segment (" << segment.x0 << ", "
            << segment.z0 << ")-(" << segment.x1 << ", " << segment.z1 << ") " << problem;
    throw std::runtime_error(message.str());
}

void check(const Segment& segment, const char* role) {
    if (!std::isfinite(segment.x0) || !std::isfinite(segment.z0) || !std::isfinite(segment.x1) ||
        !std::isfinite(segment.z1))
        reject(segment, role, "has a coordinate that is not finite");
    const bool horizontal = segment.z0 == segment.z1;
    const bool vertical = segment.x0 == segment.x1;
    if (horizontal && vertical) reject(segment, role, "has zero length");
    if (!horizontal && !vertical) reject(segment, role, "is slanted, neither horizontal nor vertical");
}

Panel oriented(const Segment& segment) {
    return {std::min(segment.x0, segment.x1), std::min(segment.z0, segment.z1), std::max(segment.x0, segment.x1),
            std::max(segment.z0, segment.z1), segment.z0 == segment.z1};
}

// Put the horizontal panel first, or the lower one of a parallel pair, so that swapping
// the arguments gives the same result to the last bit.
std::pair<Panel, Panel> ordered(const Segment& field, const Segment& source) {
    check(field, "field");
    check(source, "source");
    const Panel first = oriented(field);
    const Panel second = oriented(source);
    const bool swap = first.horizontal != second.horizontal
                          ? !first.horizontal
                          : std::tie(second.x0, second.z0, second.x1, second.z1) <
                                std::tie(first.x0, first.z0, first.x1, first.z1);
    if (swap) return {second, first};
    return {first, second};
}

// Second antiderivative in u of ln(u^2 + h^2) / 2 for h >= 0. The constant and linear
// terms are left out because the four-point sum cancels them, and |u| keeps it exactly
// even.
double parallel_primitive(double u, double h) {
    u = std::abs(u);
    const double square = u * u + h * h;
    if (square == 0.0) return 0.0;
    double value = 0.25 * (u * u - h * h) * std::log(square) - 0.75 * u * u;
    if (h > 0.0) value += h * u * std::atan(u / h);
    return value;
}

// Mixed antiderivative in x and z of ln(x^2 + z^2) / 2. It is
// (xz ln r^2 - 3xz + x^2 atan(z/x) + z^2 atan(x/z)) / 2, with atan(x/z) replaced by
// sign(xz) pi/2 - atan(z/x) to save one arctangent.
double corner_primitive(double x, double z) {
    const double square = x * x + z * z;
    if (square == 0.0) return 0.0;
    double value = x * z * (0.5 * std::log(square) - 1.5);
    if (x != 0.0 && z != 0.0)
        value += 0.5 * ((x * x - z * z) * std::atan(z / x) + std::copysign(0.5 * pi, x * z) * z * z);
    return value;
}

// field over [a0, a1], source over [b0, b1], lines h apart
double parallel_integral(double a0, double a1, double b0, double b1, double h) {
    return (parallel_primitive(a1 - b0, h) + parallel_primitive(a0 - b1, h)) -
           (parallel_primitive(a0 - b0, h) + parallel_primitive(a1 - b1, h));
}

double closed_integral(const Panel& first, const Panel& second) {
    if (first.horizontal && second.horizontal)
        return parallel_integral(first.x0, first.x1, second.x0, second.x1, std::abs(second.z0 - first.z0));
    if (!first.horizontal && !second.horizontal)
        return parallel_integral(first.z0, first.z1, second.z0, second.z1, std::abs(second.x0 - first.x0));

    // rectangle of differences p - q, horizontal panel first
    const double x_low = first.x0 - second.x0;
    const double x_high = first.x1 - second.x0;
    const double z_low = first.z0 - second.z1;
    const double z_high = first.z0 - second.z0;
    return (corner_primitive(x_high, z_high) + corner_primitive(x_low, z_low)) -
           (corner_primitive(x_low, z_high) + corner_primitive(x_high, z_low));
}

// Far pairs go to Gauss-Legendre because the four-corner sum of the closed form loses
// digits as the square of distance over length.
bool far_apart(const Panel& first, const Panel& second) {
    const double dx = second.middle_x() - first.middle_x();
    const double dz = second.middle_z() - first.middle_z();
    const double limit = gauss_distance * std::max(first.length(), second.length());
    return dx * dx + dz * dz > limit * limit;
}

// distance from the middle of `panel` to the nearest point of `other`, in half lengths of `panel`
double reach(const Panel& panel, const Panel& other) {
    const double dx = std::max({other.x0 - panel.middle_x(), 0.0, panel.middle_x() - other.x1});
    const double dz = std::max({other.z0 - panel.middle_z(), 0.0, panel.middle_z() - other.z1});
    return std::sqrt(dx * dx + dz * dz) / (0.5 * panel.length());
}

double gauss_integral(const Panel& first, const Panel& second) {
    const double first_half = 0.5 * first.length();
    const double second_half = 0.5 * second.length();
    const LegendreRule& outer = rule_for(reach(first, second));
    const LegendreRule& inner = rule_for(reach(second, first));

    // nodes of the second panel
    double second_x[6];
    double second_z[6];
    for (int j = 0; j < inner.points; ++j) {
        const double offset = second_half * inner.nodes[j];
        second_x[j] = second.middle_x() + (second.horizontal ? offset : 0.0);
        second_z[j] = second.middle_z() + (second.horizontal ? 0.0 : offset);
    }

    // tensor sum of ln r^2
    double sum = 0.0;
    for (int i = 0; i < outer.points; ++i) {
        const double offset = first_half * outer.nodes[i];
        const double x = first.middle_x() + (first.horizontal ? offset : 0.0);
        const double z = first.middle_z() + (first.horizontal ? 0.0 : offset);
        double row = 0.0;
        for (int j = 0; j < inner.points; ++j) {
            const double dx = x - second_x[j];
            const double dz = z - second_z[j];
            row += inner.weights[j] * std::log(dx * dx + dz * dz);
        }
        sum += outer.weights[i] * row;
    }
    return 0.5 * first_half * second_half * sum;
}

// Antiderivative in s of atan(s / h), h != 0
double along_primitive(double s, double h) { return s * std::atan(s / h) - 0.5 * h * std::log(s * s + h * h); }

// Antiderivative in h of atan(a / h). It is continuous through h = 0, where atan jumps.
double across_primitive(double a, double h) {
    if (a == 0.0) return 0.0;
    const double turn = h == 0.0 ? 0.0 : h * std::atan(a / h);
    return turn + 0.5 * a * std::log(h * h + a * a);
}

// a field point in the source's frame: u along the source line, v across it
struct Frame {
    bool horizontal = true;

    double along(double x, double z) const { return horizontal ? x : z; }
    double across(double x, double z) const { return horizontal ? z : x; }
};

// Gauss points along the field for a far pair, by the reach of the source in half lengths
// of the field. Against 40 points, each count kept the mean subtended angle within
// 2.2e-15 pi over source lengths of 0.05 to 2 half lengths at every direction.
int far_points(double reach) {
    if (reach >= 75.0) return 3;
    if (reach >= 40.0) return 4;
    if (reach >= 15.0) return 5;
    return 7;
}

}  // namespace

double double_layer_integral(const Segment& field, const Segment& source, double normal_x, double normal_z) {
    check(field, "field");
    check(source, "source");
    const Panel first = oriented(field), second = oriented(source);
    const double normal_along = second.horizontal ? normal_x : normal_z;
    const double normal_across = second.horizontal ? normal_z : normal_x;
    if (normal_along != 0.0 || std::abs(normal_across) != 1.0) {
        std::ostringstream message;
        message << std::setprecision(15) << "double layer integral: normal (" << normal_x << ", " << normal_z
                << ") is not a unit normal of the source segment";
        throw std::runtime_error(message.str());
    }

    const Frame frame{second.horizontal};
    const double u0 = frame.along(second.x0, second.z0), u1 = frame.along(second.x1, second.z1);
    const double line = frame.across(second.x0, second.z0);

    // far pairs by Gauss-Legendre along the field, the subtended angle taken in one atan2
    if (far_apart(first, second)) {
        const int points = far_points(reach(first, second));
        const Rule& rule = gauss_legendre(points);
        const double half = 0.5 * first.length();
        double sum = 0.0;
        for (int m = 0; m < points; ++m) {
            const double offset = half * rule.nodes[m];
            const double x = first.middle_x() + (first.horizontal ? offset : 0.0);
            const double z = first.middle_z() + (first.horizontal ? 0.0 : offset);
            const double p = frame.along(x, z), h = line - frame.across(x, z);
            sum += rule.weights[m] * std::atan2(h * (u1 - u0), h * h + (u1 - p) * (u0 - p));
        }
        return normal_across * half * sum;
    }

    // field parallel to the source: h is fixed, and zero for collinear segments
    if (first.horizontal == second.horizontal) {
        const double a0 = frame.along(first.x0, first.z0), a1 = frame.along(first.x1, first.z1);
        const double h = line - frame.across(first.x0, first.z0);
        if (h == 0.0) return 0.0;
        return normal_across * ((along_primitive(u1 - a0, h) + along_primitive(u0 - a1, h)) -
                                (along_primitive(u1 - a1, h) + along_primitive(u0 - a0, h)));
    }

    // field across the source line: h runs along the field
    const double p = frame.along(first.x0, first.z0);
    const double b0 = frame.across(first.x0, first.z0), b1 = frame.across(first.x1, first.z1);
    return normal_across * ((across_primitive(u1 - p, line - b0) + across_primitive(u0 - p, line - b1)) -
                            (across_primitive(u1 - p, line - b1) + across_primitive(u0 - p, line - b0)));
}

double log_integral(const Segment& field, const Segment& source) {
    const auto [first, second] = ordered(field, source);
    return far_apart(first, second) ? gauss_integral(first, second) : closed_integral(first, second);
}

double log_integral_closed(const Segment& field, const Segment& source) {
    const auto [first, second] = ordered(field, source);
    return closed_integral(first, second);
}

double log_integral_gauss(const Segment& field, const Segment& source) {
    const auto [first, second] = ordered(field, source);
    return gauss_integral(first, second);
}

}  // namespace esker::field
