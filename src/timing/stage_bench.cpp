// The stage bench
#include "timing/stage_bench.h"

#include "characterise/deck.h"
#include "characterise/measure.h"
#include "characterise/runner.h"
#include "config/pending.h"
#include "config/text_file.h"
#include "config/toml_file.h"
#include "interconnect/bench_setup.h"
#include "interconnect/net.h"
#include "interconnect/spef.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace esker::timing {

using characterise::Assignment;
using characterise::spice_number;
using interconnect::Comparison;
using interconnect::Ladder;
using interconnect::Pi;

using config::need_text;

namespace {

std::string quote(const std::string& text) { return "'" + text + "'"; }

std::string fixed(double value, int digits) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string number_text(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

}  // namespace

StageBenchSetup read_stage_bench(const std::string& path) {
    const toml::table document = config::read_toml(path);
    const toml::table* table = document["stage"].as_table();
    if (!table) throw std::runtime_error(path + ": needs a [stage] table");
    const std::string where = config::line_of(path, *table) + " [stage]";
    config::allow_keys(*table, {"receiver", "receiver_input", "receiver_output", "input_slews", "liberty", "tcl",
                                "deck", "block", "driver", "net"},
                       where);

    StageBenchSetup setup;
    setup.receiver = need_text(*table, "receiver", where);
    setup.receiver_input = need_text(*table, "receiver_input", where);
    setup.receiver_output = need_text(*table, "receiver_output", where);
    setup.liberty = need_text(*table, "liberty", where);
    setup.tcl = need_text(*table, "tcl", where);
    setup.deck = need_text(*table, "deck", where);
    setup.block = need_text(*table, "block", where);

    setup.input_slews = interconnect::read_input_slews(*table, where);

    // drivers, each with its switching input and side levels
    const auto* drivers = (*table)["driver"].as_array();
    if (!drivers || drivers->empty()) throw std::runtime_error(where + ": needs at least one [[stage.driver]]");
    std::set<std::string> cells;
    for (const auto& node : *drivers) {
        const auto* entry = node.as_table();
        if (!entry) throw std::runtime_error(where + ": a [[stage.driver]] is not a table");
        const std::string at = config::line_of(path, node) + " [[stage.driver]]";
        config::allow_keys(*entry, {"cell", "input", "side"}, at);
        StageDriver driver;
        driver.cell = need_text(*entry, "cell", at);
        driver.input = need_text(*entry, "input", at);
        if (const auto* side = (*entry)["side"].as_table()) {
            for (const auto& [pin, level] : *side) {
                auto value = level.value<int64_t>();
                if (!value || (*value != 0 && *value != 1))
                    throw std::runtime_error(at + ": side level of " + std::string(pin.str()) + " must be 0 or 1");
                driver.side[std::string(pin.str())] = *value == 1;
            }
        } else if ((*entry).contains("side")) {
            throw std::runtime_error(at + ": side must be a table of pins and levels");
        }
        if (!cells.insert(driver.cell).second) throw std::runtime_error(at + ": driver " + driver.cell + " repeats");
        setup.drivers.push_back(driver);
    }

    // sample nets
    const auto* nets = (*table)["net"].as_array();
    if (!nets || nets->empty()) throw std::runtime_error(where + ": needs at least one [[stage.net]]");
    std::set<std::string> names;
    for (const auto& node : *nets) {
        const auto* entry = node.as_table();
        if (!entry) throw std::runtime_error(where + ": a [[stage.net]] is not a table");
        const std::string at = config::line_of(path, node) + " [[stage.net]]";
        config::allow_keys(*entry, {"name", "case", "wire", "length", "drivers"}, at);
        StageNet net;
        net.net = interconnect::read_bench_net(*entry, at, names);
        if (const auto* only = (*entry)["drivers"].as_array()) {
            for (const auto& cell : *only) {
                auto name = cell.value<std::string>();
                if (!name || !cells.count(*name))
                    throw std::runtime_error(at + ": drivers must name drivers of [[stage.driver]]");
                net.drivers.push_back(*name);
            }
        }
        setup.nets.push_back(net);
    }
    return setup;
}

std::vector<StageDriver> net_drivers(const StageBenchSetup& setup, const StageNet& net) {
    std::vector<StageDriver> drivers;
    for (const auto& driver : setup.drivers)
        if (net.drivers.empty() || std::count(net.drivers.begin(), net.drivers.end(), driver.cell))
            drivers.push_back(driver);
    return drivers;
}

const TimingArc& stage_arc(const Cell& cell, const std::string& output, const StageDriver& driver,
                           const characterise::Function& function) {
    // the sense the side state gives the input
    Assignment low = driver.side, high = driver.side;
    low[driver.input] = false;
    high[driver.input] = true;
    const bool from = function.evaluate(low), to = function.evaluate(high);
    if (from == to)
        throw std::runtime_error(cell.name + ": " + driver.input + " does not switch " + output + " with that side state");
    const std::string sense = to ? "positive_unate" : "negative_unate";

    const Pin* pin = cell.pin(output);
    if (!pin) throw std::runtime_error(cell.name + " has no pin " + output);
    std::vector<const TimingArc*> found;
    for (const auto& arc : pin->timing)
        if (arc.related_pin == driver.input && arc.timing_type == "combinational" && arc.timing_sense == sense)
            found.push_back(&arc);

    // a when that the side state meets settles a tie
    if (found.size() > 1) {
        std::vector<const TimingArc*> met;
        for (const auto* arc : found)
            if (!arc->when.empty() && characterise::Function(arc->when).evaluate(driver.side)) met.push_back(arc);
        found = met;
    }
    if (found.size() != 1)
        throw std::runtime_error(cell.name + ": " + std::to_string(found.size()) + " " + sense + " arcs from " +
                                 driver.input + " to " + output + " fit the side state");
    return *found.front();
}

Pi ceff_pi(const Ladder& loaded, double driver_capacitance) {
    if (!(driver_capacitance >= 0.0)) throw std::runtime_error("driver output capacitance must not be negative");
    Ladder ladder = loaded;
    ladder.capacitance.front() += driver_capacitance;
    if (ladder.segments() == 0 || ladder.total_resistance() == 0.0) return Pi{ladder.total_capacitance(), 0.0, 0.0};
    return interconnect::pi_model(interconnect::driving_point_moments(ladder));
}

std::string StagePoint::where() const {
    return library + " " + driver + " " + net + " slew " + number_text(input_slew * 1e9) + " ns " + edge;
}

std::string StagePoint::key() const {
    return library + "/" + driver + "/" + net + "/" + edge + "/" + number_text(input_slew * 1e9);
}

namespace {

Comparison compared(const std::string& where, double value, double reference) {
    Comparison comparison;
    comparison.where = where;
    comparison.value = value * 1e9;
    comparison.reference = reference * 1e9;
    const double difference = std::abs(comparison.value - comparison.reference);
    comparison.ratio = difference / interconnect::stage_bound(comparison.reference);
    comparison.relative = difference == 0.0 ? 0.0 : difference / std::abs(comparison.reference);
    return comparison;
}

}  // namespace

std::vector<Comparison> stage_comparisons(const std::vector<StagePoint>& points, Source source) {
    std::vector<Comparison> comparisons;
    for (const auto& point : points) {
        const double value = source == Source::own   ? point.own.far_crossing
                             : source == Source::kit ? point.kit.far_crossing
                                                     : point.opensta.stage_delay;
        comparisons.push_back(compared(point.where(), value, point.spice.stage_delay));
    }
    return comparisons;
}

std::vector<Comparison> receiver_slew_comparisons(const std::vector<StagePoint>& points) {
    std::vector<Comparison> comparisons;
    for (const auto& point : points)
        comparisons.push_back(compared(point.where(), point.own.receiver_slew, point.spice.receiver_slew));
    return comparisons;
}

StageListed listed_stage_misses(const std::string& pending, const std::string& corner) {
    const std::string prefix = "esker:stage:";
    StageListed listed;
    for (const auto& row : config::pending_rows(pending, prefix)) {
        const std::string at = pending + ": line " + std::to_string(row.line) + ": " + prefix + row.item;
        std::vector<std::string> parts;
        std::istringstream item(row.item);
        for (std::string part; std::getline(item, part, '/');) parts.push_back(part);
        const bool empty = std::any_of(parts.begin(), parts.end(), [](const std::string& part) { return part.empty(); });
        if (parts.size() == 2 && !empty) {
            listed.drivers.insert(row.item);
            continue;
        }
        if (parts.size() != 6 || empty || (parts[3] != "rise" && parts[3] != "fall"))
            throw std::runtime_error(at + " must name a library and a driver, as in esker:stage:hdll/a21oi_2, or "
                                          "a point, as in esker:stage:hd/nand3_1/li_50um/fall/0.075/tt");
        if (parts[5] != corner) continue;

        // the reason starts with the measured error, such as "6.1%"
        const auto error = config::leading_percent(row.first);
        if (!error) throw std::runtime_error(at + " must give its measured error first, as in 6.1%");
        listed.points[row.item.substr(0, row.item.rfind('/'))] = *error;
    }
    return listed;
}

namespace {

std::string substitute(std::string text, const std::vector<std::pair<std::string, std::string>>& fields) {
    for (const auto& [field, value] : fields)
        for (auto at = text.find(field); at != std::string::npos; at = text.find(field, at + value.size()))
            text.replace(at, field.size(), value);
    return text;
}

// one driver of one library on one net, with its ladder and both edges' points
struct Stage {
    const StageNet* net = nullptr;
    interconnect::Net built;
    std::size_t first_point = 0;     // its points in the result, slews by input edges
};

struct DriverWork {
    std::string library;
    std::string cell;                // full name
    std::string output;
    const StageDriver* driver = nullptr;
    bool positive = true;
    std::string netlist;
    std::vector<Stage> stages;
    std::string folder;
};

// a cell's single output and its function
std::pair<std::string, characterise::Function> output_of(const characterise::Setup& setup, const std::string& cell) {
    const characterise::CellSetup& found = setup.cell(cell);
    if (found.outputs.size() != 1) throw std::runtime_error(cell + ": a stage driver needs exactly one output");
    return {found.outputs.front().first, characterise::Function(found.outputs.front().second)};
}

// the node of each subcircuit port
std::string port_nodes(const std::string& netlist, const std::string& cell, const std::map<std::string, std::string>& nodes) {
    std::string text;
    for (const auto& port : characterise::subckt_ports(netlist, cell)) {
        const auto found = nodes.find(port);
        std::string node;
        if (found != nodes.end())
            node = found->second;
        else if (port == "VPWR" || port == "VPB")
            node = "vpwr";
        else if (port == "VGND" || port == "VNB")
            node = "vgnd";
        else
            throw std::runtime_error(cell + ": no node for port " + port + " of " + netlist);
        text += node + " ";
    }
    return text;
}

struct Edge {
    std::string input;               // rise, fall
    std::string output;
};

std::vector<Edge> edges_of(bool positive) {
    return {{"rise", positive ? "rise" : "fall"}, {"fall", positive ? "fall" : "rise"}};
}

// ramp of a real input slew over the library's input slew thresholds, s
double input_ramp(const Conventions& conventions, const std::string& edge, double slew) {
    const double span = edge == "rise" ? conventions.slew_upper_rise - conventions.slew_lower_rise
                                       : conventions.slew_upper_fall - conventions.slew_lower_fall;
    return slew / (span / 100.0);
}

constexpr double input_start = 50e-12;

// the deck of one driver: every net's stage, both edges at each slew
std::string stage_deck(const characterise::Setup& setup, const characterise::Corner& corner,
                       const StageBenchSetup& bench, const Library& own, const DriverWork& work,
                       const std::vector<StagePoint>& points, const std::string& receiver_netlist,
                       const std::string& receiver, std::vector<std::string>& names) {
    const Conventions& conventions = own.conventions;
    const double vdd = corner.vdd;
    auto at = [&](double percent) { return spice_number(vdd * percent / 100.0); };
    const std::string deck_template = characterise::read_text(bench.deck);
    const std::string block_template = characterise::read_text(bench.block);

    // the receiver's output carries one more of its own input pins
    const double fanout = interconnect::pin_capacitance(own, receiver, bench.receiver_input, "rise");
    std::ostringstream stages, wires;
    for (std::size_t index = 0; index < work.stages.size(); ++index) {
        const Stage& stage = work.stages[index];
        const std::string net = stage.net->net.name;
        std::map<std::string, std::string> driver_nodes{{work.driver->input, "in"}, {work.output, "near_" + net}};
        for (const auto& [pin, level] : work.driver->side) driver_nodes[pin] = level ? "vpwr" : "vgnd";
        stages << "xdriver_" << net << " " << port_nodes(work.netlist, work.cell, driver_nodes) << work.cell << "\n"
               << "xwire_" << net << " near_" << net << " far_" << net << " wire_" << net << "\n"
               << "xreceiver_" << net << " "
               << port_nodes(receiver_netlist, receiver,
                             {{bench.receiver_input, "far_" + net}, {bench.receiver_output, "out_" + net}})
               << receiver << "\n"
               << "cfanout_" << net << " out_" << net << " 0 " << spice_number(fanout) << "\n";
        wires << interconnect::spice_subcircuit(stage.built.wire, "wire_" + net);
    }

    // one transient for each slew and input edge, from the operating point of its first level
    std::ostringstream blocks;
    const auto edges = edges_of(work.positive);
    for (std::size_t slew_index = 0; slew_index < bench.input_slews.size(); ++slew_index) {
        for (std::size_t edge_index = 0; edge_index < edges.size(); ++edge_index) {
            const Edge& edge = edges[edge_index];
            const double slew = bench.input_slews[slew_index] * 1e-9;
            const double ramp = input_ramp(conventions, edge.input, slew);
            const bool rises = edge.input == "rise";
            const bool output_rises = edge.output == "rise";

            // length and step from the tables at each net's whole load and its ladder's Elmore delay,
            // never from the pi, so that a fault in the reduction can't cut a run short
            double longest = 0.0, sharpest = ramp;
            for (const auto& stage : work.stages) {
                const StagePoint& point = points[stage.first_point + slew_index * edges.size() + edge_index];
                const double expected = point.lumped.delay + point.lumped.slew +
                                        2.0 * interconnect::elmore_delays(stage.built.rise.loaded).back();
                longest = std::max(longest, expected);
                sharpest = std::min(sharpest, point.lumped.slew);
            }
            const double stop = input_start + ramp + longest + 50e-12;
            const double step = std::clamp(sharpest / 10.0, 0.1e-12, stop / 1000.0);

            const std::string id = "s" + std::to_string(slew_index) + (rises ? "r" : "f");
            const std::string in_at = at(rises ? conventions.input_threshold_rise : conventions.input_threshold_fall);
            const std::string out_at = at(output_rises ? conventions.output_threshold_rise : conventions.output_threshold_fall);
            const std::string receive_at = at(output_rises ? conventions.input_threshold_rise : conventions.input_threshold_fall);
            const std::string from = output_rises ? at(conventions.slew_lower_rise) : at(conventions.slew_upper_fall);
            const std::string to = output_rises ? at(conventions.slew_upper_rise) : at(conventions.slew_lower_fall);
            std::ostringstream measures;
            for (std::size_t index = 0; index < work.stages.size(); ++index) {
                const std::string net = work.stages[index].net->net.name;
                const std::string name = id + "_n" + std::to_string(index);
                measures << "meas tran " << name << "_d trig v(in) val=" << in_at << " " << edge.input
                         << "=1 targ v(near_" << net << ") val=" << out_at << " " << edge.output << "=1\n"
                         << "meas tran " << name << "_t trig v(in) val=" << in_at << " " << edge.input
                         << "=1 targ v(far_" << net << ") val=" << receive_at << " " << edge.output << "=1\n"
                         << "meas tran " << name << "_s trig v(near_" << net << ") val=" << from << " " << edge.output
                         << "=1 targ v(near_" << net << ") val=" << to << " " << edge.output << "=1\n"
                         << "meas tran " << name << "_r trig v(far_" << net << ") val=" << from << " " << edge.output
                         << "=1 targ v(far_" << net << ") val=" << to << " " << edge.output << "=1\n";
                for (const char* part : {"_d", "_t", "_s", "_r"}) names.push_back(name + part);
            }
            std::string text = measures.str();
            text.pop_back();
            blocks << characterise::fill(block_template,
                                         {{"edge", rises ? "rising" : "falling"},
                                          {"slew", spice_number(slew)},
                                          {"ramp", spice_number(ramp)},
                                          {"low", spice_number(rises ? 0.0 : vdd)},
                                          {"high", spice_number(rises ? vdd : 0.0)},
                                          {"step", spice_number(step)},
                                          {"stop", spice_number(stop)},
                                          {"measures", text}},
                                         bench.block);
        }
    }

    std::string includes = ".include \"" + fs::absolute(work.netlist).string() + "\"";
    if (receiver_netlist != work.netlist) includes += "\n.include \"" + fs::absolute(receiver_netlist).string() + "\"";
    std::string stage_text = stages.str(), wire_text = wires.str(), block_text = blocks.str();
    stage_text.pop_back();
    wire_text.pop_back();
    block_text.pop_back();
    return characterise::fill(deck_template,
                              {{"title", work.cell + " on the stage nets at " + corner.name +
                                             ", written by esker-pi bench stage"},
                               {"models", setup.models},
                               {"process", corner.process},
                               {"netlists", includes},
                               {"temperature", spice_number(corner.temperature)},
                               {"vdd", spice_number(vdd)},
                               {"t0", spice_number(input_start)},
                               {"stages", stage_text},
                               {"wires", wire_text},
                               {"blocks", block_text}},
                              bench.deck);
}

// a stage's instance names in the OpenSTA netlist
std::string stage_name(const std::string& driver, const std::string& net) { return driver + "_" + net; }

// the Verilog and SPEF of every stage of one library
void write_timing_files(const StageBenchSetup& bench, const std::string& prefix, const std::vector<DriverWork>& works,
                        const fs::path& folder, std::string& stages) {
    std::ostringstream verilog;
    verilog << "// generated by esker-pi bench stage\nmodule top (in);\n  input in;\n";
    interconnect::Spef spef;
    spef.design = "top";
    for (const auto& work : works)
        for (const auto& stage : work.stages) {
            const std::string name = stage_name(work.driver->cell, stage.net->net.name);
            verilog << "  wire n_" << name << ", o_" << name << ";\n";
            verilog << "  " << work.cell << " d_" << name << " (." << work.driver->input << "(in), ." << work.output
                    << "(n_" << name << ")";
            for (const auto& [pin, level] : work.driver->side) verilog << ", ." << pin << "(1'b" << (level ? 1 : 0) << ")";
            verilog << ");\n";
            verilog << "  " << prefix << bench.receiver << " r_" << name << " (." << bench.receiver_input << "(n_" << name
                    << "), ." << bench.receiver_output << "(o_" << name << "));\n";
            spef.detailed.push_back(interconnect::detailed_net(stage.built.wire, "n_" + name,
                                                               {"d_" + name + ":" + work.output, 'O', work.cell},
                                                               {"r_" + name + ":" + bench.receiver_input, 'I', ""}));
            stages += (stages.empty() ? "" : " ") + name + " d_" + name + "/" + work.output + " r_" + name + "/" +
                      bench.receiver_input;
        }
    verilog << "endmodule\n";
    config::write_text((folder / "top.v").string(), verilog.str());
    interconnect::write_spef_file(spef, (folder / "stage.spef").string());
}

}  // namespace

StageLines parse_stage_lines(const std::string& text, const std::string& source) {
    StageLines times;
    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        if (line.rfind("stage ", 0) != 0) continue;
        std::istringstream words(line);
        std::string tag, slew, name, edge, labels[4], rest;
        double values[4];
        words >> tag >> slew >> name >> edge;
        bool good = static_cast<bool>(words);
        for (int index = 0; good && index < 4; ++index) good = static_cast<bool>(words >> labels[index] >> values[index]);
        good = good && !(words >> rest) && labels[0] == "driver_delay" && labels[1] == "driver_slew" &&
               labels[2] == "stage_delay" && labels[3] == "receiver_slew" && (edge == "rise" || edge == "fall");
        for (double value : values) good = good && std::isfinite(value);
        if (!good) throw std::runtime_error(source + ":" + std::to_string(number) + ": garbled stage line '" + line + "'");
        StageTimes found{values[0] * 1e-9, values[1] * 1e-9, (values[2] - values[0]) * 1e-9, values[2] * 1e-9,
                         values[3] * 1e-9};
        if (!times.emplace(std::make_tuple(slew, name, edge), found).second)
            throw std::runtime_error(source + ":" + std::to_string(number) + ": second stage line for " + name);
    }
    return times;
}

StageBenchResult run_stage_bench(const stack::Stack& stack, const field::InterconnectSetup& interconnect,
                                 const StageBenchSetup& setup, const characterise::Setup& characterise,
                                 const StageListed& listed, const StageRun& run) {
    const characterise::Corner& corner = characterise.corner(run.corner);
    std::vector<interconnect::BenchNet> bench_nets;
    for (const auto& net : setup.nets) bench_nets.push_back(net.net);
    const auto wires = interconnect::solve_wires(stack, interconnect, bench_nets);

    // each library's own Liberty, read once, and its drivers' stages
    struct LibraryWork {
        std::string key;
        std::string prefix;
        std::string own_path;
        Library own;
        std::vector<DriverWork> works;
    };
    StageBenchResult result;
    std::vector<LibraryWork> libraries;
    for (const auto& [key, library] : characterise.libraries) {
        const std::string own_path = substitute(setup.liberty, {{"{library}", key}, {"{conditions}", corner.conditions}});
        const Library own = read_library_file(own_path);
        const auto kit_path = library.kit.find(run.corner);
        if (kit_path == library.kit.end()) throw std::runtime_error("no kit Liberty of " + key + " at " + run.corner);
        const Library kit = read_library_file(kit_path->second);
        const std::string receiver = library.prefix + setup.receiver;
        std::vector<DriverWork> works;

        for (const auto& driver : setup.drivers) {
            DriverWork work;
            work.library = key;
            work.cell = library.prefix + driver.cell;
            work.driver = &driver;
            const Cell* own_cell = own.cell(work.cell);
            if (!own_cell) {
                if (!listed.drivers.count(key + "/" + driver.cell))
                    throw std::runtime_error(own_path + " has no " + work.cell +
                                             ", and signoff/pending does not list esker:stage:" + key + "/" + driver.cell);
                result.left_out.push_back(key + "/" + driver.cell);
                continue;
            }
            const Cell* kit_cell = kit.cell(work.cell);
            if (!kit_cell) throw std::runtime_error(kit_path->second + " has no " + work.cell);
            const auto [output, function] = output_of(characterise, driver.cell);
            work.output = output;
            const TimingArc& own_arc = stage_arc(*own_cell, output, driver, function);
            const TimingArc& kit_arc = stage_arc(*kit_cell, output, driver, function);
            work.positive = own_arc.timing_sense == "positive_unate";
            work.netlist = characterise.netlist(work.cell);
            const interconnect::CellPin driver_pin{work.cell, output};

            for (const auto& net : setup.nets) {
                const auto drivers = net_drivers(setup, net);
                if (std::none_of(drivers.begin(), drivers.end(),
                                 [&](const StageDriver& candidate) { return candidate.cell == driver.cell; }))
                    continue;
                const interconnect::WireSection& wire = wires.at(net.net.name);
                const interconnect::NetSpec spec{net.net.name, interconnect::wire_resistance(stack, wire.layer, wire.width),
                                                 wire.capacitance, net.net.length};
                const double own_rise = interconnect::pin_capacitance(own, receiver, setup.receiver_input, "rise");
                const double own_fall = interconnect::pin_capacitance(own, receiver, setup.receiver_input, "fall");
                const auto drive = interconnect::table_drive(own, work.cell, output, setup.input_slews.front() * 1e-9,
                                                             interconnect::net_load(spec, std::max(own_rise, own_fall)));
                Stage stage;
                stage.net = &net;
                stage.built = interconnect::build_net(spec, own_rise, own_fall, drive);
                stage.first_point = result.points.size();

                // both tables on the same wire, each with its own Liberty's pins
                for (double slew_ns : setup.input_slews) {
                    for (const Edge& edge : edges_of(work.positive)) {
                        StagePoint point;
                        point.library = key;
                        point.driver = driver.cell;
                        point.net = net.net.name;
                        point.edge = edge.output;
                        point.input_edge = edge.input;
                        point.input_slew = slew_ns * 1e-9;
                        point.segments = stage.built.search.segments;
                        const double wire_capacitance = stage.built.wire.total_capacitance();
                        point.load = interconnect::total_load(own, driver_pin, {{receiver, setup.receiver_input}},
                                                              wire_capacitance, edge.output);
                        point.lumped = arc_tables(own.conventions, own_arc, edge.output, point.input_slew)(point.load);
                        for (auto [library_model, arc, time] :
                             {std::tuple{&own, &own_arc, &point.own}, std::tuple{&kit, &kit_arc, &point.kit}}) {
                            Ladder loaded = stage.built.wire;
                            loaded.capacitance.back() +=
                                interconnect::pin_capacitance(*library_model, receiver, setup.receiver_input, edge.output);
                            const Pi pi = ceff_pi(loaded, interconnect::output_capacitance(*library_model, driver_pin, edge.output));
                            try {
                                *time = stage_delay(loaded, pi,
                                                    arc_tables(library_model->conventions, *arc, edge.output, point.input_slew),
                                                    edge_thresholds(library_model->conventions, edge.output));
                            } catch (const std::runtime_error& error) {
                                throw std::runtime_error(point.where() + (library_model == &own ? " own" : " kit") +
                                                         " tables: " + error.what());
                            }
                        }
                        result.points.push_back(point);
                    }
                }
                work.stages.push_back(stage);
            }
            if (!work.stages.empty()) works.push_back(work);
        }
        libraries.push_back({key, library.prefix, own_path, own, works});
    }
    if (!run.simulate) return result;

    // one deck per library and driver
    std::vector<std::string> folders;
    std::vector<std::vector<std::string>> names;
    std::vector<const DriverWork*> decks;
    for (auto& [key, prefix, own_path, own, works] : libraries) {
        const std::string receiver = prefix + setup.receiver;
        for (auto& work : works) {
            work.folder = (fs::path(run.work) / key / work.driver->cell).string();
            fs::remove_all(work.folder);
            fs::create_directories(work.folder);
            names.emplace_back();
            characterise::write_text((fs::path(work.folder) / "deck.sp").string(),
                                     stage_deck(characterise, corner, setup, own, work, result.points,
                                                characterise.netlist(receiver), receiver, names.back()));
            folders.push_back(work.folder);
            decks.push_back(&work);
        }
    }
    const auto runs = characterise::run_decks_cached(folders, run.jobs, (fs::path(run.work) / "jobs.txt").string(),
                                                     characterise.spinit, run.cache, fs::current_path().string());
    const auto& seconds = runs.seconds;

    // each deck's measures into its points
    for (std::size_t index = 0; index < decks.size(); ++index) {
        const DriverWork& work = *decks[index];
        const std::string deck = (fs::path(work.folder) / "deck.sp").string();
        const auto values = characterise::require_measures(
            characterise::read_text((fs::path(work.folder) / "run.log").string()), names[index], deck);
        const auto edges = edges_of(work.positive);
        for (std::size_t stage_index = 0; stage_index < work.stages.size(); ++stage_index)
            for (std::size_t slew = 0; slew < setup.input_slews.size(); ++slew)
                for (std::size_t edge = 0; edge < edges.size(); ++edge) {
                    StagePoint& point = result.points[work.stages[stage_index].first_point + slew * edges.size() + edge];
                    const std::string name = "s" + std::to_string(slew) + (edges[edge].input == "rise" ? "r" : "f") + "_n" +
                                             std::to_string(stage_index);
                    point.spice.driver_delay = values.at(name + "_d");
                    point.spice.stage_delay = values.at(name + "_t");
                    point.spice.wire_delay = point.spice.stage_delay - point.spice.driver_delay;
                    point.spice.driver_slew = values.at(name + "_s");
                    point.spice.receiver_slew = values.at(name + "_r");
                }
        if (!std::isfinite(seconds[index])) throw std::runtime_error(deck + " did not run");
        if (!runs.cached[index] && !run.cache.empty()) characterise::keep_run(work.folder, run.cache, runs.keys[index]);
        result.ngspice_seconds += seconds[index];
        result.transients += static_cast<int>(setup.input_slews.size() * edges.size());
    }
    result.decks = static_cast<int>(decks.size());
    result.cached = runs.hits;

    // OpenSTA's own delay calculator on the *D_NET of every stage, one run per library
    for (auto& [key, prefix, own_path, own, works] : libraries) {
        if (works.empty()) continue;
        const Conventions& conventions = own.conventions;
        const fs::path folder = fs::path(run.work) / key / "sta";
        fs::create_directories(folder);
        std::string stages;
        write_timing_files(setup, prefix, works, folder, stages);

        // OpenSTA takes a slew as the table index, so the real slews go in and come out divided by the derate
        std::string slews;
        for (double slew : setup.input_slews) slews += (slews.empty() ? "" : " ") + number_text(slew / conventions.slew_derate);
        const fs::path log = folder / "sta.log";
        const std::string command = "cd " + quote(folder.string()) + " && ESKER_LIBERTY=" +
                                    quote(fs::absolute(own_path).string()) + " ESKER_SLEWS=" + quote(slews) +
                                    " ESKER_STAGES=" + quote(stages) + " sta -no_init -no_splash -exit " +
                                    quote(fs::absolute(setup.tcl).string()) + " > sta.log 2>&1";
        const int status = std::system(command.c_str());
        const std::string text = characterise::read_text(log.string());
        if (status != 0) throw std::runtime_error("OpenSTA failed on " + folder.string() + ", see " + log.string());
        result.messages += interconnect::count_messages(text);
        const auto times = parse_stage_lines(text, log.string());
        for (auto& point : result.points) {
            if (point.library != key) continue;
            const auto found = times.find({number_text(point.input_slew * 1e9 / conventions.slew_derate),
                                           stage_name(point.driver, point.net), point.edge});
            if (found == times.end()) throw std::runtime_error(log.string() + ": no stage line for " + point.where());
            point.opensta = found->second;
            point.opensta.driver_slew *= conventions.slew_derate;
            point.opensta.receiver_slew *= conventions.slew_derate;
        }
    }
    return result;
}

std::vector<Comparison> gated_comparisons(const std::vector<StagePoint>& points, const StageListed& listed,
                                          std::vector<std::string>& notes) {
    const auto all = stage_comparisons(points, Source::own);
    std::map<std::string, std::size_t> index_of;
    for (std::size_t index = 0; index < points.size(); ++index) index_of[points[index].key()] = index;

    // a listed point stays out only while it misses within the margin of its listed error
    std::set<std::string> out;
    for (const auto& [key, error] : listed.points) {
        const auto found = index_of.find(key);
        if (found == index_of.end()) throw std::runtime_error("listed stage miss " + key + " is not a point of this run");
        const Comparison& measured = all[found->second];
        if (measured.ratio <= 1.0)
            notes.push_back("listed stage miss " + key + " is within the bound now and counts, so its pending row can go");
        else if (std::abs(measured.relative - error) > stage_listed_margin)
            notes.push_back("listed stage miss " + key + " has moved from its listed " + fixed(100.0 * error, 2) +
                            "% to " + fixed(100.0 * measured.relative, 2) + "% and counts");
        else {
            notes.push_back("listed stage miss " + key + " is left out of the figure at " +
                            fixed(100.0 * measured.relative, 2) + "%");
            out.insert(key);
        }
    }
    std::vector<Comparison> gated;
    for (std::size_t index = 0; index < points.size(); ++index)
        if (!out.count(points[index].key())) gated.push_back(all[index]);
    if (gated.empty()) throw std::runtime_error("every stage point is left out, so the figure has nothing to hold");
    return gated;
}

namespace {

std::string signed_percent(double value, double reference) {
    const double difference = 100.0 * (value - reference) / reference;
    return (difference >= 0.0 ? "+" : "") + fixed(difference, 2);
}

std::string femto_text(double farad, bool extrapolated) {
    return fixed(farad * 1e15, 2) + (extrapolated ? " (x)" : "");
}

std::string pico(double second) { return fixed(second * 1e12, 1); }

const StagePoint* twin_of(const std::vector<StagePoint>& points, const StagePoint& point, const std::string& library) {
    for (const auto& candidate : points)
        if (candidate.library == library && candidate.driver == point.driver && candidate.net == point.net &&
            candidate.edge == point.edge && candidate.input_slew == point.input_slew)
            return &candidate;
    return nullptr;
}

// the error of largest magnitude, signed
double worst_signed(const std::vector<double>& errors) {
    double worst = 0.0;
    for (double error : errors)
        if (std::abs(error) > std::abs(worst)) worst = error;
    return worst;
}

}  // namespace

std::string ceff_report(const StageBenchResult& result, const std::string& variant, bool with_spice) {
    std::ostringstream text;
    std::vector<std::string> libraries;
    for (const auto& point : result.points)
        if (std::find(libraries.begin(), libraries.end(), point.library) == libraries.end())
            libraries.push_back(point.library);
    const std::string first = libraries.empty() ? "" : libraries.front();
    const std::string second = libraries.size() > 1 ? libraries[1] : "";

    // worst error of each driver and net, each library beside the other
    if (with_spice) {
        text << "## Worst stage delay error\n\n"
             << "The largest stage delay error over both input slews and both edges of each driver and net, in percent "
                "of ngspice, from the Ceff driver with the project's own tables (own) and with the kit's tables (kit), "
                "and from OpenSTA's own delay calculator on the project's Liberty and `*D_NET` SPEF.\n\n"
             << "| driver | net |";
        for (const auto& library : libraries) text << " " << library << " own | " << library << " kit | " << library << " OpenSTA |";
        text << "\n|---|---|";
        for (std::size_t column = 0; column < 3 * libraries.size(); ++column) text << "---|";
        text << "\n";
        std::vector<std::pair<std::string, std::string>> cases;
        for (const auto& point : result.points)
            if (std::find(cases.begin(), cases.end(), std::pair{point.driver, point.net}) == cases.end())
                cases.emplace_back(point.driver, point.net);
        for (const auto& [driver, net] : cases) {
            text << "| " << driver << " | " << net << " |";
            for (const auto& library : libraries) {
                std::vector<double> own, kit, sta;
                for (const auto& point : result.points)
                    if (point.library == library && point.driver == driver && point.net == net) {
                        own.push_back(100.0 * (point.own.far_crossing - point.spice.stage_delay) / point.spice.stage_delay);
                        kit.push_back(100.0 * (point.kit.far_crossing - point.spice.stage_delay) / point.spice.stage_delay);
                        sta.push_back(100.0 * (point.opensta.stage_delay - point.spice.stage_delay) / point.spice.stage_delay);
                    }
                if (own.empty())
                    text << " | | |";
                else
                    text << " " << fixed(worst_signed(own), 2) << " | " << fixed(worst_signed(kit), 2) << " | "
                         << fixed(worst_signed(sta), 2) << " |";
            }
            text << "\n";
        }
        text << "\n";
    }

    // hd beside its hdll twin
    text << "## Effective capacitance and stage delay\n\n"
         << "Each driver of " << first << (second.empty() ? "" : " beside its " + second + " twin") << " on the "
         << variant << " stack, with the project's own tables: the delay Ceff, the stage delay";
    if (with_spice) text << " and its ngspice value and error";
    text << ". Edges are the driver output's, slews the input's real 20 to 80% time. (x) marks a lookup outside "
            "a table.\n\n| driver | net | slew ns | edge |";
    for (const auto& library : libraries) {
        text << " " << library << " Ceff fF | " << library << " stage ps |";
        if (with_spice) text << " " << library << " ngspice ps | " << library << " error % |";
    }
    text << "\n|---|---|---|---|";
    for (std::size_t column = 0; column < (with_spice ? 4 : 2) * libraries.size(); ++column) text << "---|";
    text << "\n";
    for (const auto& point : result.points) {
        if (point.library != first) continue;
        text << "| " << point.driver << " | " << point.net << " | " << number_text(point.input_slew * 1e9) << " | "
             << point.edge << " |";
        for (const auto& library : libraries) {
            const StagePoint* twin = twin_of(result.points, point, library);
            if (!twin) {
                text << (with_spice ? " | | | |" : " | |");
                continue;
            }
            text << " " << femto_text(twin->own.ceff.delay_capacitance, twin->own.ceff.extrapolated) << " | "
                 << pico(twin->own.far_crossing) << " |";
            if (with_spice)
                text << " " << pico(twin->spice.stage_delay) << " | "
                     << signed_percent(twin->own.far_crossing, twin->spice.stage_delay) << " |";
        }
        text << "\n";
    }

    // every figure of every point
    text << "\n## Every point\n\n"
         << "Load is the net's total capacitance by the own Liberty, N the ladder's segments, Ceff and slew Ceff the two "
            "effective capacitances, R the driver resistance of the tail. Times are in ps from the input's crossing.\n\n"
         << "| library | driver | net | slew ns | edge | N | load fF | Ceff fF | slew Ceff fF | R ohm | driver delay | "
            "driver slew | wire | stage | receiver slew | kit Ceff fF | kit stage |";
    if (with_spice)
        text << " ngspice driver delay | ngspice driver slew | ngspice wire | ngspice stage | ngspice receiver slew | "
                "OpenSTA driver delay | OpenSTA stage |";
    text << "\n|";
    for (int column = 0; column < (with_spice ? 24 : 17); ++column) text << "---|";
    text << "\n";
    for (const auto& point : result.points) {
        const StageDelay& own = point.own;
        text << "| " << point.library << " | " << point.driver << " | " << point.net << " | "
             << number_text(point.input_slew * 1e9) << " | " << point.edge << " | " << point.segments << " | "
             << fixed(point.load * 1e15, 2) << " | " << femto_text(own.ceff.delay_capacitance, own.ceff.extrapolated)
             << " | " << fixed(own.ceff.slew_capacitance * 1e15, 2) << " | " << fixed(own.ceff.resistance, 0) << " | "
             << pico(own.ceff.delay) << " | " << pico(own.ceff.slew) << " | " << pico(own.wire_delay) << " | "
             << pico(own.far_crossing) << " | " << pico(own.receiver_slew) << " | "
             << femto_text(point.kit.ceff.delay_capacitance, point.kit.ceff.extrapolated) << " | "
             << pico(point.kit.far_crossing) << " |";
        if (with_spice)
            text << " " << pico(point.spice.driver_delay) << " | " << pico(point.spice.driver_slew) << " | "
                 << pico(point.spice.wire_delay) << " | " << pico(point.spice.stage_delay) << " | "
                 << pico(point.spice.receiver_slew) << " | " << pico(point.opensta.driver_delay) << " | "
                 << pico(point.opensta.stage_delay) << " |";
        text << "\n";
    }
    return text.str();
}

}  // namespace esker::timing
