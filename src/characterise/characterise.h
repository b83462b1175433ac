// Driver characterisation
#pragma once

#include "characterise/logic.h"
#include "characterise/setup.h"
#include "timing/liberty.h"

#include <map>
#include <string>
#include <vector>

namespace esker::characterise {

struct Options {
    std::string setup = "config/characterise.toml";
    std::string decks = "decks";
    std::string library;             // hd
    std::string corner;              // tt
    std::vector<std::string> cells;  // inv_2
    std::string grid_from;           // a Liberty whose grid is reused; empty: the kit's
    bool grow = false;               // add points until every midpoint is within the bound
    int rounds = 4;                  // most grid growth rounds
    std::size_t most_indices = 14;   // most indices in one axis
    int jobs = 2;
    std::string work = "build/char";
    std::string simulator = "ngspice";
};

struct Grid {
    std::vector<double> slews;  // table index, ns
    std::vector<double> loads;  // total output net capacitance, pF
};

// The worst midpoint miss of one table after growth
struct MidpointError {
    std::string table;  // A->Y cell_rise
    double slew = 0.0;
    double load = 0.0;
    double table_value = 0.0;
    double simulated = 0.0;
    double error_ps() const;
    double error_pct() const;
    bool within_bound() const;  // 5% or 2 ps, whichever is larger
    double bound_ratio() const;  // error over that bound
};

// One timing arc: written, or left out with the reason
struct ArcOutcome {
    std::string name;  // A->Y negative_unate, TE_B->Z three_state_enable
    bool written = false;
    std::string reason;
    Grid grid;
    int rounds = 0;
    std::vector<MidpointError> worst;  // one per table, grow mode only
};

struct CellOutcome {
    std::string name;  // full kit name
    bool written = false;
    bool error = false;  // a failed run, not a listed miss
    std::string reason;  // why it was left out
    std::vector<ArcOutcome> arcs;
    std::map<std::string, double> output_capacitance;  // three-state outputs, pF
    std::size_t transients = 0;
    double ngspice_seconds = 0.0;  // wall time of its decks, summed
};

struct Outcome {
    timing::Library library;
    std::vector<CellOutcome> cells;
};

// gmin of the leakage operating points, and of the solve that checks them
constexpr double leakage_gmin = 1e-21;
constexpr double leakage_check_gmin = 1e-24;

// Leakage from the operating points at two gmins; throws naming `what` when
// they differ by more than 2% of the larger and by more than 1e-16 W, since
// gmin current is then part of the figure
double converged_leakage(double value, double check, const std::string& what);

// Index of the midpoint furthest past its bound; the first wins a tie.
// Throws on an empty list.
std::size_t worst_midpoint(const std::vector<MidpointError>& errors);

// Arc bound on a delay or slew: 5% of the simulated value or 2 ps
bool within_arc_bound(double table_ns, double simulated_ns);

// Capacitance a deck attaches for a load index. The index is the total net
// capacitance, the output pin's own included, as the kit and OpenSTA count it,
// so the index must exceed the pin's capacitance.
double attached_load(double index_pf, double pin_capacitance_pf);

// Points added to an axis: the midpoint of every interval marked true
std::vector<double> split_intervals(const std::vector<double>& axis, const std::vector<bool>& marked);

// Intervals to split, given each interval's worst midpoint as a multiple of
// the arc bound: those past the bound, at most room of them, furthest first
// (the earlier interval wins a tie)
std::vector<bool> choose_splits(const std::vector<double>& bound_ratios, std::size_t room);

// Output pin capacitance from the charge a source on the pin drew over each
// edge of a full swing with the driver off, averaged over edges and states;
// throws naming what when a charge is not positive
double output_capacitance(const std::vector<double>& charges, double vdd, const std::string& what);

// The timing group written for an arc: same pins, type and sense; null when there is none
const timing::TimingArc* timing_group(const timing::Cell& cell, const Arc& arc);

Outcome characterise(const Options& options);

std::string growth_report(const Outcome& outcome, const Options& options);

}  // namespace esker::characterise
