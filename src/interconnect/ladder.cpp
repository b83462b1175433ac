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

double Waveform::value(double time) const {
    const Piece* active = nullptr;
    for (const Piece& piece : pieces)
        if (piece.start <= time) active = &piece;
    if (!active) return 0.0;
    const double since = time - active->start;
    double result = active->constant + active->slope * since;
    for (const auto& [amplitude, rate] : active->decays) result -= amplitude * std::exp(-rate * since);
    return result;
}

Waveform ramp_waveform(double start, double duration) {
    if (!(duration >= 0.0)) throw std::runtime_error("a ramp needs a duration of zero or more");
    Waveform waveform;
    if (duration > 0.0) waveform.pieces.push_back({start, 0.0, 1.0 / duration, {}});
    waveform.pieces.push_back({start + duration, 1.0, 0.0, {}});
    return waveform;
}

namespace {

// lambda (exp(-r t) - exp(-lambda t)) / (lambda - r), kept exact as r nears lambda
double decay_response(double lambda, double rate, double time) {
    const double x = (lambda - rate) * time;
    if (std::abs(x) > 1e-4) return lambda * (std::exp(-rate * time) - std::exp(-lambda * time)) / (lambda - rate);
    return lambda * time * std::exp(-lambda * time) * (1.0 + x / 2.0 + x * x / 6.0);
}

}  // namespace

FarEnd::FarEnd(const Ladder& ladder) {
    check(ladder);
    const std::size_t count = ladder.nodes() - 1;
    for (std::size_t node = 1; node < ladder.nodes(); ++node)
        if (!(ladder.capacitance[node] > 0.0))
            throw std::runtime_error("a driven ladder needs a capacitor on every node but the driven one");

    // nodes 1 to N, node 0 held by the source, in the symmetric form C^-1/2 G C^-1/2
    Eigen::MatrixXd system = Eigen::MatrixXd::Zero(count, count);
    for (std::size_t segment = 0; segment < ladder.segments(); ++segment) {
        const double g = 1.0 / ladder.resistance[segment];
        if (segment > 0) {
            system(segment - 1, segment - 1) += g;
            system(segment - 1, segment) -= g;
            system(segment, segment - 1) -= g;
        }
        system(segment, segment) += g;
    }
    Eigen::VectorXd root(count);
    for (std::size_t node = 0; node < count; ++node) root(node) = std::sqrt(ladder.capacitance[node + 1]);
    system = root.cwiseInverse().asDiagonal() * system * root.cwiseInverse().asDiagonal();
    Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> solver(system);
    if (solver.info() != Eigen::Success) throw std::runtime_error("ladder response: eigen decomposition failed");
    rates_ = solver.eigenvalues();
    if (!(rates_.minCoeff() > 0.0)) throw std::runtime_error("ladder response: RC system not positive definite");

    // each mode's far-node share of the final value
    const Eigen::MatrixXd& modes = solver.eigenvectors();
    weights_ = (modes.row(count - 1).transpose().array() * (modes.transpose() * root).array()).matrix() /
               root(count - 1);
}

double FarEnd::value(const Waveform& drive, double time) const {
    // each mode follows z' = rate (v - z) from zero, piece by piece
    Eigen::VectorXd state = Eigen::VectorXd::Zero(rates_.size());
    for (std::size_t index = 0; index < drive.pieces.size(); ++index) {
        const Piece& piece = drive.pieces[index];
        if (piece.start >= time) break;
        const double end = index + 1 < drive.pieces.size() ? std::min(time, drive.pieces[index + 1].start) : time;
        const double span = end - piece.start;
        for (Eigen::Index mode = 0; mode < rates_.size(); ++mode) {
            const double rate = rates_(mode);
            const double rest = -std::expm1(-rate * span);
            double next = state(mode) * (1.0 - rest) + piece.constant * rest +
                          piece.slope * (span - rest / rate);
            for (const auto& [amplitude, decay] : piece.decays) next -= amplitude * decay_response(rate, decay, span);
            state(mode) = next;
        }
    }
    return weights_.dot(state);
}

double first_crossing(const std::function<double(double)>& value, double level, double from, double step,
                      int steps) {
    if (!(step > 0.0)) throw std::runtime_error("crossing search needs a positive step");
    double low = from;
    if (value(low) >= level) return low;
    for (int count = 1; count <= steps; ++count) {
        const double high = from + count * step;
        if (value(high) < level) {
            low = high;
            continue;
        }

        // bisect the step that holds it
        double top = high;
        for (int halving = 0; halving < 200 && top - low > 1e-13 * std::abs(top) + 1e-24; ++halving) {
            const double middle = 0.5 * (low + top);
            (value(middle) < level ? low : top) = middle;
        }
        return 0.5 * (low + top);
    }
    char message[160];
    std::snprintf(message, sizeof message, "no crossing of %.4g within %d steps of %.4g s", level, steps, step);
    throw std::runtime_error(message);
}

double far_end_delay(const Ladder& ladder, double driver_resistance, double ramp_time) {
    check(ladder);
    if (!(driver_resistance > 0.0)) throw std::runtime_error("far-end delay needs a positive driver resistance");
    if (!(ramp_time >= 0.0)) throw std::runtime_error("far-end delay needs a ramp time of zero or more");
    for (double value : ladder.capacitance)
        if (!(value > 0.0)) throw std::runtime_error("far-end delay needs a capacitor on every node");

    // the source behind the driver resistance becomes node 0
    Ladder driven;
    driven.resistance.push_back(driver_resistance);
    driven.resistance.insert(driven.resistance.end(), ladder.resistance.begin(), ladder.resistance.end());
    driven.capacitance.push_back(0.0);
    driven.capacitance.insert(driven.capacitance.end(), ladder.capacitance.begin(), ladder.capacitance.end());
    const FarEnd far_end(driven);
    const Waveform ramp = ramp_waveform(0.0, ramp_time);
    const double step = (ramp_time + far_end.slowest_time_constant()) / 400.0;
    const double crossing =
        first_crossing([&](double time) { return far_end.value(ramp, time); }, 0.5, 0.0, step);
    return crossing - 0.5 * ramp_time;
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
