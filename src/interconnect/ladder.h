// RC ladders, driving-point moments and the pi model
#pragma once

#include <Eigen/Dense>

#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace esker::interconnect {

// An RC tree without branches: node 0 is the driver end, the last node the far end. Values
// are SI (ohm, farad, second).
struct Ladder {
    std::vector<double> resistance;    // resistance[i] joins node i and node i + 1
    std::vector<double> capacitance;   // to ground at each node

    std::size_t nodes() const { return capacitance.size(); }
    std::size_t segments() const { return resistance.size(); }
    double total_resistance() const;
    double total_capacitance() const;
};

// N equal segments, each segment's capacitance split in halves onto its two nodes
// (the 1D edge element of the thesis, Section 7.3); throws unless N >= 1 and R, C > 0
Ladder uniform_ladder(double resistance, double capacitance, int segments);

// Driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ... seen at node 0
struct Moments {
    double y1 = 0.0;   // F
    double y2 = 0.0;   // F^2 ohm
    double y3 = 0.0;   // F^3 ohm^2
};

// Moments by the tree recursion from the far end
Moments driving_point_moments(const Ladder& ladder);

// C_near at the driver, R, then C_far
struct Pi {
    double near = 0.0;         // F
    double resistance = 0.0;   // ohm
    double far = 0.0;          // F
};

// O'Brien and Savarino: C_far = y2^2/y3, R = -y3^2/y2^3, C_near = y1 - C_far. Throws for
// moments that give no physical pi (y2 >= 0, y3 <= 0, or a negative capacitor)
Pi pi_model(const Moments& moments);

// Elmore delay from node 0 to every node, in s
std::vector<double> elmore_delays(const Ladder& ladder);

// A voltage on node 0 over a 0 to 1 swing, in pieces that each hold from their start until the
// next one starts: constant + slope (t - start) - the sum of amplitude exp(-rate (t - start)).
// It is zero before the first piece.
struct Piece {
    double start = 0.0;                                 // s
    double constant = 0.0;
    double slope = 0.0;                                 // 1/s
    std::vector<std::pair<double, double>> decays;      // amplitude, rate in 1/s
};

struct Waveform {
    std::vector<Piece> pieces;                          // in order of start
    double value(double time) const;
};

// 0 to 1 from start over duration, a step when the duration is zero
Waveform ramp_waveform(double start, double duration);

// The far node's exact response to a waveform on node 0, from the eigenvalues of the RC system of
// the other nodes, each of which needs a capacitor
class FarEnd {
public:
    explicit FarEnd(const Ladder& ladder);
    double value(const Waveform& drive, double time) const;
    double slowest_time_constant() const { return 1.0 / rates_.minCoeff(); }

private:
    Eigen::VectorXd rates_;     // 1/s
    Eigen::VectorXd weights_;   // far-node share of each mode, summing to one
};

// The first time at or after `from` that a function reaches `level`: steps of `step` until it
// does, then bisection to 1e-13 of the time; throws after `steps` steps without a crossing
double first_crossing(const std::function<double(double)>& value, double level, double from, double step,
                      int steps = 100000);

// Far-end 50% delay of the ladder driven through a resistance by an ideal 0 to 100% ramp
// of the given duration, from the ramp's own 50% point, in s. The response is the exact
// linear one, from the eigenvalues of the ladder's RC system.
double far_end_delay(const Ladder& ladder, double driver_resistance, double ramp_time);

// Segment count of a net: doubled from `first` until the delay changes by less than
// `tolerance` (relative) over a doubling. Throws once `doublings` doublings have not met it.
struct SegmentSearch {
    int segments = 0;
    double delay = 0.0;                       // at the chosen count
    double change = 0.0;                      // relative, over the last doubling
    std::vector<std::pair<int, double>> tried;  // every count and its delay
};
constexpr double segment_tolerance = 1e-3;
constexpr int segment_doublings = 7;
SegmentSearch choose_segments(const std::function<double(int)>& delay_of, int first = 8,
                              double tolerance = segment_tolerance, int doublings = segment_doublings);

// The ladder as a SPICE subcircuit with ports `near` and `far`, wire only
std::string spice_subcircuit(const Ladder& ladder, const std::string& name);

}  // namespace esker::interconnect
