// Settled arc check
#include "characterise/settled.h"

#include "characterise/characterise.h"
#include "characterise/deck.h"
#include "characterise/logic.h"
#include "characterise/runner.h"
#include "characterise/setup.h"
#include "config/pending.h"
#include "config/toml_file.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace esker::characterise {

namespace fs = std::filesystem;

namespace {

const std::string pending_prefix = "esker:settled:";

std::string g_text(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%g", value);
    return buffer;
}

std::string fixed(double value, int digits) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
    return buffer;
}

double positive_key(const toml::table& entry, const std::string& key, const std::string& at) {
    if (!entry.contains(key)) throw std::runtime_error(at + ": needs '" + key + "'");
    const auto& node = *entry.get(key);
    if (!node.is_floating_point() && !node.is_integer())
        throw std::runtime_error(at + ": '" + key + "' must be a number");
    double value = *node.value<double>();
    if (!(value > 0.0) || !std::isfinite(value))
        throw std::runtime_error(at + ": '" + key + "' must be above zero, not " + g_text(value));
    return value;
}

// "A2 high, B1 low": the levels of every input but the switching one
std::string side_text(const ArcRun& run, const std::vector<std::string>& inputs) {
    std::string text;
    for (const auto& input : inputs) {
        if (input == run.input) continue;
        text += (text.empty() ? "" : ", ") + input + (run.before.at(input) ? " high" : " low");
    }
    return text.empty() ? "no side input" : text;
}

// the arc of the cell that the point names, by pins and sense
const Arc& point_arc(const std::vector<Arc>& arcs, const SettledPoint& point, const std::string& full_name) {
    const Arc* found = nullptr;
    for (const auto& arc : arcs) {
        if (arc.type == "three_state_disable" || arc.input != point.input || arc.output != point.output ||
            arc.timing_sense() != point.sense)
            continue;
        if (found) throw std::runtime_error(full_name + " has two sensitised arcs " + arc.name());
        found = &arc;
    }
    if (!found)
        throw std::runtime_error(full_name + " has no sensitised arc " + point.input + "->" + point.output + " " +
                                 point.sense);
    return *found;
}

// one deck of the points of one cell
struct CellDeck {
    std::string cell;
    std::string folder;
    std::vector<std::size_t> results;
    std::map<std::size_t, std::vector<std::size_t>> runs_of;  // result to its runs
    std::vector<ArcRun> runs;
    std::vector<std::string> inputs;
    std::vector<std::string> measures;
    std::string failure;
    Measures measured;
};

}  // namespace

std::string SettledPoint::key(const std::string& corner) const {
    return library + "/" + cell + "/" + input + "-" + output + "/" + sense + "/" + table + "/" + g_text(slew) + "/" +
           g_text(load) + "/" + corner;
}

std::string SettledPoint::name() const {
    return library + " " + cell + " " + input + "->" + output + " " + sense + " " + table;
}

SettledCases read_settled_cases(const std::string& path) {
    const toml::table document = config::read_toml(path);
    config::allow_keys(document, {"corner", "point"}, path);
    SettledCases cases;
    cases.corner = config::need_text(document, "corner", path);

    const auto* entries = document["point"].as_array();
    if (!entries || entries->empty()) throw std::runtime_error(path + ": needs at least one [[point]]");
    std::set<std::string> keys;
    for (std::size_t index = 0; index < entries->size(); ++index) {
        const toml::node& node = *entries->get(index);
        const std::string at = path + ": point " + std::to_string(index + 1) + " at line " +
                               std::to_string(node.source().begin.line);
        const auto* entry = node.as_table();
        if (!entry) throw std::runtime_error(at + ": a [[point]] must be a table");
        config::allow_keys(*entry, {"library", "cell", "input", "output", "sense", "table", "slew_ns", "load_pf"}, at);

        SettledPoint point;
        point.where = at;
        point.library = config::need_text(*entry, "library", at);
        point.cell = config::need_text(*entry, "cell", at);
        point.input = config::need_text(*entry, "input", at);
        point.output = config::need_text(*entry, "output", at);
        point.sense = config::need_text(*entry, "sense", at);
        point.table = config::need_text(*entry, "table", at);
        point.slew = positive_key(*entry, "slew_ns", at);
        point.load = positive_key(*entry, "load_pf", at);

        if (point.sense != "positive_unate" && point.sense != "negative_unate" && point.sense != "non_unate")
            throw std::runtime_error(at + ": sense '" + point.sense +
                                     "' is not positive_unate, negative_unate or non_unate");
        if (point.table != "cell_rise" && point.table != "cell_fall")
            throw std::runtime_error(at + ": table '" + point.table + "' is not cell_rise or cell_fall");
        if (!keys.insert(point.key(cases.corner)).second)
            throw std::runtime_error(at + ": repeats the point " + point.key(cases.corner));
        cases.points.push_back(point);
    }
    return cases;
}

SlowestRun slowest_run(const std::vector<ArcRun>& runs, const Measures& measures,
                       const timing::Conventions& conventions) {
    if (runs.empty()) throw std::runtime_error("no run to take the slowest of");
    std::vector<double> delays;
    for (const auto& run : runs) delays.push_back(arc_measure(measures, run, conventions).delay);
    SlowestRun found;
    found.index = slowest(delays);
    found.delay = delays[found.index];
    return found;
}

std::map<std::string, double> listed_settled_misses(const std::string& pending, const std::string& library,
                                                    const std::string& corner) {
    std::map<std::string, double> listed;
    std::set<std::string> seen;
    for (const auto& row : config::pending_rows(pending, pending_prefix)) {
        const std::string at = pending + ": line " + std::to_string(row.line) + ": " + pending_prefix + row.item;
        std::vector<std::string> parts;
        std::istringstream item(row.item);
        for (std::string part; std::getline(item, part, '/');) parts.push_back(part);
        bool empty = row.item.empty() || row.item.back() == '/' ||
                     std::any_of(parts.begin(), parts.end(), [](const std::string& part) { return part.empty(); });
        if (parts.size() != 8 || empty)
            throw std::runtime_error(at + " must name a point by eight parts, as in "
                                          "esker:settled:hd/a21oi_2/A1-Y/negative_unate/cell_rise/0.01611/0.002365/tt");

        // the reason starts with the measured error, such as "6.1%"
        const auto error = config::leading_percent(row.first);
        if (!error) throw std::runtime_error(at + " must give its measured error first, as in 6.1%");
        if (!seen.insert(row.item).second) throw std::runtime_error(at + " is listed twice");
        if (parts[0] == library && parts[7] == corner) listed[row.item] = 100.0 * *error;
    }
    return listed;
}

Verdict settled_verdict(const Comparison& comparison, std::optional<double> listed_pct) {
    if (!comparison.missing.empty() || !comparison.difference_pct) return Verdict::not_made;
    if (comparison.passed) return listed_pct ? Verdict::listed_pass : Verdict::pass;
    if (!listed_pct) return Verdict::miss;

    // a hair of rounding is allowed, as the margin is a printed figure
    double error = std::abs(*comparison.difference_pct);
    return error <= *listed_pct + settled_listed_margin_pct + 1e-9 ? Verdict::listed_miss : Verdict::past_listing;
}

std::string verdict_text(Verdict verdict) {
    switch (verdict) {
    case Verdict::pass: return "pass";
    case Verdict::miss: return "miss";
    case Verdict::listed_miss: return "listed miss";
    case Verdict::past_listing: return "miss past its listing";
    case Verdict::listed_pass: return "pass while listed";
    case Verdict::not_made: return "not made";
    }
    return "not made";
}

bool SettledResult::failed() const {
    return verdict != Verdict::pass && verdict != Verdict::listed_miss;
}

std::vector<std::string> apply_listing(std::vector<SettledResult>& results,
                                       const std::map<std::string, double>& listed) {
    std::vector<std::string> problems;
    for (auto& result : results) {
        auto found = listed.find(result.key);
        result.listed_pct.reset();
        if (found != listed.end()) result.listed_pct = found->second;
        result.verdict = settled_verdict(result.comparison, result.listed_pct);
    }
    for (const auto& [key, error] : listed) {
        bool named = std::any_of(results.begin(), results.end(),
                                 [&](const SettledResult& result) { return result.key == key; });
        if (!named)
            problems.push_back("listed settled miss " + key + " (" + fixed(error, 2) +
                               "%) names no point of the cases, so its pending row must go");
    }
    return problems;
}

bool SettledOutcome::passed() const {
    if (results.empty() || !problems.empty()) return false;
    return std::none_of(results.begin(), results.end(), [](const SettledResult& result) { return result.failed(); });
}

SettledOutcome settled(const SettledOptions& options) {
    if (options.work.empty()) throw std::runtime_error("settled check needs a work folder");
    Setup setup = read_setup(options.setup);
    const Corner& corner = setup.corner(options.corner);
    const LibrarySetup& library = setup.library(options.library);

    // keep the points of this library and corner
    std::cout << "reading " << options.cases << std::endl;
    SettledCases cases = read_settled_cases(options.cases);
    SettledOutcome outcome;
    if (cases.corner == options.corner)
        for (const auto& point : cases.points) {
            if (point.library != options.library) continue;
            SettledResult result;
            result.point = point;
            result.key = point.key(options.corner);
            outcome.results.push_back(result);
        }
    if (outcome.results.empty())
        throw std::runtime_error(options.cases + " holds no point of library " + options.library + " at corner " +
                                 options.corner + " (its corner is " + cases.corner + ")");

    // read the listing before any run, so that a garbled row stops the check early
    std::cout << "reading " << options.pending << std::endl;
    const auto listed = listed_settled_misses(options.pending, options.library, options.corner);

    std::cout << "reading " << options.liberty << std::endl;
    const timing::Library liberty = timing::read_library_file(options.liberty);
    check_liberty_corner(liberty, corner, options.liberty);
    const auto& conventions = liberty.conventions;

    // group the points by cell, in the order of the file
    std::vector<CellDeck> decks;
    for (std::size_t index = 0; index < outcome.results.size(); ++index) {
        const std::string& cell = outcome.results[index].point.cell;
        auto found = std::find_if(decks.begin(), decks.end(), [&](const CellDeck& deck) { return deck.cell == cell; });
        if (found == decks.end()) {
            decks.push_back({});
            decks.back().cell = cell;
            found = decks.end() - 1;
        }
        found->results.push_back(index);
    }

    // build one deck per cell, its points' runs side by side
    std::map<std::size_t, std::string> point_failure;
    std::map<std::size_t, double> table_ps;
    const std::string deck_template = read_text((fs::path(options.decks) / "check_arcs.sp").string());
    for (auto& deck : decks) {
        deck.folder = (fs::path(options.work) / deck.cell).string();
        fs::remove_all(deck.folder);
        fs::create_directories(deck.folder);
        try {
            const CellSetup& cell = setup.cell(deck.cell);
            deck.inputs = cell.inputs;
            const std::string full_name = library.prefix + deck.cell;
            const std::string netlist = setup.netlist(full_name);
            if (!fs::exists(netlist))
                throw std::runtime_error("no extracted netlist " + netlist + " (make extract writes it)");
            const timing::Cell* liberty_cell = liberty.cell(full_name);
            if (!liberty_cell) throw std::runtime_error(options.liberty + " has no cell " + full_name);

            const std::vector<Arc> arcs = cell_arcs(cell);

            for (std::size_t index : deck.results) {
                const SettledPoint& point = outcome.results[index].point;
                try {
                    const Arc& arc = point_arc(arcs, point, full_name);
                    table_ps[index] =
                        table_value(written_table(*liberty_cell, arc, point.table), point.slew, point.load) * 1e3;
                    std::size_t first = deck.runs.size();
                    bool rising = point.table == "cell_rise";
                    add_point_runs(deck.runs, *liberty_cell, conventions, cell, arc, {"settled", point.slew, point.load},
                                   rising);
                    if (deck.runs.size() == first)
                        throw std::runtime_error("no side state of " + arc.name() + " moves " + arc.output +
                                                 (rising ? " up" : " down"));
                    for (std::size_t run = first; run < deck.runs.size(); ++run) deck.runs_of[index].push_back(run);
                } catch (const std::exception& error) {
                    point_failure[index] = error.what();
                }
            }
            if (deck.runs.empty()) throw std::runtime_error("no point of " + full_name + " could be set up");

            Fields fields = check_fields(setup, corner, cell, full_name, netlist,
                                         full_name + " settled arc timing at " + corner.name +
                                             ", written by esker-pi settled");
            std::string text = arcs_deck(deck_template, fields, cell, deck.runs, conventions, corner.vdd, deck.measures);
            write_text((fs::path(deck.folder) / "deck.sp").string(), text);
        } catch (const std::exception& error) {
            deck.failure = error.what();
        }
    }

    // run what was built, one ngspice each
    std::vector<std::string> folders;
    for (const auto& deck : decks)
        if (deck.failure.empty()) folders.push_back(deck.folder);
    outcome.decks = static_cast<int>(folders.size());
    if (!folders.empty()) {
        std::cout << "running ngspice on " << folders.size() << (folders.size() == 1 ? " deck" : " decks") << " in "
                  << options.work << std::endl;
        auto started = std::chrono::steady_clock::now();
        try {
            run_decks(folders, std::max(1, options.jobs), (fs::path(options.work) / "jobs.txt").string(),
                      setup.spinit);
        } catch (const std::exception& error) {
            for (auto& deck : decks)
                if (deck.failure.empty()) deck.failure = error.what();
        }
        outcome.ngspice_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    }

    // read each deck's measures, keeping failed ones for their points to name
    for (auto& deck : decks) {
        if (!deck.failure.empty()) continue;
        try {
            std::set<std::string> may_fail(deck.measures.begin(), deck.measures.end());
            deck.measured = read_run(deck.folder, deck.measures, may_fail);
        } catch (const std::exception& error) {
            deck.failure = error.what();
        }
    }

    // compare each point's slowest side state with the table
    for (const auto& deck : decks) {
        for (std::size_t index : deck.results) {
            SettledResult& result = outcome.results[index];
            const std::string name = result.point.name() + " at " + g_text(result.point.slew) + " ns, " +
                                     g_text(result.point.load) + " pF";
            std::string failure = deck.failure;
            if (auto found = point_failure.find(index); found != point_failure.end()) failure = found->second;
            if (failure.empty()) {
                try {
                    std::vector<ArcRun> runs;
                    for (std::size_t run : deck.runs_of.at(index)) runs.push_back(deck.runs[run]);
                    for (const auto& run : runs)
                        result.states.push_back({side_text(run, deck.inputs),
                                                 arc_measure(deck.measured, run, conventions).delay * 1e3});
                    SlowestRun found = slowest_run(runs, deck.measured, conventions);
                    result.side = result.states[found.index].side;
                    result.comparison = compare_timing(result.key, name, found.delay * 1e3, table_ps.at(index));
                    continue;
                } catch (const std::exception& error) {
                    failure = error.what();
                    result.states.clear();
                }
            }
            result.comparison = not_made(result.key, name, "ps", 5.0, failure);
            result.comparison.method = "tran";
            if (auto table = table_ps.find(index); table != table_ps.end()) result.comparison.reference = table->second;
        }
    }

    outcome.problems = apply_listing(outcome.results, listed);
    return outcome;
}

std::string settled_line(const SettledResult& result) {
    const Comparison& comparison = result.comparison;
    std::ostringstream line;
    line << result.point.name() << " at " << g_text(result.point.slew) << " ns, " << g_text(result.point.load)
         << " pF: ";
    if (result.verdict == Verdict::not_made) {
        line << "not made (" << comparison.missing << "), fail";
        return line.str();
    }

    // the error is the table's against ngspice, over the ngspice value
    line << "table " << fixed(*comparison.reference, 2) << " ps, ngspice " << fixed(*comparison.value, 2)
         << " ps with " << result.side << ", table " << percent_text(-*comparison.difference_pct)
         << ", limit 5% or 2 ps, " << verdict_text(result.verdict);
    if (result.listed_pct) line << " (listed " << g_text(*result.listed_pct) << "%)";
    if (result.verdict == Verdict::listed_pass) line << ", fail, so its pending row must go";
    else if (result.verdict == Verdict::past_listing) line << ", fail, so its pending row is stale";
    else if (result.failed()) line << ", fail";
    return line.str();
}

std::string settled_report(const SettledOutcome& outcome, const SettledOptions& options) {
    std::ostringstream report;
    report << "# Settled arc check of " << options.library << " at " << options.corner << "\n\n";
    report << "Each point of `" << options.cases << "` was timed in ngspice from a settled cell and compared with "
           << "the bilinear value of its table in `" << options.liberty << "`. The extracted netlist is driven by "
           << "one straight input ramp from the DC operating point of the starting levels, with the load index "
           << "attached to the output (less the pin's own capacitance on a three-state output), and the delay is taken from input 50% to output 50%. Where several side "
           << "states move the output the table's way, the slowest is taken. A point passes within 5% of the "
           << "ngspice value or 2 ps. A point listed in `" << options.pending << "` may miss by up to "
           << fixed(settled_listed_margin_pct, 1) << " points more than its listed error.\n\n";
    report << "Written by `esker-pi settled --library " << options.library << " --corner " << options.corner
           << " --liberty " << options.liberty << " --cases " << options.cases << " --work " << options.work
           << " --pending " << options.pending << "`.\n\n";

    report << "| cell | arc | table | slew (ns) | load (pF) | side state | table (ps) | ngspice (ps) | error | "
              "verdict |\n";
    report << "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& result : outcome.results) {
        const auto& point = result.point;
        const auto& comparison = result.comparison;
        bool made = result.verdict != Verdict::not_made;
        std::string verdict = verdict_text(result.verdict);
        if (result.listed_pct) verdict += " (listed " + g_text(*result.listed_pct) + "%)";
        report << "| " << point.cell << " | " << point.input << "->" << point.output << " " << point.sense << " | "
               << point.table << " | " << g_text(point.slew) << " | " << g_text(point.load) << " | "
               << (made ? result.side : "none") << " | "
               << (comparison.reference ? fixed(*comparison.reference, 2) : "none") << " | "
               << (made ? fixed(*comparison.value, 2) : "none") << " | "
               << (made ? percent_text(-*comparison.difference_pct) : "none") << " | " << verdict << " |\n";
    }

    bool several = std::any_of(outcome.results.begin(), outcome.results.end(),
                               [](const SettledResult& result) { return result.states.size() > 1; });
    if (several) {
        report << "\n| point | side state | ngspice (ps) |\n|---|---|---|\n";
        for (const auto& result : outcome.results)
            for (const auto& state : result.states)
                report << "| " << result.key << " | " << state.side << " | " << fixed(state.delay, 2) << " |\n";
    }

    bool any_missing = std::any_of(outcome.results.begin(), outcome.results.end(),
                                   [](const SettledResult& result) { return result.verdict == Verdict::not_made; });
    if (any_missing) {
        report << "\nThese points could not be timed:\n\n";
        for (const auto& result : outcome.results)
            if (result.verdict == Verdict::not_made)
                report << "- " << result.key << ": " << result.comparison.missing << "\n";
    }
    if (!outcome.problems.empty()) {
        report << "\nThe pending list has these problems:\n\n";
        for (const auto& problem : outcome.problems) report << "- " << problem << "\n";
    }
    report << "\nThe result is " << (outcome.passed() ? "a pass" : "a fail") << ".\n";
    return report.str();
}

}  // namespace esker::characterise
