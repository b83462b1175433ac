// Driver characterisation
#include "characterise/characterise.h"

#include "characterise/deck.h"
#include "characterise/measure.h"
#include "characterise/runner.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <map>
#include <memory>
#include <numeric>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace esker::characterise {

namespace fs = std::filesystem;
using timing::Table;

namespace {

constexpr double arc_bound_fraction = 0.05;
constexpr double arc_bound_ns = 0.002;
constexpr double input_start_ns = 0.02;
constexpr double leakage_agreement = 0.02;
// At ss a cell draws a few 1e-17 A, and ngspice resolves the supply's branch
// current only in steps of 8.7e-19 A, so leakages closer than this agree.
constexpr double leakage_floor_w = 1e-16;

// output capacitance run: swing ramp and width, ns
constexpr double swing_ramp_ns = 0.1;
constexpr double swing_width_ns = 2.0;

// What one input edge gives, in ns, table slew ns, J and C. An edge that moves
// no output (a disabling edge) has no delay or slew.
struct Edge {
    bool timed = false;
    double delay = 0.0;
    double slew = 0.0;  // table units: real slew over the derate
    double energy = 0.0;
    double charge = 0.0;  // drawn from the input's source
};

struct Sample {
    Edge input_rising;
    Edge input_falling;
    double width_ns = 0.0;
};

// One transient: an arc, a side state and a grid point
struct Point {
    std::size_t arc = 0;
    std::size_t state = 0;
    double slew = 0.0;
    double load = 0.0;
    bool operator<(const Point& other) const {
        return std::tie(arc, state, slew, load) < std::tie(other.arc, other.state, other.slew, other.load);
    }
};

struct ArcWork {
    Arc arc;
    Grid grid;
    ArcOutcome outcome;
    bool left_out = false;
    bool settled = false;  // growth can do no more for it
    bool from_kit = false;  // its grid starts from the kit's index values
};

struct CellWork {
    CellSetup setup;
    std::string full_name;
    std::string netlist;
    std::vector<std::string> ports;
    double area = 0.0;
    const timing::Cell* kit = nullptr;
    std::vector<ArcWork> arcs;  // combinational and enable arcs
    std::vector<Arc> listed;    // disable arcs, never written
    std::vector<Assignment> leakage_states;
    std::map<std::string, double> leakage_nw;  // when -> nW
    std::map<std::string, double> output_pf;   // three-state output -> its own capacitance
    std::map<Point, Sample> samples;
    CellOutcome outcome;
    bool failed = false;
};

struct Context {
    const Options& options;
    Setup setup;
    Corner corner;
    LibrarySetup library;
    timing::Library kit;
    timing::Conventions conventions;
    std::map<std::string, std::string> templates;
};

void fail_cell(CellWork& cell, const std::string& reason) {
    cell.failed = true;
    cell.outcome.error = true;
    cell.outcome.reason = reason;
}

// Capacitance a deck attaches for a load index, less the output's own
double external_load(const CellWork& cell, const std::string& output, double index_pf) {
    auto found = cell.output_pf.find(output);
    return attached_load(index_pf, found == cell.output_pf.end() ? 0.0 : found->second);
}

bool is_enable(const Arc& arc) {
    return arc.type == "three_state_enable";
}

// The kit's timing groups that an arc's expected timing and first grid come from
std::vector<const timing::TimingArc*> kit_arcs(const CellWork& cell, const Arc& arc) {
    std::vector<const timing::TimingArc*> same_type, same_sense;
    const timing::Pin* pin = cell.kit ? cell.kit->pin(arc.output) : nullptr;
    if (pin) {
        for (const auto& timing : pin->timing) {
            if (timing.related_pin != arc.input) continue;
            bool combinational = timing.timing_type.empty() || timing.timing_type == "combinational";
            bool enable = timing.timing_type.rfind("three_state_enable", 0) == 0;
            if (is_enable(arc) ? !enable : !combinational) continue;
            same_type.push_back(&timing);
            if (timing.timing_sense == arc.timing_sense()) same_sense.push_back(&timing);
        }
    }
    if (same_type.empty())
        throw std::runtime_error("the kit has no arc " + arc.name() + " for " + cell.full_name);
    return same_sense.empty() ? same_type : same_sense;
}

// Greatest of the kit's tables by name at a point, ns
double kit_expected(const Context& context, const std::vector<const timing::TimingArc*>& arcs,
                    const std::vector<std::string>& tables, double real_slew, double load) {
    double value = 0.0;
    bool found = false;
    for (const auto* arc : arcs)
        for (const auto& table : tables)
            if (arc->tables.count(table)) {
                value = std::max(value, std::abs(timing::lookup_arc(context.kit.conventions, *arc, table, real_slew,
                                                                    load).value));
                found = true;
            }
    if (!found) throw std::runtime_error("the kit's arc " + arcs.front()->related_pin + " has no " + tables.front());
    return value;
}

double ramp_ns(const timing::Conventions& conventions, double slew_index) {
    double span = (conventions.slew_upper_rise - conventions.slew_lower_rise) / 100.0;
    return slew_index * conventions.slew_derate / span;
}

// alterparam lines setting each input before t0 (first) and after it (second).
// The hold of a three-state output is released here too, and an enable block
// sets it afterwards: a block that left a parameter as the one before had it
// would run a matrix that depends on the order of the deck, and its energy
// would differ from a rebuild's in the last digits.
std::string levels_lines(const CellWork& cell, const Assignment& first, const Assignment& second, double vdd) {
    std::ostringstream lines;
    for (const auto& input : cell.setup.inputs) {
        lines << "alterparam " << lower(input) << "_lo=" << spice_number(first.at(input) ? vdd : 0.0) << "\n";
        lines << "alterparam " << lower(input) << "_hi=" << spice_number(second.at(input) ? vdd : 0.0) << "\n";
    }
    for (const auto& [output, condition] : cell.setup.three_state) {
        lines << "alterparam " << lower(output) << "_rail=0\n";
        lines << "alterparam " << lower(output) << "_on=0\n";
    }
    std::string text = lines.str();
    text.pop_back();
    return text;
}

std::string point_id(std::size_t number) {
    std::ostringstream id;
    id << "p" << std::setw(5) << std::setfill('0') << number;
    return id.str();
}

std::string node_of_port(const CellWork& cell, const std::string& port) {
    if (port == "VPWR" || port == "VPB") return "vpwr";
    if (port == "VGND" || port == "VNB") return "vgnd";
    for (const auto& input : cell.setup.inputs)
        if (port == input) return "in_" + lower(input);
    for (const auto& [output, function] : cell.setup.outputs)
        if (port == output) return "out_" + lower(output);
    throw std::runtime_error(cell.full_name + ": port " + port + " is neither a supply nor a listed pin");
}

std::string joined_ports(const CellWork& cell) {
    std::ostringstream ports;
    for (const auto& port : cell.ports) ports << node_of_port(cell, port) << " ";
    std::string text = ports.str();
    text.pop_back();
    return text;
}

std::string without_last_newline(std::string text) {
    if (!text.empty() && text.back() == '\n') text.pop_back();
    return text;
}

// Deck parts that every transient deck of a cell shares
struct DeckText {
    std::string params, sources, loads, holds;
};

DeckText deck_text(const CellWork& cell) {
    std::ostringstream params, sources, loads, holds;
    for (const auto& input : cell.setup.inputs) {
        std::string name = lower(input);
        params << name << "_lo=0 " << name << "_hi=0 ";
        sources << "vin_" << name << " in_" << name << " 0 pwl(0 {" << name << "_lo} {t0} {" << name
                << "_lo} {t0+ramp} {" << name << "_hi})\n";
    }
    for (const auto& [output, function] : cell.setup.outputs)
        loads << "cload_" << lower(output) << " out_" << lower(output) << " 0 {load}\n";

    // A three-state output is held at a rail until t0 through a conductance
    // that then falls to zero, so an enable starts from the other rail and
    // nothing is left across the output afterwards.
    for (const auto& [output, condition] : cell.setup.three_state) {
        std::string name = lower(output);
        params << name << "_rail=0 " << name << "_on=0 ";
        holds << "* " << output << " held at a rail until t0\n";
        holds << "vhold_" << name << " hold_" << name << " 0 {" << name << "_rail}\n";
        holds << "vhold_" << name << "_on hold_" << name << "_on 0 pwl(0 {" << name << "_on} {t0} {" << name
              << "_on} {t0+1p} 0)\n";
        holds << "bhold_" << name << " out_" << name << " hold_" << name << " i=v(hold_" << name << "_on)*(v(out_"
              << name << ")-v(hold_" << name << "))\n";
    }
    return {without_last_newline(params.str()), without_last_newline(sources.str()),
            without_last_newline(loads.str()), without_last_newline(holds.str())};
}

// Step and stop time of one point from the kit's expected timing. Each input
// edge is its own run from t = 0 to t1, and its energy window is t0 to t1.
struct Timing {
    double ramp, width, step, t1;
};

Timing point_timing(const Context& context, const CellWork& cell, const Arc& arc, const Point& point) {
    auto kit = kit_arcs(cell, arc);
    double real_slew = point.slew * context.conventions.slew_derate;
    double delay = kit_expected(context, kit, {"cell_rise", "cell_fall"}, real_slew, point.load);
    double slew = kit_expected(context, kit, {"rise_transition", "fall_transition"}, real_slew, point.load);
    double least = slew;
    for (const auto* group : kit)
        for (const char* name : {"rise_transition", "fall_transition"})
            if (group->tables.count(name))
                least = std::min(least, std::abs(timing::lookup_arc(context.kit.conventions, *group, name, real_slew,
                                                                    point.load).value));
    Timing timing{};
    timing.ramp = ramp_ns(context.conventions, point.slew);
    timing.width = 1.3 * (timing.ramp + delay + 6.0 * slew) + 0.05;
    timing.step = std::clamp(least / 20.0, 1e-4, timing.width / 100.0);
    timing.t1 = input_start_ns + timing.width;
    return timing;
}

std::string percent_of(double vdd, double percent) {
    return spice_number(vdd * percent / 100.0);
}

// Fields that every block of a point fills
Fields point_fields(const CellWork& cell, const Arc& arc, const Point& point, const Timing& timing,
                    const std::string& id) {
    std::string when = when_text(arc.states[point.state].side, cell.setup.inputs);
    return {
        {"input", arc.input},
        {"output", arc.output},
        {"ramp", spice_number(timing.ramp * 1e-9)},
        {"load", spice_number(external_load(cell, arc.output, point.load) * 1e-12)},
        {"when", when.empty() ? "none" : when},
        {"step", spice_number(timing.step * 1e-9)},
        {"id", id},
        {"input_node", "in_" + lower(arc.input)},
        {"output_node", "out_" + lower(arc.output)},
        {"t0", spice_number(input_start_ns * 1e-9)},
        {"t1", spice_number(timing.t1 * 1e-9)},
    };
}

// One transient block of a combinational arc: the input rises in one run and
// falls in another, each from the operating point of its first input levels, so
// that neither edge follows the other with the cell's inner nodes still moving
std::string transient_block(const Context& context, const CellWork& cell, const Arc& arc, const Point& point,
                            const Timing& timing, const std::string& id) {
    const double vdd = context.corner.vdd;
    const auto& conventions = context.conventions;
    const SideState& state = arc.states[point.state];
    Assignment low = state.side;
    Assignment high = state.side;
    low[arc.input] = false;
    high[arc.input] = true;

    bool first_rises = state.output_follows;
    auto at = [&](double percent) { return percent_of(vdd, percent); };
    Fields fields = point_fields(cell, arc, point, timing, id);
    fields.insert({
        {"rising", levels_lines(cell, low, high, vdd)},
        {"falling", levels_lines(cell, high, low, vdd)},
        {"input_rise_at", at(conventions.input_threshold_rise)},
        {"input_fall_at", at(conventions.input_threshold_fall)},
        {"output_first_at", at(first_rises ? conventions.output_threshold_rise : conventions.output_threshold_fall)},
        {"output_second_at", at(first_rises ? conventions.output_threshold_fall : conventions.output_threshold_rise)},
        {"first", first_rises ? "rise" : "fall"},
        {"second", first_rises ? "fall" : "rise"},
        {"first_from", first_rises ? at(conventions.slew_lower_rise) : at(conventions.slew_upper_fall)},
        {"first_to", first_rises ? at(conventions.slew_upper_rise) : at(conventions.slew_lower_fall)},
        {"second_from", first_rises ? at(conventions.slew_upper_fall) : at(conventions.slew_lower_rise)},
        {"second_to", first_rises ? at(conventions.slew_lower_fall) : at(conventions.slew_upper_rise)},
    });
    return fill(context.templates.at("transient.sp"), fields, "decks/transient.sp");
}

// Whether the output rises on the enabling edge of this state
bool enable_output_rises(const Arc& arc, const SideState& state) {
    return state.output_follows == arc.acts_on_rise;
}

// One enable block: the input turns the output on from the other rail in one
// run, and off from a settled driven output in another
std::string enable_block(const Context& context, const CellWork& cell, const Arc& arc, const Point& point,
                         const Timing& timing, const std::string& id) {
    const double vdd = context.corner.vdd;
    const auto& conventions = context.conventions;
    const SideState& state = arc.states[point.state];
    Assignment off = state.side;
    Assignment on = state.side;
    off[arc.input] = !arc.acts_on_rise;
    on[arc.input] = arc.acts_on_rise;

    bool rises = enable_output_rises(arc, state);
    auto at = [&](double percent) { return percent_of(vdd, percent); };
    Fields fields = point_fields(cell, arc, point, timing, id);
    fields.insert({
        {"enabling_levels", levels_lines(cell, off, on, vdd)},
        {"disabling_levels", levels_lines(cell, on, off, vdd)},
        {"hold", lower(arc.output)},
        {"rail", spice_number(rises ? 0.0 : vdd)},
        {"input_at", at(arc.acts_on_rise ? conventions.input_threshold_rise : conventions.input_threshold_fall)},
        {"input_back_at", at(arc.acts_on_rise ? conventions.input_threshold_fall : conventions.input_threshold_rise)},
        {"enabling", arc.acts_on_rise ? "rise" : "fall"},
        {"disabling", arc.acts_on_rise ? "fall" : "rise"},
        {"output_at", at(rises ? conventions.output_threshold_rise : conventions.output_threshold_fall)},
        {"output_back_at", at(rises ? conventions.output_threshold_fall : conventions.output_threshold_rise)},
        {"moves", rises ? "rise" : "fall"},
        {"returns", rises ? "fall" : "rise"},
        {"from", rises ? at(conventions.slew_lower_rise) : at(conventions.slew_upper_fall)},
        {"to", rises ? at(conventions.slew_upper_rise) : at(conventions.slew_lower_fall)},
    });
    return fill(context.templates.at("enable.sp"), fields, "decks/enable.sp");
}

// Measures one point's block leaves, and those allowed to fail
struct Expected {
    std::vector<std::string> names;
    std::set<std::string> may_fail;
    std::map<std::string, Point> by_id;
    std::map<std::string, double> widths;
};

std::string whole_deck(const Context& context, const CellWork& cell, const std::string& blocks) {
    DeckText text = deck_text(cell);
    Fields fields{{"title", cell.full_name + " at " + context.corner.name + ", written by esker-pi characterise"},
                  {"models", context.setup.models},
                  {"process", context.corner.process},
                  {"netlist", fs::absolute(cell.netlist).string()},
                  {"temperature", spice_number(context.corner.temperature)},
                  {"vdd", spice_number(context.corner.vdd)},
                  {"t0", spice_number(input_start_ns * 1e-9)},
                  {"levels", text.params},
                  {"sources", text.sources},
                  {"ports", joined_ports(cell)},
                  {"cell", cell.full_name},
                  {"loads", text.loads},
                  {"holds", text.holds},
                  {"blocks", without_last_newline(blocks)}};
    return fill(context.templates.at("cell.sp"), fields, "decks/cell.sp");
}

// Deck for one cell: leakage states on the first round, then the points
std::string build_deck(const Context& context, const CellWork& cell, const std::vector<Point>& points,
                       bool with_leakage, Expected& expected) {
    const double vdd = context.corner.vdd;
    std::ostringstream blocks;
    std::size_t number = 0;

    // leakage per input state
    if (with_leakage) {
        for (std::size_t index = 0; index < cell.leakage_states.size(); ++index) {
            const auto& state = cell.leakage_states[index];
            std::string id = "leak_s" + std::to_string(index);
            Fields fields{{"when", when_text(state, cell.setup.inputs)},
                          {"levels", levels_lines(cell, state, state, vdd)},
                          {"id", id},
                          {"vdd", spice_number(vdd)},
                          {"gmin", spice_number(leakage_gmin)},
                          {"check_gmin", spice_number(leakage_check_gmin)}};
            blocks << fill(context.templates.at("leakage.sp"), fields, "decks/leakage.sp") << "\n";
            expected.names.push_back(id);
            expected.names.push_back(id + "_check");
        }
    }

    // transients
    for (const auto& point : points) {
        const Arc& arc = cell.arcs[point.arc].arc;
        Timing timing = point_timing(context, cell, arc, point);
        std::string id = point_id(number++);
        if (is_enable(arc)) {
            blocks << enable_block(context, cell, arc, point, timing, id) << "\n";
            for (const char* suffix : {"_de", "_se", "_qe", "_ee", "_xd", "_qd", "_ed"})
                expected.names.push_back(id + suffix);
            expected.may_fail.insert(id + "_xd");
        } else {
            blocks << transient_block(context, cell, arc, point, timing, id) << "\n";
            for (const char* suffix : {"_d1", "_s1", "_q1", "_e1", "_d2", "_s2", "_q2", "_e2"})
                expected.names.push_back(id + suffix);
        }
        expected.by_id[id] = point;
        expected.widths[id] = timing.width;
    }
    return whole_deck(context, cell, blocks.str());
}

// Read one round's results into the cell; a failure stops the cell
void collect(const Context& context, CellWork& cell, const std::string& deck_path, const std::string& log_path,
             const Expected& expected) {
    std::string log_text;
    try {
        log_text = read_text(log_path);
    } catch (const std::exception&) {
        throw std::runtime_error(deck_path + ": ngspice wrote no log");
    }
    auto measures = read_measures(log_text, expected.names, expected.may_fail, deck_path);
    const auto& values = measures.values;
    const double vdd = context.corner.vdd;
    const double derate = context.conventions.slew_derate;

    for (std::size_t index = 0; index < cell.leakage_states.size(); ++index) {
        std::string id = "leak_s" + std::to_string(index);
        auto found = values.find(id);
        if (found == values.end()) continue;
        std::string when = when_text(cell.leakage_states[index], cell.setup.inputs);
        cell.leakage_nw[when] = converged_leakage(found->second, values.at(id + "_check"), deck_path + " " + id) * 1e9;
    }

    for (const auto& [id, point] : expected.by_id) {
        const Arc& arc = cell.arcs[point.arc].arc;
        Sample sample;
        sample.width_ns = expected.widths.at(id);
        if (is_enable(arc)) {
            // the disabling edge must leave the output where it was
            if (!measures.failed.count(id + "_xd"))
                throw std::runtime_error(deck_path + ": point " + id + " of " + arc.name() +
                                         ": the output crossed its threshold after the driver was turned off");
            Edge enabling{true, values.at(id + "_de") * 1e9, values.at(id + "_se") * 1e9 / derate,
                          -values.at(id + "_ee") * vdd, values.at(id + "_qe")};
            Edge disabling{false, 0.0, 0.0, -values.at(id + "_ed") * vdd, values.at(id + "_qd")};
            (arc.acts_on_rise ? enabling : disabling).charge *= -1.0;
            sample.input_rising = arc.acts_on_rise ? enabling : disabling;
            sample.input_falling = arc.acts_on_rise ? disabling : enabling;
        } else {
            sample.input_rising = {true, values.at(id + "_d1") * 1e9, values.at(id + "_s1") * 1e9 / derate,
                                   -values.at(id + "_e1") * vdd, -values.at(id + "_q1")};
            sample.input_falling = {true, values.at(id + "_d2") * 1e9, values.at(id + "_s2") * 1e9 / derate,
                                    -values.at(id + "_e2") * vdd, values.at(id + "_q2")};
        }
        for (const Edge* edge : {&sample.input_rising, &sample.input_falling})
            if (edge->timed && edge->slew <= 0.0)
                throw std::runtime_error(deck_path + ": point " + id + " has a slew of zero or less");
        cell.samples[point] = sample;
    }
}

// The output edges of one sample: (output rises, the input edge that moved it)
std::vector<std::pair<bool, const Edge*>> output_edges(const Arc& arc, const SideState& state, const Sample& sample) {
    if (is_enable(arc)) {
        const Edge& enabling = arc.acts_on_rise ? sample.input_rising : sample.input_falling;
        return {{enable_output_rises(arc, state), &enabling}};
    }
    bool rises_with_input = state.output_follows;
    return {{rises_with_input, &sample.input_rising}, {!rises_with_input, &sample.input_falling}};
}

struct ArcValues {
    double cell_rise = 0.0, cell_fall = 0.0, rise_transition = 0.0, fall_transition = 0.0;
    std::vector<std::pair<double, double>> power;  // rise and fall, pJ: the mean, or one per state when enabling
};

double mean_leakage_w(const CellWork& cell) {
    double total = 0.0;
    for (const auto& [when, value] : cell.leakage_nw) total += value * 1e-9;
    return cell.leakage_nw.empty() ? 0.0 : total / cell.leakage_nw.size();
}

// Slowest side state for timing; energy less leakage and the net's CV^2 where the output rises
ArcValues arc_values(const Context& context, const CellWork& cell, std::size_t arc_index, double slew, double load) {
    const Arc& arc = cell.arcs[arc_index].arc;
    std::vector<double> delay_rise, delay_fall, slew_rise, slew_fall;
    const double vdd = context.corner.vdd;
    const double leakage_w = mean_leakage_w(cell);
    // OpenSTA's switching power counts the whole net, the driver's own pin
    // included, so a rising output gives up the index's C*V^2, not the attached load's
    const double load_f = load * 1e-12;
    ArcValues values;
    double mean_rise = 0.0, mean_fall = 0.0;

    for (std::size_t state_index = 0; state_index < arc.states.size(); ++state_index) {
        auto found = cell.samples.find(Point{arc_index, state_index, slew, load});
        if (found == cell.samples.end())
            throw std::runtime_error(cell.full_name + " " + arc.name() + ": no sample at slew " + spice_number(slew) +
                                     ", load " + spice_number(load));
        const Sample& sample = found->second;
        const SideState& state = arc.states[state_index];
        double window_s = sample.width_ns * 1e-9;

        double energy_rise = 0.0, energy_fall = 0.0;
        for (const auto& [rises, edge] : output_edges(arc, state, sample)) {
            (rises ? delay_rise : delay_fall).push_back(edge->delay);
            (rises ? slew_rise : slew_fall).push_back(edge->slew);
            double internal = (edge->energy - leakage_w * window_s - (rises ? load_f * vdd * vdd : 0.0)) * 1e12;
            (rises ? energy_rise : energy_fall) = internal;
        }

        // the enabling edge's energy goes under its output edge, the disabling edge's under the other
        if (is_enable(arc)) {
            const Edge& disabling = arc.acts_on_rise ? sample.input_falling : sample.input_rising;
            double internal = (disabling.energy - leakage_w * window_s) * 1e12;
            (enable_output_rises(arc, state) ? energy_fall : energy_rise) = internal;
            values.power.emplace_back(energy_rise, energy_fall);
        }
        mean_rise += energy_rise / arc.states.size();
        mean_fall += energy_fall / arc.states.size();
    }
    if (delay_rise.empty() || delay_fall.empty())
        throw std::runtime_error(cell.full_name + " " + arc.name() + ": no side state moves the output both ways");

    values.cell_rise = delay_rise[slowest(delay_rise)];
    values.cell_fall = delay_fall[slowest(delay_fall)];
    values.rise_transition = slew_rise[slowest(slew_rise)];
    values.fall_transition = slew_fall[slowest(slew_fall)];
    if (!is_enable(arc)) values.power.emplace_back(mean_rise, mean_fall);
    return values;
}

struct ArcTables {
    std::map<std::string, Table> timing;          // cell_rise ... fall_transition
    std::vector<std::pair<Table, Table>> power;   // rise_power, fall_power
};

ArcTables arc_tables(const Context& context, const CellWork& cell, std::size_t arc_index) {
    const Grid& grid = cell.arcs[arc_index].grid;
    Table empty;
    empty.index1 = grid.slews;
    empty.index2 = grid.loads;
    empty.values.resize(grid.slews.size(), grid.loads.size());

    ArcTables tables;
    for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        tables.timing[name] = empty;
    for (std::size_t i = 0; i < grid.slews.size(); ++i) {
        for (std::size_t j = 0; j < grid.loads.size(); ++j) {
            ArcValues values = arc_values(context, cell, arc_index, grid.slews[i], grid.loads[j]);
            tables.timing["cell_rise"].values(i, j) = values.cell_rise;
            tables.timing["cell_fall"].values(i, j) = values.cell_fall;
            tables.timing["rise_transition"].values(i, j) = values.rise_transition;
            tables.timing["fall_transition"].values(i, j) = values.fall_transition;
            tables.power.resize(values.power.size(), {empty, empty});
            for (std::size_t k = 0; k < values.power.size(); ++k) {
                tables.power[k].first.values(i, j) = values.power[k].first;
                tables.power[k].second.values(i, j) = values.power[k].second;
            }
        }
    }
    return tables;
}

double median(std::vector<double> values) {
    if (values.empty()) throw std::runtime_error("median of nothing");
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

timing::Cell build_cell(const Context& context, const CellWork& cell) {
    timing::Cell result;
    result.name = cell.full_name;
    result.area = cell.area;
    for (const auto& port : cell.ports) {
        if (port == "VPWR") result.pg_pins.push_back({port, "primary_power", port});
        if (port == "VGND") result.pg_pins.push_back({port, "primary_ground", port});
        if (port == "VPB") result.pg_pins.push_back({port, "nwell", port});
        if (port == "VNB") result.pg_pins.push_back({port, "pwell", port});
    }
    std::sort(result.pg_pins.begin(), result.pg_pins.end(),
              [](const timing::PgPin& a, const timing::PgPin& b) { return a.name < b.name; });

    // leakage per state and its mean
    double total = 0.0;
    for (const auto& state : cell.leakage_states) {
        std::string when = when_text(state, cell.setup.inputs);
        result.leakage.push_back({when, cell.leakage_nw.at(when)});
        total += cell.leakage_nw.at(when);
    }
    result.cell_leakage_power = total / cell.leakage_states.size();

    // input pins: capacitance by charge over the swing, median over every point of the input's arcs
    const double vdd = context.corner.vdd;
    for (const auto& input : cell.setup.inputs) {
        std::vector<double> rise, fall;
        for (const auto& [point, sample] : cell.samples) {
            if (cell.arcs[point.arc].arc.input != input) continue;
            rise.push_back(sample.input_rising.charge / vdd * 1e12);
            fall.push_back(sample.input_falling.charge / vdd * 1e12);
        }
        if (rise.empty()) throw std::runtime_error(cell.full_name + ": no point moved input " + input);
        timing::Pin pin;
        pin.name = input;
        pin.direction = "input";
        pin.rise_capacitance = median(rise);
        pin.fall_capacitance = median(fall);
        pin.capacitance = 0.5 * (*pin.rise_capacitance + *pin.fall_capacitance);
        for (const auto& work : cell.arcs)
            if (work.arc.input == input && !work.left_out)
                pin.max_transition = std::max(pin.max_transition.value_or(0.0), work.grid.slews.back());
        if (!pin.max_transition)
            for (const auto& work : cell.arcs)
                if (work.arc.input == input)
                    pin.max_transition = std::max(pin.max_transition.value_or(0.0), work.grid.slews.back());
        result.pins.push_back(pin);
    }

    // output pins: timing and internal power per written arc
    for (const auto& [output, function] : cell.setup.outputs) {
        timing::Pin pin;
        pin.name = output;
        pin.direction = "output";
        pin.function = function;
        auto three_state = cell.setup.three_state.find(output);
        if (three_state != cell.setup.three_state.end()) {
            pin.three_state = three_state->second;
            pin.capacitance = cell.output_pf.at(output);
        }
        for (std::size_t arc_index = 0; arc_index < cell.arcs.size(); ++arc_index) {
            const ArcWork& work = cell.arcs[arc_index];
            if (work.arc.output != output || work.left_out) continue;
            pin.max_capacitance = std::max(pin.max_capacitance.value_or(0.0), work.grid.loads.back());
            auto tables = arc_tables(context, cell, arc_index);
            timing::TimingArc timing_arc;
            timing_arc.related_pin = work.arc.input;
            timing_arc.timing_sense = work.arc.timing_sense();
            timing_arc.timing_type = work.arc.type;
            timing_arc.tables = tables.timing;
            pin.timing.push_back(timing_arc);

            for (std::size_t k = 0; k < tables.power.size(); ++k) {
                timing::InternalPower power;
                power.related_pin = work.arc.input;
                if (is_enable(work.arc)) power.when = when_text(work.arc.states[k].side, cell.setup.inputs);
                power.rise_power = tables.power[k].first;
                power.fall_power = tables.power[k].second;
                pin.internal_power.push_back(power);
            }
        }
        if (pin.timing.empty()) throw std::runtime_error(cell.full_name + ": every arc of " + output + " is left out");
        result.pins.push_back(pin);
    }
    return result;
}


Grid grid_of(const timing::TimingArc& timing, const std::string& source) {
    for (const auto& [name, table] : timing.tables)
        if (!table.index1.empty() && !table.index2.empty()) return Grid{table.index1, table.index2};
    throw std::runtime_error(source + ": the arc from " + timing.related_pin + " has no table to take a grid from");
}

std::vector<Point> grid_points(const CellWork& cell) {
    std::vector<Point> points;
    for (std::size_t arc = 0; arc < cell.arcs.size(); ++arc) {
        const ArcWork& work = cell.arcs[arc];
        if (work.left_out) continue;
        for (std::size_t state = 0; state < work.arc.states.size(); ++state)
            for (double slew : work.grid.slews)
                for (double load : work.grid.loads) {
                    Point point{arc, state, slew, load};
                    if (!cell.samples.count(point)) points.push_back(point);
                }
    }
    return points;
}

Grid as_written(Grid grid) {
    for (double& slew : grid.slews) slew = timing::written_value(slew);
    for (double& load : grid.loads) load = timing::written_value(load);
    return grid;
}

std::string round_folder(const Context& context, const CellWork& cell, const std::string& round) {
    return (fs::path(context.options.work) / context.library.key / context.corner.name / cell.setup.name /
            ("round" + round))
        .string();
}

// Run decks, one folder each, and add each deck's wall time to its cell
void run_folders(Context& context, const std::vector<std::pair<CellWork*, std::string>>& runs,
                 const std::string& round) {
    std::vector<std::string> folders;
    for (const auto& run : runs) folders.push_back(run.second);
    std::cout << "round " << round << ": " << folders.size() << " decks, " << context.options.jobs << " at once"
              << std::endl;
    auto seconds = run_decks(folders,
                             context.options.jobs,
                             (fs::path(context.options.work) / context.library.key / context.corner.name /
                              ("jobs_round" + round + ".txt"))
                                 .string(),
                             context.setup.spinit, context.options.simulator);
    for (std::size_t index = 0; index < runs.size(); ++index) runs[index].first->outcome.ngspice_seconds += seconds[index];
}

// Three-state outputs: the charge a source on the pin draws over a full
// swing with the driver off, in every state that keeps it off
void run_output_capacitance(Context& context, std::vector<CellWork>& cells) {
    struct Pending {
        CellWork* cell;
        std::string folder;
        std::map<std::string, std::vector<std::string>> ids;  // output -> block ids
    };
    std::vector<Pending> pending;
    const double vdd = context.corner.vdd;
    const double t1 = input_start_ns + swing_width_ns;
    const double stop = t1 + swing_width_ns;

    for (auto& cell : cells) {
        if (cell.failed || cell.setup.three_state.empty()) continue;
        Pending item{&cell, round_folder(context, cell, "_outputs"), {}};
        fs::remove_all(item.folder);
        fs::create_directories(item.folder);
        std::ostringstream decks;
        try {
            for (const auto& [output, condition] : cell.setup.three_state) {
                Function off(condition);
                std::ostringstream blocks, sources, params;
                for (const auto& input : cell.setup.inputs) {
                    params << lower(input) << "_level=0 ";
                    sources << "vin_" << lower(input) << " in_" << lower(input) << " 0 {" << lower(input)
                            << "_level}\n";
                }
                std::size_t number = 0;
                for (const auto& state : all_states(cell.setup.inputs)) {
                    if (!off.evaluate(state)) continue;
                    std::string id = "c" + lower(output) + std::to_string(number++);
                    std::ostringstream levels;
                    for (const auto& input : cell.setup.inputs)
                        levels << "alterparam " << lower(input) << "_level=" << spice_number(state.at(input) ? vdd : 0.0)
                               << "\n";
                    Fields fields{{"output", output},
                                  {"when", when_text(state, cell.setup.inputs)},
                                  {"levels", without_last_newline(levels.str())},
                                  {"step", spice_number(1e-12)},
                                  {"stop", spice_number(stop * 1e-9)},
                                  {"id", id},
                                  {"t0", spice_number(input_start_ns * 1e-9)},
                                  {"t1", spice_number(t1 * 1e-9)}};
                    blocks << fill(context.templates.at("output_capacitance.sp"), fields, "decks/output_capacitance.sp")
                           << "\n";
                    item.ids[output].push_back(id);
                }
                if (item.ids[output].empty()) throw std::runtime_error(cell.full_name + ": " + output + " is never off");

                Fields deck{{"title", cell.full_name + " " + output + " off at " + context.corner.name +
                                          ", written by esker-pi characterise"},
                            {"models", context.setup.models},
                            {"process", context.corner.process},
                            {"netlist", fs::absolute(cell.netlist).string()},
                            {"temperature", spice_number(context.corner.temperature)},
                            {"vdd", spice_number(vdd)},
                            {"t0", spice_number(input_start_ns * 1e-9)},
                            {"ramp", spice_number(swing_ramp_ns * 1e-9)},
                            {"width", spice_number(swing_width_ns * 1e-9)},
                            {"levels", without_last_newline(params.str())},
                            {"sources", without_last_newline(sources.str())},
                            {"output_node", "out_" + lower(output)},
                            {"ports", joined_ports(cell)},
                            {"cell", cell.full_name},
                            {"blocks", without_last_newline(blocks.str())}};
                decks << fill(context.templates.at("output_cell.sp"), deck, "decks/output_cell.sp");
            }
            if (cell.setup.three_state.size() != 1)
                throw std::runtime_error(cell.full_name + ": one three-state output is supported");
            write_text((fs::path(item.folder) / "deck.sp").string(), decks.str());
        } catch (const std::exception& error) {
            fail_cell(cell, error.what());
            continue;
        }
        pending.push_back(item);
    }
    if (pending.empty()) return;

    std::vector<std::pair<CellWork*, std::string>> runs;
    for (const auto& item : pending) runs.emplace_back(item.cell, item.folder);
    run_folders(context, runs, "_outputs");

    for (auto& item : pending) {
        std::string deck_path = (fs::path(item.folder) / "deck.sp").string();
        try {
            std::string log_text;
            try {
                log_text = read_text((fs::path(item.folder) / "run.log").string());
            } catch (const std::exception&) {
                throw std::runtime_error(deck_path + ": ngspice wrote no log");
            }
            for (const auto& [output, ids] : item.ids) {
                std::vector<std::string> names;
                for (const auto& id : ids) {
                    names.push_back(id + "_qr");
                    names.push_back(id + "_qf");
                }
                auto values = require_measures(log_text, names, deck_path);
                std::vector<double> charges;
                for (const auto& id : ids) {
                    charges.push_back(-values.at(id + "_qr"));
                    charges.push_back(values.at(id + "_qf"));
                }
                item.cell->output_pf[output] = output_capacitance(charges, vdd, deck_path + " " + output) * 1e12;
                item.cell->outcome.output_capacitance[output] = item.cell->output_pf[output];
                std::cout << item.cell->full_name << " " << output << " capacitance with the driver off: "
                          << item.cell->output_pf[output] * 1000.0 << " fF" << std::endl;
            }
        } catch (const std::exception& error) {
            fail_cell(*item.cell, error.what());
        }
    }
}

// Run one round: a deck per cell that still needs points, all at once
void run_round(Context& context, std::vector<CellWork>& cells, const std::map<std::string, std::vector<Point>>& wanted,
               int round) {
    struct Pending {
        CellWork* cell;
        std::string folder;
        Expected expected;
    };
    std::vector<Pending> pending;

    for (auto& cell : cells) {
        if (cell.failed) continue;
        auto found = wanted.find(cell.full_name);
        bool with_leakage = round == 0;
        if ((found == wanted.end() || found->second.empty()) && !with_leakage) continue;
        static const std::vector<Point> none;
        const auto& points = found == wanted.end() ? none : found->second;

        Pending item{&cell, round_folder(context, cell, std::to_string(round)), {}};
        fs::remove_all(item.folder);
        fs::create_directories(item.folder);
        try {
            std::string deck = build_deck(context, cell, points, with_leakage, item.expected);
            write_text((fs::path(item.folder) / "deck.sp").string(), deck);
        } catch (const std::exception& error) {
            fail_cell(cell, error.what());
            continue;
        }
        cell.outcome.transients += points.size();
        pending.push_back(std::move(item));
    }
    if (pending.empty()) return;

    std::vector<std::pair<CellWork*, std::string>> runs;
    for (const auto& item : pending) runs.emplace_back(item.cell, item.folder);
    run_folders(context, runs, std::to_string(round));

    for (auto& item : pending) {
        try {
            collect(context, *item.cell, (fs::path(item.folder) / "deck.sp").string(),
                    (fs::path(item.folder) / "run.log").string(), item.expected);
        } catch (const std::exception& error) {
            fail_cell(*item.cell, error.what());
        }
    }
}

// Midpoints of every interval, in both axes and at the centres
struct Check {
    double slew;
    double load;
    int slew_interval;  // -1 when the slew is on the grid
    int load_interval;
};

// Midpoints as written, so that a split lands on a point already run
std::vector<Check> midpoints(const Grid& grid) {
    std::vector<Check> checks;
    const auto& s = grid.slews;
    const auto& l = grid.loads;
    auto middle = [](double a, double b) { return timing::written_value(0.5 * (a + b)); };
    for (std::size_t i = 0; i + 1 < s.size(); ++i)
        for (std::size_t j = 0; j < l.size(); ++j) checks.push_back({middle(s[i], s[i + 1]), l[j], int(i), -1});
    for (std::size_t i = 0; i < s.size(); ++i)
        for (std::size_t j = 0; j + 1 < l.size(); ++j) checks.push_back({s[i], middle(l[j], l[j + 1]), -1, int(j)});
    for (std::size_t i = 0; i + 1 < s.size(); ++i)
        for (std::size_t j = 0; j + 1 < l.size(); ++j)
            checks.push_back({middle(s[i], s[i + 1]), middle(l[j], l[j + 1]), int(i), int(j)});
    return checks;
}

// Compare each midpoint of an arc with its tables; the worst ratio to the bound per interval
bool judge_midpoints(const Context& context, CellWork& cell, std::size_t arc_index, std::vector<double>& slew_ratios,
                     std::vector<double>& load_ratios) {
    ArcWork& work = cell.arcs[arc_index];
    slew_ratios.assign(work.grid.slews.size() - 1, 0.0);
    load_ratios.assign(work.grid.loads.size() - 1, 0.0);
    work.outcome.worst.clear();
    bool all_within = true;

    auto tables = arc_tables(context, cell, arc_index).timing;
    std::map<std::string, std::vector<MidpointError>> errors;
    for (const auto& check : midpoints(work.grid)) {
        ArcValues simulated = arc_values(context, cell, arc_index, check.slew, check.load);
        std::map<std::string, double> by_name{{"cell_rise", simulated.cell_rise},
                                              {"cell_fall", simulated.cell_fall},
                                              {"rise_transition", simulated.rise_transition},
                                              {"fall_transition", simulated.fall_transition}};
        for (const auto& [name, value] : by_name) {
            double table_value = timing::lookup(tables[name], check.slew, check.load).value;
            MidpointError error{work.arc.name() + " " + name, check.slew, check.load, table_value, value};
            errors[name].push_back(error);
            if (error.within_bound()) continue;
            all_within = false;
            if (check.slew_interval >= 0)
                slew_ratios[check.slew_interval] = std::max(slew_ratios[check.slew_interval], error.bound_ratio());
            if (check.load_interval >= 0)
                load_ratios[check.load_interval] = std::max(load_ratios[check.load_interval], error.bound_ratio());
        }
    }
    for (const auto& [name, list] : errors) work.outcome.worst.push_back(list[worst_midpoint(list)]);
    return all_within;
}

std::vector<Point> check_points(const CellWork& cell) {
    std::vector<Point> points;
    for (std::size_t arc = 0; arc < cell.arcs.size(); ++arc) {
        const ArcWork& work = cell.arcs[arc];
        if (work.left_out) continue;
        for (const auto& check : midpoints(work.grid))
            for (std::size_t state = 0; state < work.arc.states.size(); ++state) {
                Point point{arc, state, check.slew, check.load};
                if (!cell.samples.count(point)) points.push_back(point);
            }
    }
    return points;
}

std::size_t room_on(const std::vector<double>& axis, std::size_t most) {
    return axis.size() >= most ? 0 : most - axis.size();
}

}  // namespace

const timing::TimingArc* timing_group(const timing::Cell& cell, const Arc& arc) {
    const timing::Pin* pin = cell.pin(arc.output);
    if (!pin) return nullptr;
    for (const auto& timing : pin->timing) {
        std::string type = timing.timing_type.empty() ? "combinational" : timing.timing_type;
        if (timing.related_pin == arc.input && type == arc.type && timing.timing_sense == arc.timing_sense())
            return &timing;
    }
    return nullptr;
}

double MidpointError::error_ps() const {
    return std::abs(table_value - simulated) * 1000.0;
}

double MidpointError::error_pct() const {
    return simulated == 0.0 ? INFINITY : 100.0 * std::abs(table_value - simulated) / std::abs(simulated);
}

bool MidpointError::within_bound() const {
    return within_arc_bound(table_value, simulated);
}

double MidpointError::bound_ratio() const {
    return std::abs(table_value - simulated) / std::max(arc_bound_fraction * std::abs(simulated), arc_bound_ns);
}

double converged_leakage(double value, double check, const std::string& what) {
    double scale = std::max(std::abs(value), std::abs(check));
    if (std::abs(value - check) > std::max(leakage_agreement * scale, leakage_floor_w)) {
        std::ostringstream message;
        message << what << ": leakage " << value << " W at gmin " << leakage_gmin << " and " << check
                << " W at " << leakage_check_gmin << " differ by more than 2% and 1e-16 W";
        throw std::runtime_error(message.str());
    }
    return value;
}

std::size_t worst_midpoint(const std::vector<MidpointError>& errors) {
    if (errors.empty()) throw std::runtime_error("no midpoint to judge");
    std::size_t worst = 0;
    for (std::size_t index = 1; index < errors.size(); ++index)
        if (errors[index].bound_ratio() > errors[worst].bound_ratio()) worst = index;
    return worst;
}

bool within_arc_bound(double table_ns, double simulated_ns) {
    double error = std::abs(table_ns - simulated_ns);
    return error <= std::max(arc_bound_fraction * std::abs(simulated_ns), arc_bound_ns);
}

double attached_load(double index_pf, double pin_capacitance_pf) {
    if (pin_capacitance_pf < 0.0) throw std::runtime_error("negative pin capacitance");
    if (index_pf <= pin_capacitance_pf) {
        std::ostringstream message;
        message << "load index " << index_pf << " pF does not exceed the output pin's own " << pin_capacitance_pf
                << " pF";
        throw std::runtime_error(message.str());
    }
    return index_pf - pin_capacitance_pf;
}

std::vector<double> split_intervals(const std::vector<double>& axis, const std::vector<bool>& marked) {
    if (marked.size() + 1 != axis.size()) throw std::runtime_error("interval marks don't match the axis");
    std::vector<double> result;
    for (std::size_t index = 0; index < axis.size(); ++index) {
        result.push_back(axis[index]);
        if (index < marked.size() && marked[index]) result.push_back(0.5 * (axis[index] + axis[index + 1]));
    }
    return result;
}

std::vector<bool> choose_splits(const std::vector<double>& bound_ratios, std::size_t room) {
    std::vector<std::size_t> order;
    for (std::size_t index = 0; index < bound_ratios.size(); ++index)
        if (bound_ratios[index] > 1.0) order.push_back(index);
    std::stable_sort(order.begin(), order.end(),
                     [&](std::size_t a, std::size_t b) { return bound_ratios[a] > bound_ratios[b]; });
    std::vector<bool> marked(bound_ratios.size(), false);
    for (std::size_t rank = 0; rank < order.size() && rank < room; ++rank) marked[order[rank]] = true;
    return marked;
}

double output_capacitance(const std::vector<double>& charges, double vdd, const std::string& what) {
    if (charges.empty()) throw std::runtime_error(what + ": no charge measured");
    if (vdd <= 0.0) throw std::runtime_error(what + ": the swing must be positive");
    double total = 0.0;
    for (double charge : charges) {
        if (!(charge > 0.0)) {
            std::ostringstream message;
            message << what << ": the output drew a charge of " << charge << " C over a swing, not a positive one";
            throw std::runtime_error(message.str());
        }
        total += charge;
    }
    return total / charges.size() / vdd;
}

Outcome characterise(const Options& options) {
    Context context{options, read_setup(options.setup), {}, {}, {}, {}, {}};
    context.corner = context.setup.corner(options.corner);
    context.library = context.setup.library(options.library);
    auto kit_path = context.library.kit.find(options.corner);
    if (kit_path == context.library.kit.end())
        throw std::runtime_error("no kit Liberty for " + options.library + " at " + options.corner);
    std::cout << "reading " << kit_path->second << std::endl;
    context.kit = timing::read_library_file(kit_path->second);
    context.conventions = context.kit.conventions;
    if (context.conventions.slew_lower_rise != context.conventions.slew_lower_fall ||
        context.conventions.slew_upper_rise != context.conventions.slew_upper_fall)
        throw std::runtime_error(kit_path->second + ": rise and fall slew thresholds differ");
    for (const char* name : {"cell.sp", "leakage.sp", "transient.sp", "enable.sp", "output_cell.sp",
                             "output_capacitance.sp"})
        context.templates[name] = read_text((fs::path(options.decks) / name).string());

    std::unique_ptr<timing::Library> previous;
    if (!options.grid_from.empty())
        previous = std::make_unique<timing::Library>(timing::read_library_file(options.grid_from));

    // cells, their arcs and grids
    std::vector<CellWork> cells;
    for (const auto& name : options.cells) {
        CellWork cell;
        cell.setup = context.setup.cell(name);
        cell.full_name = context.library.prefix + name;
        cell.outcome.name = cell.full_name;
        cell.netlist = context.setup.netlist(cell.full_name);
        cell.ports = subckt_ports(cell.netlist, cell.full_name);
        cell.area = lef_area(context.library.lef, cell.full_name);
        cell.kit = context.kit.cell(cell.full_name);
        if (!cell.kit) throw std::runtime_error(cell.full_name + " is not in " + kit_path->second);
        for (auto& arc : cell_arcs(cell.setup)) {
            if (arc.type == "three_state_disable") {
                cell.listed.push_back(arc);
            } else {
                ArcWork work;
                work.arc = arc;
                work.outcome.name = arc.name();
                cell.arcs.push_back(work);
            }
        }
        cell.leakage_states = all_states(cell.setup.inputs);

        // a cell or arc that growth left out of the committed library stays out
        const timing::Cell* committed = previous ? previous->cell(cell.full_name) : nullptr;
        if (previous && !committed && !options.grow) {
            cell.failed = true;
            cell.outcome.reason = "not in " + options.grid_from + ", so it has no grid to rebuild on";
        }
        for (auto& work : cell.arcs) {
            if (cell.failed) break;
            const timing::TimingArc* group = committed ? timing_group(*committed, work.arc) : nullptr;
            if (group) {
                work.grid = grid_of(*group, options.grid_from);
            } else if (previous && !options.grow) {
                work.left_out = true;
                work.settled = true;
                work.outcome.reason = "not in " + options.grid_from + ", so it has no grid to rebuild on";
            } else {
                work.grid = grid_of(*kit_arcs(cell, work.arc).front(), kit_path->second);
                work.from_kit = true;
            }
            work.outcome.grid = work.grid;
        }
        cells.push_back(std::move(cell));
    }

    // three-state outputs first, since their capacitance sets the attached load
    run_output_capacitance(context, cells);

    // A kit grid of such an output counts the kit's own pin capacitance, so it
    // is moved onto the measured one, keeping the kit's external loads.
    for (auto& cell : cells) {
        if (cell.failed) continue;
        for (auto& work : cell.arcs) {
            auto own = cell.output_pf.find(work.arc.output);
            if (!work.from_kit || own == cell.output_pf.end()) continue;
            const timing::Pin* kit_pin = cell.kit->pin(work.arc.output);
            double kit_own = kit_pin && kit_pin->capacitance ? *kit_pin->capacitance : 0.0;
            for (double& load : work.grid.loads) load += own->second - kit_own;
        }
    }

    // grids as the Liberty will hold them, so the rebuild runs the very same points
    for (auto& cell : cells)
        for (auto& work : cell.arcs) {
            work.grid = as_written(work.grid);
            work.outcome.grid = work.grid;
        }

    // grid points
    int round = 0;
    std::map<std::string, std::vector<Point>> wanted;
    for (const auto& cell : cells) wanted[cell.full_name] = grid_points(cell);
    run_round(context, cells, wanted, round++);

    // growth: check midpoints, split the intervals that miss within the index count, run the new points
    if (options.grow) {
        for (int growth = 0;; ++growth) {
            wanted.clear();
            for (const auto& cell : cells)
                if (!cell.failed) wanted[cell.full_name] = check_points(cell);
            run_round(context, cells, wanted, round++);

            wanted.clear();
            bool grew = false;
            for (auto& cell : cells) {
                if (cell.failed) continue;
                try {
                    for (std::size_t arc_index = 0; arc_index < cell.arcs.size(); ++arc_index) {
                        ArcWork& work = cell.arcs[arc_index];
                        if (work.left_out || work.settled) continue;
                        std::vector<double> slew_ratios, load_ratios;
                        bool within = judge_midpoints(context, cell, arc_index, slew_ratios, load_ratios);
                        work.outcome.rounds = growth;
                        if (within || growth >= options.rounds) {
                            work.settled = true;
                            continue;
                        }
                        auto split_slews = choose_splits(slew_ratios, room_on(work.grid.slews, options.most_indices));
                        auto split_loads = choose_splits(load_ratios, room_on(work.grid.loads, options.most_indices));
                        Grid next = as_written({split_intervals(work.grid.slews, split_slews),
                                                split_intervals(work.grid.loads, split_loads)});
                        if (next.slews.size() == work.grid.slews.size() && next.loads.size() == work.grid.loads.size()) {
                            work.settled = true;
                            continue;
                        }
                        work.grid = next;
                        work.outcome.grid = next;
                        grew = true;
                    }
                } catch (const std::exception& error) {
                    fail_cell(cell, error.what());
                    continue;
                }
                // a split lands on midpoints already run, so a grown grid may need no new point
                auto points = grid_points(cell);
                if (!points.empty()) wanted[cell.full_name] = points;
            }
            if (!grew) break;
            run_round(context, cells, wanted, round++);
        }
    }

    // library
    Outcome outcome;
    outcome.library.name = context.library.name + "__" + context.corner.conditions;
    outcome.library.header_comment = {
        "Generated by esker-pi characterise from ngspice runs of the kit's extracted layouts.",
        "Do not edit: rebuild with make models, or make lib for the committed grid.",
    };
    outcome.library.operating_conditions = context.corner.conditions;
    outcome.library.process = 1.0;
    outcome.library.temperature = context.corner.temperature;
    outcome.library.voltage = context.corner.vdd;
    outcome.library.conventions = context.conventions;

    for (auto& cell : cells) {
        // an arc whose midpoints still miss is left out, not the cell
        for (auto& work : cell.arcs) {
            work.outcome.grid = work.grid;
            if (cell.failed || work.left_out || !options.grow) continue;
            for (const auto& error : work.outcome.worst) {
                if (error.within_bound()) continue;
                work.left_out = true;
                std::ostringstream reason;
                reason << error.table << " misses at slew " << error.slew << " ns, load " << error.load << " pF by "
                       << std::setprecision(3) << error.error_ps() << " ps (" << error.error_pct() << "%)";
                work.outcome.reason = reason.str();
                break;
            }
        }
        // OpenSTA times a cell that lacks an arc with no path through that input
        // and no warning, so an arc that misses takes its cell out with it
        std::vector<std::string> missing;
        for (const auto& work : cell.arcs)
            if (work.left_out) missing.push_back(work.arc.name());
        if (!cell.failed && !missing.empty()) {
            cell.failed = true;
            cell.outcome.reason = "arc " + missing.front() + (missing.size() > 1 ? " and others are" : " is") +
                                  " left out, and the cell is not written without it";
        }
        if (!cell.failed) {
            try {
                outcome.library.cells.push_back(build_cell(context, cell));
                cell.outcome.written = true;
            } catch (const std::exception& error) {
                cell.outcome.reason = error.what();
                cell.outcome.error = true;
            }
        }

        // arcs as written, left out, and the disable arcs listed
        for (auto& work : cell.arcs) {
            work.outcome.written = cell.outcome.written && !work.left_out;
            cell.outcome.arcs.push_back(work.outcome);
        }
        for (const auto& arc : cell.listed) {
            ArcOutcome listed;
            listed.name = arc.name();
            listed.reason = "not written: nothing moves the output once the driver is off, so it has no crossing";
            cell.outcome.arcs.push_back(listed);
        }
        std::cout << "characterised " << cell.full_name << ": " << cell.outcome.transients << " transients, "
                  << std::fixed << std::setprecision(1) << cell.outcome.ngspice_seconds << " s of ngspice"
                  << std::defaultfloat << std::setprecision(6) << (cell.outcome.written ? "" : ", left out") << std::endl;
        outcome.cells.push_back(cell.outcome);
    }
    return outcome;
}

std::string growth_report(const Outcome& outcome, const Options& options) {
    std::ostringstream report;
    report << "# " << outcome.library.name << "\n\n";
    report << "Generated by `esker-pi characterise --library " << options.library << " --corner " << options.corner
           << (options.grow ? " --grow" : "") << (options.grid_from.empty() ? "" : " --grid-from " + options.grid_from)
           << "`.\n\n";
    report << "| cell | written | transients | ngspice (s) |\n";
    report << "|---|---|---|---|\n";
    for (const auto& cell : outcome.cells)
        report << "| " << cell.name << " | " << (cell.written ? "yes" : "no") << " | " << cell.transients << " | "
               << std::fixed << std::setprecision(1) << cell.ngspice_seconds << std::defaultfloat
               << std::setprecision(6) << " |\n";

    report << "\n| cell | arc | written | grid (slew x load) | growth rounds |\n";
    report << "|---|---|---|---|---|\n";
    for (const auto& cell : outcome.cells)
        for (const auto& arc : cell.arcs)
            report << "| " << cell.name << " | " << arc.name << " | " << (arc.written ? "yes" : "no") << " | "
                   << (arc.grid.slews.empty() ? std::string("none")
                                              : std::to_string(arc.grid.slews.size()) + " x " +
                                                    std::to_string(arc.grid.loads.size()))
                   << " | " << arc.rounds << " |\n";

    bool any_capacitance = false;
    for (const auto& cell : outcome.cells) any_capacitance = any_capacitance || !cell.output_capacitance.empty();
    if (any_capacitance) {
        report << "\nThree-state output capacitance with the driver off:\n\n";
        report << "| cell | pin | capacitance (fF) |\n|---|---|---|\n";
        for (const auto& cell : outcome.cells)
            for (const auto& [pin, value] : cell.output_capacitance)
                report << "| " << cell.name << " | " << pin << " | " << std::setprecision(4) << value * 1000.0
                       << " |\n";
    }

    bool any_worst = false;
    for (const auto& cell : outcome.cells)
        for (const auto& arc : cell.arcs) any_worst = any_worst || !arc.worst.empty();
    if (any_worst) {
        report << "\nWorst midpoint of each table against ngspice (bound: 5% or 2 ps):\n\n";
        report << "| cell | table | slew index (ns) | load (pF) | table (ps) | ngspice (ps) | error (ps) | error (%) |\n";
        report << "|---|---|---|---|---|---|---|---|\n";
        for (const auto& cell : outcome.cells)
            for (const auto& arc : cell.arcs)
                for (const auto& error : arc.worst)
                    report << "| " << cell.name << " | " << error.table << " | " << std::setprecision(4) << error.slew
                           << " | " << error.load << " | " << error.table_value * 1000 << " | "
                           << error.simulated * 1000 << " | " << std::setprecision(3) << error.error_ps() << " | "
                           << error.error_pct() << " |\n";
    }
    for (const auto& cell : outcome.cells) {
        if (!cell.written) report << "\n" << cell.name << " left out: " << cell.reason << "\n";
        for (const auto& arc : cell.arcs)
            if (!arc.written && cell.written) report << "\n" << cell.name << " " << arc.name << " left out: " << arc.reason << "\n";
    }
    return report.str();
}

}  // namespace esker::characterise
