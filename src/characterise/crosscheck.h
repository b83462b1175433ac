// Library cross-check
#pragma once

#include "characterise/logic.h"
#include "timing/liberty.h"

#include <optional>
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

// "A capacitance: 0.0047 pF by ac against 0.0047 pF in the Liberty, +0.76%, limit 20%, pass"
std::string comparison_line(const Comparison& comparison);

// Mean of values sampled at increasing levels, by the trapezoid rule over the
// span of the levels. Throws on fewer than two levels, unequal lengths, levels
// that don't increase or a value that is not finite.
double mean_over_swing(const std::vector<double>& levels, const std::vector<double>& values);

// Full 0-100% time of a straight ramp whose time between the slew thresholds,
// over the derate, is the slew index
double full_ramp_ns(const timing::Conventions& conventions, double slew_index_ns);

// Energy drawn from VPWR less the load's C*V^2 and the leakage over the window, in pJ
double internal_energy_pj(double supply_energy_j, double load_pf, double vdd, double leakage_nw, double window_ns);

// Liberty references. Each throws naming the cell and what is missing.
double liberty_capacitance(const timing::Cell& cell, const std::string& pin);

// leakage_power whose `when` holds in this state and in no other
double liberty_leakage(const timing::Cell& cell, const Assignment& state, const std::vector<std::string>& inputs);

// rise_power or fall_power of the output's internal_power from the input,
// looked up by slew index (ns) and load (pF)
double liberty_power(const timing::Cell& cell, const std::string& output, const std::string& input,
                     const std::string& table, double slew_index_ns, double load_pf);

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

// Builds and runs the capacitance, leakage and energy decks, one run folder
// each under the work folder, and compares their results with the Liberty.
// Set-up errors and an unreadable Liberty throw; everything else that stops a
// comparison is kept in it as missing.
CrosscheckOutcome crosscheck(const CrosscheckOptions& options);

std::string crosscheck_report(const CrosscheckOutcome& outcome, const CrosscheckOptions& options);

}  // namespace esker::characterise
