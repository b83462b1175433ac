// Layered Green's function reference
#pragma once

#include "geometry/section.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <limits>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace reference {

using esker::geometry::Layer;

constexpr double epsilon0 = 8.854;  // aF/um
constexpr double pi = 3.14159265358979323846;

// a quadrature result with its error estimate, both in um/aF
struct Integral {
    double value = 0.0;
    double error = 0.0;
    int intervals = 0;
};

// an accelerated series limit
struct Limit {
    double value = 0.0;
    double change = 0.0;  // between the last estimates
    int terms = 0;
};

namespace detail {

// shortest text that reads back as the same value
inline std::string number(double value) {
    for (int digits = 6;; ++digits) {
        std::ostringstream out;
        out.precision(digits);
        out << value;
        if (digits >= 17 || std::strtod(out.str().c_str(), nullptr) == value) return out.str();
    }
}

[[noreturn]] inline void fail(const std::string& what, const std::string& problem) {
    throw std::runtime_error("reference " + what + ": " + problem);
}

// slab boundaries from the ground up; the last is the ceiling or infinity
struct Profile {
    std::vector<double> heights;
    std::vector<double> permittivities;
    bool closed = false;

    double top() const { return heights.back(); }
};

inline Profile profile_of(const std::vector<Layer>& layers, std::optional<double> ceiling) {
    // Layers may meet with a rounding gap, because stacks are summed from thicknesses
    constexpr double slack = 1e-9;

    if (layers.empty()) fail("layers", "none given");
    Profile profile;
    profile.heights.push_back(0.0);
    for (std::size_t index = 0; index < layers.size(); ++index) {
        const Layer& layer = layers[index];
        const std::string name = "layer " + std::to_string(index + 1);
        const bool last = index + 1 == layers.size();
        if (!(std::isfinite(layer.permittivity) && layer.permittivity > 0.0))
            fail(name, "permittivity must be positive, not " + number(layer.permittivity));
        if (!std::isfinite(layer.bottom)) fail(name, "bottom must be finite, not " + number(layer.bottom));
        if (!(layer.top > layer.bottom))
            fail(name, "top " + number(layer.top) + " must lie above bottom " + number(layer.bottom));
        if (!last && !std::isfinite(layer.top)) fail(name, "only the top layer may reach infinity");
        const double below = index == 0 ? 0.0 : layers[index - 1].top;
        const std::string neighbour =
            index == 0 ? "the ground plane at 0" : "the top " + number(below) + " of the layer below";
        if (std::abs(layer.bottom - below) > slack)
            fail(name, "bottom " + number(layer.bottom) + " does not meet " + neighbour);
        if (index > 0) profile.heights.push_back(layer.bottom);
        profile.permittivities.push_back(layer.permittivity);
    }

    // close the top layer at the ceiling
    if (ceiling) {
        if (!(std::isfinite(*ceiling) && *ceiling > layers.back().bottom))
            fail("ceiling", number(*ceiling) + " must lie above the top layer bottom " + number(layers.back().bottom));
        profile.heights.push_back(*ceiling);
        profile.closed = true;
    } else {
        if (std::isfinite(layers.back().top))
            fail("layers",
                 "the top layer ends at " + number(layers.back().top) + " with no ceiling; it must reach infinity");
        profile.heights.push_back(std::numeric_limits<double>::infinity());
    }
    return profile;
}

inline void check_height(const Profile& profile, double height, const std::string& name) {
    if (!(height >= 0.0)) fail(name, number(height) + " lies below the ground plane");
    if (!std::isfinite(height)) fail(name, "must be finite, not " + number(height));
    if (height > profile.top()) fail(name, number(height) + " lies above the ceiling at " + number(profile.top()));
}

// (g, eps dg/dz) scaled to unit size, with the logarithm of the scale removed
struct State {
    double value = 0.0;
    double flux = 0.0;
    double scale = 0.0;
};

// Steps through one slab of the given length, downwards when negative
inline void step(State& state, double k, double permittivity, double length) {
    // Take e^{k span} out of cosh and sinh, so large k span cannot overflow
    const double span = std::abs(length);
    const double twice = 2.0 * k * span;
    const double even = 0.5 * (1.0 + std::exp(-twice));
    const double odd = -0.5 * std::expm1(-twice);
    const double odd_over_k = twice == 0.0 ? span : odd / k;
    const double direction = length < 0.0 ? -1.0 : 1.0;

    const double value = even * state.value + direction * odd_over_k / permittivity * state.flux;
    const double flux = direction * permittivity * k * odd * state.value + even * state.flux;
    const double size = std::max(std::abs(value), std::abs(flux));
    state.value = value / size;
    state.flux = flux / size;
    state.scale += k * span + std::log(size);
}

inline void carry(const Profile& profile, double k, State& state, double from, double to) {
    const double low = std::min(from, to);
    const double high = std::max(from, to);
    const std::size_t count = profile.permittivities.size();
    for (std::size_t turn = 0; turn < count; ++turn) {
        const std::size_t index = to >= from ? turn : count - 1 - turn;
        const double bottom = std::max(profile.heights[index], low);
        const double top = std::min(profile.heights[index + 1], high);
        if (top > bottom) step(state, k, profile.permittivities[index], to >= from ? top - bottom : bottom - top);
    }
}

// The solution that meets the top condition, at the given height
inline State falling_to(const Profile& profile, double k, double height) {
    if (profile.closed) {
        State state{0.0, -1.0, 0.0};
        carry(profile, k, state, profile.top(), height);
        return state;
    }
    const double base = profile.heights[profile.heights.size() - 2];
    const double permittivity = profile.permittivities.back();
    const double size = std::max(1.0, permittivity * k);
    State state{1.0 / size, -permittivity * k / size, 0.0};
    if (height < base) carry(profile, k, state, base, height);
    return state;
}

// Joins the two solutions through their Wronskian at the source. The solution that reaches the field
// point first restarts its scale there, so its growth on to the source keeps its digits when k z is large.
inline double spectral(const Profile& profile, double k, double z, double zs) {
    // rise from the ground to the source
    State rising{0.0, 1.0, 0.0};
    double field = 0.0;
    if (z < zs) {
        carry(profile, k, rising, 0.0, z);
        field = rising.value;
        rising.scale = 0.0;
        carry(profile, k, rising, z, zs);
    } else {
        carry(profile, k, rising, 0.0, zs);
    }

    // fall from the top to the source
    State falling = falling_to(profile, k, std::max(z, zs));
    if (z > zs) {
        field = falling.value;
        falling.scale = 0.0;
        carry(profile, k, falling, z, zs);
    }

    const double wronskian = rising.value * falling.flux - rising.flux * falling.value;
    if (z < zs) return -std::exp(-rising.scale) * field * falling.value / wronskian;
    if (z > zs) return -std::exp(-falling.scale) * rising.value * field / wronskian;
    return -rising.value * falling.value / wronskian;
}

// Gauss-Kronrod 10-21 nodes on [-1, 1]; odd entries are the Gauss nodes
constexpr std::array<double, 11> kronrod_nodes = {
    0.995657163025808080735527280689003, 0.973906528517171720077964012084452,
    0.930157491355708226001207180059508, 0.865063366688984510732096688423493,
    0.780817726586416897063717578345042, 0.679409568299024406234327365114874,
    0.562757134668604683339000099272694, 0.433395394129247190799265943165784,
    0.294392862701460198131126603103866, 0.148874338981631210884826001129720,
    0.0};
constexpr std::array<double, 11> kronrod_weights = {
    0.011694638867371874278064396062192, 0.032558162307964727478818972459390,
    0.054755896574351996031381300244580, 0.075039674810919952767043140916190,
    0.093125454583697605535065465083366, 0.109387158802297641899210590325805,
    0.123491976262065851077208980307271, 0.134709217311473325928054001771707,
    0.142775938577060080797094273138717, 0.147739104901338491374841515972068,
    0.149445554002916905664936468389821};
constexpr std::array<double, 5> gauss_weights = {
    0.066671344308688137593568809893332, 0.149451349150580593145776339657697,
    0.219086362515982043995534934228163, 0.269266719309996355091226921569469,
    0.295524224714752870173892994651338};

struct Rule {
    double value = 0.0;
    double error = 0.0;
    double magnitude = 0.0;  // integral of |f|
};

inline Rule kronrod(const std::function<double(double)>& integrand, double from, double to) {
    const double centre = 0.5 * (from + to);
    const double half = 0.5 * (to - from);
    const double middle = integrand(centre);
    double kronrod_sum = kronrod_weights[10] * middle;
    double gauss_sum = 0.0;
    double magnitude = kronrod_weights[10] * std::abs(middle);
    for (std::size_t index = 0; index < 10; ++index) {
        const double offset = half * kronrod_nodes[index];
        const double left = integrand(centre - offset);
        const double right = integrand(centre + offset);
        kronrod_sum += kronrod_weights[index] * (left + right);
        magnitude += kronrod_weights[index] * (std::abs(left) + std::abs(right));
        if (index % 2 == 1) gauss_sum += gauss_weights[index / 2] * (left + right);
    }
    return {half * kronrod_sum, std::abs(half * (kronrod_sum - gauss_sum)), std::abs(half) * magnitude};
}

// Bisects until the Gauss and Kronrod sums agree. A budget of intervals stops the bisection on a noisy
// integrand, and the estimate keeps what is left.
inline Integral adaptive(const std::function<double(double)>& integrand, double from, double to, int& budget) {
    const Rule rule = kronrod(integrand, from, to);
    --budget;
    if (rule.error <= std::max(1e-13 * std::abs(rule.value), 1e-15 * rule.magnitude) || budget <= 0)
        return {rule.value, rule.error, 1};
    const double middle = 0.5 * (from + to);
    const Integral left = adaptive(integrand, from, middle, budget);
    const Integral right = adaptive(integrand, middle, to, budget);
    return {left.value + right.value, left.error + right.error, left.intervals + right.intervals};
}

// Splits at powers of two from 1/16 up, because g(k) changes on scales from the stack height to the separation
inline Integral span(const std::function<double(double)>& integrand, double from, double to) {
    Integral total;
    double start = from;
    for (double mark = 0.0625; start < to; mark *= 2.0) {
        if (mark <= start) continue;
        const double end = std::min(mark, to);
        int budget = 1000;
        const Integral part = adaptive(integrand, start, end, budget);
        total.value += part.value;
        total.error += part.error;
        total.intervals += part.intervals;
        start = end;
    }
    return total;
}

// Wynn epsilon limit of the last partial sums, an odd count of them. The table is rebuilt from a short
// window every time, because rounding in a long table grows into its highest columns.
inline double epsilon_limit(const std::vector<double>& sums, std::size_t count) {
    std::vector<double> previous(count, 0.0);
    std::vector<double> current(sums.end() - count, sums.end());
    double best = current.back();
    for (std::size_t column = 0; column + 1 < count; ++column) {
        std::vector<double> next(current.size() - 1);
        for (std::size_t row = 0; row < next.size(); ++row) {
            const double difference = current[row + 1] - current[row];
            // stop at a column that no longer moves
            if (difference == 0.0) return column % 2 == 0 ? current[row + 1] : best;
            next[row] = previous[row + 1] + 1.0 / difference;
        }
        previous = std::move(current);
        current = std::move(next);
        if (column % 2 == 1) best = current.back();
    }
    return best;
}

// Sums terms until the accelerated limit stops moving. A limit far below the partial sums cannot settle
// to the relative tolerance, so rounding of the largest partial sum also counts as settled.
inline Limit accelerate(const std::function<double(int)>& term, int most, double tolerance, const std::string& what) {
    constexpr std::size_t window = 21;

    std::vector<double> sums;
    std::vector<double> estimates;
    double sum = 0.0;
    double largest = 0.0;
    double before = std::numeric_limits<double>::infinity();
    double change = std::numeric_limits<double>::infinity();
    for (int index = 0; index < most; ++index) {
        const double value = term(index);
        sum += value;
        sums.push_back(sum);
        largest = std::max(largest, std::abs(sum));

        // take a sum whose last two terms no longer count
        if (std::abs(value) + std::abs(before) <= 1e-17 * std::abs(sum)) return {sum, std::abs(value), index + 1};
        before = value;

        const std::size_t count = std::min(window, sums.size() - (sums.size() % 2 == 0 ? 1 : 0));
        estimates.push_back(epsilon_limit(sums, count));
        if (index < 6) continue;
        const double newest = estimates[index];
        change = std::max(std::abs(newest - estimates[index - 1]), std::abs(newest - estimates[index - 2]));
        if (std::isfinite(change) && change <= std::max(tolerance * std::abs(newest), 1e-15 * largest))
            return {newest, change, index + 1};
    }
    std::ostringstream last;
    last.precision(3);
    last << change;
    fail(what, "the Wynn acceleration did not settle after " + std::to_string(most) + " terms (last change " +
                   last.str() + ")");
}

}  // namespace detail

// g(k; z, zs) in um/aF per um^-1. k == 0 gives the finite limit, and a negative k throws.
inline double spectral(const std::vector<Layer>& layers, std::optional<double> ceiling, double k, double z, double zs) {
    const detail::Profile profile = detail::profile_of(layers, ceiling);
    if (!(k >= 0.0 && std::isfinite(k))) detail::fail("k", "must be finite and not negative, not " + detail::number(k));
    detail::check_height(profile, z, "z");
    detail::check_height(profile, zs, "zs");
    return detail::spectral(profile, k, z, zs);
}

inline Integral direct_green_integral(const std::vector<Layer>& layers, std::optional<double> ceiling, double dx,
                                      double z, double zs) {
    // Stop where e^{-k |z - zs|} is below 4e-18
    constexpr double decay = 40.0;
    // Past this many half periods before the decay, accelerate instead
    constexpr double longest = 100.0;
    constexpr int most = 1000;

    const detail::Profile profile = detail::profile_of(layers, ceiling);
    if (!std::isfinite(dx)) detail::fail("dx", "must be finite, not " + detail::number(dx));
    detail::check_height(profile, z, "z");
    detail::check_height(profile, zs, "zs");
    const double distance = std::abs(dx);
    const double separation = std::abs(z - zs);
    if (distance == 0.0 && separation == 0.0)
        detail::fail("direct_green", "dx = 0 with z == zs = " + detail::number(z) + " is singular");
    if (std::min(z, zs) == 0.0 || std::max(z, zs) == profile.top()) return {};

    const std::function<double(double)> integrand = [&](double k) {
        return detail::spectral(profile, k, z, zs) * std::cos(k * distance);
    };
    const double scale = 1.0 / (pi * epsilon0);
    const double reach = separation > 0.0 ? decay / separation : std::numeric_limits<double>::infinity();

    // integrate up to the decay
    const double half_period = distance > 0.0 ? pi / distance : std::numeric_limits<double>::infinity();
    if (reach / half_period <= longest) {
        Integral total;
        double start = 0.0;
        for (double zero = 0.5 * half_period; start < reach; zero += half_period) {
            const double end = std::min(zero, reach);
            const Integral part = detail::span(integrand, start, end);
            total.value += part.value;
            total.error += part.error;
            total.intervals += part.intervals;
            start = end;
        }
        return {scale * total.value, scale * total.error, total.intervals};
    }

    // accelerate the sums over half periods of cos(k dx)
    double error = 0.0;
    int intervals = 0;
    const std::function<double(int)> term = [&](int index) {
        const double from = index == 0 ? 0.0 : (index - 0.5) * half_period;
        const Integral part = detail::span(integrand, from, (index + 0.5) * half_period);
        error += part.error;
        intervals += part.intervals;
        return part.value;
    };
    const Limit limit = detail::accelerate(term, most, 1e-13, "direct_green");
    return {scale * limit.value, scale * (limit.change + error), intervals};
}

// G(dx, z, zs) in um/aF by quadrature of the whole spectral integral. Under a ceiling G falls as
// e^{-pi dx / height} past dx ~ height, and there only the absolute error estimate holds.
inline double direct_green(const std::vector<Layer>& layers, std::optional<double> ceiling, double dx, double z,
                           double zs) {
    return direct_green_integral(layers, ceiling, dx, z, zs).value;
}

// Gradient of direct_green at the source, (dG/dx', dG/dzs) in um/aF per um with x' = x - dx, by five-point
// differences `step` um apart. dG/dzs jumps at an interface, so for a source on one `side` takes the zs
// difference one-sided, +1 from above and -1 from below. Side 0 takes it centred, and the stencil must then
// cross no interface.
inline std::array<double, 2> direct_green_gradient(const std::vector<Layer>& layers, std::optional<double> ceiling,
                                                   double dx, double z, double zs, double step, int side) {
    const detail::Profile profile = detail::profile_of(layers, ceiling);
    if (!(std::isfinite(step) && step > 0.0)) detail::fail("step", "must be positive, not " + detail::number(step));
    if (side < -1 || side > 1) detail::fail("side", "must be -1, 0 or 1, not " + std::to_string(side));
    if (!std::isfinite(dx)) detail::fail("dx", "must be finite, not " + detail::number(dx));
    detail::check_height(profile, z, "z");
    detail::check_height(profile, zs, "zs");

    // the zs stencil must stay inside one slab
    const double low = side == 0 ? zs - 2.0 * step : (side > 0 ? zs : zs - 4.0 * step);
    const double high = side == 0 ? zs + 2.0 * step : (side > 0 ? zs + 4.0 * step : zs);
    for (const double interface : profile.heights)
        if (interface > low && interface < high)
            detail::fail("direct_green_gradient", "the zs stencil " + detail::number(low) + " to " +
                                                      detail::number(high) + " crosses the interface at " +
                                                      detail::number(interface));

    // dx centred; x' = x - dx turns its sign
    const auto at_dx = [&](double offset) { return direct_green(layers, ceiling, dx + offset, z, zs); };
    const double along = -(at_dx(-2.0 * step) - 8.0 * at_dx(-step) + 8.0 * at_dx(step) - at_dx(2.0 * step)) /
                         (12.0 * step);

    const auto at_zs = [&](double offset) { return direct_green(layers, ceiling, dx, z, zs + offset); };
    double across = 0.0;
    if (side == 0) {
        across = (at_zs(-2.0 * step) - 8.0 * at_zs(-step) + 8.0 * at_zs(step) - at_zs(2.0 * step)) / (12.0 * step);
    } else {
        const double h = side * step;
        across = (-25.0 * at_zs(0.0) + 48.0 * at_zs(h) - 36.0 * at_zs(2.0 * h) + 16.0 * at_zs(3.0 * h) -
                  3.0 * at_zs(4.0 * h)) /
                 (12.0 * h);
    }
    return {along, across};
}

// Image series of a layer eps1 of thickness d on the ground under a half space eps2, both points in the layer.
// This is the two-dimensional form of "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits",
// Section 2.5.2, equation 2.95.
inline double image_series_two_slab(double eps1, double d, double eps2, double dx, double z, double zs) {
    constexpr int most = 10000000;

    if (!(std::isfinite(eps1) && eps1 > 0.0)) detail::fail("eps1", "must be positive, not " + detail::number(eps1));
    if (!(std::isfinite(eps2) && eps2 > 0.0)) detail::fail("eps2", "must be positive, not " + detail::number(eps2));
    if (!(std::isfinite(d) && d > 0.0)) detail::fail("d", "must be positive, not " + detail::number(d));
    if (!std::isfinite(dx)) detail::fail("dx", "must be finite, not " + detail::number(dx));
    const std::string layer = " lies outside the lower layer 0 to " + detail::number(d);
    if (!(z >= 0.0 && z <= d)) detail::fail("z", detail::number(z) + layer);
    if (!(zs >= 0.0 && zs <= d)) detail::fail("zs", detail::number(zs) + layer);
    if (dx == 0.0 && z == zs)
        detail::fail("image_series_two_slab", "dx = 0 with z == zs = " + detail::number(z) + " is singular");

    const double contrast = (eps1 - eps2) / (eps1 + eps2);
    const double gap = std::abs(z - zs);
    const double sum = z + zs;
    const double lower = 2.0 * std::min(z, zs);  // sum - gap
    const double square = dx * dx;

    // Take the logarithms of distance ratios through log1p, because the images nearly cancel at large dx
    double total = 0.5 * std::log1p(2.0 * lower * std::max(z, zs) / (square + gap * gap));
    double strength = contrast;
    for (int order = 1; order <= most; ++order) {
        const double reach = 2.0 * order * d;
        const double inner = std::log1p(lower * (2.0 * reach - sum - gap) / (square + (reach - sum) * (reach - sum)));
        const double outer = std::log1p(-lower * (2.0 * reach + sum + gap) / (square + (reach + sum) * (reach + sum)));
        const double term = 0.5 * strength * (inner + outer);
        total += term;
        if (std::abs(term) <= 1e-16 * std::abs(total)) return total / (2.0 * pi * epsilon0 * eps1);
        strength *= -contrast;
    }
    detail::fail("image_series_two_slab", "the series did not converge in " + std::to_string(most) + " orders");
}

// Image series of one dielectric between grounded planes at 0 and height. It keeps its relative
// precision for dx up to about the height.
inline double image_series_two_planes(double eps, double height, double dx, double z, double zs) {
    constexpr int most = 1000000;

    if (!(std::isfinite(eps) && eps > 0.0)) detail::fail("eps", "must be positive, not " + detail::number(eps));
    if (!(std::isfinite(height) && height > 0.0))
        detail::fail("height", "must be positive, not " + detail::number(height));
    if (!std::isfinite(dx)) detail::fail("dx", "must be finite, not " + detail::number(dx));
    const std::string plates = " lies outside the plates 0 to " + detail::number(height);
    if (!(z >= 0.0 && z <= height)) detail::fail("z", detail::number(z) + plates);
    if (!(zs >= 0.0 && zs <= height)) detail::fail("zs", detail::number(zs) + plates);
    if (dx == 0.0 && z == zs)
        detail::fail("image_series_two_planes", "dx = 0 with z == zs = " + detail::number(z) + " is singular");
    if (std::min(z, zs) == 0.0 || std::max(z, zs) == height) return 0.0;

    // Pair the images n periods up and down; a pair at u = 2 n height adds
    // (L(z + zs) - L(z - zs)) / 2 with L(a) = ln(1 + p(a) / u^2 + q(a) / u^4)
    const double square = dx * dx;
    const auto first = [&](double a) { return 2.0 * (square - a * a); };
    const auto second = [&](double a) { return (square + a * a) * (square + a * a); };
    const auto pair = [&](double u) {
        const auto logarithm = [&](double a) { return std::log1p(first(a) / (u * u) + second(a) / (u * u * u * u)); };
        return 0.5 * (logarithm(z + zs) - logarithm(z - zs));
    };

    // Expand a pair in 1/u^2 as far as 1/u^4 and sum that part through zeta(2) and zeta(4), so the rest falls as 1/n^6
    const auto fourth = [&](double a) { return -square * square + 6.0 * square * a * a - a * a * a * a; };
    const double inverse_square = 0.5 * (first(z + zs) - first(z - zs)) / (4.0 * height * height);
    const double inverse_fourth = 0.5 * (fourth(z + zs) - fourth(z - zs)) / (16.0 * height * height * height * height);
    const auto expansion = [&](double n) { return inverse_square / (n * n) + inverse_fourth / (n * n * n * n); };

    // sum the near pairs as they are
    const double outer = std::max(std::abs(dx), z + zs);
    const double direct = 0.5 * std::log1p(4.0 * z * zs / (square + (z - zs) * (z - zs)));
    double total = direct;
    double zeta2 = pi * pi / 6.0;
    double zeta4 = pi * pi * pi * pi / 90.0;
    int n = 1;
    for (; 2.0 * n * height < 4.0 * outer; ++n) {
        total += pair(2.0 * n * height);
        zeta2 -= 1.0 / (double(n) * n);
        zeta4 -= 1.0 / (double(n) * n * n * n);
    }

    // Add the expansion of the far pairs, then what it misses. Past dx ~ height the sum falls as
    // e^{-pi dx / height} below its terms, so the stop is also taken against the direct term.
    total += inverse_square * zeta2 + inverse_fourth * zeta4;
    for (; n <= most; ++n) {
        const double rest = pair(2.0 * n * height) - expansion(n);
        total += rest;
        if (std::abs(rest) * n <= 1e-17 * std::max(std::abs(total), direct)) return total / (2.0 * pi * epsilon0 * eps);
    }
    detail::fail("image_series_two_planes", "the series did not converge in " + std::to_string(most) + " pairs");
}

}  // namespace reference
