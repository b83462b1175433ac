// Settled arc check
#pragma once

#include "characterise/crosscheck.h"
#include "characterise/measure.h"
#include "timing/liberty.h"

#include <cstddef>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace esker::characterise {

// One off-grid arc point of a cases file
struct SettledPoint {
    std::string where;    // tests/cases/settled/tt.toml: point 1 at line 7
    std::string library;  // hd
    std::string cell;     // a21oi_2
    std::string input;    // A1
    std::string output;   // Y
    std::string sense;    // negative_unate
    std::string table;    // cell_rise or cell_fall
    double slew = 0.0;    // table index, ns
    double load = 0.0;    // table index, pF

    // hd/a21oi_2/A1-Y/negative_unate/cell_rise/0.01611/0.002365/tt, as signoff/pending names it
    std::string key(const std::string& corner) const;
    std::string name() const;  // hd a21oi_2 A1->Y negative_unate cell_rise
};

struct SettledCases {
    std::string corner;
    std::vector<SettledPoint> points;
};

// Throws naming the file and the entry on a missing, unknown or mistyped key,
// a sense or table that is not known, a slew or load not above zero, or a
// point given twice
SettledCases read_settled_cases(const std::string& path);

// The run of greatest measured delay; the first wins a tie. Throws when there
// is no run or a run's measure failed, is missing or is not a number.
struct SlowestRun {
    std::size_t index = 0;
    double delay = 0.0;  // ns
};
SlowestRun slowest_run(const std::vector<ArcRun>& runs, const Measures& measures,
                       const timing::Conventions& conventions);

// Errors in percent of the points that signoff/pending lists at this library
// and corner, by key. Rows "esker:settled:KEY REASON" whose key lacks one of
// its eight parts, or whose reason does not start with the error ("6.1%"),
// throw naming the line, whatever their library and corner, and so does a key
// listed twice.
std::map<std::string, double> listed_settled_misses(const std::string& pending, const std::string& library,
                                                    const std::string& corner);

// A listed point may miss by this much more than its listed error, in points
constexpr double settled_listed_margin_pct = 0.2;

enum class Verdict { pass, miss, listed_miss, past_listing, listed_pass, not_made };

struct SettledState {
    std::string side;    // A2 high, B1 low
    double delay = 0.0;  // ps
};

struct SettledResult {
    SettledPoint point;
    std::string key;
    std::vector<SettledState> states;  // every side state that moves the output the table's way
    std::string side;                  // the slowest of them
    Comparison comparison;             // ngspice against the table, ps
    std::optional<double> listed_pct;
    Verdict verdict = Verdict::not_made;
    bool failed() const;  // pass and listed miss stand, everything else fails
};

// The verdict of one comparison under its listing, if any
Verdict settled_verdict(const Comparison& comparison, std::optional<double> listed_pct);

std::string verdict_text(Verdict verdict);

// Sets each result's listing and verdict, and returns a problem for every
// listed key that names no result
std::vector<std::string> apply_listing(std::vector<SettledResult>& results,
                                       const std::map<std::string, double>& listed);

struct SettledOptions {
    std::string setup = "config/characterise.toml";
    std::string decks = "decks";
    std::string library;  // hd
    std::string corner;   // tt
    std::string liberty;  // the written library under check
    std::string cases;    // tests/cases/settled/tt.toml
    std::string work;     // one run folder per cell
    std::string pending = "signoff/pending";
    int jobs = 1;
};

struct SettledOutcome {
    std::vector<SettledResult> results;
    std::vector<std::string> problems;  // listed rows that name no point
    int decks = 0;
    double ngspice_seconds = 0.0;
    bool passed() const;
};

// Times each point of the library and corner from a settled cell, one ngspice
// deck per cell, and judges it against the Liberty's bilinear value and its
// listing. Set-up errors, an unreadable or garbled file and a cases file with
// no point here throw; a point that can't be timed is kept as not made.
SettledOutcome settled(const SettledOptions& options);

// "hd a21oi_2 A1->Y negative_unate cell_rise at 0.01611 ns, 0.002365 pF: table 77.30 ps, ..."
std::string settled_line(const SettledResult& result);

std::string settled_report(const SettledOutcome& outcome, const SettledOptions& options);

}  // namespace esker::characterise
