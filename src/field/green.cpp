// Layered Green's function
#include "field/green.h"

#include "field/quadrature.h"
#include "stack/stack.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <complex>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace esker::field {

namespace {

constexpr double snap = 1e-9;
constexpr int filon_points = 8;
constexpr double decay_lengths = 40.0;   // last k times the pair's scale
constexpr double growth = 0.1;           // k panel width as a share of k

// one exponential of a table's integrand: alpha(k) exp(-k (beta + gamma t)) / k
struct Term {
    double alpha = 0.0;
    double beta = 0.0;
    double gamma = 1.0;
};

double raw(const std::vector<Term>& terms, double k, double t) {
    double sum = 0.0;
    for (const Term& term : terms) sum += term.alpha * std::exp(-k * (term.beta + term.gamma * t));
    return sum / k;
}

// integral over [-1, 1] of s^p exp(i omega s), p = 0 .. filon_points - 1
void moments(double omega, std::complex<double>* result) {
    using namespace std::complex_literals;
    if (std::abs(omega) <= 4.0) {
        // power series; the odd powers of s integrate to zero
        for (int p = 0; p < filon_points; ++p) {
            std::complex<double> sum = 0.0, factor = 1.0;
            for (int j = 0; j < 60; ++j) {
                if ((p + j) % 2 == 0) sum += factor * (2.0 / (p + j + 1));
                factor *= 1i * omega / static_cast<double>(j + 1);
                if (std::abs(factor) < 1e-18) break;
            }
            result[p] = sum;
        }
        return;
    }
    const std::complex<double> up = std::exp(1i * omega), down = std::exp(-1i * omega);
    result[0] = 2.0 * std::sin(omega) / omega;
    for (int p = 1; p < filon_points; ++p) {
        const double parity = p % 2 == 0 ? 1.0 : -1.0;
        result[p] = (up - parity * down) / (1i * omega) - (static_cast<double>(p) / (1i * omega)) * result[p - 1];
    }
}

// Lagrange coefficients of the Gauss nodes: column m holds the monomial coefficients of l_m
const Eigen::MatrixXd& lagrange() {
    static const Eigen::MatrixXd inverse = [] {
        const Rule& rule = gauss_legendre(filon_points);
        Eigen::MatrixXd vandermonde(filon_points, filon_points);
        for (int m = 0; m < filon_points; ++m)
            for (int p = 0; p < filon_points; ++p) vandermonde(m, p) = std::pow(rule.nodes[m], p);
        return Eigen::MatrixXd(vandermonde.inverse());
    }();
    return inverse;
}

// four-point Lagrange weights at position `at` in node units, stencil from `first`
void cubic(double at, std::size_t count, std::size_t& first, double weights[4]) {
    const double floor_at = std::floor(at);
    long start = static_cast<long>(floor_at) - 1;
    start = std::clamp(start, 0L, static_cast<long>(count) - 4);
    first = static_cast<std::size_t>(start);
    const double u = at - static_cast<double>(start);
    weights[0] = -(u - 1.0) * (u - 2.0) * (u - 3.0) / 6.0;
    weights[1] = u * (u - 2.0) * (u - 3.0) / 2.0;
    weights[2] = -u * (u - 1.0) * (u - 3.0) / 2.0;
    weights[3] = u * (u - 1.0) * (u - 2.0) / 6.0;
}

// slopes of the four-point weights with respect to `at`, same stencil as cubic()
void cubic_slope(double at, std::size_t count, std::size_t& first, double slopes[4]) {
    double unused[4];
    cubic(at, count, first, unused);
    const double u = at - static_cast<double>(first);
    slopes[0] = -((u - 2.0) * (u - 3.0) + (u - 1.0) * (u - 3.0) + (u - 1.0) * (u - 2.0)) / 6.0;
    slopes[1] = ((u - 2.0) * (u - 3.0) + u * (u - 3.0) + u * (u - 2.0)) / 2.0;
    slopes[2] = -((u - 1.0) * (u - 3.0) + u * (u - 3.0) + u * (u - 1.0)) / 2.0;
    slopes[3] = ((u - 1.0) * (u - 2.0) + u * (u - 2.0) + u * (u - 1.0)) / 6.0;
}

using Slab = LayeredGreen::Slab;

struct Reflections {
    std::vector<double> down;     // looking down from inside slab m at its bottom
    std::vector<double> up;       // looking up from inside slab m at its top
    std::vector<double> across;   // exp(-k h_m), zero for an open slab
};

Reflections reflect(const std::vector<Slab>& slabs, bool ceiling, double k) {
    const int count = static_cast<int>(slabs.size());
    Reflections result;
    result.down.assign(count, 0.0);
    result.up.assign(count, 0.0);
    result.across.assign(count, 0.0);
    for (int m = 0; m < count; ++m)
        if (slabs[m].bounded) result.across[m] = std::exp(-k * (slabs[m].top - slabs[m].bottom));

    // ground plane below, then each interface upwards
    result.down[0] = -1.0;
    for (int m = 1; m < count; ++m) {
        const double g = result.down[m - 1] * result.across[m - 1] * result.across[m - 1];
        const double here = slabs[m].permittivity * (1.0 + g), there = slabs[m - 1].permittivity * (1.0 - g);
        result.down[m] = (here - there) / (here + there);
    }

    // ceiling or open top, then each interface downwards
    result.up[count - 1] = ceiling ? -1.0 : 0.0;
    for (int m = count - 2; m >= 0; --m) {
        const double g = result.up[m + 1] * result.across[m + 1] * result.across[m + 1];
        const double here = slabs[m].permittivity * (1.0 + g), there = slabs[m + 1].permittivity * (1.0 - g);
        result.up[m] = (here - there) / (here + there);
    }
    return result;
}

// reflection of an interface at large k, looking from slab `from` into slab `into`
double reflection_limit(const std::vector<Slab>& slabs, int from, int into) {
    return (slabs[from].permittivity - slabs[into].permittivity) / (slabs[from].permittivity + slabs[into].permittivity);
}

double below_limit(const std::vector<Slab>& slabs, int slab) {
    return slab == 0 ? -1.0 : reflection_limit(slabs, slab, slab - 1);
}

double above_limit(const std::vector<Slab>& slabs, bool ceiling, int slab) {
    if (slab + 1 == static_cast<int>(slabs.size())) return ceiling ? -1.0 : 0.0;
    return reflection_limit(slabs, slab, slab + 1);
}

// large-k transmission from the lower slab up to the upper one
double transmission_limit(const std::vector<Slab>& slabs, int upper, int lower) {
    double limit = 1.0;
    for (int m = lower; m < upper; ++m) limit *= 1.0 + reflection_limit(slabs, m, m + 1);
    return limit;
}

// integrand terms of the remainder of a slab pair at one k, split by the t they depend on:
// |z - zs| (z - zs across slabs) and z + zs
struct PairTerms {
    std::vector<Term> difference;
    std::vector<Term> sum;
};

PairTerms pair_terms(const std::vector<Slab>& slabs, bool ceiling, double k, int upper, int lower) {
    const Reflections r = reflect(slabs, ceiling, k);
    const Slab& high = slabs[upper];
    const Slab& low = slabs[lower];
    PairTerms terms;
    if (upper == lower) {
        const double down = r.down[lower], up = r.up[lower], across = r.across[lower];
        const double below = below_limit(slabs, lower), above = above_limit(slabs, ceiling, lower);
        const double d = 1.0 - down * up * across * across;
        const double half = 0.5 / high.permittivity;
        if (high.bounded) {
            const double h = high.top - high.bottom;
            terms.difference.push_back({half * (1.0 / d - 1.0), 0.0, 1.0});
            terms.difference.push_back({half * down * up / d, 2.0 * h, -1.0});
        }
        terms.sum.push_back({half * (down / d - below), -2.0 * high.bottom, 1.0});
        terms.sum.push_back({half * (1.0 + below), 0.0, 1.0});
        if (high.bounded) {
            terms.sum.push_back({half * (up / d - above), 2.0 * high.top, -1.0});
            terms.sum.push_back({half * above, 4.0 * high.top, -1.0});
        }
        return terms;
    }

    // bounded transmission through the slabs between
    double transmission =
        (1.0 + r.up[lower]) / (1.0 - r.down[lower] * r.up[lower] * r.across[lower] * r.across[lower]);
    for (int m = lower + 1; m < upper; ++m) transmission *= (1.0 + r.up[m]) / (1.0 + r.up[m] * r.across[m] * r.across[m]);
    transmission /= 1.0 + r.up[upper] * r.across[upper] * r.across[upper];
    const double limit = transmission_limit(slabs, upper, lower);
    const double half = 0.5 / low.permittivity;
    terms.difference.push_back({half * (transmission - limit), 0.0, 1.0});
    terms.sum.push_back({half * transmission * r.down[lower], -2.0 * low.bottom, 1.0});
    terms.sum.push_back({half * limit, 0.0, 1.0});
    if (high.bounded) {
        terms.difference.push_back(
            {half * transmission * r.down[lower] * r.up[upper], 2.0 * high.top - 2.0 * low.bottom, -1.0});
        terms.sum.push_back({half * transmission * r.up[upper], 2.0 * high.top, -1.0});
    }
    return terms;
}

}  // namespace

// a uniform axis of nodes
struct Axis {
    double first = 0.0;
    double step = 0.0;
    std::size_t count = 1;

    double node(std::size_t index) const { return first + step * static_cast<double>(index); }
};

struct LayeredGreen::Table {
    bool same = true;
    double scale = 0.0;        // um
    Axis xi;                   // dx = scale sinh(xi)
    double reach = 0.0;        // dx of the last xi node, um
    Axis difference;           // |z - zs| in one slab, z - zs across slabs
    Axis sum;                  // z + zs
    Eigen::MatrixXd by_difference;   // xi x difference
    Eigen::MatrixXd by_sum;          // xi x sum
    Eigen::VectorXd common;          // xi
    double tail = 0.0;

    double lookup(double dx, double t_difference, double t_sum) const;
    // dR/d(dx), dR/d(t_difference), dR/d(t_sum)
    std::array<double, 3> slope(double dx, double t_difference, double t_sum) const;

    // positions in node units on the three axes; throws beyond the reach or off the t axes
    struct Place {
        double xi = 0.0, difference = 0.0, sum = 0.0;
    };
    Place place(double dx, double t_difference, double t_sum) const;
};

namespace {

Axis uniform(double first, double last, double step) {
    Axis axis;
    axis.first = first;
    if (last - first < snap) return axis;
    axis.count = std::max<std::size_t>(4, static_cast<std::size_t>(std::ceil((last - first) / step)) + 1);
    axis.step = (last - first) / static_cast<double>(axis.count - 1);
    return axis;
}

double position(const Axis& axis, double value, const char* what) {
    if (axis.count == 1) {
        if (std::abs(value - axis.first) > snap) throw std::runtime_error(std::string("Green's function table: ") + what + " off its single node");
        return 0.0;
    }
    const double at = (value - axis.first) / axis.step;
    if (at < -1e-6 || at > static_cast<double>(axis.count - 1) + 1e-6) {
        std::ostringstream message;
        message << "Green's function table: " << what << " " << value << " um outside [" << axis.first << ", "
                << axis.node(axis.count - 1) << "]";
        throw std::runtime_error(message.str());
    }
    return at;
}

// interpolation in xi, with its stencil already placed, and one t axis
double interpolate(const Eigen::MatrixXd& data, std::size_t row, const double row_weights[4], const Axis& t,
                   double t_at) {
    if (t.count == 1) {
        double sum = 0.0;
        for (int a = 0; a < 4; ++a) sum += row_weights[a] * data(row + a, 0);
        return sum;
    }
    std::size_t column;
    double column_weights[4];
    cubic(t_at, t.count, column, column_weights);
    double sum = 0.0;
    for (int a = 0; a < 4; ++a) {
        double inner = 0.0;
        for (int b = 0; b < 4; ++b) inner += column_weights[b] * data(row + a, column + b);
        sum += row_weights[a] * inner;
    }
    return sum;
}

// slopes along xi and along t of the same interpolation
std::array<double, 2> interpolate_slope(const Eigen::MatrixXd& data, std::size_t row, const double row_weights[4],
                                        const double row_slopes[4], const Axis& t, double t_at) {
    if (t.count == 1) {
        double along_row = 0.0;
        for (int a = 0; a < 4; ++a) along_row += row_slopes[a] * data(row + a, 0);
        return {along_row, 0.0};
    }
    std::size_t column;
    double column_weights[4], column_slopes[4];
    cubic(t_at, t.count, column, column_weights);
    cubic_slope(t_at, t.count, column, column_slopes);
    double along_row = 0.0, along_column = 0.0;
    for (int a = 0; a < 4; ++a) {
        double inner = 0.0, inner_slope = 0.0;
        for (int b = 0; b < 4; ++b) {
            inner += column_weights[b] * data(row + a, column + b);
            inner_slope += column_slopes[b] * data(row + a, column + b);
        }
        along_row += row_slopes[a] * inner;
        along_column += row_weights[a] * inner_slope;
    }
    return {along_row, along_column / t.step};
}

void check_heights(const std::vector<Slab>& slabs, double z, int slab, double zs, int source_slab) {
    for (const auto& [height, index] : {std::pair{z, slab}, std::pair{zs, source_slab}}) {
        if (index < 0 || index >= static_cast<int>(slabs.size()))
            throw std::runtime_error("Green's function: no slab " + std::to_string(index));
        const Slab& named = slabs[index];
        if (height < named.bottom - snap || (named.bounded && height > named.top + snap)) {
            std::ostringstream message;
            message << "Green's function: z = " << height << " um is outside slab " << index << " [" << named.bottom
                    << ", " << named.top << "]";
            throw std::runtime_error(message.str());
        }
    }
}

}  // namespace

LayeredGreen::Table::Place LayeredGreen::Table::place(double dx, double t_difference, double t_sum) const {
    if (!(std::abs(dx) <= reach)) {
        std::ostringstream message;
        message << "Green's function table: dx " << dx << " um beyond the reach of " << reach << " um";
        throw std::runtime_error(message.str());
    }
    Place at;
    at.xi = std::min(std::asinh(std::abs(dx) / scale) / xi.step, static_cast<double>(xi.count - 1));
    at.difference = position(difference, t_difference, same ? "|z - zs|" : "z - zs");
    at.sum = position(sum, t_sum, "z + zs");
    return at;
}

std::array<double, 3> LayeredGreen::Table::slope(double dx, double t_difference, double t_sum) const {
    const Place at = place(dx, t_difference, t_sum);
    const double xi_at = at.xi, difference_at = at.difference, sum_at = at.sum;

    std::size_t row;
    double weights[4], slopes[4];
    cubic(xi_at, xi.count, row, weights);
    cubic_slope(xi_at, xi.count, row, slopes);
    double along_xi = 0.0;
    for (int a = 0; a < 4; ++a) along_xi += slopes[a] * common(row + a);
    const std::array<double, 2> by_d = interpolate_slope(by_difference, row, weights, slopes, difference, difference_at);
    const std::array<double, 2> by_s = interpolate_slope(by_sum, row, weights, slopes, sum, sum_at);
    along_xi += by_d[0] + by_s[0];

    // chain rule through xi = asinh(|dx| / scale); R is even in dx, so its slope at dx = 0 is zero
    const double sign = dx > 0.0 ? 1.0 : (dx < 0.0 ? -1.0 : 0.0);
    const double along_dx = sign * along_xi / (xi.step * std::sqrt(scale * scale + dx * dx));
    return {along_dx, by_d[1], by_s[1]};
}

double LayeredGreen::Table::lookup(double dx, double t_difference, double t_sum) const {
    const Place at = place(dx, t_difference, t_sum);
    const double xi_at = at.xi, difference_at = at.difference, sum_at = at.sum;

    std::size_t row;
    double weights[4];
    cubic(xi_at, xi.count, row, weights);
    double base = 0.0;
    for (int a = 0; a < 4; ++a) base += weights[a] * common(row + a);
    return base + interpolate(by_difference, row, weights, difference, difference_at) +
           interpolate(by_sum, row, weights, sum, sum_at);
}

LayeredGreen::LayeredGreen(std::vector<geometry::Layer> layers, std::optional<double> ceiling, GreenOptions options)
    : layers_(layers), ceiling_height_(ceiling), ceiling_(ceiling.has_value()), options_(options) {
    if (layers.empty()) throw std::runtime_error("Green's function needs at least one layer");
    if (!(options_.reach > 0.0)) throw std::runtime_error("Green's function needs a positive reach");
    if (options_.resolution < 4) throw std::runtime_error("Green's function table resolution below 4");

    // slabs from z = 0, cut at the ceiling
    double expected = 0.0;
    for (const auto& layer : layers) {
        if (std::abs(layer.bottom - expected) > snap)
            throw std::runtime_error("Green's function: layers must be contiguous from z = 0");
        if (!(layer.permittivity > 0.0) || !std::isfinite(layer.permittivity))
            throw std::runtime_error("Green's function: a layer has no positive permittivity");
        if (ceiling && layer.bottom >= *ceiling - snap) break;
        Slab slab{layer.bottom, layer.top, layer.permittivity, std::isfinite(layer.top)};
        if (ceiling && (!slab.bounded || slab.top > *ceiling)) slab = {layer.bottom, *ceiling, layer.permittivity, true};
        if (!(slab.top > slab.bottom)) throw std::runtime_error("Green's function: a layer has no thickness");
        slabs_.push_back(slab);
        expected = slab.top;
        if (!slab.bounded) break;
    }
    if (ceiling) {
        if (std::abs(slabs_.back().top - *ceiling) > snap)
            throw std::runtime_error("Green's function: the layers end below the ceiling");
    } else if (slabs_.back().bounded) {
        throw std::runtime_error("Green's function: the top layer must be open or end at a ceiling");
    }

    // image terms of each slab pair
    const int count = slabs();
    images_.assign(count, std::vector<std::vector<Image>>(count));
    for (int upper = 0; upper < count; ++upper)
        for (int lower = 0; lower <= upper; ++lower) {
            std::vector<Image> terms;
            auto add = [&](double coefficient, double permittivity, double sign, double offset) {
                if (coefficient == 0.0) return;
                terms.push_back({-coefficient / (2.0 * M_PI * stack::epsilon0 * permittivity), sign, offset});
            };
            const Slab& slab = slabs_[lower];
            if (upper == lower) {
                // source, ground image and the first image in each bounding interface
                const double below = below_limit(slabs_, lower), above = above_limit(slabs_, ceiling_, lower);
                add(1.0, slab.permittivity, 1.0, 0.0);
                add(-(1.0 + below), slab.permittivity, -1.0, 0.0);
                add(below, slab.permittivity, -1.0, 2.0 * slab.bottom);
                if (slab.bounded) {
                    add(above, slab.permittivity, -1.0, 2.0 * slab.top);
                    add(-above, slab.permittivity, -1.0, 4.0 * slab.top);
                }
            } else {
                // transmitted source only, with its ground image to close the sum
                const double transmitted = transmission_limit(slabs_, upper, lower);
                add(transmitted, slab.permittivity, 1.0, 0.0);
                add(-transmitted, slab.permittivity, -1.0, 0.0);
            }
            images_[upper][lower] = terms;
            images_[lower][upper] = terms;
        }
}

LayeredGreen::LayeredGreen(LayeredGreen&&) noexcept = default;
LayeredGreen& LayeredGreen::operator=(LayeredGreen&&) noexcept = default;
LayeredGreen::~LayeredGreen() = default;

bool LayeredGreen::built_for(const std::vector<geometry::Layer>& layers, std::optional<double> ceiling) const {
    if (layers.size() != layers_.size() || ceiling != ceiling_height_) return false;
    for (std::size_t index = 0; index < layers.size(); ++index)
        if (layers[index].bottom != layers_[index].bottom || layers[index].top != layers_[index].top ||
            layers[index].permittivity != layers_[index].permittivity)
            return false;
    return true;
}

int LayeredGreen::slab_at(double z, bool above) const {
    if (z < -snap) throw std::runtime_error("Green's function: point below the ground plane");
    for (int m = 0; m < slabs(); ++m) {
        const Slab& slab = slabs_[m];
        const bool inside = z > slab.bottom + snap && (!slab.bounded || z < slab.top - snap);
        if (inside) return m;
        if (std::abs(z - slab.bottom) <= snap) return above || m == 0 ? m : m - 1;
    }
    if (ceiling_ && std::abs(z - slabs_.back().top) <= snap) return slabs() - 1;
    throw std::runtime_error("Green's function: point above the ceiling");
}

double LayeredGreen::permittivity(int slab) const {
    if (slab < 0 || slab >= slabs()) throw std::runtime_error("Green's function: no slab " + std::to_string(slab));
    return slabs_[slab].permittivity;
}

double LayeredGreen::scale(int slab, int source_slab) const {
    const int upper = std::max(slab, source_slab), lower = std::min(slab, source_slab);
    double thinnest = std::numeric_limits<double>::infinity();
    for (int m = std::max(0, lower - 1); m <= std::min(slabs() - 1, upper + 1); ++m)
        if (slabs_[m].bounded) thinnest = std::min(thinnest, slabs_[m].top - slabs_[m].bottom);
    if (!std::isfinite(thinnest)) thinnest = 1.0;
    if (upper != lower) thinnest += slabs_[upper].bottom - slabs_[lower].top;
    return thinnest;
}

std::unique_ptr<LayeredGreen::Table> LayeredGreen::build(int upper, int lower) const {
    const Slab& high = slabs_[upper];
    const Slab& low = slabs_[lower];
    auto ceiling_of = [&](const Slab& slab) {
        if (slab.bounded) return slab.top;
        if (!(options_.height > slab.bottom))
            throw std::runtime_error("Green's function: no height given for points in the open top slab");
        return options_.height;
    };
    const double high_top = ceiling_of(high), low_top = ceiling_of(low);
    const bool same = upper == lower;

    auto table = std::make_unique<Table>();
    table->same = same;
    table->scale = scale(upper, lower);
    const double step = table->scale / options_.resolution;
    table->difference = same ? uniform(0.0, high_top - high.bottom, step)
                             : uniform(high.bottom - low_top, high_top - low.bottom, step);
    table->sum = uniform(high.bottom + low.bottom, high_top + low_top, step);
    const double xi_last = std::asinh(options_.reach * (1.0 + 1e-9) / table->scale);
    table->xi = uniform(0.0, xi_last, 1.0 / options_.resolution);
    table->reach = table->scale * std::sinh(table->xi.node(table->xi.count - 1));
    const std::size_t rows = table->xi.count;
    const std::size_t differences = table->difference.count, sums = table->sum.count;
    if (rows * (differences + sums) > 50'000'000)
        throw std::runtime_error("Green's function table too large for a slab of " + std::to_string(table->scale) + " um");

    auto terms_at = [&](double k) { return pair_terms(slabs_, ceiling_, k, upper, lower); };

    // k panels: fixed width near zero, then growing with k
    double longest = table->scale;
    for (const auto& slab : slabs_)
        if (slab.bounded) longest = std::max(longest, 2.0 * (slab.top - slab.bottom));
    const PairTerms probe = terms_at(1.0);
    for (const auto* group : {&probe.difference, &probe.sum}) {
        const Axis& axis = group == &probe.difference ? table->difference : table->sum;
        for (const Term& term : *group)
            for (double t : {axis.first, axis.node(axis.count - 1)})
                longest = std::max(longest, term.beta + term.gamma * t);
    }
    const double first_width = 1.5 / longest;
    const double last_k = decay_lengths / table->scale;
    std::vector<double> edges{0.0};
    while (edges.back() < last_k) edges.push_back(std::min(last_k, edges.back() + std::max(first_width, growth * edges.back())));

    const Rule& rule = gauss_legendre(filon_points);
    const std::size_t nodes = (edges.size() - 1) * filon_points;
    std::vector<double> ks(nodes);
    for (std::size_t panel = 0; panel + 1 < edges.size(); ++panel) {
        const double centre = 0.5 * (edges[panel] + edges[panel + 1]), half = 0.5 * (edges[panel + 1] - edges[panel]);
        for (int m = 0; m < filon_points; ++m) ks[panel * filon_points + m] = centre + half * rule.nodes[m];
    }

    // integrands at the k nodes; each table gives up its k -> 0 pole to the common column
    const double damping = table->scale;
    Eigen::MatrixXd integrand(nodes, differences + sums + 1);
    const double difference_reference = table->difference.first, sum_reference = table->sum.first;
    for (std::size_t node = 0; node < nodes; ++node) {
        const double k = ks[node];
        const PairTerms terms = terms_at(k);
        const double weight = std::exp(-(k * damping) * (k * damping));
        const double difference_base = raw(terms.difference, k, difference_reference);
        const double sum_base = raw(terms.sum, k, sum_reference);
        for (std::size_t column = 0; column < differences; ++column)
            integrand(node, column) = raw(terms.difference, k, table->difference.node(column)) - weight * difference_base;
        for (std::size_t column = 0; column < sums; ++column)
            integrand(node, differences + column) = raw(terms.sum, k, table->sum.node(column)) - weight * sum_base;
        integrand(node, differences + sums) = weight * (difference_base + sum_base);
    }

    // spectral tail past the last k, bounded by the decay over the pair's scale
    {
        const PairTerms terms = terms_at(last_k);
        double largest_difference = 0.0, largest_sum = 0.0;
        for (std::size_t column = 0; column < differences; ++column)
            largest_difference = std::max(largest_difference, std::abs(raw(terms.difference, last_k, table->difference.node(column))));
        for (std::size_t column = 0; column < sums; ++column)
            largest_sum = std::max(largest_sum, std::abs(raw(terms.sum, last_k, table->sum.node(column))));
        table->tail = (largest_difference + largest_sum) / (M_PI * table->scale * stack::epsilon0);
        if (!(table->tail <= options_.tail_limit)) {
            std::ostringstream message;
            message << "Green's function: spectral tail " << table->tail << " um/aF at k = " << last_k
                    << " /um for slabs " << upper << " and " << lower << " exceeds " << options_.tail_limit;
            throw std::runtime_error(message.str());
        }
    }

    // Filon weights: the integrand is interpolated on each panel, the cosine integrated exactly
    Eigen::MatrixXd weights(rows, nodes);
    const Eigen::MatrixXd& coefficients = lagrange();
    std::complex<double> mu[filon_points];
    for (std::size_t row = 0; row < rows; ++row) {
        const double dx = table->scale * std::sinh(table->xi.node(row));
        for (std::size_t panel = 0; panel + 1 < edges.size(); ++panel) {
            const double centre = 0.5 * (edges[panel] + edges[panel + 1]), half = 0.5 * (edges[panel + 1] - edges[panel]);
            moments(half * dx, mu);
            const std::complex<double> phase = std::polar(1.0, centre * dx);
            for (int m = 0; m < filon_points; ++m) {
                std::complex<double> sum = 0.0;
                for (int p = 0; p < filon_points; ++p) sum += coefficients(p, m) * mu[p];
                weights(row, panel * filon_points + m) = half * std::real(phase * sum);
            }
        }
    }

    const Eigen::MatrixXd values = (weights * integrand) / (M_PI * stack::epsilon0);
    table->by_difference = values.leftCols(differences);
    table->by_sum = values.middleCols(differences, sums);
    table->common = values.col(differences + sums);
    return table;
}

const LayeredGreen::Table& LayeredGreen::table(int upper, int lower) const {
    const auto key = std::make_pair(upper, lower);
    auto found = tables_.find(key);
    if (found == tables_.end()) {
        const auto start = std::chrono::steady_clock::now();
        found = tables_.emplace(key, build(upper, lower)).first;
        build_seconds_ += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        worst_tail_ = std::max(worst_tail_, found->second->tail);
    }
    return *found->second;
}

std::size_t LayeredGreen::table_entries() const {
    std::size_t entries = 0;
    for (const auto& [key, table] : tables_)
        entries += static_cast<std::size_t>(table->by_difference.size() + table->by_sum.size() + table->common.size());
    return entries;
}

const std::vector<Image>& LayeredGreen::images(int slab, int source_slab) const {
    return images_.at(slab).at(source_slab);
}

double LayeredGreen::remainder(double dx, double z, int slab, double zs, int source_slab) const {
    check_heights(slabs_, z, slab, zs, source_slab);
    if (slab < source_slab) {
        std::swap(slab, source_slab);
        std::swap(z, zs);
    }
    const Table& found = table(slab, source_slab);
    return found.lookup(dx, found.same ? std::abs(z - zs) : z - zs, z + zs);
}

double LayeredGreen::value(double dx, double z, int slab, double zs, int source_slab) const {
    double sum = remainder(dx, z, slab, zs, source_slab);
    for (const Image& image : images(slab, source_slab)) {
        const double dz = z - (image.sign * zs + image.offset);
        sum += image.weight * 0.5 * std::log(dx * dx + dz * dz);
    }
    return sum;
}

std::array<double, 2> LayeredGreen::remainder_gradient(double dx, double z, int slab, double zs,
                                                       int source_slab) const {
    check_heights(slabs_, z, slab, zs, source_slab);

    // place the pair in its table and take the slope of t_difference in zs
    const bool swapped = slab < source_slab;
    const int upper = swapped ? source_slab : slab, lower = swapped ? slab : source_slab;
    const double high = swapped ? zs : z, low = swapped ? z : zs;
    const Table& found = table(upper, lower);
    double difference = high - low, difference_by_zs = swapped ? 1.0 : -1.0;
    if (found.same) {
        // |z - zs| has no slope at z == zs, where the table's difference part is flat anyway
        difference = std::abs(z - zs);
        difference_by_zs = zs > z ? 1.0 : (zs < z ? -1.0 : 0.0);
    }
    const std::array<double, 3> slope = found.slope(dx, difference, z + zs);

    // x' = x - dx
    return {-slope[0], slope[1] * difference_by_zs + slope[2]};
}

std::array<double, 2> LayeredGreen::source_gradient(double dx, double z, int slab, double zs, int source_slab) const {
    std::array<double, 2> gradient = remainder_gradient(dx, z, slab, zs, source_slab);
    for (const Image& image : images(slab, source_slab)) {
        const double dz = z - (image.sign * zs + image.offset);
        const double square = dx * dx + dz * dz;
        gradient[0] -= image.weight * dx / square;
        gradient[1] -= image.weight * image.sign * dz / square;
    }
    return gradient;
}

double LayeredGreen::spectral_remainder(double k, double z, int slab, double zs, int source_slab) const {
    if (slab < source_slab) {
        std::swap(slab, source_slab);
        std::swap(z, zs);
    }
    if (!(k > 0.0)) throw std::runtime_error("spectral form needs k > 0");
    const PairTerms terms = pair_terms(slabs_, ceiling_, k, slab, source_slab);
    const double difference = slab == source_slab ? std::abs(z - zs) : z - zs;
    return (raw(terms.difference, k, difference) + raw(terms.sum, k, z + zs)) / stack::epsilon0;
}

double LayeredGreen::spectral(double k, double z, int slab, double zs, int source_slab) const {
    double sum = spectral_remainder(k, z, slab, zs, source_slab);
    for (const Image& image : images(slab, source_slab)) {
        const double distance = std::abs(z - (image.sign * zs + image.offset));
        sum += -M_PI * image.weight * std::exp(-k * distance) / k;
    }
    return sum;
}

}  // namespace esker::field
