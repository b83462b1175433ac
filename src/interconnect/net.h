// Nets: one wire of a study cross-section turned into a ladder and its pi
#pragma once

#include "interconnect/ladder.h"
#include "stack/stack.h"
#include "timing/liberty.h"

#include <string>
#include <vector>

namespace esker::interconnect {

// Resistance per unit length, ohm/um: the plane's sheet resistance over the wire width
double wire_resistance(const stack::Stack& stack, const std::string& layer, double width);

// The driver as the ladder search sees it: a resistance from the slope of a delay table in
// load, divided by ln 2 (a step through R into a lumped C crosses 50% at RC ln 2), and an
// ideal 0 to 100% ramp as long as the same edge's table slew over the slew thresholds' span.
// Of every arc of the output pin and both edges the smallest resistance is taken, because
// the stronger driver leaves the wire's own distribution to set the far-end delay.
struct Drive {
    double resistance = 0.0;   // ohm
    double ramp_time = 0.0;    // s
    std::string arc;           // A rise, as in "A cell_rise"
};
Drive table_drive(const timing::Library& library, const std::string& cell, const std::string& output_pin,
                  double input_slew, double load);   // real input slew in s, total load in F

// Pin capacitance of an input on one of its edges (rise, fall), F: the edge's own
// rise_capacitance or fall_capacitance, else the pin's capacitance, as OpenSTA takes it;
// throws when the cell, the pin or both values are missing
double pin_capacitance(const timing::Library& library, const std::string& cell, const std::string& pin,
                       const std::string& edge);

// a pin of a library cell, as sky130_fd_sc_hd__inv_2 A
struct CellPin {
    std::string cell;
    std::string pin;
};

// The driver output's own capacitance on one edge, F, by the same rule as pin_capacitance,
// but zero when the pin has none (inv_2 Y). A three-state output such as ebufn_2 Z has one,
// and OpenSTA adds it to the driver's load.
double output_capacitance(const timing::Library& library, const CellPin& driver, const std::string& edge);

// Total load of a net on one edge of the driver output, F, as OpenSTA sums it for a *D_NET:
// the wire's capacitance (the *D_NET total), every receiver's pin capacitance and the
// driver output's own
double total_load(const timing::Library& library, const CellPin& driver, const std::vector<CellPin>& receivers,
                  double wire_capacitance, const std::string& edge);

// a wire of given length on one cross-section, neighbours grounded
struct NetSpec {
    std::string name;
    double resistance = 0.0;    // ohm/um
    double capacitance = 0.0;   // aF/um: the conductor's Cs diagonal, its ground and every coupling
    double length = 0.0;        // um
};

// the ladder with the receivers' pin capacitance of one edge on its far node, reduced
struct Reduction {
    double receiver = 0.0;      // F
    Ladder loaded;
    Moments moments;
    Pi pi;
    double elmore = 0.0;        // driver end to far end, s
};

struct Net {
    NetSpec spec;
    Drive drive;
    SegmentSearch search;       // the edge that needed the larger count
    Ladder wire;                // N segments, wire only: the *D_NET and the SPICE subcircuit
    Reduction rise;             // with the receivers' rise capacitance: the *R_NET
    Reduction fall;             // with their fall capacitance
};

// Chooses N by the far-end delay of each edge's loaded ladder under the drive, the larger
// count of the two, then reduces both at that count
Net build_net(const NetSpec& spec, double receiver_rise, double receiver_fall, const Drive& drive);

// The loaded ladder's total capacitance before N is known, F
double net_load(const NetSpec& spec, double receiver_capacitance);

}  // namespace esker::interconnect
