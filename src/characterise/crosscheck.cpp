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
#include <numeric>
#include <set>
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
constexpr double timing_limit_pct = 5.0;
constexpr double timing_floor_ps = 2.0;

std::string short_number(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.4g", value);
    return buffer;
}

std::string limit_text(const Comparison& comparison) {
    std::string text = short_number(comparison.limit_pct) + "%";
    if (comparison.limit_floor > 0.0) text += " or " + short_number(comparison.limit_floor) + " " + comparison.unit;
    return text;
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
    std::set<std::string> may_fail;
    std::string failure;  // why it gave no results
    Measures results;
};

// The energy point and the load of the AC runs
struct Point {
    const Arc* arc = nullptr;
    std::string output;
    double slew = 0.0;      // table index, ns
    double load = 0.0;      // table index, pF
    double attached = 0.0;  // the index less the output's own capacitance, pF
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

// A load index counts the output pin's own capacitance, as the characteriser
// attaches it. Only a three-state output carries one, and there it must be in
// the Liberty, so that the decks run at the point the tables were.
double attached_pf(const Work& work, const std::string& output, double index_pf) {
    if (!work.cell.three_state.count(output)) return attached_load(index_pf, 0.0);
    const timing::Pin* pin = liberty_cell(work).pin(output);
    if (!pin || !pin->capacitance)
        throw std::runtime_error(work.full_name + " pin " + output +
                                 " has no capacitance, which its load index counts");
    return attached_load(index_pf, *pin->capacitance);
}

const Arc* first_combinational(const Work& work) {
    for (const auto& arc : work.arcs)
        if (arc.type == "combinational") return &arc;
    return nullptr;
}

// First slew index and middle load index of the first combinational arc's grid
Point energy_point(const Work& work) {
    const Arc* first = first_combinational(work);
    if (!first) throw std::runtime_error(work.full_name + " has no combinational arc");
    const Arc& arc = *first;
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
    point.attached = attached_pf(work, point.output, point.load);
    return point;
}

std::string node_of_port(const CellSetup& cell, const std::string& full_name, const std::string& port) {
    if (port == "VPWR" || port == "VPB") return "vpwr";
    if (port == "VGND" || port == "VNB") return "vgnd";
    for (const auto& input : cell.inputs)
        if (port == input) return "in_" + lower(input);
    for (const auto& [output, function] : cell.outputs)
        if (port == output) return "out_" + lower(output);
    throw std::runtime_error(full_name + ": port " + port + " is neither a supply nor a listed pin");
}

// Fields every deck shares
Fields common_fields(const Work& work, const std::string& what, const std::string& netlist) {
    return check_fields(work.setup, work.corner, work.cell, work.full_name, netlist,
                        work.full_name + " " + what + " at " + work.corner.name + ", written by esker-pi crosscheck");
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
                        spice_number(attached_pf(work, output, load_pf) * 1e-12));
    return join_lines(lines);
}

// Side state of an input, taken from the first combinational arc it switches,
// whose side states all leave a three-state output on. An enable input has no
// such arc, and takes the first side state of its enable arc instead.
const Assignment& side_of(const Work& work, const std::string& input) {
    for (const char* type : {"combinational", "three_state_enable"})
        for (const auto& arc : work.arcs)
            if (arc.input == input && arc.type == type) return arc.states.front().side;
    throw std::runtime_error(work.full_name + ": input " + input + " switches no output");
}

double swing_level(double vdd, int index) {
    return vdd * index / (bias_levels - 1);
}

double bias_level(const Work& work, int index) {
    return swing_level(work.corner.vdd, index);
}

std::string capacitance_measure(const std::string& input, int index) {
    std::ostringstream name;
    name << "cap_" << lower(input) << "_l" << std::setw(2) << std::setfill('0') << index;
    return name.str();
}

// Run one AC point and print the capacitance the source sees, C = Im(I)/(2*pi*f)
void add_ac_capacitance(std::vector<std::string>& sweeps, const std::string& name, const std::string& source) {
    sweeps.push_back("ac lin 1 " + spice_number(ac_frequency_hz) + " " + spice_number(ac_frequency_hz));
    sweeps.push_back("let " + name + " = imag(-i(" + source + "))/(2*pi*" + spice_number(ac_frequency_hz) + ")");
    sweeps.push_back("print " + name);
    sweeps.push_back("destroy all");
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
            add_ac_capacitance(sweeps, name, "vin_" + lower(input));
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

std::string off_capacitance_measure(const std::string& output, std::size_t state, int index) {
    std::ostringstream name;
    name << "off_" << lower(output) << "_s" << state << "_l" << std::setw(2) << std::setfill('0') << index;
    return name.str();
}

// Figure name of one off state: capacitance_z_off_a0_te_b1_pf
std::string off_figure(const std::string& output, const Assignment& state, const std::vector<std::string>& inputs) {
    std::string name = "capacitance_" + lower(output) + "_off";
    for (const auto& input : inputs) name += "_" + lower(input) + (state.at(input) ? "1" : "0");
    return name + "_pf";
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

// Arcs whose timing is simulated again: those of a three-state output, whose
// load index counts the output's own capacitance
bool timed_arc(const CellSetup& cell, const Arc& arc) {
    return cell.three_state.count(arc.output) && (arc.type == "combinational" || arc.type == "three_state_enable");
}

std::string arc_key(const Arc& arc) {
    return lower(arc.input) + "_" + lower(arc.output) + (arc.type == "combinational" ? "" : "_enable");
}

std::string level_name(const std::string& input, const char* when) {
    return lower(input) + "_" + when;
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
    try {
        deck.results = read_run(deck.folder, deck.measures, deck.may_fail);
    } catch (const std::exception& error) {
        deck.failure = error.what();
    }
}

double deck_value(const Deck& deck, const std::string& name) {
    if (!deck.failure.empty()) throw std::runtime_error(deck.failure);
    return deck.results.values.at(name);
}

const std::map<std::string, double>& deck_values(const Deck& deck) {
    if (!deck.failure.empty()) throw std::runtime_error(deck.failure);
    return deck.results.values;
}

const Deck& deck_named(const std::vector<Deck>& decks, const std::string& name) {
    for (const auto& deck : decks)
        if (deck.name == name) return deck;
    throw std::runtime_error("no " + name + " deck was built");
}

}  // namespace

Fields check_fields(const Setup& setup, const Corner& corner, const CellSetup& cell, const std::string& full_name,
                    const std::string& netlist, const std::string& title) {
    std::string ports;
    for (const auto& port : subckt_ports(netlist, full_name)) ports += node_of_port(cell, full_name, port) + " ";
    ports.pop_back();
    return {{"title", title},
            {"models", setup.models},
            {"process", corner.process},
            {"netlist", fs::absolute(netlist).string()},
            {"temperature", spice_number(corner.temperature)},
            {"vdd", spice_number(corner.vdd)},
            {"ports", ports},
            {"cell", full_name}};
}

void check_liberty_corner(const timing::Library& liberty, const Corner& corner, const std::string& path) {
    const auto& conventions = liberty.conventions;
    if (conventions.slew_lower_rise != conventions.slew_lower_fall ||
        conventions.slew_upper_rise != conventions.slew_upper_fall)
        throw std::runtime_error(path + ": rise and fall slew thresholds differ");
    if (std::abs(liberty.voltage - corner.vdd) > 1e-6 || std::abs(liberty.temperature - corner.temperature) > 1e-6)
        throw std::runtime_error(path + " is at " + spice_number(liberty.voltage) + " V and " +
                                 spice_number(liberty.temperature) + " C, corner " + corner.name + " at " +
                                 spice_number(corner.vdd) + " V and " + spice_number(corner.temperature) + " C");
}

std::string percent_text(double percent) {
    if (!std::isfinite(percent)) return "inf%";
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%+.2f%%", percent);
    return buffer;
}

const timing::Table& written_table(const timing::Cell& cell, const Arc& arc, const std::string& name) {
    const timing::TimingArc* timing = timing_group(cell, arc);
    if (!timing) throw std::runtime_error(cell.name + " has no timing group for " + arc.name());
    auto found = timing->tables.find(name);
    if (found == timing->tables.end())
        throw std::runtime_error(cell.name + " " + arc.name() + " has no " + name + " table");
    return found->second;
}

Comparison judge(const std::string& key, const std::string& name, const std::string& unit, const std::string& method,
                 double limit_pct, const std::function<double()>& value, const std::function<double()>& reference) {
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
         << percent_text(*comparison.difference_pct) << ", limit " << limit_text(comparison) << ", "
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

std::vector<std::size_t> off_states(const std::string& condition, const std::vector<std::string>& inputs) {
    Function off(condition);
    for (const auto& name : off.variables())
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw std::runtime_error("three_state \"" + condition + "\" names " + name + ", which is not an input");

    std::vector<std::size_t> states;
    const auto all = all_states(inputs);
    for (std::size_t index = 0; index < all.size(); ++index)
        if (off.evaluate(all[index])) states.push_back(index);
    if (states.empty()) throw std::runtime_error("three_state \"" + condition + "\" holds in no input state");
    return states;
}

std::string off_capacitance_deck(const std::string& text, Fields common, const CellSetup& cell, double vdd,
                                 std::vector<std::string>& measures) {
    if (cell.three_state.empty()) throw std::runtime_error(cell.name + " has no three-state output");
    std::vector<std::string> sources, outputs, sweeps;
    for (const auto& input : cell.inputs) sources.push_back("vin_" + lower(input) + " in_" + lower(input) + " 0 dc 0");
    for (const auto& [output, condition] : cell.three_state)
        outputs.push_back("vout_" + lower(output) + " out_" + lower(output) + " 0 dc 0 ac 0");

    // each output across the swing in every state that turns it off, other outputs at 0 V
    const auto all = all_states(cell.inputs);
    for (const auto& [output, condition] : cell.three_state) {
        for (std::size_t state : off_states(condition, cell.inputs)) {
            for (int index = 0; index < bias_levels; ++index) {
                double level = swing_level(vdd, index);
                std::string name = off_capacitance_measure(output, state, index);
                sweeps.push_back("* " + output + " at " + spice_number(level) + " V when " +
                                 when_text(all[state], cell.inputs));
                for (const auto& input : cell.inputs)
                    sweeps.push_back("alter vin_" + lower(input) + " dc=" +
                                     spice_number(all[state].at(input) ? vdd : 0.0));
                for (const auto& [other, other_condition] : cell.three_state) {
                    bool measured = other == output;
                    sweeps.push_back("alter vout_" + lower(other) + " dc=" + spice_number(measured ? level : 0.0));
                    sweeps.push_back("alter vout_" + lower(other) + " acmag=" + (measured ? "1" : "0"));
                }
                add_ac_capacitance(sweeps, name, "vout_" + lower(output));
                measures.push_back(name);
            }
        }
    }

    common["frequency"] = spice_number(ac_frequency_hz);
    common["sources"] = join_lines(sources);
    common["outputs"] = join_lines(outputs);
    common["sweeps"] = join_lines(sweeps);
    return fill(text, common, "decks/check_off_capacitance.sp");
}

std::vector<double> off_capacitance_means(const std::map<std::string, double>& values, const std::string& output,
                                          const std::vector<std::size_t>& states, double vdd) {
    if (states.empty()) throw std::runtime_error(output + " has no state in which it is off");
    std::vector<double> means;
    for (std::size_t state : states) {
        std::vector<double> levels, capacitances;
        for (int index = 0; index < bias_levels; ++index) {
            std::string name = off_capacitance_measure(output, state, index);
            auto found = values.find(name);
            if (found == values.end()) throw std::runtime_error("measure " + name + " is missing");
            if (!std::isfinite(found->second)) throw std::runtime_error("measure " + name + " is not a finite number");
            levels.push_back(swing_level(vdd, index));
            capacitances.push_back(found->second);
        }
        means.push_back(mean_over_swing(levels, capacitances) * 1e12);
    }
    return means;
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

Comparison compare_timing(const std::string& key, const std::string& name, double simulated_ps, double table_ps) {
    Comparison comparison = compare(key, name, "ps", simulated_ps, table_ps, timing_limit_pct);
    comparison.method = "tran";
    comparison.limit_floor = timing_floor_ps;
    if (!comparison.missing.empty()) return comparison;

    // the bound is the characteriser's, so the difference is over the simulated value
    double difference = simulated_ps - table_ps;
    if (simulated_ps != 0.0)
        comparison.difference_pct = 100.0 * difference / std::abs(simulated_ps);
    else
        comparison.difference_pct = difference == 0.0 ? 0.0 : std::numeric_limits<double>::infinity();
    comparison.passed = within_arc_bound(table_ps * 1e-3, simulated_ps * 1e-3);
    return comparison;
}

Comparison judge_timing(const std::string& key, const std::string& name, const std::function<double()>& simulated_ps,
                        const std::function<double()>& table_ps) {
    Comparison comparison = judge(key, name, "ps", "tran", timing_limit_pct, simulated_ps, table_ps);
    comparison.limit_floor = timing_floor_ps;
    if (comparison.missing.empty()) return compare_timing(key, name, *comparison.value, *comparison.reference);
    return comparison;
}

std::vector<TimingPoint> timing_points(const timing::Table& table) {
    const auto& slews = table.index1;
    const auto& loads = table.index2;
    if (slews.size() < 3 || loads.size() < 5)
        throw std::runtime_error("a grid of " + std::to_string(slews.size()) + " slews by " +
                                 std::to_string(loads.size()) +
                                 " loads has no second slew and fourth load with an interval after each");
    return {{"grid", slews[1], loads[3]}, {"between", 0.5 * (slews[1] + slews[2]), 0.5 * (loads[3] + loads[4])}};
}

double table_value(const timing::Table& table, double slew_index_ns, double load_pf) {
    timing::Lookup found = timing::lookup(table, slew_index_ns, load_pf);
    if (found.extrapolated)
        throw std::runtime_error("slew " + short_number(slew_index_ns) + " ns, load " + short_number(load_pf) +
                                 " pF lies outside the table's grid");
    return found.value;
}

void add_point_runs(std::vector<ArcRun>& runs, const timing::Cell& liberty, const timing::Conventions& conventions,
                    const CellSetup& cell, const Arc& arc, const TimingPoint& point,
                    std::optional<bool> output_rises) {
    double pin_pf = 0.0;
    if (cell.three_state.count(arc.output)) {
        const timing::Pin* pin = liberty.pin(arc.output);
        if (!pin || !pin->capacitance)
            throw std::runtime_error(liberty.name + " pin " + arc.output +
                                     " has no capacitance, which its load index counts");
        pin_pf = *pin->capacitance;
    }
    auto output = std::find_if(cell.outputs.begin(), cell.outputs.end(),
                               [&](const auto& entry) { return entry.first == arc.output; });
    if (output == cell.outputs.end()) throw std::runtime_error(cell.name + " lists no output " + arc.output);
    Function function(output->second);
    bool enable = arc.type == "three_state_enable";
    std::vector<bool> input_edges{true, false};
    if (enable) input_edges = {arc.acts_on_rise};

    for (const auto& state : arc.states) {
        for (bool input_rises : input_edges) {
            ArcRun run;
            run.arc = arc.name();
            run.key = arc_key(arc);
            run.input = arc.input;
            run.output = arc.output;
            run.enable = enable;
            run.input_rises = input_rises;
            run.before = state.side;
            run.after = state.side;
            run.before[arc.input] = !input_rises;
            run.after[arc.input] = input_rises;
            run.output_rises = function.evaluate(run.after);
            if (output_rises && run.output_rises != *output_rises) continue;
            run.id = "r" + std::to_string(runs.size());
            run.point = point;
            run.attached = attached_load(point.load, pin_pf);

            // size the run from the table's own delay and slew at the point
            auto look = [&](const char* rise, const char* fall) {
                return std::abs(table_value(written_table(liberty, arc, run.output_rises ? rise : fall),
                                            point.slew, point.load));
            };
            double delay = look("cell_rise", "cell_fall");
            double slew = look("rise_transition", "fall_transition") * conventions.slew_derate;
            run.ramp = full_ramp_ns(conventions, point.slew);
            double width = 1.3 * (run.ramp + delay + 6.0 * slew) + 0.05;
            run.step = std::clamp(slew / 20.0, 1e-4, width / 100.0);
            run.stop = input_start_ns + width;
            runs.push_back(run);
        }
    }
}

std::vector<ArcRun> arc_runs(const timing::Cell& liberty, const timing::Conventions& conventions,
                             const CellSetup& cell, const std::vector<Arc>& arcs) {
    std::vector<ArcRun> runs;
    for (const auto& arc : arcs) {
        if (!timed_arc(cell, arc)) continue;
        for (const auto& point : timing_points(written_table(liberty, arc, "cell_rise")))
            add_point_runs(runs, liberty, conventions, cell, arc, point);
    }
    if (runs.empty())
        throw std::runtime_error(liberty.name + " has no combinational or enable arc on a three-state output");
    return runs;
}

std::string arcs_deck(const std::string& text, Fields common, const CellSetup& cell, const std::vector<ArcRun>& runs,
                      const timing::Conventions& conventions, double vdd, std::vector<std::string>& measures) {
    if (runs.empty()) throw std::runtime_error(cell.name + " has no arc runs to simulate");
    std::vector<std::string> params{"ramp=10p"}, sources, loads, holds, blocks;

    // one straight ramp on each input, flat when its levels match
    for (const auto& input : cell.inputs) {
        std::string before = level_name(input, "before");
        std::string after = level_name(input, "after");
        params.push_back(before + "=0 " + after + "=0");
        sources.push_back("vin_" + lower(input) + " in_" + lower(input) + " 0 pwl(0 {" + before + "} {t0} {" + before +
                          "} {t0+ramp} {" + after + "})");
    }
    for (const auto& [output, function] : cell.outputs) {
        std::string name = lower(output);
        params.push_back("load_" + name + "=1f");
        loads.push_back("cload_" + name + " out_" + name + " 0 {load_" + name + "}");
    }

    // hold each three-state output at a rail until t0
    for (const auto& [output, condition] : cell.three_state) {
        std::string name = lower(output);
        params.push_back(name + "_rail=0 " + name + "_grip=0");
        holds.push_back("vrail_" + name + " rail_" + name + " 0 {" + name + "_rail}");
        holds.push_back("vgrip_" + name + " grip_" + name + " 0 pwl(0 {" + name + "_grip} {t0} {" + name +
                        "_grip} {t0+1p} 0)");
        holds.push_back("bhold_" + name + " out_" + name + " rail_" + name + " i=v(grip_" + name + ")*(v(out_" +
                        name + ")-v(rail_" + name + "))");
    }

    // one block per run
    auto at = [&](double percent) { return spice_number(vdd * percent / 100.0); };
    for (const auto& run : runs) {
        std::string output = lower(run.output);
        std::string input_edge = run.input_rises ? "rise" : "fall";
        std::string output_edge = run.output_rises ? "rise" : "fall";
        double input_at = run.input_rises ? conventions.input_threshold_rise : conventions.input_threshold_fall;
        double output_at = run.output_rises ? conventions.output_threshold_rise : conventions.output_threshold_fall;
        double slew_from = run.output_rises ? conventions.slew_lower_rise : conventions.slew_upper_fall;
        double slew_to = run.output_rises ? conventions.slew_upper_rise : conventions.slew_lower_fall;

        blocks.push_back("* " + run.id + ": " + run.arc + ", " + run.output +
                         (run.output_rises ? " rising" : " falling") + ", " + run.point.place +
                         " point, slew index " + short_number(run.point.slew) + " ns, load index " +
                         short_number(run.point.load) + " pF");
        blocks.push_back("alterparam ramp=" + spice_number(run.ramp * 1e-9));
        blocks.push_back("alterparam load_" + output + "=" + spice_number(run.attached * 1e-12));
        for (const auto& input : cell.inputs) {
            blocks.push_back("alterparam " + level_name(input, "before") + "=" +
                             spice_number(run.before.at(input) ? vdd : 0.0));
            blocks.push_back("alterparam " + level_name(input, "after") + "=" +
                             spice_number(run.after.at(input) ? vdd : 0.0));
        }
        for (const auto& [held, condition] : cell.three_state) {
            bool holding = run.enable && held == run.output;
            std::string name = lower(held);
            blocks.push_back("alterparam " + name + "_rail=" + spice_number(holding && !run.output_rises ? vdd : 0.0));
            blocks.push_back("alterparam " + name + "_grip=" + (holding ? "1" : "0"));
        }
        blocks.push_back("reset");
        blocks.push_back("tran " + spice_number(run.step * 1e-9) + " " + spice_number(run.stop * 1e-9) + " 0 " +
                         spice_number(run.step * 1e-9));
        blocks.push_back("meas tran " + run.id + "_delay trig v(in_" + lower(run.input) + ") val=" + at(input_at) +
                         " " + input_edge + "=1 targ v(out_" + output + ") val=" + at(output_at) + " " +
                         output_edge + "=1");
        blocks.push_back("meas tran " + run.id + "_slew trig v(out_" + output + ") val=" + at(slew_from) + " " +
                         output_edge + "=1 targ v(out_" + output + ") val=" + at(slew_to) + " " + output_edge + "=1");
        blocks.push_back("destroy all");
        blocks.push_back("");
        measures.push_back(run.id + "_delay");
        measures.push_back(run.id + "_slew");
    }
    blocks.pop_back();

    common["t0"] = spice_number(input_start_ns * 1e-9);
    common["params"] = [&] {
        std::string line;
        for (const auto& param : params) line += (line.empty() ? "" : " ") + param;
        return line;
    }();
    common["sources"] = join_lines(sources);
    common["loads"] = join_lines(loads);
    common["holds"] = join_lines(holds);
    common["runs"] = join_lines(blocks);
    return fill(text, common, "decks/check_arcs.sp");
}

ArcMeasure arc_measure(const Measures& measures, const ArcRun& run, const timing::Conventions& conventions) {
    auto value = [&](const std::string& name) {
        if (measures.failed.count(name)) throw std::runtime_error("measure " + name + " failed");
        auto found = measures.values.find(name);
        if (found == measures.values.end()) throw std::runtime_error("measure " + name + " is missing");
        if (!std::isfinite(found->second)) throw std::runtime_error("measure " + name + " is not a finite number");
        return found->second;
    };
    ArcMeasure measure;
    measure.delay = value(run.id + "_delay") * 1e9;
    measure.slew = value(run.id + "_slew") * 1e9 / conventions.slew_derate;
    if (!(measure.slew > 0.0)) throw std::runtime_error("measure " + run.id + "_slew is not above zero");
    return measure;
}

Measures read_run(const std::string& folder, const std::vector<std::string>& names,
                  const std::set<std::string>& may_fail) {
    std::string deck_path = (fs::path(folder) / "deck.sp").string();
    std::string log_text;
    try {
        log_text = read_text((fs::path(folder) / "run.log").string());
    } catch (const std::exception&) {
        throw std::runtime_error(deck_path + ": ngspice wrote no log");
    }
    return read_measures(log_text, names, may_fail, deck_path);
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
    work.extracted = work.setup.netlist(work.full_name);
    work.arcs = cell_arcs(work.cell);

    // read the library under check
    std::cout << "reading " << options.liberty << std::endl;
    work.liberty = timing::read_library_file(options.liberty);
    const auto& conventions = work.liberty.conventions;
    check_liberty_corner(work.liberty, work.corner, options.liberty);
    work.liberty_cell = work.liberty.cell(work.full_name);

    CrosscheckOutcome outcome;
    std::string schematic_reason;
    std::string schematic = schematic_netlist(work.library.key, schematic_reason);
    if (!options.leakage)
        outcome.notes.push_back("Leakage was not asked for (--no-leakage), so it was not cross-checked.");
    else if (schematic.empty())
        outcome.notes.push_back("Leakage was not cross-checked: " + schematic_reason + ".");

    // build the decks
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
        if (!options.leakage) throw std::runtime_error("not asked for");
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
    if (!work.cell.three_state.empty())
        decks.push_back(prepare(options.work, "off_capacitance", [&](Deck& deck) {
            return off_capacitance_deck(read_text((fs::path(options.decks) / "check_off_capacitance.sp").string()),
                                        common_fields(work, "three-state output capacitance", work.extracted),
                                        work.cell, work.corner.vdd, deck.measures);
        }));
    std::vector<ArcRun> runs;
    if (!work.cell.three_state.empty())
        decks.push_back(prepare(options.work, "arcs", [&](Deck& deck) {
            runs = arc_runs(liberty_cell(work), conventions, work.cell, work.arcs);
            std::string text = arcs_deck(read_text((fs::path(options.decks) / "check_arcs.sp").string()),
                                         common_fields(work, "arc timing", work.extracted), work.cell, runs,
                                         conventions, work.corner.vdd, deck.measures);
            deck.may_fail.insert(deck.measures.begin(), deck.measures.end());
            return text;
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
            auto seconds = run_decks(folders, static_cast<int>(folders.size()),
                                     (fs::path(options.work) / "jobs.txt").string(), work.setup.spinit);
            outcome.ngspice_seconds =
                std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
            outcome.figures.push_back({"ngspice_seconds", outcome.ngspice_seconds});
            for (std::size_t index = 0; index < folders.size() && index < seconds.size(); ++index)
                outcome.figures.push_back({fs::path(folders[index]).filename().string() + "_ngspice_seconds",
                                           seconds[index]});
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
        outcome.figures.push_back({"attached_load_pf", point->attached});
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

    // compare each three-state output with its driver off, the mean over its off states
    for (const auto& [output, condition] : work.cell.three_state) {
        std::vector<double> means;
        std::string failure;
        try {
            auto states = off_states(condition, work.cell.inputs);
            const Deck& off = deck_named(decks, "off_capacitance");
            means = off_capacitance_means(deck_values(off), output, states, work.corner.vdd);
            auto all = all_states(work.cell.inputs);
            std::vector<std::string> whens;
            for (std::size_t index = 0; index < states.size(); ++index) {
                outcome.figures.push_back({off_figure(output, all[states[index]], work.cell.inputs), means[index]});
                whens.push_back(when_text(all[states[index]], work.cell.inputs));
            }
            std::string listed = whens.front();
            for (std::size_t index = 1; index < whens.size(); ++index)
                listed += (index + 1 == whens.size() ? " and " : ", ") + whens[index];
            outcome.notes.push_back(output + " capacitance was taken with the driver off (three_state \"" + condition +
                                    "\") from a source on " + output + " with no load, as the mean of C(v) over the "
                                    "swing averaged over the states " + listed + ".");
        } catch (const std::exception& error) {
            failure = error.what();
        }
        auto value = [&]() {
            if (!failure.empty()) throw std::runtime_error(failure);
            return std::accumulate(means.begin(), means.end(), 0.0) / means.size();
        };
        auto reference = [&]() { return liberty_capacitance(liberty_cell(work), output); };
        outcome.comparisons.push_back(judge("capacitance_" + lower(output), output + " capacitance, driver off", "pF",
                                            "ac", capacitance_limit_pct, value, reference));
    }

    // compare leakage per input state
    auto states = all_states(work.cell.inputs);
    for (std::size_t index = 0; options.leakage && index < states.size(); ++index) {
        std::string when = when_text(states[index], work.cell.inputs);
        auto value = [&]() { return deck_value(leakage, "leak_s" + std::to_string(index)) * 1e9; };
        auto reference = [&]() { return liberty_leakage(liberty_cell(work), states[index], work.cell.inputs); };
        outcome.comparisons.push_back(judge("leakage_s" + std::to_string(index), "leakage when " + when, "nW", "op",
                                            leakage_limit_pct, value, reference));
    }

    // compare energy over the last period and its output-rising half
    const Arc* energy_arc = first_combinational(work);
    std::string arc_name = energy_arc ? energy_arc->input + "->" + energy_arc->output : "first arc";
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
        double previous = internal_energy_pj(supply_energy("e_previous"), point->load, work.corner.vdd,
                                             leakage_nw(), 2.0 * pulse->width);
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

    // compare the timing of each three-state output's arcs, the slowest run of each edge
    if (!work.cell.three_state.empty()) {
        const Deck& arcs = deck_named(decks, "arcs");
        if (runs.empty()) {
            Comparison comparison = not_made("arcs", "arc timing", "ps", timing_limit_pct, arcs.failure);
            comparison.method = "tran";
            comparison.limit_floor = timing_floor_ps;
            outcome.comparisons.push_back(comparison);
        }
        outcome.figures.push_back({"arc_runs", double(runs.size())});
        for (const auto& arc : work.arcs) {
            if (runs.empty() || !timed_arc(work.cell, arc)) continue;
            for (const auto& point : timing_points(written_table(liberty_cell(work), arc, "cell_rise"))) {
                std::string prefix = arc_key(arc) + "_" + point.place;
                outcome.figures.push_back({prefix + "_slew_ns", point.slew});
                outcome.figures.push_back({prefix + "_load_pf", point.load});
                outcome.figures.push_back({prefix + "_attached_pf", attached_pf(work, arc.output, point.load)});
                for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
                    std::string name = table;
                    bool rising = name == "cell_rise" || name == "rise_transition";
                    bool delay = name.rfind("cell_", 0) == 0;
                    auto simulated = [&]() {
                        if (!arcs.failure.empty()) throw std::runtime_error(arcs.failure);
                        std::optional<double> slowest;
                        for (const auto& run : runs) {
                            if (run.key != arc_key(arc) || run.point.place != point.place ||
                                run.output_rises != rising)
                                continue;
                            ArcMeasure measure = arc_measure(arcs.results, run, conventions);
                            double value = (delay ? measure.delay : measure.slew) * 1e3;
                            slowest = slowest ? std::max(*slowest, value) : value;
                        }
                        if (!slowest)
                            throw std::runtime_error("no run moves " + arc.output + (rising ? " up" : " down"));
                        return *slowest;
                    };
                    auto reference = [&]() {
                        return table_value(written_table(liberty_cell(work), arc, name), point.slew, point.load) * 1e3;
                    };
                    outcome.comparisons.push_back(judge_timing(prefix + "_" + name,
                                                               arc.name() + " " + name + ", " + point.place +
                                                                   " point " + short_number(point.slew) + " ns, " +
                                                                   short_number(point.load) + " pF",
                                                               simulated, reference));
                }
            }
        }
    }
    return outcome;
}

std::string crosscheck_report(const CrosscheckOutcome& outcome, const CrosscheckOptions& options) {
    std::ostringstream report;
    report << "# Cross-check of " << options.library << " " << options.cell << " at " << options.corner << "\n\n";
    report << "The pin capacitance, leakage and switching energy of `" << options.liberty
           << "` were compared with second ngspice runs. Pin capacitance is the mean over the swing of an AC "
              "small-signal capacitance on the extracted netlist. Leakage is an operating point of the kit's "
              "schematic netlist at gmin "
           << leakage_gmin << ". Energy is taken over the last of " << pulse_periods
           << " periods of a pulse on the extracted netlist.";
    bool timed = false;
    for (const auto& comparison : outcome.comparisons) timed = timed || comparison.method == "tran";
    if (timed)
        report << " The delay and slew of each arc of a three-state output are single-edge transients on the "
                  "extracted netlist with the load index less the output's own capacitance attached, at a grid "
                  "point and a point between grid points, and pass within 5% of the simulated value or 2 ps.";
    report << "\n\n";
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
               << " | " << limit_text(comparison) << " | " << (comparison.passed ? "pass" : "miss")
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
