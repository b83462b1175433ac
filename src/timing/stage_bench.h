// The stage bench: Ceff stage delay against ngspice of driver, full ladder and receiver
#pragma once

#include "characterise/logic.h"
#include "characterise/setup.h"
#include "field/study.h"
#include "interconnect/spef_bench.h"
#include "timing/ceff.h"

#include <map>
#include <set>
#include <string>
#include <tuple>
#include <vector>

namespace esker::timing {

struct StageDriver {
    std::string cell;                  // without the library prefix, as nand3_1
    std::string input;                 // the switching input
    characterise::Assignment side;     // every other input at its non-controlling level
};

struct StageNet {
    interconnect::BenchNet net;
    std::vector<std::string> drivers;  // the drivers it is timed with; empty for every one
};

// [stage] of config/interconnect.toml
struct StageBenchSetup {
    std::string receiver;
    std::string receiver_input;
    std::string receiver_output;
    std::vector<double> input_slews;   // real, ns, increasing
    std::string liberty;               // own Liberty, with {library} and {conditions}
    std::string tcl;                   // OpenSTA script
    std::string deck;                  // whole-deck template
    std::string block;                 // one transient's template
    std::vector<StageDriver> drivers;
    std::vector<StageNet> nets;
};
StageBenchSetup read_stage_bench(const std::string& path);

// the drivers of one net, in setup order
std::vector<StageDriver> net_drivers(const StageBenchSetup& setup, const StageNet& net);

// The combinational arc from `input` to `output` whose sense the side state gives, by
// evaluating the function; throws when the cell has none or more than one
const TimingArc& stage_arc(const Cell& cell, const std::string& output, const StageDriver& driver,
                           const characterise::Function& function);

// The Ceff pi: the loaded ladder with the driver's own output capacitance on its near node,
// reduced; a net without resistance is one lumped capacitor
interconnect::Pi ceff_pi(const interconnect::Ladder& loaded, double driver_capacitance);

// one output edge's times, s, real slews
struct StageTimes {
    double driver_delay = 0.0;
    double driver_slew = 0.0;
    double wire_delay = 0.0;
    double stage_delay = 0.0;
    double receiver_slew = 0.0;
};
// OpenSTA's "stage SLEW NAME EDGE driver_delay D driver_slew S stage_delay T receiver_slew R"
// lines in ns, keyed by slew as printed, stage name and output edge; throws naming the source
// and line for a garbled or repeated one
using StageLines = std::map<std::tuple<std::string, std::string, std::string>, StageTimes>;
StageLines parse_stage_lines(const std::string& text, const std::string& source);

// One driver of one library on one net at one input slew, one output edge
struct StagePoint {
    std::string library;         // hd
    std::string driver;          // nand3_1
    std::string net;
    std::string edge;            // of the driver output: rise, fall
    std::string input_edge;
    double input_slew = 0.0;     // real, s
    double load = 0.0;           // total load by the own Liberty, F
    int segments = 0;
    DriverPoint lumped;          // own tables at the whole load, which set the run's length
    StageDelay own;
    StageDelay kit;
    StageTimes spice;
    StageTimes opensta;

    std::string where() const;   // hd nand3_1 met1_1mm slew 0.08 ns rise
    std::string key() const;     // hd/nand3_1/met1_1mm/rise/0.08, as signoff/pending names it
};

// each point's stage delay from one source against ngspice, in ns, by the stage bound
enum class Source { own, kit, opensta };
std::vector<interconnect::Comparison> stage_comparisons(const std::vector<StagePoint>& points, Source source);

// each point's own receiver slew against ngspice's, in ns, by the stage bound
std::vector<interconnect::Comparison> receiver_slew_comparisons(const std::vector<StagePoint>& points);

// drivers or points that signoff/pending lists as left out at the corner: rows
// "esker:stage:LIBRARY/DRIVER" (a driver the library lacks) and
// "esker:stage:LIBRARY/DRIVER/NET/EDGE/SLEW/CORNER" (a point, by its output edge and input slew
// in ns) whose reason starts with the measured error in percent
struct StageListed {
    std::set<std::string> drivers;               // hdll/a21oi_2
    std::map<std::string, double> points;        // hd/nand3_1/li_50um/fall/0.075, as a fraction
};
StageListed listed_stage_misses(const std::string& pending, const std::string& corner);

struct StageBenchResult {
    std::vector<StagePoint> points;
    std::vector<std::string> left_out;           // listed drivers the library lacks
    int decks = 0;
    int cached = 0;                              // decks whose log came from the cache
    int transients = 0;
    double ngspice_seconds = 0.0;                // summed over the decks
    int messages = 0;                            // OpenSTA's warning and error lines
};

struct StageRun {
    std::string corner;
    std::string work;                            // run folders
    int jobs = 1;
    bool simulate = true;                        // ngspice and OpenSTA, or the model alone
    std::string cache;                           // ngspice logs by deck key, none when empty
};

// Solves each net's case by the BEM, builds its ladder, times every driver of both libraries
// on it with the own and the kit's tables, and, when simulating, runs one ngspice deck per
// library and driver and one OpenSTA run per library; throws when a solve, a lookup, a run or
// a parse fails, or when a library lacks a driver that the pending list does not name
StageBenchResult run_stage_bench(const stack::Stack& stack, const field::InterconnectSetup& interconnect,
                                 const StageBenchSetup& setup, const characterise::Setup& characterise,
                                 const StageListed& listed, const StageRun& run);

// how far a listed miss may drift from its listed error and still stay out
constexpr double stage_listed_margin = 0.002;

// The own comparisons that the figure holds: every point but a listed one that still misses
// within the margin of its listed error; what became of each listed point goes into notes.
// Throws when a listed point is not in the run or nothing is left.
std::vector<interconnect::Comparison> gated_comparisons(const std::vector<StagePoint>& points,
                                                        const StageListed& listed, std::vector<std::string>& notes);

// Markdown tables: the worst error of each driver and net (with ngspice), each point of the
// first library beside its twin in the second, and every figure of every point
std::string ceff_report(const StageBenchResult& result, const std::string& variant, bool with_spice);

}  // namespace esker::timing
