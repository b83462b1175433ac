// RC ladders, driving-point moments and the pi model
#include "interconnect/ladder.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <numeric>
#include <sstream>
#include <stdexcept>

namespace esker::interconnect {

double Ladder::total_resistance() const { return std::accumulate(resistance.begin(), resistance.end(), 0.0); }

double Ladder::total_capacitance() const { return std::accumulate(capacitance.begin(), capacitance.end(), 0.0); }

Ladder uniform_ladder(double resistance, double capacitance, int segments) {
    if (segments < 1) throw std::runtime_error("a ladder needs at least one segment");
    if (!(resistance > 0.0) || !(capacitance > 0.0))
        throw std::runtime_error("a ladder needs a positive resistance and capacitance");
    Ladder ladder;
    ladder.resistance.assign(segments, resistance / segments);
    ladder.capacitance.assign(segments + 1, capacitance / segments);
    ladder.capacitance.front() = ladder.capacitance.back() = 0.5 * capacitance / segments;
    return ladder;
}

namespace {

void check(const Ladder& ladder) {
    if (ladder.nodes() < 2 || ladder.segments() + 1 != ladder.nodes())
        throw std::runtime_error("a ladder needs one node more than it has segments, and at least one segment");
    for (double value : ladder.resistance)
        if (!(value > 0.0)) throw std::runtime_error("ladder resistance not positive");
    for (double value : ladder.capacitance)
        if (!(value >= 0.0)) throw std::runtime_error("ladder capacitance negative");
}

}  // namespace

Moments driving_point_moments(const Ladder& ladder) {
    check(ladder);

    // walk in from the far end, through each resistor, then add the node's capacitor
    Moments moments;
    moments.y1 = ladder.capacitance.back();
    for (std::size_t segment = ladder.segments(); segment-- > 0;) {
        const double r = ladder.resistance[segment];
        const Moments downstream = moments;
        moments.y2 = downstream.y2 - r * downstream.y1 * downstream.y1;
        moments.y3 = downstream.y3 - 2.0 * r * downstream.y1 * downstream.y2 + r * r * std::pow(downstream.y1, 3);
        moments.y1 = downstream.y1 + ladder.capacitance[segment];
    }
    return moments;
}

Pi pi_model(const Moments& moments) {
    if (!(moments.y2 < 0.0) || !(moments.y3 > 0.0))
        throw std::runtime_error("moments give no pi: y2 must be negative and y3 positive");
    Pi pi;
    pi.far = moments.y2 * moments.y2 / moments.y3;
    pi.resistance = -moments.y3 * moments.y3 / std::pow(moments.y2, 3);
    pi.near = moments.y1 - pi.far;

    // rounding can leave a few ulps below zero on a near-lumped net
    if (pi.near < 0.0 && pi.near > -1e-12 * moments.y1) pi.near = 0.0;
    if (pi.near < 0.0) throw std::runtime_error("moments give a negative near capacitor");
    return pi;
}

std::vector<double> elmore_delays(const Ladder& ladder) {
    check(ladder);
    std::vector<double> delays(ladder.nodes(), 0.0);
    double downstream = ladder.total_capacitance();
    for (std::size_t segment = 0; segment < ladder.segments(); ++segment) {
        downstream -= ladder.capacitance[segment];
        delays[segment + 1] = delays[segment] + ladder.resistance[segment] * downstream;
    }
    return delays;
}

double far_end_delay(const Ladder& ladder, double driver_resistance, double ramp_time) {
    check(ladder);
    if (!(driver_resistance > 0.0)) throw std::runtime_error("far-end delay needs a positive driver resistance");
    if (!(ramp_time >= 0.0)) throw std::runtime_error("far-end delay needs a ramp time of zero or more");
    const std::size_t count = ladder.nodes();
    for (double value : ladder.capacitance)
        if (!(value > 0.0)) throw std::runtime_error("far-end delay needs a capacitor on every node");

    // symmetric form C^-1/2 G C^-1/2 of the nodal system, the source through the driver
    Eigen::MatrixXd system = Eigen::MatrixXd::Zero(count, count);
    system(0, 0) += 1.0 / driver_resistance;
    for (std::size_t segment = 0; segment < ladder.segments(); ++segment) {
        const double g = 1.0 / ladder.resistance[segment];
        system(segment, segment) += g;
        system(segment + 1, segment + 1) += g;
        system(segment, segment + 1) -= g;
        system(segment + 1, segment) -= g;
    }
    Eigen::VectorXd root(count);
    for (std::size_t node = 0; node < count; ++node) root(node) = std::sqrt(ladder.capacitance[node]);
    system = root.cwiseInverse().asDiagonal() * system * root.cwiseInverse().asDiagonal();
    Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> solver(system);
    if (solver.info() != Eigen::Success) throw std::runtime_error("far-end delay: eigen decomposition failed");
    const Eigen::VectorXd rates = solver.eigenvalues();
    if (!(rates.minCoeff() > 0.0)) throw std::runtime_error("far-end delay: RC system not positive definite");

    // unit step at the far node: 1 - sum of weight_k exp(-rate_k t)
    const Eigen::MatrixXd& modes = solver.eigenvectors();
    const Eigen::VectorXd weights =
        (modes.row(count - 1).transpose().array() * (modes.transpose() * root).array()).matrix() /
        root(count - 1);

    // response to the ramp from the integral of the step response
    auto integral = [&](double time) {
        if (time <= 0.0) return 0.0;
        double value = time;
        for (Eigen::Index mode = 0; mode < rates.size(); ++mode)
            value -= weights(mode) * -std::expm1(-rates(mode) * time) / rates(mode);
        return value;
    };
    auto response = [&](double time) {
        if (ramp_time == 0.0) {
            double value = 1.0;
            for (Eigen::Index mode = 0; mode < rates.size(); ++mode)
                value -= weights(mode) * std::exp(-rates(mode) * time);
            return value;
        }
        return (integral(time) - integral(time - ramp_time)) / ramp_time;
    };

    // bisect the monotone response for its 50% crossing
    double low = 0.0;
    double high = ramp_time + 1.0 / rates.minCoeff();
    for (int widen = 0; response(high) < 0.5; ++widen) {
        if (widen == 60) throw std::runtime_error("far-end delay: no 50% crossing found");
        high *= 2.0;
    }
    for (int step = 0; step < 200 && high - low > 1e-12 * high; ++step) {
        const double middle = 0.5 * (low + high);
        (response(middle) < 0.5 ? low : high) = middle;
    }
    return 0.5 * (low + high) - 0.5 * ramp_time;
}

SegmentSearch choose_segments(const std::function<double(int)>& delay_of, int first, double tolerance,
                              int doublings) {
    if (first < 1 || doublings < 1) throw std::runtime_error("segment search needs a first count and a doubling");
    SegmentSearch search;
    search.segments = first;
    search.delay = delay_of(first);
    search.tried.emplace_back(first, search.delay);
    for (int doubling = 1; doubling <= doublings; ++doubling) {
        const int segments = 2 * search.segments;
        const double delay = delay_of(segments);
        if (!std::isfinite(delay) || !(delay > 0.0)) throw std::runtime_error("segment search: delay not positive");
        search.change = std::abs(delay - search.delay) / delay;
        search.segments = segments;
        search.delay = delay;
        search.tried.emplace_back(segments, delay);
        if (search.change < tolerance) return search;
    }
    char message[200];
    std::snprintf(message, sizeof message,
                  "far-end delay still changed %.4g%% from %d to %d segments after %d doublings (limit %.4g%%)",
                  100.0 * search.change, search.segments / 2, search.segments, doublings, 100.0 * tolerance);
    throw std::runtime_error(message);
}

std::string spice_subcircuit(const Ladder& ladder, const std::string& name) {
    check(ladder);
    auto node = [&](std::size_t index) {
        if (index == 0) return std::string("near");
        if (index + 1 == ladder.nodes()) return std::string("far");
        return "n" + std::to_string(index);
    };
    auto value = [](double number) {
        char text[32];
        std::snprintf(text, sizeof text, "%.9g", number);
        return std::string(text);
    };
    std::ostringstream text;
    text << "* " << name << ": " << ladder.segments() << " segments, " << value(ladder.total_resistance())
         << " ohm, " << value(ladder.total_capacitance()) << " F, wire only\n";
    text << ".subckt " << name << " near far\n";
    for (std::size_t segment = 0; segment < ladder.segments(); ++segment)
        text << "R" << segment + 1 << ' ' << node(segment) << ' ' << node(segment + 1) << ' '
             << value(ladder.resistance[segment]) << '\n';
    for (std::size_t index = 0; index < ladder.nodes(); ++index)
        if (ladder.capacitance[index] > 0.0)
            text << "C" << index << ' ' << node(index) << " 0 " << value(ladder.capacitance[index]) << '\n';
    text << ".ends " << name << '\n';
    return text.str();
}

}  // namespace esker::interconnect
