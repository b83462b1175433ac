// OpenSTA slew derate tests
#include "characterise/measure.h"
#include "config/text_file.h"
#include "interconnect/ladder.h"
#include "interconnect/net.h"
#include "interconnect/spef.h"
#include "timing/liberty.h"
#include "timing/table.h"

#include "scratch_dir.h"
#include "sta_text.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace fs = std::filesystem;

using namespace esker;

namespace {

const std::string inverter = "sky130_fd_sc_hdll__inv_2";
const std::string liberty = ESKER_SOURCE_DIR "/tests/cases/derate_inverter.lib";

// agreement and separation, relative
constexpr double tolerance = 1e-3;
constexpr double apart = 0.05;

double relative(double value, double reference) { return std::abs(value - reference) / std::abs(reference); }

std::string opposite(const std::string& edge) { return edge == "rise" ? "fall" : "rise"; }

// OpenSTA's arrival and slew at a pin on one edge, in ns
struct Reading {
    double arrival = 0.0;
    double slew = 0.0;
};
using Readings = std::map<std::pair<std::string, std::string>, Reading>;

// Reads the script's "pin PIN EDGE arrival TIME slew TIME" lines. Every OpenSTA message, a time
// unit other than 1ns, a garbled or repeated line and a pin or edge left out throws.
Readings read_pins(const std::string& text, const std::string& source, const std::vector<std::string>& pins) {
    Readings readings;
    bool nanosecond = false;
    for (const TextLine& checked : checked_lines(text, source)) {
        const std::string& where = checked.where;
        const std::string& line = checked.text;
        const std::vector<std::string>& words = checked.words;

        // check the unit
        if (unit_line(checked, "time", "1ns")) {
            nanosecond = true;
            continue;
        }

        // take a pin line
        if (words.empty() || words[0] != "pin") continue;
        if (words.size() != 7 || words[3] != "arrival" || words[5] != "slew" ||
            (words[2] != "rise" && words[2] != "fall") || readings.count({words[1], words[2]}))
            throw std::runtime_error(where + ": cannot parse '" + line + "'");
        readings[{words[1], words[2]}] = {number(words[4], where), number(words[6], where)};
    }
    if (!nanosecond) throw std::runtime_error(source + ": no time unit");
    for (const std::string& pin : pins)
        for (const std::string edge : {"rise", "fall"})
            if (!readings.count({pin, edge})) throw std::runtime_error(source + ": no " + edge + " line for " + pin);
    if (readings.size() != 2 * pins.size()) throw std::runtime_error(source + ": lines for pins not asked for");
    return readings;
}

// The script times the design with report_checks before any get_property, because OpenSTA
// 3.1.0 crashes on a pin's arrival asked for first on a resistive net.
std::string timing_script(const std::string& library, const std::string& slew, const std::vector<std::string>& pins,
                          const std::string& constraints) {
    std::string list;
    for (const std::string& pin : pins) list += (list.empty() ? "" : " ") + pin;
    return "read_liberty {" + library + "}\n"
           "read_verilog top.v\n"
           "link_design top\n"
           "read_spef net.spef\n"
           "report_units\n"
           "set_input_transition " + slew + " [get_ports in]\n" +
           constraints +
           "report_checks -unconstrained > /dev/null\n"
           "foreach edge {rise fall} {\n"
           "    foreach pin {" + list + "} {\n"
           "        set object [get_pins $pin]\n"
           "        puts \"pin $pin $edge arrival [get_property $object arrival_max_$edge]"
           " slew [get_property $object slew_max_$edge]\"\n"
           "    }\n"
           "}\n";
}

// Runs sta on the script in the scratch folder and returns its log. A missing sta, a failed
// run and a timeout throw, so that the test fails.
std::string run_sta(const ScratchDir& scratch, const std::string& script) {
    if (std::system("command -v sta > /dev/null 2>&1") != 0) throw std::runtime_error("sta is not on PATH");
    const std::string stem = fs::path(script).stem().string();
    const std::string log = scratch.file(stem + ".log");
    const std::string command = "cd '" + scratch.path() + "' && timeout 300 sta -no_init -no_splash -exit " + script +
                                " > " + stem + ".log 2>&1";
    std::cout << "  running sta on " << script << "\n";
    const int status = std::system(command.c_str());
    const std::string output = fs::exists(log) ? config::read_text(log) : std::string();
    if (status != 0) throw std::runtime_error("sta failed or timed out on " + script + "\n" + output);
    return output;
}

const timing::TimingArc& arc_of(const timing::Library& library) {
    const timing::Cell* cell = library.cell(inverter);
    if (cell == nullptr) throw std::runtime_error(inverter + " is not in the library");
    const timing::Pin* pin = cell->pin("Y");
    if (pin == nullptr || pin->timing.size() != 1 || pin->timing[0].related_pin != "A")
        throw std::runtime_error(inverter + " has no single arc from A to Y");
    return pin->timing[0];
}

double table_value(const timing::TimingArc& arc, const std::string& table, double index, double load_pf) {
    const timing::Lookup found = timing::lookup(arc.tables.at(table), index, load_pf);
    if (found.extrapolated) throw std::runtime_error(table + " is extrapolated at " + std::to_string(index));
    return found.value;
}

// The same cell in real slews: index_1 and the transition values times the derate, derate 1
timing::Library without_derate(timing::Library library) {
    const double derate = library.conventions.slew_derate;
    for (auto& cell : library.cells)
        for (auto& pin : cell.pins)
            for (auto& arc : pin.timing)
                for (auto& [name, table] : arc.tables) {
                    for (double& index : table.index1) index *= derate;
                    if (name == "rise_transition" || name == "fall_transition") table.values *= derate;
                }
    library.conventions.slew_derate = 1.0;
    library.header_comment = {"Written by the OpenStaDerate tests from derate_inverter.lib, with its slews made real "
                              "and slew_derate_from_library 1."};
    return library;
}

const std::string lumped_netlist =
    "module top (in, out);\n"
    "  input in;\n"
    "  output out;\n"
    "  sky130_fd_sc_hdll__inv_2 driver (.A(in), .Y(out));\n"
    "endmodule\n";

const std::string stage_netlist =
    "module top (in, out);\n"
    "  input in;\n"
    "  output out;\n"
    "  wire net1;\n"
    "  sky130_fd_sc_hdll__inv_2 driver (.A(in), .Y(net1));\n"
    "  sky130_fd_sc_hdll__inv_2 load (.A(net1), .Y(out));\n"
    "endmodule\n";

// The driver feeds the port out, so its load is the one capacitor alone. A *D_NET without
// resistors to a receiver pin would leave out the receiver's pin capacitance.
std::string lumped_spef(double capacitance_ff) {
    std::ostringstream text;
    text << "*SPEF \"IEEE 1481-1998\"\n"
            "*DESIGN \"top\"\n"
            "*DATE \"not recorded\"\n"
            "*VENDOR \"esker-pi\"\n"
            "*PROGRAM \"esker-pi\"\n"
            "*VERSION \"not recorded\"\n"
            "*DESIGN_FLOW \"NAME_SCOPE LOCAL\"\n"
            "*DIVIDER /\n"
            "*DELIMITER :\n"
            "*BUS_DELIMITER [ ]\n"
            "*T_UNIT 1 PS\n"
            "*C_UNIT 1 FF\n"
            "*R_UNIT 1 OHM\n"
            "*L_UNIT 1 HENRY\n"
            "\n"
            "*D_NET out "
         << capacitance_ff
         << "\n"
            "*CONN\n"
            "*P out O\n"
            "*I driver:Y O *D sky130_fd_sc_hdll__inv_2\n"
            "*CAP\n"
            "1 driver:Y "
         << capacitance_ff
         << "\n"
            "*END\n";
    return text.str();
}

}  // namespace

// Under slew_derate_from_library 0.75 OpenSTA 3.1.0 looks the tables up at the set_input_transition
// value as it stands and reports the table's transition value as the slew, derating neither
TEST(OpenStaDerate, SetTransitionIsTheIndexAndSlewsAreTableValues) {
    const timing::Library cells = timing::read_library_file(liberty);
    const timing::TimingArc& arc = arc_of(cells);
    const double derate = cells.conventions.slew_derate;
    ASSERT_EQ(derate, 0.75);
    const std::string slew_text = "0.4";
    const double slew = number(slew_text, "set_input_transition");
    const double wire_ff = 10.0;
    ScratchDir scratch("esker_derate");

    // write the lumped net and the script
    config::write_text(scratch.file("top.v"), lumped_netlist);
    config::write_text(scratch.file("net.spef"), lumped_spef(wire_ff));
    const std::vector<std::string> pins = {"driver/A", "driver/Y"};
    config::write_text(scratch.file("lumped.tcl"), timing_script(liberty, slew_text, pins, ""));
    const double wire = wire_ff * 1e-15;
    std::cout << "  *D_NET out holds " << wire * 1e15 << " fF on driver:Y, set_input_transition " << slew
              << " ns, slew_derate_from_library " << derate << "\n";

    // run sta and read the driver's pins
    const auto readings = read_pins(run_sta(scratch, "lumped.tcl"), scratch.file("lumped.log"), pins);

    const std::vector<std::pair<std::string, double>> indices = {
        {"the set value", slew}, {"the set value over the derate", slew / derate}, {"the set value times the derate", slew * derate}};
    const std::vector<std::pair<std::string, double>> scales = {
        {"as is", 1.0}, {"times the derate", derate}, {"over the derate", 1.0 / derate}};
    for (const std::string edge : {"rise", "fall"}) {
        const Reading& input = readings.at({"driver/A", opposite(edge)});
        const Reading& output = readings.at({"driver/Y", edge});
        const double delay = output.arrival - input.arrival;
        const double load_pf = interconnect::total_load(cells, {inverter, "Y"}, {}, wire, edge) * 1e12;
        std::cout << "  Y " << edge << ": OpenSTA input slew " << input.slew << " ns, delay " << delay
                  << " ns, output slew " << output.slew << " ns on " << load_pf << " pF\n";

        // the port keeps the set value
        EXPECT_LT(relative(input.slew, slew), tolerance) << edge << ": driver/A slew " << input.slew;

        // compare the delay with cell_EDGE at each index
        for (std::size_t index = 0; index < indices.size(); ++index) {
            const double expected = table_value(arc, "cell_" + edge, indices[index].second, load_pf);
            std::cout << "    cell_" << edge << " at " << indices[index].first << " (" << indices[index].second
                      << " ns) is " << expected << " ns, off by " << relative(delay, expected) * 100.0 << "%\n";
            if (index == 0)
                EXPECT_LT(relative(delay, expected), tolerance) << edge << ": delay at " << indices[index].first;
            else
                EXPECT_GT(relative(delay, expected), apart) << edge << ": delay at " << indices[index].first;
        }

        // compare the slew with EDGE_transition at each index and scale
        for (std::size_t index = 0; index < indices.size(); ++index)
            for (std::size_t scale = 0; scale < scales.size(); ++scale) {
                const double expected =
                    table_value(arc, edge + "_transition", indices[index].second, load_pf) * scales[scale].second;
                const std::string reading = "at " + indices[index].first + ", " + scales[scale].first;
                std::cout << "    " << edge << "_transition " << reading << " gives " << expected << " ns, off by "
                          << relative(output.slew, expected) * 100.0 << "%\n";
                if (index == 0 && scale == 0)
                    EXPECT_LT(relative(output.slew, expected), tolerance) << edge << ": slew " << reading;
                else
                    EXPECT_GT(relative(output.slew, expected), apart) << edge << ": slew " << reading;
            }
    }
}

// On a resistive net OpenSTA uses the derate inside its driver model. A stage timed under derate
// 0.75 at the real slew over the derate has the delays of the same cell written in real slews
// under derate 1, and its slews are that cell's times the derate.
TEST(OpenStaDerate, RcStageMatchesTheSameCellWithoutDerate) {
    const timing::Library cells = timing::read_library_file(liberty);
    const double derate = cells.conventions.slew_derate;
    ASSERT_EQ(derate, 0.75);
    const std::string real_text = "0.4";
    const double real = number(real_text, "real slew");
    std::ostringstream index_text;
    index_text.precision(17);
    index_text << real / derate;
    ScratchDir scratch("esker_derate_rc");

    // write the real-slew library, the stage and both scripts
    timing::write_library_file(without_derate(cells), scratch.file("real_slews.lib"));
    interconnect::Spef spef;
    spef.design = "top";
    interconnect::Ladder wire;
    wire.resistance = {2000.0, 2000.0};
    wire.capacitance = {5e-15, 10e-15, 15e-15};
    spef.detailed.push_back(interconnect::detailed_net(wire, "net1", {"driver:Y", 'O', inverter}, {"load:A", 'I', ""}));
    interconnect::write_spef_file(spef, scratch.file("net.spef"));
    config::write_text(scratch.file("top.v"), stage_netlist);
    const std::vector<std::string> pins = {"driver/A", "driver/Y", "load/A", "load/Y"};
    const std::string load = "set_load 0.005 [get_ports out]\n";
    config::write_text(scratch.file("derated.tcl"), timing_script(liberty, index_text.str(), pins, load));
    config::write_text(scratch.file("real.tcl"),
                       timing_script(scratch.file("real_slews.lib"), real_text, pins, load));
    std::cout << "  net1 is 5 fF, 2 kohm, 10 fF, 2 kohm, 15 fF; derate " << derate << " library at "
              << index_text.str() << " ns, derate 1 library at " << real << " ns\n";

    // run both
    const auto derated = read_pins(run_sta(scratch, "derated.tcl"), scratch.file("derated.log"), pins);
    const auto actual = read_pins(run_sta(scratch, "real.tcl"), scratch.file("real.log"), pins);

    // compare arrivals as they are and slews times the derate
    for (const std::string& pin : pins)
        for (const std::string edge : {"rise", "fall"}) {
            const Reading& table = derated.at({pin, edge});
            const Reading& truth = actual.at({pin, edge});
            std::cout << "  " << pin << " " << edge << ": derate " << derate << " arrival " << table.arrival
                      << " ns, slew " << table.slew << " ns (times the derate " << table.slew * derate
                      << " ns); derate 1 arrival " << truth.arrival << " ns, slew " << truth.slew << " ns\n";
            if (truth.arrival != 0.0)
                EXPECT_LT(relative(table.arrival, truth.arrival), tolerance) << pin << " " << edge << ": arrival";
            else
                EXPECT_EQ(table.arrival, 0.0) << pin << " " << edge << ": arrival";
            EXPECT_LT(relative(table.slew * derate, truth.slew), tolerance) << pin << " " << edge << ": slew";
            EXPECT_GT(relative(table.slew, truth.slew), apart) << pin << " " << edge << ": slew as printed";
        }
}
