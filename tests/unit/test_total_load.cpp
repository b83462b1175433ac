// Total load tests
#include "characterise/measure.h"
#include "config/text_file.h"
#include "interconnect/ladder.h"
#include "interconnect/net.h"
#include "interconnect/spef.h"
#include "timing/liberty.h"

#include "expect_failure.h"
#include "scratch_dir.h"
#include "sta_text.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;

using namespace esker;
using namespace esker::interconnect;

namespace {

const std::string buffer = "sky130_fd_sc_hd__ebufn_2";
const std::string inverter = "sky130_fd_sc_hd__inv_2";
const std::string liberty = ESKER_SOURCE_DIR "/tests/cases/ebufn_total_load.lib";

// design review row 5
constexpr double tolerance = 0.01e-15;

bool agrees(double ours, double opensta) { return std::abs(ours - opensta) <= tolerance; }

// Reads driver/Z's Cap on each edge from the script's "begin EDGE" ... "end EDGE" sections of
// report_checks -fields {cap}, in F. Every reader message, a unit other than pF, a section
// missing or repeated, and a driver/Z line that is not "CAP DELAY TIME EDGE driver/Z (CELL)"
// for that edge throws.
std::map<std::string, double> read_loads(const std::string& text, const std::string& source) {
    std::map<std::string, double> loads;
    std::string section;
    bool picofarad = false;
    for (const TextLine& checked : checked_lines(text, source)) {
        const std::string& where = checked.where;
        const std::string& line = checked.text;
        const std::vector<std::string>& words = checked.words;

        // read the unit
        if (unit_line(checked, "capacitance", "1pF")) {
            picofarad = true;
            continue;
        }

        // open and close the sections
        if (words.size() == 2 && words[0] == "begin") {
            if (!section.empty() || (words[1] != "rise" && words[1] != "fall") || loads.count(words[1]))
                throw std::runtime_error(where + ": unexpected '" + line + "'");
            section = words[1];
            continue;
        }
        if (words.size() == 2 && words[0] == "end") {
            if (words[1] != section) throw std::runtime_error(where + ": unexpected '" + line + "'");
            if (!loads.count(section))
                throw std::runtime_error(where + ": section " + section + " ends without a driver/Z line");
            section.clear();
            continue;
        }

        // parse the driver's line of the path
        if (line.find("driver/Z") == std::string::npos) continue;
        if (section.empty()) throw std::runtime_error(where + ": driver/Z line outside a section");
        const std::string edge = section == "rise" ? "^" : "v";
        if (words.size() != 6 || words[3] != edge || words[4] != "driver/Z" || words[5] != "(" + buffer + ")" ||
            loads.count(section))
            throw std::runtime_error(where + ": cannot parse '" + line + "'");
        number(words[1], where);
        number(words[2], where);
        loads[section] = number(words[0], where) * 1e-12;
    }
    if (!section.empty()) throw std::runtime_error(source + ": section " + section + " has no end");
    if (!picofarad) throw std::runtime_error(source + ": no capacitance unit");
    for (const std::string edge : {"rise", "fall"})
        if (!loads.count(edge)) throw std::runtime_error(source + ": no " + edge + " section");
    return loads;
}

const std::string netlist =
    "module top (in, enable, out);\n"
    "  input in;\n"
    "  input enable;\n"
    "  output out;\n"
    "  wire net1;\n"
    "  sky130_fd_sc_hd__ebufn_2 driver (.A(in), .TE_B(enable), .Z(net1));\n"
    "  sky130_fd_sc_hd__inv_2 load (.A(net1), .Y(out));\n"
    "endmodule\n";

const std::string script =
    "read_liberty {" + liberty + "}\n"
    "read_verilog top.v\n"
    "link_design top\n"
    "read_spef dnet.spef\n"
    "report_units\n"
    "set_input_transition 0.1 [get_ports in]\n"
    "foreach edge {rise fall} {\n"
    "    puts \"begin $edge\"\n"
    "    report_checks -unconstrained -${edge}_through [get_pins driver/Z] -fields {cap} -digits 9\n"
    "    puts \"end $edge\"\n"
    "}\n";

}  // namespace

TEST(TotalLoad, DriverOutputCountsWhenItHasCapacitance) {
    timing::Library cells = timing::read_library_file(liberty);
    const CellPin driver{buffer, "Z"};
    const CellPin receiver{inverter, "A"};

    // ebufn_2 Z has its own capacitance on each edge, inv_2 Y none
    EXPECT_NEAR(output_capacitance(cells, driver, "rise"), 2.861e-15, 1e-27);
    EXPECT_NEAR(output_capacitance(cells, driver, "fall"), 2.647e-15, 1e-27);
    EXPECT_EQ(output_capacitance(cells, {inverter, "Y"}, "rise"), 0.0);
    EXPECT_EQ(output_capacitance(cells, {inverter, "Y"}, "fall"), 0.0);

    // sum the wire, receivers and driver by hand
    EXPECT_NEAR(total_load(cells, driver, {receiver}, 12.5e-15, "rise"), (12.5 + 4.912 + 2.861) * 1e-15, 1e-27);
    EXPECT_NEAR(total_load(cells, driver, {receiver}, 12.5e-15, "fall"), (12.5 + 4.488 + 2.647) * 1e-15, 1e-27);
    EXPECT_NEAR(total_load(cells, {inverter, "Y"}, {receiver, receiver}, 12.5e-15, "fall"),
                (12.5 + 2 * 4.488) * 1e-15, 1e-27);
    std::cout << "  ebufn_2 into inv_2 on 12.5 fF: rise "
              << total_load(cells, driver, {receiver}, 12.5e-15, "rise") * 1e15 << " fF, fall "
              << total_load(cells, driver, {receiver}, 12.5e-15, "fall") * 1e15 << " fF\n";

    // fall back on the pin's capacitance when it has no edge values
    for (auto& cell : cells.cells)
        if (cell.name == buffer)
            for (auto& pin : cell.pins)
                if (pin.name == "Z") pin.rise_capacitance = pin.fall_capacitance = std::nullopt;
    EXPECT_NEAR(output_capacitance(cells, driver, "rise"), 2.754e-15, 1e-27);
    EXPECT_NEAR(output_capacitance(cells, driver, "fall"), 2.754e-15, 1e-27);

    expect_failure([&] { output_capacitance(cells, {buffer, "Y"}, "rise"); }, {"no pin Y"});
    expect_failure([&] { output_capacitance(cells, driver, "either"); }, {"rise or fall"});
    expect_failure([&] { total_load(cells, driver, {{inverter, "Y"}}, 1e-15, "rise"); }, {"has no capacitance"});
    expect_failure([&] { total_load(cells, driver, {receiver}, -1e-15, "rise"); }, {"negative"});
}

TEST(TotalLoad, GarbledOpenStaReportsFail) {
    const std::string good = " capacitance 1pF\n"
                             "begin rise\n"
                             "   0.020273000    0.164468631    0.164468631 ^ driver/Z (sky130_fd_sc_hd__ebufn_2)\n"
                             "end rise\n"
                             "begin fall\n"
                             "   0.019634999    0.170354873    0.170354873 v driver/Z (sky130_fd_sc_hd__ebufn_2)\n"
                             "end fall\n";
    const auto loads = read_loads(good, "good.log");
    EXPECT_NEAR(loads.at("rise"), 20.273e-15, 1e-24);
    EXPECT_NEAR(loads.at("fall"), 19.634999e-15, 1e-24);

    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        text.replace(text.find(from), from.size(), to);
        return text;
    };
    expect_failure([&] { read_loads(replaced("0.020273000", "0.0202.73"), "bad.log"); }, {"bad.log:3", "'0.0202.73'"});
    expect_failure([&] { read_loads(replaced("^ driver/Z", "v driver/Z"), "bad.log"); }, {"bad.log:3", "cannot parse"});
    expect_failure([&] { read_loads(replaced("1pF", "1fF"), "bad.log"); }, {"bad.log:1", "1fF"});
    expect_failure([&] { read_loads(replaced("begin fall\n", ""), "bad.log"); }, {"bad.log:5", "outside a section"});
    expect_failure([&] { read_loads(replaced("end fall\n", ""), "bad.log"); }, {"section fall has no end"});
    expect_failure([&] { read_loads(good.substr(0, good.find("begin fall")), "bad.log"); }, {"no fall section"});
    expect_failure([&] { read_loads("Warning: dnet.spef line 3, pin x not found.\n" + good, "bad.log"); },
                   {"bad.log:1", "Warning"});
}

// Design review row 5: esker-pi's total load of an ebufn_2 net equals OpenSTA's for the same
// SPEF and Liberty within 0.01 fF on each edge
TEST(TotalLoad, AgreesWithOpenStaOnAnEbufnNet) {
    ASSERT_EQ(std::system("command -v sta > /dev/null 2>&1"), 0) << "sta is not on PATH";
    const timing::Library cells = timing::read_library_file(liberty);
    ScratchDir scratch("esker_load");

    // write a 12.5 fF wire from the buffer's Z to the inverter's A
    Spef spef;
    spef.design = "top";
    spef.detailed.push_back(detailed_net(uniform_ladder(500.0, 12.5e-15, 4), "net1", {"driver:Z", 'O', buffer},
                                         {"load:A", 'I', ""}));
    write_spef_file(spef, scratch.file("dnet.spef"));
    config::write_text(scratch.file("top.v"), netlist);
    config::write_text(scratch.file("load.tcl"), script);
    const double wire = read_spef_file(scratch.file("dnet.spef")).detailed.at(0).total_capacitance;
    std::cout << "  *D_NET net1 holds " << wire * 1e15 << " fF\n";

    // run sta in the scratch folder
    const std::string log = scratch.file("load.log");
    const std::string command = "cd '" + scratch.path() +
                                "' && timeout 300 sta -no_init -no_splash -exit load.tcl > load.log 2>&1";
    std::cout << "  running sta on " << fs::path(liberty).filename().string() << "\n";
    const int status = std::system(command.c_str());
    const std::string output = fs::exists(log) ? config::read_text(log) : std::string();
    ASSERT_EQ(status, 0) << "sta failed or timed out\n" << output;
    const auto opensta = read_loads(output, log);

    // compare each edge with and without the driver's own capacitance
    for (const std::string edge : {"rise", "fall"}) {
        const double ours = total_load(cells, {buffer, "Z"}, {{inverter, "A"}}, wire, edge);
        const double own = output_capacitance(cells, {buffer, "Z"}, edge);
        const double without = ours - own;
        std::cout << "  " << edge << ": OpenSTA " << opensta.at(edge) * 1e15 << " fF, esker-pi " << ours * 1e15
                  << " fF (off by " << (ours - opensta.at(edge)) * 1e15 << " fF), without driver/Z's " << own * 1e15
                  << " fF " << without * 1e15 << " fF (off by " << (without - opensta.at(edge)) * 1e15 << " fF)\n";
        EXPECT_TRUE(agrees(ours, opensta.at(edge)))
            << edge << ": off by " << (ours - opensta.at(edge)) * 1e15 << " fF";
        EXPECT_FALSE(agrees(without, opensta.at(edge))) << edge << ": the check cannot see the driver's capacitance";
        EXPECT_NEAR(opensta.at(edge) - without, own, tolerance) << edge;
    }
}
