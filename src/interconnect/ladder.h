// RC ladders, driving-point moments and the pi model
#pragma once

#include <functional>
#include <string>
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
