// The spef bench: OpenSTA times each sample net from its *D_NET and its *R_NET
#pragma once

#include "field/study.h"
#include "interconnect/net.h"

#include <map>
#include <string>
#include <vector>

namespace esker::interconnect {

// a sample net: one wire of a study case, neighbours grounded
struct BenchNet {
    std::string name;        // also the Verilog and SPEF net name
    std::string case_path;
    std::string wire;        // the case's net name
    double length = 0.0;     // um
};

// [spef] of config/interconnect.toml
struct SpefBenchSetup {
    std::string driver;            // cell without the library prefix, as inv_2
    std::string driver_input;
    std::string driver_output;
    std::string receiver;
    std::string receiver_input;
    std::string receiver_output;
    std::vector<double> input_slews;   // real input slews, ns, increasing
    std::string liberty;               // path with {library} and {conditions}
    std::string tcl;                   // OpenSTA script
    std::vector<BenchNet> nets;
};
SpefBenchSetup read_spef_bench(const std::string& path);

// a library of the bench at the corner
struct BenchLibrary {
    std::string key;        // hd
    std::string prefix;     // sky130_fd_sc_hd__
    std::string liberty;    // path of the corner's own Liberty
};

// OpenSTA's times on one output edge, ns
struct EdgeTiming {
    double driver_delay = 0.0;
    double driver_slew = 0.0;
    double wire_delay = 0.0;
    double load_slew = 0.0;
};

// keyed by input slew as the script printed it and the output edge (rise, fall)
using Timings = std::map<std::pair<std::string, std::string>, EdgeTiming>;

// Reads the script's "timing SLEW EDGE driver_delay D driver_slew S wire_delay W load_slew L"
// lines; throws naming the source for a garbled timing line, a repeated one, or a slew and
// edge that has none
Timings parse_timings(const std::string& text, const std::vector<double>& slews, const std::string& source);

// OpenSTA's warning and error lines
int count_messages(const std::string& text);

// the specification's stage bound on a time in ns: 5% of it or 2 ps, whichever is larger
double stage_bound(double reference);

struct Comparison {
    std::string where;          // net, library, slew, edge and quantity
    double value = 0.0;         // ns
    double reference = 0.0;     // ns
    double ratio = 0.0;         // |value - reference| over the stage bound of the reference
    double relative = 0.0;      // |value - reference| over |reference|
};

// every quantity of the edges given, each slew
std::vector<Comparison> compare_timings(const Timings& value, const Timings& reference,
                                        const std::vector<std::string>& edges, const std::string& label);

// the comparison with the largest ratio, or the largest relative difference; throws on none
Comparison worst_comparison(const std::vector<Comparison>& comparisons, double Comparison::*figure = &Comparison::ratio);

// one net in one library
struct NetRun {
    std::string library;
    Net net;
    std::string layer;
    double width = 0.0;                 // um
    std::string folder;                 // where its files and logs are
    Timings detailed;                   // *D_NET file
    Timings reduced;                    // *R_NET file
    Timings commanded;                  // *R_NET file's pi and Elmore by set_pi_model and set_elmore
    int messages = 0;
};

// the per-length values of each sample net's wire, from one BEM solve of each case on one
// Green's function; throws when a step fails the physical checks or the wire is not one
// rectangle of the case
struct WireSection {
    std::string layer;
    double width = 0.0;         // um
    double capacitance = 0.0;   // aF/um, the wire's Cs diagonal at the finest step
};
std::map<std::string, WireSection> solve_wires(const stack::Stack& stack, const field::InterconnectSetup& interconnect,
                                               const std::vector<BenchNet>& nets);

// Builds the net in one library and writes dnet.spef, rnet.spef, wire.sp and top.v into the folder
NetRun write_net(const stack::Stack& stack, const SpefBenchSetup& setup, const BenchLibrary& library,
                 const timing::Library& cells, const BenchNet& bench_net, const WireSection& wire,
                 const std::string& folder);

struct SpefBenchResult {
    std::vector<NetRun> runs;
    std::vector<Comparison> gated;      // file rise, commanded fall
    std::vector<Comparison> file_fall;  // the file alone on the falling edge
    // driver delay and slew of the nets whose receiver pin capacitance exceeds the wire's,
    // on the same edges as the gated comparisons (second review, case 13)
    std::vector<Comparison> pin_dominated;
    int messages = 0;
};

// Solves each case by the BEM, builds every net in every library, writes its SPEF and
// subcircuit under `work`, and runs OpenSTA on each file; throws when a solve, a build,
// an OpenSTA run or a parse fails
SpefBenchResult run_spef_bench(const stack::Stack& stack, const field::InterconnectSetup& interconnect,
                               const SpefBenchSetup& setup, const std::vector<BenchLibrary>& libraries,
                               const std::string& work);

std::string spef_report(const stack::Stack& stack, const SpefBenchSetup& setup, const SpefBenchResult& result);

}  // namespace esker::interconnect
