// Effective capacitance and stage delay
#pragma once

#include "interconnect/ladder.h"
#include "timing/liberty.h"

#include <functional>
#include <string>

namespace esker::timing {

// A driver's delay and real slew on one output edge at one real input slew, with the
// delay's slope in load, all by total load in F; times in s
struct DriverPoint {
    double delay = 0.0;
    double slew = 0.0;
    double slope = 0.0;          // s/F
    bool extrapolated = false;
};
using DriverTables = std::function<DriverPoint(double load)>;

// The arc's cell_EDGE and EDGE_transition tables at a real input slew in s, EDGE rise or fall
DriverTables arc_tables(const Conventions& conventions, const TimingArc& arc, const std::string& edge,
                        double input_slew);

// Thresholds of one output edge as shares of the swing the output has covered, so that a
// falling edge reads as a rising one
struct Thresholds {
    double delay = 0.5;      // the driver output's
    double receiver = 0.5;   // the receiver input's
    double low = 0.2;
    double high = 0.8;
};
Thresholds edge_thresholds(const Conventions& conventions, const std::string& edge);

// The driver's output over a 0 to 1 swing, time 0 at the input's delay crossing: a ramp as
// steep as the table's output slew through the table's delay crossing, then an exponential
// tail through the driver resistance into the delay capacitance
struct DriverWaveform {
    interconnect::Waveform near;     // at the driver output
    double start = 0.0;              // s
    double ramp = 0.0;               // 0 to 100% time, s
    double crossing = 0.0;           // delay crossing, s
    double tail_rate = 0.0;          // 1/s

    // The same ramp with a tail that reaches the upper slew threshold one table slew after the
    // lower, because the delay's tail through the resistance does not keep the table's slew
    interconnect::Waveform slew_shape;
};

struct EffectiveCapacitance {
    double delay_capacitance = 0.0;  // F, charge to the delay crossing over that share of the swing
    double slew_capacitance = 0.0;   // F, charge between the slew thresholds over their span
    double delay = 0.0;              // s, table at delay_capacitance
    double slew = 0.0;               // real s, table at slew_capacitance
    double resistance = 0.0;         // ohm, the delay's slope in load over ln 2
    bool extrapolated = false;       // a lookup that fixed one of these lay outside a table
    int steps = 0;
    DriverWaveform waveform;         // at the settled values
};

constexpr double ceff_tolerance = 1e-4;
constexpr int ceff_steps = 50;

// Qian, Pullela and Pillage's iteration on the pi, both capacitances from C_near + C_far;
// throws when either still changes by the tolerance or more after `steps` steps
EffectiveCapacitance effective_capacitance(const interconnect::Pi& pi, const DriverTables& tables,
                                           const Thresholds& thresholds, int steps = ceff_steps);

struct StageDelay {
    EffectiveCapacitance ceff;
    double far_crossing = 0.0;       // s from the input's crossing: the stage delay
    double wire_delay = 0.0;         // s, far crossing less the driver's
    double receiver_slew = 0.0;      // real s, between the slew thresholds at the far node under the slew shape
};

// The stage through the loaded ladder (receivers on its far node) driven by the waveform found
// on the Ceff pi (the same ladder with the driver's own output capacitance on its near node
// too); a ladder without resistance is the driver's output itself
StageDelay stage_delay(const interconnect::Ladder& loaded, const interconnect::Pi& ceff_pi,
                       const DriverTables& tables, const Thresholds& thresholds);

}  // namespace esker::timing
