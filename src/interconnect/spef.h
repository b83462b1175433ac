// SPEF (IEEE 1481) writer and reader for the nets of the benches
#pragma once

#include "interconnect/ladder.h"

#include <string>
#include <vector>

namespace esker::interconnect {

// a *CONN entry of a *D_NET
struct Connection {
    std::string pin;         // instance:pin, as in driver:Y
    char direction = 'I';    // I, O or B
    std::string cell;        // *D driving cell of an output, may be empty
};

// *D_NET: the ladder node by node. Nodes are the driver pin, NET:1 ... NET:k and the load
// pin; values SI.
struct DetailedNet {
    std::string name;
    double total_capacitance = 0.0;
    std::vector<Connection> connections;
    std::vector<std::pair<std::string, double>> capacitors;                    // node, F
    std::vector<std::pair<std::pair<std::string, std::string>, double>> resistors;  // nodes, ohm
};

// *R_NET: one driver, its cell, the pi in *C2_R1_C1 order (near capacitor first, as
// OpenSTA reads it) and an Elmore delay per load in *RC
struct ReducedNet {
    std::string name;
    double total_capacitance = 0.0;
    std::string driver;      // instance:pin
    std::string cell;
    Pi pi;
    std::vector<std::pair<std::string, double>> loads;    // pin, s
};

struct Spef {
    std::string design;
    std::string program = "esker-pi";
    std::vector<DetailedNet> detailed;
    std::vector<ReducedNet> reduced;
};

// the ladder as a *D_NET, wire only: node 0 is the driver pin, the last node the load pin
DetailedNet detailed_net(const Ladder& wire, const std::string& name, const Connection& driver,
                         const Connection& load);

// the pi and the load's Elmore delay as an *R_NET; the caller reduces them from the ladder
// with the receivers' pin capacitance on it
ReducedNet reduced_net(const Pi& pi, double elmore, const std::string& name, const std::string& driver,
                       const std::string& cell, const std::string& load);

// Text in units of 1 FF, 1 OHM and 1 PS
std::string write_spef(const Spef& spef);
void write_spef_file(const Spef& spef, const std::string& path);

// Reads what write_spef writes: the header with its units, *D_NET with *CONN, *CAP and
// *RES, and *R_NET with *DRIVER, *CELL, *C2_R1_C1, *LOADS and *RC. Throws naming the source
// and line for a garbled line, a missing header keyword or section, or a missing *END.
Spef read_spef(const std::string& text, const std::string& source_name);
Spef read_spef_file(const std::string& path);

}  // namespace esker::interconnect
