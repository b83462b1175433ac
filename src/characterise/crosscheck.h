// Library cross-check
#pragma once

#include "characterise/deck.h"
#include "characterise/logic.h"
#include "characterise/measure.h"
#include "characterise/setup.h"
#include "timing/liberty.h"

#include <cstddef>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

namespace esker::characterise {

struct CrosscheckOptions {
    std::string setup = "config/characterise.toml";
    std::string decks = "decks";
    std::string library;  // hd
    std::string corner;   // tt
    std::string cell;     // inv_2
    std::string liberty;  // the written library under check
    std::string work = "build/crosscheck";
    bool leakage = true;  // false where no second netlist exists to check leakage on
};

// One Liberty figure against a second simulation
struct Comparison {
    std::string key;     // capacitance_a, printed as key_method and key_liberty
    std::string name;    // A capacitance
    std::string unit;    // pF
    std::string method;  // ac, op, pulse
    std::optional<double> value;
    std::optional<double> reference;
    double limit_pct = 0.0;
    double limit_floor = 0.0;  // timing: it also passes within this much, in its unit
    std::optional<double> difference_pct;  // (value - reference) over |reference|
    bool passed = false;
    std::string missing;  // why it could not be made
};

// Passes when the difference is within the limit. The difference is taken
// over the magnitude of the reference, so a negative energy compares the same
// way as a positive one. A zero reference passes only a zero value, and then
// at 0%; any other value misses with an infinite difference. A value or
// reference that is not finite can't be compared and misses.
Comparison compare(const std::string& key, const std::string& name, const std::string& unit, double value,
                   double reference, double limit_pct);

// A comparison that could not be made, which never passes
Comparison not_made(const std::string& key, const std::string& name, const std::string& unit, double limit_pct,
                    const std::string& reason);

// Evaluates both sides and compares them. Whatever either side throws is kept
// as the reason the comparison was not made, both reasons when both throw.
Comparison judge(const std::string& key, const std::string& name, const std::string& unit, const std::string& method,
                 double limit_pct, const std::function<double()>& value, const std::function<double()>& reference);

// Delay or slew in ps against the table's. It passes within the characteriser's
// arc bound, 5% of the simulated value or 2 ps, whichever is larger, and its
// difference is taken over the simulated value to match.
Comparison compare_timing(const std::string& key, const std::string& name, double simulated_ps, double table_ps);

// As judge, under the arc bound of compare_timing
Comparison judge_timing(const std::string& key, const std::string& name, const std::function<double()>& simulated_ps,
                        const std::function<double()>& table_ps);

// "A capacitance: 0.0047 pF by ac against 0.0047 pF in the Liberty, +0.76%, limit 20%, pass"
std::string comparison_line(const Comparison& comparison);

// Mean of values sampled at increasing levels, by the trapezoid rule over the
// span of the levels. Throws on fewer than two levels, unequal lengths, levels
// that don't increase or a value that is not finite.
double mean_over_swing(const std::vector<double>& levels, const std::vector<double>& values);

// Input states in which a three-state output is off, as indices into
// all_states(inputs). Throws when the condition never holds or names a pin
// that is not an input.
std::vector<std::size_t> off_states(const std::string& condition, const std::vector<std::string>& inputs);

// AC deck for the capacitance of each three-state output with its driver
// off. The output is biased across the swing by a source of its own in every
// state that turns it off, and carries no load. common holds the fields that
// every deck shares. The names of the C(v) measures are added to measures.
std::string off_capacitance_deck(const std::string& text, Fields common, const CellSetup& cell, double vdd,
                                 std::vector<std::string>& measures);

// Mean of an off output's C(v) over the swing in each of the states, in pF.
// A measure that is missing or not a finite number throws, naming it.
std::vector<double> off_capacitance_means(const std::map<std::string, double>& values, const std::string& output,
                                          const std::vector<std::size_t>& states, double vdd);

// Fields that every check deck shares: title, models, corner, netlist, ports
// in the order of the cell's .subckt line, and cell
Fields check_fields(const Setup& setup, const Corner& corner, const CellSetup& cell, const std::string& full_name,
                    const std::string& netlist, const std::string& title);

// Throws unless the library is at the corner's supply and temperature and its
// rise and fall slew thresholds agree
void check_liberty_corner(const timing::Library& liberty, const Corner& corner, const std::string& path);

// Full 0-100% time of a straight ramp whose time between the slew thresholds,
// over the derate, is the slew index
double full_ramp_ns(const timing::Conventions& conventions, double slew_index_ns);

// Energy drawn from VPWR less the load's C*V^2 and the leakage over the window, in pJ.
// The load is the whole index, the output pin's own capacitance included.
double internal_energy_pj(double supply_energy_j, double load_pf, double vdd, double leakage_nw, double window_ns);

// Liberty references. Each throws naming the cell and what is missing.
double liberty_capacitance(const timing::Cell& cell, const std::string& pin);

// leakage_power whose `when` holds in this state and in no other
double liberty_leakage(const timing::Cell& cell, const Assignment& state, const std::vector<std::string>& inputs);

// rise_power or fall_power of the output's internal_power from the input,
// looked up by slew index (ns) and load (pF)
double liberty_power(const timing::Cell& cell, const std::string& output, const std::string& input,
                     const std::string& table, double slew_index_ns, double load_pf);

// Arc timing

struct TimingPoint {
    std::string place;  // grid, between
    double slew = 0.0;  // table index, ns
    double load = 0.0;  // table index, pF
};

// A point of the table's own grid, the second slew and the fourth load index,
// and the point midway to the next index in both axes. Throws on a table with
// fewer than three slews or five loads.
std::vector<TimingPoint> timing_points(const timing::Table& table);

// A signed percentage to two decimals, +5.03%; inf% when not finite
std::string percent_text(double percent);

// The table the characteriser wrote for an arc, from the timing group of the
// same pins, type and sense; throws naming what is missing
const timing::Table& written_table(const timing::Cell& cell, const Arc& arc, const std::string& name);

// Bilinear between the table's points; throws outside its grid
double table_value(const timing::Table& table, double slew_index_ns, double load_pf);

// One output edge of an arc at one point, simulated from a single input edge
struct ArcRun {
    std::string id;       // r0
    std::string arc;      // A->Z positive_unate
    std::string key;      // a_z
    std::string input;
    std::string output;
    bool enable = false;
    bool input_rises = false;
    bool output_rises = false;
    Assignment before;  // input levels before the edge
    Assignment after;
    TimingPoint point;
    double attached = 0.0;  // the load index less the output's own capacitance, pF
    double ramp = 0.0;      // 0 to 100%, ns
    double step = 0.0;      // ns
    double stop = 0.0;      // ns
};

// Appends the runs of one arc at one point, one per side state and input edge, numbered on from
// the runs already there. With output_rises given, only the runs that move the output that way
// are made. A three-state output's load index counts its own capacitance, which must then be in
// the Liberty; any other output takes the whole index.
void add_point_runs(std::vector<ArcRun>& runs, const timing::Cell& liberty, const timing::Conventions& conventions,
                    const CellSetup& cell, const Arc& arc, const TimingPoint& point,
                    std::optional<bool> output_rises = std::nullopt);

// Runs of every combinational and enable arc of a three-state output, one per
// side state and output edge at each of the arc's timing points. The points,
// the run length and the attached load come from the Liberty's own cell.
std::vector<ArcRun> arc_runs(const timing::Cell& liberty, const timing::Conventions& conventions,
                             const CellSetup& cell, const std::vector<Arc>& arcs);

// Transient deck of the runs. Each input is a straight ramp at t0, and a
// three-state output of an enable run is held at the other rail until the
// ramp starts. The names of the delay and slew measures are added to measures.
std::string arcs_deck(const std::string& text, Fields common, const CellSetup& cell, const std::vector<ArcRun>& runs,
                      const timing::Conventions& conventions, double vdd, std::vector<std::string>& measures);

struct ArcMeasure {
    double delay = 0.0;  // ns
    double slew = 0.0;   // table index, ns: the real 20 to 80% time over the derate
};

// Delay and slew of one run. A measure that failed, is missing or is not a
// finite number throws, naming it, and so does a slew that is not above zero.
ArcMeasure arc_measure(const Measures& measures, const ArcRun& run, const timing::Conventions& conventions);

// Measures of a run folder's deck.sp from its run.log. Throws naming the deck when
// ngspice wrote no log, or when a measure is missing or failed and may not.
Measures read_run(const std::string& folder, const std::vector<std::string>& names,
                  const std::set<std::string>& may_fail);

struct Figure {
    std::string name;
    double value = 0.0;
};

struct CrosscheckOutcome {
    std::vector<Figure> figures;  // stimulus and settling figures
    std::vector<Comparison> comparisons;
    std::vector<std::string> notes;
    double ngspice_seconds = 0.0;
    bool passed() const;
};

// Builds and runs the capacitance, leakage and energy decks, and the off
// capacitance and arc timing decks of a cell with three-state outputs, one run folder each
// under the work folder, and compares their results with the Liberty.
// Set-up errors and an unreadable Liberty throw; everything else that stops a
// comparison is kept in it as missing.
CrosscheckOutcome crosscheck(const CrosscheckOptions& options);

std::string crosscheck_report(const CrosscheckOutcome& outcome, const CrosscheckOptions& options);

}  // namespace esker::characterise
