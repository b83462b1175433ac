// Library cross-check
#include "characterise/crosscheck.h"

#include "characterise/characterise.h"
#include "characterise/deck.h"
#include "characterise/measure.h"
#include "characterise/runner.h"
#include "characterise/setup.h"
#include "config/toml_file.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <iomanip>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>

namespace esker::characterise {

namespace fs = std::filesystem;

namespace {

constexpr double capacitance_limit_pct = 20.0;
constexpr double leakage_limit_pct = 20.0;
constexpr double energy_limit_pct = 20.0;
constexpr int bias_levels = 19;
constexpr double ac_frequency_hz = 1e5;
constexpr int pulse_periods = 4;
constexpr double input_start_ns = 0.02;

std::string short_number(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.4g", value);
    return buffer;
}

std::string percent_text(double percent) {
    if (!std::isfinite(percent)) return "inf%";
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%+.2f%%", percent);
    return buffer;
}

// Schematic netlist of the kit that ngspice reads, by library key
std::string schematic_netlist(const std::string& library_key, std::string& reason) {
    if (library_key == "hd")
        return config::expand_path("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    if (library_key == "hdll")
        reason = "the kit has the hdll cells only as CDL, whose M cards and topography=normal ngspice can't "
                 "read, so leakage is cross-checked for hd only";
    else
        reason = "no schematic netlist is known for library " + library_key;
    return "";
}

struct Work {
    const CrosscheckOptions& options;
    Setup setup;
    Corner corner;
    LibrarySetup library;
    CellSetup cell;
    std::string full_name;
    std::string extracted;
    std::vector<Arc> arcs;
    timing::Library liberty;
    const timing::Cell* liberty_cell = nullptr;
};

struct Deck {
    std::string name;
    std::string folder;
    std::vector<std::string> measures;
    std::string failure;  // why it gave no results
    std::map<std::string, double> values;
};

// The energy point and the load of the AC runs
struct Point {
    const Arc* arc = nullptr;
    std::string output;
    double slew = 0.0;  // table index, ns
    double load = 0.0;  // pF
};

const timing::Cell& liberty_cell(const Work& work) {
    if (!work.liberty_cell) throw std::runtime_error(work.options.liberty + " has no cell " + work.full_name);
    return *work.liberty_cell;
}

const timing::TimingArc& liberty_arc(const timing::Cell& cell, const Arc& arc) {
    const timing::Pin* pin = cell.pin(arc.output);
    if (!pin) throw std::runtime_error(cell.name + " has no pin " + arc.output);
    for (const auto& timing : pin->timing)
        if (timing.related_pin == arc.input) return timing;
    throw std::runtime_error(cell.name + " has no timing arc from " + arc.input + " to " + arc.output);
}

// First slew index and middle load index of the first arc's grid
Point energy_point(const Work& work) {
    if (work.arcs.empty()) throw std::runtime_error(work.full_name + " has no sensitised arc");
    const Arc& arc = work.arcs.front();
    const auto& timing = liberty_arc(liberty_cell(work), arc);
    auto table = timing.tables.find("cell_rise");
    if (table == timing.tables.end() || table->second.index1.empty() || table->second.index2.empty())
        throw std::runtime_error(work.full_name + " arc " + arc.input + "->" + arc.output +
                                 " has no cell_rise table to take the grid from");
    Point point;
    point.arc = &arc;
    point.output = arc.output;
    point.slew = table->second.index1.front();
    point.load = table->second.index2[table->second.index2.size() / 2];
    return point;
}

std::string node_of_port(const Work& work, const std::string& port) {
    if (port == "VPWR" || port == "VPB") return "vpwr";
    if (port == "VGND" || port == "VNB") return "vgnd";
    for (const auto& input : work.cell.inputs)
        if (port == input) return "in_" + lower(input);
    for (const auto& [output, function] : work.cell.outputs)
        if (port == output) return "out_" + lower(output);
    throw std::runtime_error(work.full_name + ": port " + port + " is neither a supply nor a listed pin");
}

// Fields every deck shares
Fields common_fields(const Work& work, const std::string& what, const std::string& netlist) {
    std::string ports;
    for (const auto& port : subckt_ports(netlist, work.full_name)) ports += node_of_port(work, port) + " ";
    ports.pop_back();
    return {{"title", work.full_name + " " + what + " at " + work.corner.name + ", written by esker-pi crosscheck"},
            {"models", work.setup.models},
            {"process", work.corner.process},
            {"netlist", fs::absolute(netlist).string()},
            {"temperature", spice_number(work.corner.temperature)},
            {"vdd", spice_number(work.corner.vdd)},
            {"ports", ports},
            {"cell", work.full_name}};
}

std::string join_lines(const std::vector<std::string>& lines) {
    std::string text;
    for (const auto& line : lines) text += line + "\n";
    if (!text.empty()) text.pop_back();
    return text;
}

std::string loads_text(const Work& work, double load_pf) {
    std::vector<std::string> lines;
    for (const auto& [output, function] : work.cell.outputs)
        lines.push_back("cload_" + lower(output) + " out_" + lower(output) + " 0 " +
                        spice_number(attached_load(load_pf, 0.0) * 1e-12));
    return join_lines(lines);
}

// Side state of an input, taken from the first arc it switches
const Assignment& side_of(const Work& work, const std::string& input) {
    for (const auto& arc : work.arcs)
        if (arc.input == input) return arc.states.front().side;
    throw std::runtime_error(work.full_name + ": input " + input + " switches no output");
}

double bias_level(const Work& work, int index) {
    return work.corner.vdd * index / (bias_levels - 1);
}

std::string capacitance_measure(const std::string& input, int index) {
    std::ostringstream name;
    name << "cap_" << lower(input) << "_l" << std::setw(2) << std::setfill('0') << index;
    return name.str();
}

std::string capacitance_deck(const Work& work, const std::string& text, const Point& point,
                             std::vector<std::string>& measures) {
    const double vdd = work.corner.vdd;
    std::vector<std::string> sources, sweeps;
    for (const auto& input : work.cell.inputs)
        sources.push_back("vin_" + lower(input) + " in_" + lower(input) + " 0 dc 0 ac 0");

    // each input across the swing, the others at its side state
    for (const auto& input : work.cell.inputs) {
        const Assignment& side = side_of(work, input);
        for (int index = 0; index < bias_levels; ++index) {
            double level = bias_level(work, index);
            std::string name = capacitance_measure(input, index);
            sweeps.push_back("* " + input + " at " + spice_number(level) + " V");
            for (const auto& other : work.cell.inputs) {
                std::string source = "vin_" + lower(other);
                bool measured = other == input;
                double dc = measured ? level : (side.at(other) ? vdd : 0.0);
                sweeps.push_back("alter " + source + " dc=" + spice_number(dc));
                sweeps.push_back("alter " + source + " acmag=" + (measured ? "1" : "0"));
            }
            sweeps.push_back("ac lin 1 " + spice_number(ac_frequency_hz) + " " + spice_number(ac_frequency_hz));
            sweeps.push_back("let " + name + " = imag(-i(vin_" + lower(input) + "))/(2*pi*" +
                             spice_number(ac_frequency_hz) + ")");
            sweeps.push_back("print " + name);
            sweeps.push_back("destroy all");
            measures.push_back(name);
        }
    }

    Fields fields = common_fields(work, "pin capacitance", work.extracted);
    fields["frequency"] = spice_number(ac_frequency_hz);
    fields["sources"] = join_lines(sources);
    fields["loads"] = loads_text(work, point.load);
    fields["sweeps"] = join_lines(sweeps);
    return fill(text, fields, "decks/check_capacitance.sp");
}

std::string leakage_deck(const Work& work, const std::string& text, const std::string& schematic,
                         std::vector<std::string>& measures) {
    const double vdd = work.corner.vdd;
    std::vector<std::string> sources, states;
    for (const auto& input : work.cell.inputs)
        sources.push_back("vin_" + lower(input) + " in_" + lower(input) + " 0 0");

    auto all = all_states(work.cell.inputs);
    for (std::size_t index = 0; index < all.size(); ++index) {
        std::string name = "leak_s" + std::to_string(index);
        states.push_back("* state " + when_text(all[index], work.cell.inputs));
        for (const auto& input : work.cell.inputs)
            states.push_back("alter vin_" + lower(input) + " dc=" + spice_number(all[index].at(input) ? vdd : 0.0));
        states.push_back("op");
        states.push_back("let " + name + " = -i(vvpwr)*" + spice_number(vdd));
        states.push_back("print " + name);
        states.push_back("destroy all");
        measures.push_back(name);
    }

    Fields fields = common_fields(work, "leakage", schematic);
    fields["sources"] = join_lines(sources);
    fields["states"] = join_lines(states);
    fields["gmin"] = spice_number(leakage_gmin);
    return fill(text, fields, "decks/check_leakage.sp");
}

struct Pulse {
    double ramp = 0.0;   // ns
    double width = 0.0;  // half period, ns
    double step = 0.0;
    double last_from = 0.0;
    double stop = 0.0;
    double rise_from = 0.0;  // half period in which the output rises
    double rise_to = 0.0;
};

// Half periods long enough for the output to settle, sized from the Liberty's own timing
Pulse pulse_of(const Work& work, const Point& point) {
    const auto& timing = liberty_arc(liberty_cell(work), *point.arc);
    const auto& conventions = work.liberty.conventions;
    double real_slew = point.slew * conventions.slew_derate;
    auto look = [&](const char* table) {
        return std::abs(timing::lookup_arc(conventions, timing, table, real_slew, point.load).value);
    };
    double delay = std::max(look("cell_rise"), look("cell_fall"));
    double slew_rise = look("rise_transition");
    double slew_fall = look("fall_transition");

    Pulse pulse;
    pulse.ramp = full_ramp_ns(conventions, point.slew);
    pulse.width = 1.3 * (pulse.ramp + delay + 6.0 * std::max(slew_rise, slew_fall)) + 0.05;
    pulse.step = std::clamp(std::min(slew_rise, slew_fall) / 20.0, 1e-4, pulse.width / 100.0);
    pulse.stop = input_start_ns + 2.0 * pulse.width * pulse_periods;
    pulse.last_from = pulse.stop - 2.0 * pulse.width;
    bool output_rises_first = point.arc->states.front().output_follows;
    pulse.rise_from = output_rises_first ? pulse.last_from : pulse.last_from + pulse.width;
    pulse.rise_to = pulse.rise_from + pulse.width;
    return pulse;
}

std::string energy_deck(const Work& work, const std::string& text, const Point& point, const Pulse& pulse,
                        std::vector<std::string>& measures) {
    const double vdd = work.corner.vdd;
    const Arc& arc = *point.arc;
    const Assignment& side = arc.states.front().side;
    std::vector<std::string> sides;
    for (const auto& input : work.cell.inputs)
        if (input != arc.input)
            sides.push_back("vin_" + lower(input) + " in_" + lower(input) + " 0 " +
                            spice_number(side.at(input) ? vdd : 0.0));

    Fields fields = common_fields(work, "switching energy", work.extracted);
    fields["input"] = arc.input;
    fields["input_node"] = "in_" + lower(arc.input);
    fields["periods"] = std::to_string(pulse_periods);
    fields["t0"] = spice_number(input_start_ns * 1e-9);
    fields["ramp"] = spice_number(pulse.ramp * 1e-9);
    fields["width"] = spice_number(pulse.width * 1e-9);
    fields["sides"] = sides.empty() ? "* no other inputs" : join_lines(sides);
    fields["loads"] = loads_text(work, point.load);
    fields["step"] = spice_number(pulse.step * 1e-9);
    fields["stop"] = spice_number(pulse.stop * 1e-9);
    fields["previous_from"] = spice_number((pulse.last_from - 2.0 * pulse.width) * 1e-9);
    fields["last_from"] = spice_number(pulse.last_from * 1e-9);
    fields["rise_from"] = spice_number(pulse.rise_from * 1e-9);
    fields["rise_to"] = spice_number(pulse.rise_to * 1e-9);
    measures = {"e_previous", "e_last", "e_rise"};
    return fill(text, fields, "decks/check_energy.sp");
}

// Build one deck into its run folder and keep any failure with it
Deck prepare(const std::string& work_folder, const std::string& name, const std::function<std::string(Deck&)>& build) {
    Deck deck;
    deck.name = name;
    deck.folder = (fs::path(work_folder) / name).string();
    fs::remove_all(deck.folder);
    fs::create_directories(deck.folder);
    try {
        write_text((fs::path(deck.folder) / "deck.sp").string(), build(deck));
    } catch (const std::exception& error) {
        deck.failure = error.what();
    }
    return deck;
}

void collect(Deck& deck) {
    if (!deck.failure.empty()) return;
    std::string deck_path = (fs::path(deck.folder) / "deck.sp").string();
    std::string log_text;
    try {
        log_text = read_text((fs::path(deck.folder) / "run.log").string());
    } catch (const std::exception&) {
        deck.failure = deck_path + ": ngspice wrote no log";
        return;
    }
    try {
        deck.values = require_measures(log_text, deck.measures, deck_path);
    } catch (const std::exception& error) {
        deck.failure = error.what();
    }
}

double deck_value(const Deck& deck, const std::string& name) {
    if (!deck.failure.empty()) throw std::runtime_error(deck.failure);
    return deck.values.at(name);
}

// Evaluate both sides, keeping every reason one of them can't be had
Comparison judge(const std::string& key, const std::string& name, const std::string& unit,
                 const std::string& method, double limit_pct, const std::function<double()>& value,
                 const std::function<double()>& reference) {
    std::optional<double> simulated, liberty;
    std::vector<std::string> reasons;
    try {
        simulated = value();
    } catch (const std::exception& error) {
        reasons.push_back(error.what());
    }
    try {
        liberty = reference();
    } catch (const std::exception& error) {
        reasons.push_back(error.what());
    }

    Comparison comparison;
    if (reasons.empty()) {
        comparison = compare(key, name, unit, *simulated, *liberty, limit_pct);
    } else {
        std::string reason = reasons.front();
        if (reasons.size() > 1 && reasons.back() != reasons.front()) reason += "; " + reasons.back();
        comparison = not_made(key, name, unit, limit_pct, reason);
        comparison.value = simulated;
        comparison.reference = liberty;
    }
    comparison.method = method;
    return comparison;
}

}  // namespace

Comparison compare(const std::string& key, const std::string& name, const std::string& unit, double value,
                   double reference, double limit_pct) {
    if (!std::isfinite(value) || !std::isfinite(reference)) {
        Comparison comparison =
            not_made(key, name, unit, limit_pct,
                     std::string(std::isfinite(value) ? "the Liberty value" : "the simulated value") +
                         " is not a finite number");
        if (std::isfinite(value)) comparison.value = value;
        if (std::isfinite(reference)) comparison.reference = reference;
        return comparison;
    }

    Comparison comparison;
    comparison.key = key;
    comparison.name = name;
    comparison.unit = unit;
    comparison.value = value;
    comparison.reference = reference;
    comparison.limit_pct = limit_pct;

    // a zero reference has no scale, so only an exact zero matches it
    double difference = 0.0;
    if (reference != 0.0)
        difference = 100.0 * (value - reference) / std::abs(reference);
    else if (value != 0.0)
        difference = std::numeric_limits<double>::infinity();
    comparison.difference_pct = difference;
    comparison.passed = std::abs(difference) <= limit_pct;
    return comparison;
}

Comparison not_made(const std::string& key, const std::string& name, const std::string& unit, double limit_pct,
                    const std::string& reason) {
    Comparison comparison;
    comparison.key = key;
    comparison.name = name;
    comparison.unit = unit;
    comparison.limit_pct = limit_pct;
    comparison.missing = reason.empty() ? "no reason given" : reason;
    return comparison;
}

std::string comparison_line(const Comparison& comparison) {
    std::ostringstream line;
    line << comparison.name << ": ";
    if (!comparison.missing.empty()) {
        line << "not made (" << comparison.missing << "), miss";
        return line.str();
    }
    line << short_number(*comparison.value) << " " << comparison.unit;
    if (!comparison.method.empty()) line << " by " << comparison.method;
    line << " against " << short_number(*comparison.reference) << " " << comparison.unit << " in the Liberty, "
         << percent_text(*comparison.difference_pct) << ", limit " << short_number(comparison.limit_pct) << "%, "
         << (comparison.passed ? "pass" : "miss");
    return line.str();
}

double mean_over_swing(const std::vector<double>& levels, const std::vector<double>& values) {
    if (levels.size() != values.size())
        throw std::runtime_error("mean over the swing: " + std::to_string(levels.size()) + " levels but " +
                                 std::to_string(values.size()) + " values");
    if (levels.size() < 2) throw std::runtime_error("mean over the swing needs two levels or more");
    double area = 0.0;
    for (std::size_t index = 0; index < levels.size(); ++index) {
        if (!std::isfinite(levels[index]) || !std::isfinite(values[index]))
            throw std::runtime_error("mean over the swing: entry " + std::to_string(index + 1) +
                                     " is not a finite number");
        if (index == 0) continue;
        double step = levels[index] - levels[index - 1];
        if (!(step > 0.0))
            throw std::runtime_error("mean over the swing: levels don't increase at entry " +
                                     std::to_string(index + 1));
        area += 0.5 * (values[index] + values[index - 1]) * step;
    }
    return area / (levels.back() - levels.front());
}

double full_ramp_ns(const timing::Conventions& conventions, double slew_index_ns) {
    double span = (conventions.slew_upper_rise - conventions.slew_lower_rise) / 100.0;
    if (!(span > 0.0) || span > 1.0) throw std::runtime_error("slew thresholds leave no span of the swing");
    return slew_index_ns * conventions.slew_derate / span;
}

double internal_energy_pj(double supply_energy_j, double load_pf, double vdd, double leakage_nw, double window_ns) {
    double load_energy = load_pf * 1e-12 * vdd * vdd;
    double leakage_energy = leakage_nw * 1e-9 * window_ns * 1e-9;
    return (supply_energy_j - load_energy - leakage_energy) * 1e12;
}

double liberty_capacitance(const timing::Cell& cell, const std::string& pin_name) {
    const timing::Pin* pin = cell.pin(pin_name);
    if (!pin) throw std::runtime_error(cell.name + " has no pin " + pin_name);
    if (!pin->capacitance) throw std::runtime_error(cell.name + " pin " + pin_name + " has no capacitance");
    return *pin->capacitance;
}

double liberty_leakage(const timing::Cell& cell, const Assignment& state, const std::vector<std::string>& inputs) {
    const auto states = all_states(inputs);
    const timing::Leakage* found = nullptr;
    for (const auto& leakage : cell.leakage) {
        if (leakage.when.empty()) continue;
        bool only_this = false;
        try {
            Function function(leakage.when);
            only_this = function.evaluate(state);
            for (const auto& other : states)
                if (other != state && function.evaluate(other)) only_this = false;
        } catch (const std::exception& error) {
            throw std::runtime_error(cell.name + " leakage_power when \"" + leakage.when + "\": " + error.what());
        }
        if (!only_this) continue;
        if (found)
            throw std::runtime_error(cell.name + " has two leakage_power groups for " + when_text(state, inputs));
        found = &leakage;
    }
    if (!found) throw std::runtime_error(cell.name + " has no leakage_power when " + when_text(state, inputs));
    return found->value;
}

double liberty_power(const timing::Cell& cell, const std::string& output, const std::string& input,
                     const std::string& table, double slew_index_ns, double load_pf) {
    if (table != "rise_power" && table != "fall_power") throw std::runtime_error("no power table is called " + table);
    const timing::Pin* pin = cell.pin(output);
    if (!pin) throw std::runtime_error(cell.name + " has no pin " + output);
    for (const auto& power : pin->internal_power) {
        if (power.related_pin != input || !power.when.empty()) continue;
        const auto& chosen = table == "rise_power" ? power.rise_power : power.fall_power;
        if (!chosen)
            throw std::runtime_error(cell.name + " internal_power of " + output + " from " + input + " has no " +
                                     table + " table");
        return timing::lookup(*chosen, slew_index_ns, load_pf).value;
    }
    throw std::runtime_error(cell.name + " pin " + output + " has no internal_power from " + input +
                             " without a when");
}

bool CrosscheckOutcome::passed() const {
    if (comparisons.empty()) return false;
    for (const auto& comparison : comparisons)
        if (!comparison.passed) return false;
    return true;
}

CrosscheckOutcome crosscheck(const CrosscheckOptions& options) {
    Work work{options, read_setup(options.setup), {}, {}, {}, "", "", {}, {}, nullptr};
    work.corner = work.setup.corner(options.corner);
    work.library = work.setup.library(options.library);
    work.cell = work.setup.cell(options.cell);
    work.full_name = work.library.prefix + options.cell;
    work.extracted = work.setup.netlists;
    for (auto at = work.extracted.find("{cell}"); at != std::string::npos; at = work.extracted.find("{cell}"))
        work.extracted.replace(at, 6, work.full_name);
    for (const auto& [output, function] : work.cell.outputs) {
        auto arcs = sensitised_arcs(Function(function), work.cell.inputs, output);
        work.arcs.insert(work.arcs.end(), arcs.begin(), arcs.end());
    }

    // read the library under check
    std::cout << "reading " << options.liberty << std::endl;
    work.liberty = timing::read_library_file(options.liberty);
    const auto& conventions = work.liberty.conventions;
    if (conventions.slew_lower_rise != conventions.slew_lower_fall ||
        conventions.slew_upper_rise != conventions.slew_upper_fall)
        throw std::runtime_error(options.liberty + ": rise and fall slew thresholds differ");
    if (std::abs(work.liberty.voltage - work.corner.vdd) > 1e-6 ||
        std::abs(work.liberty.temperature - work.corner.temperature) > 1e-6)
        throw std::runtime_error(options.liberty + " is at " + spice_number(work.liberty.voltage) + " V and " +
                                 spice_number(work.liberty.temperature) + " C, corner " + work.corner.name +
                                 " at " + spice_number(work.corner.vdd) + " V and " +
                                 spice_number(work.corner.temperature) + " C");
    work.liberty_cell = work.liberty.cell(work.full_name);

    CrosscheckOutcome outcome;
    std::string schematic_reason;
    std::string schematic = schematic_netlist(work.library.key, schematic_reason);
    if (schematic.empty()) outcome.notes.push_back("Leakage was not cross-checked: " + schematic_reason + ".");

    // build the three decks
    std::optional<Point> point;
    std::optional<Pulse> pulse;
    std::string point_failure;
    try {
        point = energy_point(work);
        pulse = pulse_of(work, *point);
    } catch (const std::exception& error) {
        point_failure = error.what();
    }
    auto need_point = [&]() {
        if (!point || !pulse) throw std::runtime_error(point_failure);
    };

    std::vector<Deck> decks;
    decks.push_back(prepare(options.work, "capacitance", [&](Deck& deck) {
        need_point();
        return capacitance_deck(work, read_text((fs::path(options.decks) / "check_capacitance.sp").string()),
                                *point, deck.measures);
    }));
    decks.push_back(prepare(options.work, "leakage", [&](Deck& deck) {
        if (schematic.empty()) throw std::runtime_error(schematic_reason);
        if (!fs::exists(schematic)) throw std::runtime_error("cannot read schematic netlist " + schematic);
        return leakage_deck(work, read_text((fs::path(options.decks) / "check_leakage.sp").string()), schematic,
                            deck.measures);
    }));
    decks.push_back(prepare(options.work, "energy", [&](Deck& deck) {
        need_point();
        return energy_deck(work, read_text((fs::path(options.decks) / "check_energy.sp").string()), *point,
                           *pulse, deck.measures);
    }));

    // run what was built, one ngspice each
    std::vector<std::string> folders;
    for (const auto& deck : decks)
        if (deck.failure.empty()) folders.push_back(deck.folder);
    if (!folders.empty()) {
        std::cout << "running ngspice on " << folders.size() << (folders.size() == 1 ? " deck" : " decks") << " in "
                  << options.work << std::endl;
        auto started = std::chrono::steady_clock::now();
        try {
            run_decks(folders, static_cast<int>(folders.size()), (fs::path(options.work) / "jobs.txt").string(),
                      work.setup.spinit);
            outcome.ngspice_seconds =
                std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
            outcome.figures.push_back({"ngspice_seconds", outcome.ngspice_seconds});
        } catch (const std::exception& error) {
            for (auto& deck : decks)
                if (deck.failure.empty()) deck.failure = error.what();
        }
    }
    for (auto& deck : decks) collect(deck);
    const Deck& capacitance = decks[0];
    const Deck& leakage = decks[1];
    const Deck& energy = decks[2];

    // compare pin capacitance, the mean of C(v) over the swing
    if (point) {
        outcome.figures.push_back({"load_pf", point->load});
        outcome.figures.push_back({"bias_levels", double(bias_levels)});
        outcome.figures.push_back({"ac_frequency_hz", ac_frequency_hz});
    }
    for (const auto& input : work.cell.inputs) {
        auto value = [&]() {
            std::vector<double> levels, capacitances;
            for (int index = 0; index < bias_levels; ++index) {
                levels.push_back(bias_level(work, index));
                capacitances.push_back(deck_value(capacitance, capacitance_measure(input, index)));
            }
            return mean_over_swing(levels, capacitances) * 1e12;
        };
        auto reference = [&]() { return liberty_capacitance(liberty_cell(work), input); };
        outcome.comparisons.push_back(judge("capacitance_" + lower(input), input + " capacitance", "pF", "ac",
                                            capacitance_limit_pct, value, reference));
    }

    // compare leakage per input state
    auto states = all_states(work.cell.inputs);
    for (std::size_t index = 0; index < states.size(); ++index) {
        std::string when = when_text(states[index], work.cell.inputs);
        auto value = [&]() { return deck_value(leakage, "leak_s" + std::to_string(index)) * 1e9; };
        auto reference = [&]() { return liberty_leakage(liberty_cell(work), states[index], work.cell.inputs); };
        outcome.comparisons.push_back(judge("leakage_s" + std::to_string(index), "leakage when " + when, "nW", "op",
                                            leakage_limit_pct, value, reference));
    }

    // compare energy over the last period and its output-rising half
    std::string arc_name = work.arcs.empty() ? "first arc" : work.arcs.front().input + "->" + work.arcs.front().output;
    if (point && pulse) {
        outcome.figures.push_back({"energy_slew_index_ns", point->slew});
        outcome.figures.push_back({"energy_ramp_ns", pulse->ramp});
        outcome.figures.push_back({"energy_half_period_ns", pulse->width});
    }
    auto leakage_nw = [&]() {
        const auto& cell = liberty_cell(work);
        if (!cell.cell_leakage_power) throw std::runtime_error(cell.name + " has no cell_leakage_power");
        return *cell.cell_leakage_power;
    };
    auto supply_energy = [&](const std::string& name) { return -deck_value(energy, name) * work.corner.vdd; };
    auto power = [&](const std::string& table) {
        need_point();
        return liberty_power(liberty_cell(work), point->output, point->arc->input, table, point->slew, point->load);
    };
    if (point && pulse && energy.failure.empty() && work.liberty_cell && work.liberty_cell->cell_leakage_power) {
        double previous = internal_energy_pj(supply_energy("e_previous"), point->load, work.corner.vdd, leakage_nw(),
                                             2.0 * pulse->width);
        outcome.figures.push_back({"energy_previous_period_pj", previous});
    }
    outcome.comparisons.push_back(judge(
        "energy_period", arc_name + " rise_power + fall_power", "pJ", "pulse", energy_limit_pct,
        [&]() {
            need_point();
            return internal_energy_pj(supply_energy("e_last"), point->load, work.corner.vdd, leakage_nw(),
                                      2.0 * pulse->width);
        },
        [&]() { return power("rise_power") + power("fall_power"); }));
    outcome.comparisons.push_back(judge(
        "energy_rise", arc_name + " rise_power", "pJ", "pulse", energy_limit_pct,
        [&]() {
            need_point();
            return internal_energy_pj(supply_energy("e_rise"), point->load, work.corner.vdd, leakage_nw(),
                                      pulse->width);
        },
        [&]() { return power("rise_power"); }));
    return outcome;
}

std::string crosscheck_report(const CrosscheckOutcome& outcome, const CrosscheckOptions& options) {
    std::ostringstream report;
    report << "# Cross-check of " << options.library << " " << options.cell << " at " << options.corner << "\n\n";
    report << "The pin capacitance, leakage and switching energy of `" << options.liberty
           << "` were compared with second ngspice runs. Pin capacitance is the mean over the swing of an AC "
              "small-signal capacitance on the extracted netlist. Leakage is an operating point of the kit's "
              "schematic netlist at gmin "
           << leakage_gmin << ". Energy is taken over the last of " << pulse_periods << " periods of a pulse on the extracted netlist.\n\n";
    report << "Written by `esker-pi crosscheck --library " << options.library << " --corner " << options.corner
           << " --cell " << options.cell << " --liberty " << options.liberty << " --work " << options.work
           << "`.\n\n";

    report << "| figure | simulated | Liberty | difference | limit | result |\n";
    report << "|---|---|---|---|---|---|\n";
    for (const auto& comparison : outcome.comparisons) {
        auto shown = [&](const std::optional<double>& number) {
            return number ? short_number(*number) : std::string("none");
        };
        report << "| " << comparison.name << " (" << comparison.unit << ") | " << shown(comparison.value) << " | "
               << shown(comparison.reference) << " | "
               << (comparison.difference_pct ? percent_text(*comparison.difference_pct) : std::string("none"))
               << " | " << short_number(comparison.limit_pct) << "% | " << (comparison.passed ? "pass" : "miss")
               << " |\n";
    }

    report << "\n| stimulus figure | value |\n|---|---|\n";
    for (const auto& figure : outcome.figures)
        report << "| " << figure.name << " | " << short_number(figure.value) << " |\n";

    bool any_missing = false;
    for (const auto& comparison : outcome.comparisons) any_missing = any_missing || !comparison.missing.empty();
    if (any_missing) {
        report << "\nThese comparisons could not be made:\n\n";
        for (const auto& comparison : outcome.comparisons)
            if (!comparison.missing.empty()) report << "- " << comparison.name << ": " << comparison.missing << "\n";
    }
    for (const auto& note : outcome.notes) report << "\n" << note << "\n";
    report << "\nThe result is " << (outcome.passed() ? "a pass" : "a miss") << ".\n";
    return report.str();
}

}  // namespace esker::characterise
