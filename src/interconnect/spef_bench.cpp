// The spef bench
#include "interconnect/spef_bench.h"

#include "config/text_file.h"
#include "config/toml_file.h"
#include "interconnect/bench_setup.h"
#include "interconnect/spef.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iomanip>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace esker::interconnect {

using config::read_text;
using config::write_text;

using config::need_text;

namespace {

std::string quote(const std::string& text) { return "'" + text + "'"; }

std::string slew_text(double slew) {
    std::ostringstream text;
    text << slew;
    return text.str();
}

}  // namespace

SpefBenchSetup read_spef_bench(const std::string& path) {
    const toml::table document = config::read_toml(path);
    const toml::table* table = document["spef"].as_table();
    const std::string where = path + " [spef]";
    if (!table) throw std::runtime_error(path + ": needs a [spef] table");

    SpefBenchSetup setup;
    setup.driver = need_text(*table, "driver", where);
    setup.driver_input = need_text(*table, "driver_input", where);
    setup.driver_output = need_text(*table, "driver_output", where);
    setup.receiver = need_text(*table, "receiver", where);
    setup.receiver_input = need_text(*table, "receiver_input", where);
    setup.receiver_output = need_text(*table, "receiver_output", where);
    setup.liberty = need_text(*table, "liberty", where);
    setup.tcl = need_text(*table, "tcl", where);

    setup.input_slews = read_input_slews(*table, where);

    // sample nets
    const auto* nets = (*table)["net"].as_array();
    if (!nets || nets->empty()) throw std::runtime_error(where + ": needs at least one [[spef.net]]");
    std::set<std::string> names;
    for (std::size_t index = 0; index < nets->size(); ++index) {
        const auto* entry = nets->get(index)->as_table();
        const std::string at = where + " net " + std::to_string(index + 1);
        if (!entry) throw std::runtime_error(at + " is not a table");
        setup.nets.push_back(read_bench_net(*entry, at, names));
    }
    return setup;
}

std::vector<double> read_input_slews(const toml::table& table, const std::string& where) {
    const auto* slews = table["input_slews"].as_array();
    if (!slews || slews->empty()) throw std::runtime_error(where + ": needs input_slews");
    std::vector<double> values;
    for (const auto& node : *slews) {
        auto slew = node.value<double>();
        if (!slew || !(*slew > 0.0)) throw std::runtime_error(where + ": input_slews must be positive numbers");
        if (!values.empty() && !(*slew > values.back())) throw std::runtime_error(where + ": input_slews must increase");
        values.push_back(*slew);
    }
    return values;
}

BenchNet read_bench_net(const toml::table& entry, const std::string& at, std::set<std::string>& names) {
    static const std::regex identifier("[A-Za-z_][A-Za-z0-9_]*");
    BenchNet net;
    net.name = need_text(entry, "name", at);
    net.case_path = need_text(entry, "case", at);
    net.wire = need_text(entry, "wire", at);
    net.length = entry["length"].value_or(0.0);
    if (!(net.length > 0.0)) throw std::runtime_error(at + ": length must be positive");
    if (!std::regex_match(net.name, identifier))
        throw std::runtime_error(at + ": name '" + net.name + "' is not a Verilog identifier");
    if (!names.insert(net.name).second) throw std::runtime_error(at + ": name '" + net.name + "' repeats");
    return net;
}

Timings parse_timings(const std::string& text, const std::vector<double>& slews, const std::string& source) {
    Timings timings;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (line.rfind("timing ", 0) != 0) continue;
        const std::string where = source + ":" + std::to_string(number);

        // timing SLEW EDGE driver_delay D driver_slew S wire_delay W load_slew L
        std::istringstream words(line);
        std::string tag, slew, edge, names[4], rest;
        double values[4];
        words >> tag >> slew >> edge;
        bool good = static_cast<bool>(words);
        for (int index = 0; good && index < 4; ++index) good = static_cast<bool>(words >> names[index] >> values[index]);
        good = good && !(words >> rest);
        good = good && names[0] == "driver_delay" && names[1] == "driver_slew" && names[2] == "wire_delay" &&
               names[3] == "load_slew" && (edge == "rise" || edge == "fall");
        for (double value : values) good = good && std::isfinite(value);
        if (!good) throw std::runtime_error(where + ": garbled timing line '" + line + "'");
        if (!timings.emplace(std::make_pair(slew, edge), EdgeTiming{values[0], values[1], values[2], values[3]}).second)
            throw std::runtime_error(where + ": second timing line for slew " + slew + " " + edge);
    }

    // every slew on both edges
    for (double slew : slews)
        for (const std::string edge : {"rise", "fall"})
            if (!timings.count({slew_text(slew), edge}))
                throw std::runtime_error(source + ": no timing line for slew " + slew_text(slew) + " " + edge);
    if (timings.size() != 2 * slews.size()) throw std::runtime_error(source + ": timing lines for slews not asked for");
    return timings;
}

int count_messages(const std::string& text) {
    std::istringstream lines(text);
    std::string line;
    int count = 0;
    while (std::getline(lines, line))
        if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0) ++count;
    return count;
}

double stage_bound(double reference) { return std::max(0.05 * std::abs(reference), 0.002); }

std::vector<Comparison> compare_timings(const Timings& value, const Timings& reference,
                                        const std::vector<std::string>& edges, const std::string& label) {
    std::vector<Comparison> comparisons;
    for (const auto& [key, expected] : reference) {
        if (std::find(edges.begin(), edges.end(), key.second) == edges.end()) continue;
        const auto found = value.find(key);
        if (found == value.end())
            throw std::runtime_error(label + ": no timing for slew " + key.first + " " + key.second);
        const EdgeTiming& got = found->second;
        const std::pair<const char*, std::pair<double, double>> quantities[] = {
            {"driver delay", {got.driver_delay, expected.driver_delay}},
            {"driver slew", {got.driver_slew, expected.driver_slew}},
            {"wire delay", {got.wire_delay, expected.wire_delay}},
            {"load slew", {got.load_slew, expected.load_slew}}};
        for (const auto& [name, pair] : quantities) {
            Comparison comparison;
            comparison.where = label + " slew " + key.first + " ns " + key.second + " " + name;
            comparison.value = pair.first;
            comparison.reference = pair.second;
            comparison.ratio = std::abs(pair.first - pair.second) / stage_bound(pair.second);
            comparison.relative = pair.first == pair.second ? 0.0
                                                            : std::abs(pair.first - pair.second) / std::abs(pair.second);
            comparisons.push_back(comparison);
        }
    }
    if (comparisons.empty()) throw std::runtime_error(label + ": nothing to compare");
    return comparisons;
}

Comparison worst_comparison(const std::vector<Comparison>& comparisons, double Comparison::*figure) {
    if (comparisons.empty()) throw std::runtime_error("no comparison to take the worst of");
    return *std::max_element(comparisons.begin(), comparisons.end(),
                             [&](const Comparison& a, const Comparison& b) { return a.*figure < b.*figure; });
}

namespace {

// runs OpenSTA on one SPEF file and keeps its log
std::pair<Timings, int> time_file(const SpefBenchSetup& setup, const fs::path& folder, const std::string& kind,
                                  const BenchLibrary& library, const fs::path& spef, const std::string& pi) {
    const fs::path log = folder / (kind + ".sta.log");
    std::string slews;
    for (double slew : setup.input_slews) slews += (slews.empty() ? "" : " ") + slew_text(slew);
    std::string command = "cd " + quote(folder.string()) + " && ESKER_LIBERTY=" +
                          quote(fs::absolute(library.liberty).string()) + " ESKER_VERILOG=top.v ESKER_SPEF=" +
                          quote(spef.filename().string()) + " ESKER_SLEWS=" + quote(slews) +
                          " ESKER_PI=" + quote(pi) + " sta -no_init -no_splash -exit " +
                          quote(fs::absolute(setup.tcl).string()) + " > " + quote(log.filename().string()) + " 2>&1";
    const int status = std::system(command.c_str());
    const std::string text = read_text(log.string());
    if (status != 0) throw std::runtime_error("OpenSTA failed on " + (folder / spef.filename()).string() + ", see " + log.string());
    return {parse_timings(text, setup.input_slews, log.string()), count_messages(text)};
}

std::string netlist(const SpefBenchSetup& setup, const BenchLibrary& library, const std::string& net) {
    std::ostringstream text;
    text << "// generated by esker-pi bench spef\n"
         << "module top (in, out);\n  input in;\n  output out;\n  wire " << net << ";\n"
         << "  " << library.prefix << setup.driver << " driver (." << setup.driver_input << "(in), ."
         << setup.driver_output << "(" << net << "));\n"
         << "  " << library.prefix << setup.receiver << " load (." << setup.receiver_input << "(" << net << "), ."
         << setup.receiver_output << "(out));\n"
         << "endmodule\n";
    return text.str();
}

}  // namespace

std::map<std::string, WireSection> solve_wires(const stack::Stack& stack, const field::InterconnectSetup& interconnect,
                                               const std::vector<BenchNet>& nets) {
    // each case once, on one Green's function
    std::map<std::string, geometry::Case> studies;
    std::map<std::string, geometry::Section> sections;
    for (const auto& net : nets)
        if (!studies.count(net.case_path)) {
            studies[net.case_path] = geometry::read_case(net.case_path);
            sections[net.case_path] = geometry::build_section(studies[net.case_path], stack);
        }
    if (studies.empty()) throw std::runtime_error("no net to solve");
    std::vector<geometry::Section> covered;
    for (const auto& [path, section] : sections) covered.push_back(section);
    const field::LayeredGreen green = field::stack_green(stack, covered);
    std::map<std::string, field::CaseResult> solved;
    for (const auto& [path, study] : studies)
        solved[path] = field::solve_case(study, sections[path], interconnect, {false, true, false}, &green);

    // the named wire of each net
    std::map<std::string, WireSection> wires;
    for (const auto& net : nets) {
        const geometry::Case& study = studies[net.case_path];
        const field::CaseResult& result = solved[net.case_path];
        WireSection found;
        int count = 0;
        for (const auto& candidate : study.wires)
            if (candidate.net == net.wire) {
                found.layer = candidate.layer;
                found.width = candidate.width;
                ++count;
            }
        if (count != 1)
            throw std::runtime_error(study.name + ": net '" + net.wire + "' must be exactly one wire, found " +
                                     std::to_string(count));
        if (!result.problems.empty()) throw std::runtime_error(study.name + ": " + result.problems.front());
        const auto& capacitance = result.bem->steps.back().capacitance;
        const auto at = std::find(capacitance.names.begin(), capacitance.names.end(), net.wire);
        if (at == capacitance.names.end()) throw std::runtime_error(study.name + ": no conductor " + net.wire);
        const auto index = at - capacitance.names.begin();
        found.capacitance = capacitance.matrix(index, index);
        wires[net.name] = found;
    }
    return wires;
}

NetRun write_net(const stack::Stack& stack, const SpefBenchSetup& setup, const BenchLibrary& library,
                 const timing::Library& cells, const BenchNet& bench_net, const WireSection& wire,
                 const std::string& folder) {
    const std::string driver = library.prefix + setup.driver;
    const std::string receiver = library.prefix + setup.receiver;
    const double receiver_rise = pin_capacitance(cells, receiver, setup.receiver_input, "rise");
    const double receiver_fall = pin_capacitance(cells, receiver, setup.receiver_input, "fall");
    const NetSpec spec{bench_net.name, wire_resistance(stack, wire.layer, wire.width), wire.capacitance,
                       bench_net.length};

    // drive at the sharpest input slew, on the net's whole load
    const Drive drive = table_drive(cells, driver, setup.driver_output, setup.input_slews.front() * 1e-9,
                                    net_load(spec, std::max(receiver_rise, receiver_fall)));
    NetRun run;
    run.library = library.key;
    run.layer = wire.layer;
    run.width = wire.width;
    run.net = build_net(spec, receiver_rise, receiver_fall, drive);

    // both SPEF files, the subcircuit and the netlist OpenSTA links
    fs::create_directories(folder);
    run.folder = folder;
    const std::string driver_pin = "driver:" + setup.driver_output;
    const std::string load_pin = "load:" + setup.receiver_input;
    Spef detailed;
    detailed.design = "top";
    detailed.detailed.push_back(
        detailed_net(run.net.wire, bench_net.name, {driver_pin, 'O', driver}, {load_pin, 'I', ""}));
    Spef reduced;
    reduced.design = "top";
    reduced.reduced.push_back(
        reduced_net(run.net.rise.pi, run.net.rise.elmore, bench_net.name, driver_pin, driver, load_pin));
    write_spef_file(detailed, (fs::path(folder) / "dnet.spef").string());
    write_spef_file(reduced, (fs::path(folder) / "rnet.spef").string());
    write_text((fs::path(folder) / "wire.sp").string(), spice_subcircuit(run.net.wire, bench_net.name));
    write_text((fs::path(folder) / "top.v").string(), netlist(setup, library, bench_net.name));
    return run;
}

SpefBenchResult run_spef_bench(const stack::Stack& stack, const field::InterconnectSetup& interconnect,
                               const SpefBenchSetup& setup, const std::vector<BenchLibrary>& libraries,
                               const std::string& work) {
    if (libraries.empty()) throw std::runtime_error("spef bench: no library");
    const auto wires = solve_wires(stack, interconnect, setup.nets);

    SpefBenchResult result;
    for (const auto& library : libraries) {
        const timing::Library cells = timing::read_library_file(library.liberty);
        for (const auto& bench_net : setup.nets) {
            const fs::path folder = fs::path(work) / library.key / bench_net.name;
            NetRun run = write_net(stack, setup, library, cells, bench_net, wires.at(bench_net.name), folder.string());

            // the falling edge's pi and Elmore in OpenSTA's units of pF, kohm and ns
            const Reduction& fall = run.net.fall;
            std::ostringstream pi;
            pi << std::setprecision(10) << fall.pi.near * 1e12 << ' ' << fall.pi.resistance * 1e-3 << ' '
               << fall.pi.far * 1e12 << ' ' << fall.elmore * 1e9;

            // OpenSTA on each file
            int messages = 0;
            std::tie(run.detailed, messages) = time_file(setup, folder, "dnet", library, folder / "dnet.spef", "");
            run.messages += messages;
            std::tie(run.reduced, messages) = time_file(setup, folder, "rnet", library, folder / "rnet.spef", "");
            run.messages += messages;
            std::tie(run.commanded, messages) =
                time_file(setup, folder, "rnet_commanded", library, folder / "rnet.spef", pi.str());
            run.messages += messages;

            // file on the rise, commands on the fall
            const std::string label = bench_net.name + " " + library.key;
            const bool pin_dominated = run.net.rise.receiver > run.net.wire.total_capacitance() &&
                                       run.net.fall.receiver > run.net.wire.total_capacitance();
            auto gate = [&](const std::vector<Comparison>& comparisons) {
                for (const auto& comparison : comparisons) {
                    result.gated.push_back(comparison);
                    const bool driver = comparison.where.find(" driver ") != std::string::npos;
                    if (pin_dominated && driver) result.pin_dominated.push_back(comparison);
                }
            };
            gate(compare_timings(run.reduced, run.detailed, {"rise"}, label + " file"));
            gate(compare_timings(run.commanded, run.detailed, {"fall"}, label + " commanded"));
            for (const auto& comparison : compare_timings(run.reduced, run.detailed, {"fall"}, label + " file"))
                result.file_fall.push_back(comparison);
            result.messages += run.messages;
            result.runs.push_back(run);
        }
    }
    return result;
}

namespace {

std::string fixed(double value, int digits) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string general(double value, int digits = 5) {
    std::ostringstream text;
    text << std::setprecision(digits) << value;
    return text.str();
}

}  // namespace

std::string spef_report(const stack::Stack& stack, const SpefBenchSetup& setup, const SpefBenchResult& result) {
    std::ostringstream text;
    text << "# Sample nets, " << field::variant_name(stack) << " stack\n\n"
         << "Each net is one wire of a study cross-section with its neighbours grounded, driven by " << setup.driver
         << " and received by " << setup.receiver
         << " of the library named. C is the wire's Cs diagonal from the finest BEM step, R the plane's sheet "
            "resistance over the width. The moments, the pi and the Elmore delay are those of the ladder with the "
            "receiver's rise capacitance on its far node, as the `*R_NET` file holds them; the falling edge's pi, "
            "reduced with the fall capacitance, is in the second table. The drive is the one that chose N.\n\n";

    // the nets
    text << "| net | library | layer | width um | length um | R ohm/um | C aF/um | R ohm | C fF | pin fF | drive ohm | "
            "ramp ps | N | y1 fF | y2 fF^2 kohm | y3 fF^3 kohm^2 | C_near fF | R_pi ohm | C_far fF | Elmore ps |\n"
         << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& run : result.runs) {
        const Net& net = run.net;
        text << "| " << net.spec.name << " | " << run.library << " | " << run.layer << " | " << general(run.width)
             << " | " << general(net.spec.length) << " | " << fixed(net.spec.resistance, 4) << " | "
             << fixed(net.spec.capacitance, 3) << " | " << fixed(net.wire.total_resistance(), 1) << " | "
             << fixed(net.wire.total_capacitance() * 1e15, 3) << " | " << fixed(net.rise.receiver * 1e15, 4)
             << " | " << fixed(net.drive.resistance, 0) << " | " << fixed(net.drive.ramp_time * 1e12, 1) << " | "
             << net.search.segments << " | " << general(net.rise.moments.y1 * 1e15) << " | "
             << general(net.rise.moments.y2 * 1e27) << " | " << general(net.rise.moments.y3 * 1e39) << " | "
             << fixed(net.rise.pi.near * 1e15, 4) << " | " << fixed(net.rise.pi.resistance, 2) << " | "
             << fixed(net.rise.pi.far * 1e15, 4) << " | " << fixed(net.rise.elmore * 1e12, 3) << " |\n";
    }
    text << "\n| net | library | fall pin fF | C_near fF | R_pi ohm | C_far fF | Elmore ps |\n"
         << "|---|---|---|---|---|---|---|\n";
    for (const auto& run : result.runs) {
        const Reduction& fall = run.net.fall;
        text << "| " << run.net.spec.name << " | " << run.library << " | " << fixed(fall.receiver * 1e15, 4) << " | "
             << fixed(fall.pi.near * 1e15, 4) << " | " << fixed(fall.pi.resistance, 2) << " | "
             << fixed(fall.pi.far * 1e15, 4) << " | " << fixed(fall.elmore * 1e12, 3) << " |\n";
    }

    // OpenSTA's times
    text << "\nOpenSTA's driver delay, driver slew and wire delay in ps from the `*D_NET` file, from the `*R_NET` "
            "file, and from the falling edge's pi and Elmore given by `set_pi_model` and `set_elmore` (commanded). "
            "OpenSTA keeps an `*R_NET` pi under the rising output edge only, so the file's falling edge is timed at "
            "the pin load alone and the gated comparison takes that edge from the commands.\n\n"
         << "| net | library | input slew ns | output edge | D_NET delay | R_NET delay | commanded delay | D_NET slew | "
            "R_NET slew | commanded slew | D_NET wire | R_NET wire | commanded wire |\n"
         << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& run : result.runs)
        for (const auto& [key, detailed] : run.detailed) {
            const EdgeTiming& reduced = run.reduced.at(key);
            const EdgeTiming& commanded = run.commanded.at(key);
            text << "| " << run.net.spec.name << " | " << run.library << " | " << key.first << " | " << key.second
                 << " | " << fixed(detailed.driver_delay * 1e3, 2) << " | " << fixed(reduced.driver_delay * 1e3, 2)
                 << " | " << fixed(commanded.driver_delay * 1e3, 2) << " | " << fixed(detailed.driver_slew * 1e3, 2)
                 << " | " << fixed(reduced.driver_slew * 1e3, 2) << " | " << fixed(commanded.driver_slew * 1e3, 2)
                 << " | " << fixed(detailed.wire_delay * 1e3, 2) << " | " << fixed(reduced.wire_delay * 1e3, 2)
                 << " | " << fixed(commanded.wire_delay * 1e3, 2) << " |\n";
        }

    const Comparison worst = worst_comparison(result.gated);
    const Comparison fall = worst_comparison(result.file_fall);
    const Comparison pinned = worst_comparison(result.pin_dominated, &Comparison::relative);
    text << "\nThe largest `*R_NET` difference from the `*D_NET`, over the stage bound (5% or 2 ps), is "
         << fixed(worst.ratio, 4) << " at " << worst.where << " (" << fixed(worst.value * 1e3, 3) << " against "
         << fixed(worst.reference * 1e3, 3) << " ps). From the file alone the falling edge reaches " << fixed(fall.ratio, 2)
         << " at " << fall.where << ". On the nets whose receiver pin capacitance exceeds the wire's, the driver's delay and "
            "slew from the `*R_NET` differ from the `*D_NET` by at most "
         << fixed(100.0 * pinned.relative, 4) << "% (" << pinned.where << "). OpenSTA printed " << result.messages
         << " warning and error lines.\n";
    return text.str();
}

}  // namespace esker::interconnect
