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

// What one transient gives for one edge, in ns, real slew ns, J and C
struct Edge {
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

struct CellWork {
    CellSetup setup;
    std::string full_name;
    std::string netlist;
    std::vector<std::string> ports;
    double area = 0.0;
    const timing::Cell* kit = nullptr;
    std::vector<Arc> arcs;
    std::vector<Assignment> leakage_states;
    std::map<std::string, double> leakage_nw;  // when -> nW
    std::map<Point, Sample> samples;
    Grid grid;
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
    std::string cell_template;
    std::string leakage_template;
    std::string transient_template;
};

// Capacitance attached for a load index. None of the outputs built so far
// has a capacitance of its own, so the index is all external.
double external_load(double index_pf) {
    return attached_load(index_pf, 0.0);
}

// Find the kit's arc that the point's expected timing comes from
const timing::TimingArc& kit_arc(const CellWork& cell, const Arc& arc) {
    if (!cell.kit) throw std::runtime_error(cell.full_name + " is not in the kit library");
    const timing::Pin* pin = cell.kit->pin(arc.output);
    if (pin)
        for (const auto& timing : pin->timing)
            if (timing.related_pin == arc.input) return timing;
    throw std::runtime_error("the kit has no arc " + arc.input + "->" + arc.output + " for " +
                             cell.full_name);
}

double ramp_ns(const timing::Conventions& conventions, double slew_index) {
    double span = (conventions.slew_upper_rise - conventions.slew_lower_rise) / 100.0;
    return slew_index * conventions.slew_derate / span;
}

std::string levels_lines(const CellWork& cell, const Assignment& low, const Assignment& high, double vdd) {
    std::ostringstream lines;
    for (const auto& input : cell.setup.inputs) {
        lines << "alterparam " << lower(input) << "_lo=" << spice_number(low.at(input) ? vdd : 0.0) << "\n";
        lines << "alterparam " << lower(input) << "_hi=" << spice_number(high.at(input) ? vdd : 0.0) << "\n";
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

// Deck for one cell: leakage states on the first round, then the points
std::string build_deck(const Context& context, const CellWork& cell, const std::vector<Point>& points,
                       bool with_leakage, std::vector<std::string>& expected,
                       std::map<std::string, Point>& by_id, std::map<std::string, double>& widths) {
    const double vdd = context.corner.vdd;
    const auto& conventions = context.conventions;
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
            blocks << fill(context.leakage_template, fields, "decks/leakage.sp") << "\n";
            expected.push_back(id);
            expected.push_back(id + "_check");
        }
    }

    // transients
    for (const auto& point : points) {
        const Arc& arc = cell.arcs[point.arc];
        const SideState& state = arc.states[point.state];
        const auto& kit = kit_arc(cell, arc);
        double real_slew = point.slew * conventions.slew_derate;

        // expected timing sets the step and the stop time
        auto look = [&](const char* table) {
            return std::abs(timing::lookup_arc(context.kit.conventions, kit, table, real_slew, point.load).value);
        };
        double delay = std::max(look("cell_rise"), look("cell_fall"));
        double slew_rise = look("rise_transition");
        double slew_fall = look("fall_transition");
        double ramp = ramp_ns(conventions, point.slew);
        double width = 1.3 * (ramp + delay + 6.0 * std::max(slew_rise, slew_fall)) + 0.05;
        double step = std::clamp(std::min(slew_rise, slew_fall) / 20.0, 1e-4, width / 100.0);
        double t1 = input_start_ns + width;
        double stop = t1 + width;

        Assignment low = state.side;
        Assignment high = state.side;
        low[arc.input] = false;
        high[arc.input] = true;

        bool first_rises = state.output_follows;
        auto at = [&](double percent) { return spice_number(vdd * percent / 100.0); };
        std::string first = first_rises ? "rise" : "fall";
        std::string second = first_rises ? "fall" : "rise";
        std::string first_from = first_rises ? at(conventions.slew_lower_rise) : at(conventions.slew_upper_fall);
        std::string first_to = first_rises ? at(conventions.slew_upper_rise) : at(conventions.slew_lower_fall);
        std::string second_from = first_rises ? at(conventions.slew_upper_fall) : at(conventions.slew_lower_rise);
        std::string second_to = first_rises ? at(conventions.slew_lower_fall) : at(conventions.slew_upper_rise);

        std::string id = point_id(number++);
        Fields fields{
            {"input", arc.input},
            {"output", arc.output},
            {"ramp", spice_number(ramp * 1e-9)},
            {"load", spice_number(external_load(point.load) * 1e-12)},
            {"when", when_text(state.side, cell.setup.inputs).empty() ? "none"
                                                                      : when_text(state.side, cell.setup.inputs)},
            {"width", spice_number(width * 1e-9)},
            {"levels", levels_lines(cell, low, high, vdd)},
            {"step", spice_number(step * 1e-9)},
            {"stop", spice_number(stop * 1e-9)},
            {"id", id},
            {"input_node", "in_" + lower(arc.input)},
            {"output_node", "out_" + lower(arc.output)},
            {"input_rise_at", at(conventions.input_threshold_rise)},
            {"input_fall_at", at(conventions.input_threshold_fall)},
            {"output_first_at", at(first_rises ? conventions.output_threshold_rise : conventions.output_threshold_fall)},
            {"output_second_at", at(first_rises ? conventions.output_threshold_fall : conventions.output_threshold_rise)},
            {"first", first},
            {"second", second},
            {"first_from", first_from},
            {"first_to", first_to},
            {"second_from", second_from},
            {"second_to", second_to},
            {"t0", spice_number(input_start_ns * 1e-9)},
            {"t1", spice_number(t1 * 1e-9)},
        };
        blocks << fill(context.transient_template, fields, "decks/transient.sp") << "\n";
        for (const char* suffix : {"_d1", "_s1", "_q1", "_e1", "_d2", "_s2", "_q2", "_e2"})
            expected.push_back(id + suffix);
        by_id[id] = point;
        widths[id] = width;
    }

    // whole deck
    std::ostringstream params, sources, loads, ports;
    for (const auto& input : cell.setup.inputs) {
        std::string name = lower(input);
        params << name << "_lo=0 " << name << "_hi=0 ";
        sources << "vin_" << name << " in_" << name << " 0 pwl(0 {" << name << "_lo} {t0} {" << name
                << "_lo} {t0+ramp} {" << name << "_hi} {t0+width} {" << name << "_hi} {t0+width+ramp} {"
                << name << "_lo})\n";
    }
    for (const auto& [output, function] : cell.setup.outputs)
        loads << "cload_" << lower(output) << " out_" << lower(output) << " 0 {load}\n";
    for (const auto& port : cell.ports) ports << node_of_port(cell, port) << " ";

    std::string params_text = params.str();
    params_text.pop_back();
    std::string ports_text = ports.str();
    ports_text.pop_back();
    std::string sources_text = sources.str();
    sources_text.pop_back();
    std::string loads_text = loads.str();
    loads_text.pop_back();
    std::string blocks_text = blocks.str();
    if (!blocks_text.empty()) blocks_text.pop_back();

    Fields fields{{"title", cell.full_name + " at " + context.corner.name + ", written by esker-pi characterise"},
                  {"models", context.setup.models},
                  {"process", context.corner.process},
                  {"netlist", fs::absolute(cell.netlist).string()},
                  {"temperature", spice_number(context.corner.temperature)},
                  {"vdd", spice_number(vdd)},
                  {"t0", spice_number(input_start_ns * 1e-9)},
                  {"levels", params_text},
                  {"sources", sources_text},
                  {"ports", ports_text},
                  {"cell", cell.full_name},
                  {"loads", loads_text},
                  {"blocks", blocks_text}};
    return fill(context.cell_template, fields, "decks/cell.sp");
}

// Read one round's results into the cell; a failure stops the cell
void collect(const Context& context, CellWork& cell, const std::string& deck_path, const std::string& log_path,
             const std::vector<std::string>& expected, const std::map<std::string, Point>& by_id,
             const std::map<std::string, double>& widths) {
    std::string log_text;
    try {
        log_text = read_text(log_path);
    } catch (const std::exception&) {
        throw std::runtime_error(deck_path + ": ngspice wrote no log");
    }
    auto values = require_measures(log_text, expected, deck_path);
    const double vdd = context.corner.vdd;
    const double derate = context.conventions.slew_derate;

    for (std::size_t index = 0; index < cell.leakage_states.size(); ++index) {
        std::string id = "leak_s" + std::to_string(index);
        auto found = values.find(id);
        if (found == values.end()) continue;
        std::string when = when_text(cell.leakage_states[index], cell.setup.inputs);
        cell.leakage_nw[when] = converged_leakage(found->second, values.at(id + "_check"), deck_path + " " + id) * 1e9;
    }

    for (const auto& [id, point] : by_id) {
        Sample sample;
        sample.width_ns = widths.at(id);
        sample.input_rising.delay = values.at(id + "_d1") * 1e9;
        sample.input_rising.slew = values.at(id + "_s1") * 1e9 / derate;
        sample.input_rising.charge = -values.at(id + "_q1");
        sample.input_rising.energy = -values.at(id + "_e1") * vdd;
        sample.input_falling.delay = values.at(id + "_d2") * 1e9;
        sample.input_falling.slew = values.at(id + "_s2") * 1e9 / derate;
        sample.input_falling.charge = values.at(id + "_q2");
        sample.input_falling.energy = -values.at(id + "_e2") * vdd;
        if (sample.input_rising.slew <= 0.0 || sample.input_falling.slew <= 0.0)
            throw std::runtime_error(deck_path + ": point " + id + " has a slew of zero or less");
        cell.samples[point] = sample;
    }
}

// The edge of a sample in which the output rises or falls
const Edge& output_edge(const Sample& sample, const SideState& state, bool output_rises) {
    bool input_rises = state.output_follows == output_rises;
    return input_rises ? sample.input_rising : sample.input_falling;
}

struct ArcValues {
    double cell_rise = 0.0, cell_fall = 0.0, rise_transition = 0.0, fall_transition = 0.0;
    double rise_power = 0.0, fall_power = 0.0;
};

// Slowest side state for timing, mean over side states for energy
ArcValues arc_values(const Context& context, const CellWork& cell, std::size_t arc_index, double slew, double load) {
    const Arc& arc = cell.arcs[arc_index];
    std::vector<double> delay_rise, delay_fall, slew_rise, slew_fall;
    double power_rise = 0.0, power_fall = 0.0;
    double leakage_w = 0.0;
    for (const auto& [when, value] : cell.leakage_nw) leakage_w += value * 1e-9 / cell.leakage_nw.size();
    const double vdd = context.corner.vdd;

    for (std::size_t state_index = 0; state_index < arc.states.size(); ++state_index) {
        auto found = cell.samples.find(Point{arc_index, state_index, slew, load});
        if (found == cell.samples.end())
            throw std::runtime_error(cell.full_name + ": no sample at slew " + spice_number(slew) + ", load " +
                                     spice_number(load));
        const Sample& sample = found->second;
        const SideState& state = arc.states[state_index];
        const Edge& rise = output_edge(sample, state, true);
        const Edge& fall = output_edge(sample, state, false);
        delay_rise.push_back(rise.delay);
        delay_fall.push_back(fall.delay);
        slew_rise.push_back(rise.slew);
        slew_fall.push_back(fall.slew);

        // internal energy: less leakage, and less the load's CV^2 on the rising edge
        double window_s = sample.width_ns * 1e-9;
        double load_f = external_load(load) * 1e-12;
        power_rise += (rise.energy - leakage_w * window_s - load_f * vdd * vdd) * 1e12;
        power_fall += (fall.energy - leakage_w * window_s) * 1e12;
    }

    ArcValues values;
    values.cell_rise = delay_rise[slowest(delay_rise)];
    values.cell_fall = delay_fall[slowest(delay_fall)];
    values.rise_transition = slew_rise[slowest(slew_rise)];
    values.fall_transition = slew_fall[slowest(slew_fall)];
    values.rise_power = power_rise / arc.states.size();
    values.fall_power = power_fall / arc.states.size();
    return values;
}

std::map<std::string, Table> arc_tables(const Context& context, const CellWork& cell, std::size_t arc_index) {
    std::map<std::string, Table> tables;
    const auto& grid = cell.grid;
    for (const char* name :
         {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"}) {
        Table table;
        table.index1 = grid.slews;
        table.index2 = grid.loads;
        table.values.resize(grid.slews.size(), grid.loads.size());
        tables[name] = table;
    }
    for (std::size_t i = 0; i < grid.slews.size(); ++i) {
        for (std::size_t j = 0; j < grid.loads.size(); ++j) {
            ArcValues values = arc_values(context, cell, arc_index, grid.slews[i], grid.loads[j]);
            tables["cell_rise"].values(i, j) = values.cell_rise;
            tables["cell_fall"].values(i, j) = values.cell_fall;
            tables["rise_transition"].values(i, j) = values.rise_transition;
            tables["fall_transition"].values(i, j) = values.fall_transition;
            tables["rise_power"].values(i, j) = values.rise_power;
            tables["fall_power"].values(i, j) = values.fall_power;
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

    // input pins: capacitance by charge over the swing, median over the grid
    const double vdd = context.corner.vdd;
    for (const auto& input : cell.setup.inputs) {
        std::vector<double> rise, fall;
        for (const auto& [point, sample] : cell.samples) {
            if (cell.arcs[point.arc].input != input) continue;
            rise.push_back(sample.input_rising.charge / vdd * 1e12);
            fall.push_back(sample.input_falling.charge / vdd * 1e12);
        }
        timing::Pin pin;
        pin.name = input;
        pin.direction = "input";
        pin.rise_capacitance = median(rise);
        pin.fall_capacitance = median(fall);
        pin.capacitance = 0.5 * (*pin.rise_capacitance + *pin.fall_capacitance);
        pin.max_transition = cell.grid.slews.back();
        result.pins.push_back(pin);
    }

    // output pins: timing and internal power per arc
    for (const auto& [output, function] : cell.setup.outputs) {
        timing::Pin pin;
        pin.name = output;
        pin.direction = "output";
        pin.function = function;
        pin.max_capacitance = cell.grid.loads.back();
        for (std::size_t arc_index = 0; arc_index < cell.arcs.size(); ++arc_index) {
            const Arc& arc = cell.arcs[arc_index];
            if (arc.output != output) continue;
            auto tables = arc_tables(context, cell, arc_index);
            timing::TimingArc timing_arc;
            timing_arc.related_pin = arc.input;
            timing_arc.timing_sense = arc.timing_sense();
            timing_arc.timing_type = "combinational";
            for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
                timing_arc.tables[name] = tables[name];
            pin.timing.push_back(timing_arc);

            timing::InternalPower power;
            power.related_pin = arc.input;
            power.rise_power = tables["rise_power"];
            power.fall_power = tables["fall_power"];
            pin.internal_power.push_back(power);
        }
        result.pins.push_back(pin);
    }
    return result;
}

Grid grid_of(const timing::Cell& cell, const std::string& source) {
    for (const auto& pin : cell.pins)
        for (const auto& timing : pin.timing)
            for (const auto& [name, table] : timing.tables)
                if (!table.index1.empty() && !table.index2.empty()) return Grid{table.index1, table.index2};
    throw std::runtime_error(source + ": " + cell.name + " has no timing table to take a grid from");
}

std::vector<Point> grid_points(const CellWork& cell, const std::vector<double>& slews,
                               const std::vector<double>& loads) {
    std::vector<Point> points;
    for (std::size_t arc = 0; arc < cell.arcs.size(); ++arc)
        for (std::size_t state = 0; state < cell.arcs[arc].states.size(); ++state)
            for (double slew : slews)
                for (double load : loads) {
                    Point point{arc, state, slew, load};
                    if (!cell.samples.count(point)) points.push_back(point);
                }
    return points;
}

// Run one round: a deck per cell that still needs points, all at once
void run_round(Context& context, std::vector<CellWork>& cells, const std::map<std::string, std::vector<Point>>& wanted,
               int round) {
    std::vector<std::string> folders;
    struct Pending {
        CellWork* cell;
        std::string folder;
        std::vector<std::string> expected;
        std::map<std::string, Point> by_id;
        std::map<std::string, double> widths;
    };
    std::vector<Pending> pending;

    for (auto& cell : cells) {
        if (cell.failed) continue;
        auto found = wanted.find(cell.full_name);
        bool with_leakage = round == 0;
        if ((found == wanted.end() || found->second.empty()) && !with_leakage) continue;
        static const std::vector<Point> none;
        const auto& points = found == wanted.end() ? none : found->second;

        Pending item{&cell, "", {}, {}, {}};
        item.folder = (fs::path(context.options.work) / context.library.key / context.corner.name / cell.setup.name /
                       ("round" + std::to_string(round)))
                          .string();
        fs::remove_all(item.folder);
        fs::create_directories(item.folder);
        try {
            std::string deck = build_deck(context, cell, points, with_leakage, item.expected, item.by_id, item.widths);
            write_text((fs::path(item.folder) / "deck.sp").string(), deck);
        } catch (const std::exception& error) {
            cell.failed = true;
            cell.outcome.reason = error.what();
            cell.outcome.error = true;
            continue;
        }
        cell.outcome.transients += points.size();
        folders.push_back(item.folder);
        pending.push_back(std::move(item));
    }
    if (folders.empty()) return;

    std::cout << "round " << round << ": " << folders.size() << " decks, " << context.options.jobs << " at once"
              << std::endl;
    run_decks(folders, context.options.jobs,
              (fs::path(context.options.work) / context.library.key / context.corner.name /
               ("jobs_round" + std::to_string(round) + ".txt"))
                  .string(),
              context.setup.spinit);

    for (auto& item : pending) {
        try {
            collect(context, *item.cell, (fs::path(item.folder) / "deck.sp").string(),
                    (fs::path(item.folder) / "run.log").string(), item.expected, item.by_id, item.widths);
        } catch (const std::exception& error) {
            item.cell->failed = true;
            item.cell->outcome.reason = error.what();
            item.cell->outcome.error = true;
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

std::vector<Check> midpoints(const Grid& grid) {
    std::vector<Check> checks;
    const auto& s = grid.slews;
    const auto& l = grid.loads;
    for (std::size_t i = 0; i + 1 < s.size(); ++i)
        for (std::size_t j = 0; j < l.size(); ++j) checks.push_back({0.5 * (s[i] + s[i + 1]), l[j], int(i), -1});
    for (std::size_t i = 0; i < s.size(); ++i)
        for (std::size_t j = 0; j + 1 < l.size(); ++j) checks.push_back({s[i], 0.5 * (l[j] + l[j + 1]), -1, int(j)});
    for (std::size_t i = 0; i + 1 < s.size(); ++i)
        for (std::size_t j = 0; j + 1 < l.size(); ++j)
            checks.push_back({0.5 * (s[i] + s[i + 1]), 0.5 * (l[j] + l[j + 1]), int(i), int(j)});
    return checks;
}

// Compare each midpoint with the tables; mark intervals that miss
bool judge_midpoints(const Context& context, CellWork& cell, std::vector<bool>& split_slews,
                     std::vector<bool>& split_loads) {
    split_slews.assign(cell.grid.slews.size() - 1, false);
    split_loads.assign(cell.grid.loads.size() - 1, false);
    cell.outcome.worst.clear();
    bool all_within = true;

    for (std::size_t arc_index = 0; arc_index < cell.arcs.size(); ++arc_index) {
        const Arc& arc = cell.arcs[arc_index];
        auto tables = arc_tables(context, cell, arc_index);
        std::map<std::string, std::vector<MidpointError>> errors;
        for (const auto& check : midpoints(cell.grid)) {
            ArcValues simulated = arc_values(context, cell, arc_index, check.slew, check.load);
            std::map<std::string, double> by_name{{"cell_rise", simulated.cell_rise},
                                                  {"cell_fall", simulated.cell_fall},
                                                  {"rise_transition", simulated.rise_transition},
                                                  {"fall_transition", simulated.fall_transition}};
            for (const auto& [name, value] : by_name) {
                double table_value = timing::lookup(tables[name], check.slew, check.load).value;
                MidpointError error{arc.input + "->" + arc.output + " " + name, check.slew, check.load,
                                    table_value, value};
                errors[name].push_back(error);
                if (!error.within_bound()) {
                    all_within = false;
                    if (check.slew_interval >= 0) split_slews[check.slew_interval] = true;
                    if (check.load_interval >= 0) split_loads[check.load_interval] = true;
                }
            }
        }
        for (const auto& [name, list] : errors) cell.outcome.worst.push_back(list[worst_midpoint(list)]);
    }
    return all_within;
}

std::vector<Point> check_points(const CellWork& cell) {
    std::vector<Point> points;
    for (const auto& check : midpoints(cell.grid))
        for (std::size_t arc = 0; arc < cell.arcs.size(); ++arc)
            for (std::size_t state = 0; state < cell.arcs[arc].states.size(); ++state) {
                Point point{arc, state, check.slew, check.load};
                if (!cell.samples.count(point)) points.push_back(point);
            }
    return points;
}

}  // namespace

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
    if (std::abs(value - check) > leakage_agreement * scale) {
        std::ostringstream message;
        message << what << ": leakage " << value << " W at gmin " << leakage_gmin << " and " << check
                << " W at " << leakage_check_gmin << " differ by more than 2%";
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

Outcome characterise(const Options& options) {
    Context context{options, read_setup(options.setup), {}, {}, {}, {}, "", "", ""};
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
    context.cell_template = read_text((fs::path(options.decks) / "cell.sp").string());
    context.leakage_template = read_text((fs::path(options.decks) / "leakage.sp").string());
    context.transient_template = read_text((fs::path(options.decks) / "transient.sp").string());

    std::unique_ptr<timing::Library> previous;
    if (!options.grid_from.empty())
        previous = std::make_unique<timing::Library>(timing::read_library_file(options.grid_from));

    // cells and their grids
    std::vector<CellWork> cells;
    for (const auto& name : options.cells) {
        CellWork cell;
        cell.setup = context.setup.cell(name);
        cell.full_name = context.library.prefix + name;
        cell.outcome.name = cell.full_name;
        cell.netlist = context.setup.netlists;
        for (auto at = cell.netlist.find("{cell}"); at != std::string::npos; at = cell.netlist.find("{cell}"))
            cell.netlist.replace(at, 6, cell.full_name);
        cell.ports = subckt_ports(cell.netlist, cell.full_name);
        cell.area = lef_area(context.library.lef, cell.full_name);
        cell.kit = context.kit.cell(cell.full_name);
        if (!cell.kit) throw std::runtime_error(cell.full_name + " is not in " + kit_path->second);
        for (const auto& [output, function] : cell.setup.outputs) {
            auto arcs = sensitised_arcs(Function(function), cell.setup.inputs, output);
            cell.arcs.insert(cell.arcs.end(), arcs.begin(), arcs.end());
        }
        cell.leakage_states = all_states(cell.setup.inputs);

        // a cell that growth left out of the committed library stays out
        const timing::Cell* committed = previous ? previous->cell(cell.full_name) : nullptr;
        if (committed) {
            cell.grid = grid_of(*committed, options.grid_from);
        } else if (previous && !options.grow) {
            cell.failed = true;
            cell.outcome.reason = "not in " + options.grid_from + ", so it has no grid to rebuild on";
        } else {
            cell.grid = grid_of(*cell.kit, kit_path->second);
        }
        cells.push_back(std::move(cell));
    }

    // grid points
    int round = 0;
    std::map<std::string, std::vector<Point>> wanted;
    for (const auto& cell : cells) wanted[cell.full_name] = grid_points(cell, cell.grid.slews, cell.grid.loads);
    run_round(context, cells, wanted, round++);

    // growth: check midpoints, split the intervals that miss, run the new points
    if (options.grow) {
        for (int growth = 0;; ++growth) {
            wanted.clear();
            for (const auto& cell : cells)
                if (!cell.failed) wanted[cell.full_name] = check_points(cell);
            run_round(context, cells, wanted, round++);

            wanted.clear();
            for (auto& cell : cells) {
                if (cell.failed) continue;
                std::vector<bool> split_slews, split_loads;
                bool within = judge_midpoints(context, cell, split_slews, split_loads);
                cell.outcome.rounds = growth;
                if (within) continue;
                Grid next{split_intervals(cell.grid.slews, split_slews), split_intervals(cell.grid.loads, split_loads)};
                if (growth >= options.rounds || next.slews.size() > options.most_indices ||
                    next.loads.size() > options.most_indices)
                    continue;
                cell.grid = next;
                wanted[cell.full_name] = grid_points(cell, cell.grid.slews, cell.grid.loads);
            }
            if (wanted.empty()) break;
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
        cell.outcome.grid = cell.grid;
        if (!cell.failed && options.grow) {
            for (const auto& error : cell.outcome.worst) {
                if (error.within_bound()) continue;
                cell.failed = true;
                std::ostringstream reason;
                reason << error.table << " misses at slew " << error.slew << " ns, load " << error.load
                       << " pF by " << std::setprecision(3) << error.error_ps() << " ps ("
                       << error.error_pct() << "%)";
                cell.outcome.reason = reason.str();
                break;
            }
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
    report << "| cell | written | grid (slew x load) | growth rounds | transients |\n";
    report << "|---|---|---|---|---|\n";
    for (const auto& cell : outcome.cells)
        report << "| " << cell.name << " | " << (cell.written ? "yes" : "no") << " | " << cell.grid.slews.size()
               << " x " << cell.grid.loads.size() << " | " << cell.rounds << " | " << cell.transients << " |\n";

    bool any = false;
    for (const auto& cell : outcome.cells) any = any || !cell.worst.empty();
    if (any) {
        report << "\nWorst midpoint of each table against ngspice (bound: 5% or 2 ps):\n\n";
        report << "| cell | table | slew index (ns) | load (pF) | table (ps) | ngspice (ps) | error (ps) | error (%) |\n";
        report << "|---|---|---|---|---|---|---|---|\n";
        for (const auto& cell : outcome.cells)
            for (const auto& error : cell.worst)
                report << "| " << cell.name << " | " << error.table << " | " << std::setprecision(4) << error.slew
                       << " | " << error.load << " | " << error.table_value * 1000 << " | " << error.simulated * 1000
                       << " | " << std::setprecision(3) << error.error_ps() << " | " << error.error_pct() << " |\n";
    }
    for (const auto& cell : outcome.cells)
        if (!cell.written) report << "\n" << cell.name << " left out: " << cell.reason << "\n";
    return report.str();
}

}  // namespace esker::characterise
