// SPEF writer and reader tests
#include "config/text_file.h"
#include "interconnect/spef.h"
#include "interconnect/net.h"
#include "timing/liberty.h"

#include "expect_failure.h"
#include "scratch_dir.h"

#include <gtest/gtest.h>

#include <stdlib.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;

using esker::interconnect::Connection;
using esker::interconnect::DetailedNet;
using esker::interconnect::Ladder;
using esker::interconnect::Pi;
using esker::interconnect::ReducedNet;
using esker::interconnect::Spef;
using esker::interconnect::detailed_net;
using esker::interconnect::read_spef;
using esker::interconnect::read_spef_file;
using esker::interconnect::reduced_net;
using esker::interconnect::write_spef;
using esker::interconnect::write_spef_file;

using esker::config::read_text;
using esker::config::write_text;

namespace {

const std::string inverter = "sky130_fd_sc_hd__inv_2";

// a 3-segment ladder of unequal values, and a pi on another net
Spef sample() {
    Ladder wire;
    wire.resistance = {100.0 / 3.0, 250.0 / 7.0, 61.25};
    wire.capacitance = {1e-15 / 3.0, 2e-15 / 7.0, 5.5e-15, 1e-15 / 9.0};

    Spef spef;
    spef.design = "top";
    spef.detailed.push_back(detailed_net(wire, "net1", {"driver:Y", 'O', inverter}, {"load:A", 'I', ""}));
    spef.reduced.push_back(reduced_net({2e-15 / 3.0, 1000.0 / 7.0, 11e-15 / 13.0}, 1e-12 / 17.0, "net2", "drive:Y",
                                       "sky130_fd_sc_hd__buf_4", "sink:A"));
    return spef;
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) lines.push_back(line);
    return lines;
}

std::string joined(const std::vector<std::string>& lines) {
    std::string text;
    for (const std::string& line : lines) text += line + "\n";
    return text;
}

std::string first_word(const std::string& line) { return line.substr(0, line.find(' ')); }

// index of the first line from `from` whose first word is `word`
std::size_t find_line(const std::vector<std::string>& lines, const std::string& word, std::size_t from = 0) {
    for (std::size_t index = from; index < lines.size(); ++index)
        if (first_word(lines[index]) == word) return index;
    throw std::logic_error("the sample has no line " + word);
}

// the sample's text with one edit, and the line (from 1) the edit is at
struct Edit {
    std::string text;
    int line = 0;
};

Edit edited(const std::function<std::size_t(std::vector<std::string>&)>& change) {
    std::vector<std::string> lines = lines_of(write_spef(sample()));
    const std::size_t index = change(lines);
    return {joined(lines), static_cast<int>(index) + 1};
}

std::string at(int line) { return "bad.spef:" + std::to_string(line) + ":"; }

void expect_close(double actual, double expected, const std::string& what) {
    EXPECT_LE(std::abs(actual - expected), 1e-9 * std::abs(expected)) << what << ": " << actual << " vs " << expected;
}

}  // namespace

TEST(Spef, DetailedNetFollowsTheLadder) {
    const Spef spef = sample();
    const DetailedNet& net = spef.detailed[0];
    std::cout << "  " << net.capacitors.size() << " capacitors, " << net.resistors.size() << " resistors, total "
              << net.total_capacitance * 1e15 << " fF\n";
    ASSERT_EQ(net.capacitors.size(), 4u);
    ASSERT_EQ(net.resistors.size(), 3u);
    EXPECT_EQ(net.capacitors[0].first, "driver:Y");
    EXPECT_EQ(net.capacitors[1].first, "net1:1");
    EXPECT_EQ(net.capacitors[2].first, "net1:2");
    EXPECT_EQ(net.capacitors[3].first, "load:A");
    EXPECT_EQ(net.resistors[1].first.first, "net1:1");
    EXPECT_EQ(net.resistors[1].first.second, "net1:2");
    expect_close(net.total_capacitance, 1e-15 / 3.0 + 2e-15 / 7.0 + 5.5e-15 + 1e-15 / 9.0, "total");

    const ReducedNet& reduced = spef.reduced[0];
    expect_close(reduced.total_capacitance, 2e-15 / 3.0 + 11e-15 / 13.0, "pi total");
    ASSERT_EQ(reduced.loads.size(), 1u);
    EXPECT_EQ(reduced.loads[0].first, "sink:A");

    Ladder lone;
    lone.capacitance = {1e-15};
    expect_failure([&] { detailed_net(lone, "net1", {"driver:Y", 'O', inverter}, {"load:A", 'I', ""}); },
                   {"net1", "two nodes"});
}

TEST(Spef, WritesAndReadsBack) {
    const Spef spef = sample();
    const std::string text = write_spef(spef);
    EXPECT_EQ(write_spef(spef), text);
    EXPECT_NE(text.find("*DATE \"not recorded\""), std::string::npos);
    const Spef back = read_spef(text, "sample.spef");
    std::cout << "  read " << back.detailed.size() << " *D_NET and " << back.reduced.size() << " *R_NET of design "
              << back.design << " from " << lines_of(text).size() << " lines\n";
    EXPECT_EQ(back.design, "top");
    EXPECT_EQ(back.program, "esker-pi");

    // detailed net
    ASSERT_EQ(back.detailed.size(), 1u);
    const DetailedNet& written = spef.detailed[0];
    const DetailedNet& read = back.detailed[0];
    EXPECT_EQ(read.name, "net1");
    expect_close(read.total_capacitance, written.total_capacitance, "total");
    ASSERT_EQ(read.connections.size(), 2u);
    EXPECT_EQ(read.connections[0].pin, "driver:Y");
    EXPECT_EQ(read.connections[0].direction, 'O');
    EXPECT_EQ(read.connections[0].cell, inverter);
    EXPECT_EQ(read.connections[1].pin, "load:A");
    EXPECT_EQ(read.connections[1].direction, 'I');
    EXPECT_EQ(read.connections[1].cell, "");
    ASSERT_EQ(read.capacitors.size(), written.capacitors.size());
    for (std::size_t index = 0; index < read.capacitors.size(); ++index) {
        EXPECT_EQ(read.capacitors[index].first, written.capacitors[index].first);
        expect_close(read.capacitors[index].second, written.capacitors[index].second, read.capacitors[index].first);
    }
    ASSERT_EQ(read.resistors.size(), written.resistors.size());
    for (std::size_t index = 0; index < read.resistors.size(); ++index) {
        EXPECT_EQ(read.resistors[index].first, written.resistors[index].first);
        expect_close(read.resistors[index].second, written.resistors[index].second, "resistor");
    }

    // reduced net
    ASSERT_EQ(back.reduced.size(), 1u);
    const ReducedNet& pi_written = spef.reduced[0];
    const ReducedNet& pi_read = back.reduced[0];
    EXPECT_EQ(pi_read.name, "net2");
    EXPECT_EQ(pi_read.driver, "drive:Y");
    EXPECT_EQ(pi_read.cell, "sky130_fd_sc_hd__buf_4");
    expect_close(pi_read.total_capacitance, pi_written.total_capacitance, "pi total");
    expect_close(pi_read.pi.near, pi_written.pi.near, "near");
    expect_close(pi_read.pi.resistance, pi_written.pi.resistance, "resistance");
    expect_close(pi_read.pi.far, pi_written.pi.far, "far");
    ASSERT_EQ(pi_read.loads.size(), 1u);
    EXPECT_EQ(pi_read.loads[0].first, "sink:A");
    expect_close(pi_read.loads[0].second, pi_written.loads[0].second, "elmore");
    std::cout << "  near " << pi_read.pi.near * 1e15 << " fF, R " << pi_read.pi.resistance << " ohm, far "
              << pi_read.pi.far * 1e15 << " fF, Elmore " << pi_read.loads[0].second * 1e12 << " ps\n";

    EXPECT_EQ(write_spef(back), text);

    // the file round trip
    ScratchDir scratch("esker_spef");
    write_spef_file(spef, scratch.file("sample.spef"));
    EXPECT_EQ(read_text(scratch.file("sample.spef")), text);
    EXPECT_EQ(write_spef(read_spef_file(scratch.file("sample.spef"))), text);
}

TEST(Spef, OtherUnitsRead) {
    // relabel the units so every figure reads a thousand times larger
    std::string text = write_spef(sample());
    for (const auto& [from, to] : {std::pair<std::string, std::string>{"*T_UNIT 1 PS", "*T_UNIT 1 NS"},
                                   {"*C_UNIT 1 FF", "*C_UNIT 1 PF"},
                                   {"*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"}}) {
        const std::size_t found = text.find(from);
        ASSERT_NE(found, std::string::npos) << from;
        text.replace(found, from.size(), to);
    }
    const Spef spef = sample();
    const Spef back = read_spef(text, "scaled.spef");
    std::cout << "  in PF, KOHM and NS: near " << back.reduced[0].pi.near * 1e15 << " fF, R "
              << back.reduced[0].pi.resistance << " ohm\n";
    expect_close(back.detailed[0].capacitors[2].second, 1e3 * spef.detailed[0].capacitors[2].second, "capacitor");
    expect_close(back.detailed[0].resistors[2].second, 1e3 * spef.detailed[0].resistors[2].second, "resistor");
    expect_close(back.reduced[0].pi.near, 1e3 * spef.reduced[0].pi.near, "near");
    expect_close(back.reduced[0].pi.resistance, 1e3 * spef.reduced[0].pi.resistance, "resistance");
    expect_close(back.reduced[0].loads[0].second, 1e3 * spef.reduced[0].loads[0].second, "elmore");
}

TEST(Spef, GarbledLinesFail) {
    // a capacitor value
    Edit bad = edited([](std::vector<std::string>& lines) {
        const std::size_t index = find_line(lines, "*CAP") + 2;
        lines[index] = lines[index].substr(0, lines[index].rfind(' ')) + " 1.2.3";
        return index;
    });
    expect_failure([&] { read_spef(bad.text, "bad.spef"); }, {at(bad.line), "'1.2.3'"});

    // a pi value
    bad = edited([](std::vector<std::string>& lines) {
        const std::size_t index = find_line(lines, "*C2_R1_C1");
        lines[index] = "*C2_R1_C1 1.2.3 2000 90";
        return index;
    });
    expect_failure([&] { read_spef(bad.text, "bad.spef"); }, {at(bad.line), "'1.2.3'"});

    // a field too many on a resistor
    bad = edited([](std::vector<std::string>& lines) {
        const std::size_t index = find_line(lines, "*RES") + 1;
        lines[index] += " 5";
        return index;
    });
    expect_failure([&] { read_spef(bad.text, "bad.spef"); }, {at(bad.line), "4 fields expected, 5 found"});

    // a field too few on *RC
    bad = edited([](std::vector<std::string>& lines) {
        const std::size_t index = find_line(lines, "*RC");
        lines[index] = "*RC sink:A";
        return index;
    });
    expect_failure([&] { read_spef(bad.text, "bad.spef"); }, {at(bad.line), "3 fields expected, 2 found"});

    // an unknown keyword in each kind of net
    bad = edited([](std::vector<std::string>& lines) {
        const std::size_t index = find_line(lines, "*RES");
        lines.insert(lines.begin() + index, "*BOGUS 1");
        return index;
    });
    expect_failure([&] { read_spef(bad.text, "bad.spef"); }, {at(bad.line), "'*BOGUS'"});
    bad = edited([](std::vector<std::string>& lines) {
        const std::size_t index = find_line(lines, "*LOADS");
        lines.insert(lines.begin() + index, "*BOGUS 1");
        return index;
    });
    expect_failure([&] { read_spef(bad.text, "bad.spef"); }, {at(bad.line), "'*BOGUS'"});

    // a second *END, which the OpenSTA grammar rejects too
    bad = edited([](std::vector<std::string>& lines) {
        lines.push_back("*END");
        return lines.size() - 1;
    });
    expect_failure([&] { read_spef(bad.text, "bad.spef"); }, {at(bad.line), "'*END' outside a net"});
}

TEST(Spef, MissingHeaderKeywordsFail) {
    for (const std::string keyword : {"*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT"}) {
        Edit bad = edited([&](std::vector<std::string>& lines) {
            lines.erase(lines.begin() + find_line(lines, keyword));
            return find_line(lines, "*D_NET");
        });
        expect_failure([&] { read_spef(bad.text, "bad.spef"); }, {at(bad.line), "no " + keyword});
    }
}

TEST(Spef, MissingSectionsFail) {
    // each section of the *D_NET with its entries
    for (const std::string section : {"*CONN", "*CAP", "*RES"}) {
        Edit bad = edited([&](std::vector<std::string>& lines) {
            const std::size_t begin = find_line(lines, section);
            std::size_t end = begin + 1;
            while (lines[end][0] != '*' || lines[end].rfind("*I ", 0) == 0) ++end;
            lines.erase(lines.begin() + begin, lines.begin() + end);
            return begin;
        });
        expect_failure([&] { read_spef(bad.text, "bad.spef"); }, {at(bad.line), "no " + section});
    }

    // each keyword line of the *R_NET
    for (const std::string keyword : {"*DRIVER", "*C2_R1_C1", "*LOADS"}) {
        Edit bad = edited([&](std::vector<std::string>& lines) {
            const std::size_t index = find_line(lines, keyword);
            lines.erase(lines.begin() + index);
            return index;
        });
        expect_failure([&] { read_spef(bad.text, "bad.spef"); }, {at(bad.line), keyword});
    }
}

TEST(Spef, UnclosedNetsFail) {
    // the *D_NET runs into the *R_NET
    Edit bad = edited([](std::vector<std::string>& lines) {
        lines.erase(lines.begin() + find_line(lines, "*END"));
        return find_line(lines, "*R_NET");
    });
    expect_failure([&] { read_spef(bad.text, "bad.spef"); }, {at(bad.line), "*D_NET net1", "no *END"});

    // the *R_NET runs into the end of the file
    bad = edited([](std::vector<std::string>& lines) {
        lines.pop_back();
        return find_line(lines, "*R_NET");
    });
    expect_failure([&] { read_spef(bad.text, "bad.spef"); }, {at(bad.line), "*R_NET net2", "not closed by *END"});
}

TEST(Spef, EmptyOrNetlessFilesFail) {
    expect_failure([] { read_spef("", "empty.spef"); }, {"empty.spef", "empty"});
    expect_failure([] { read_spef("\n  \n", "blank.spef"); }, {"blank.spef", "empty"});

    Edit bad = edited([](std::vector<std::string>& lines) {
        lines.resize(find_line(lines, "*D_NET"));
        return lines.size() - 1;
    });
    expect_failure([&] { read_spef(bad.text, "bad.spef"); }, {at(bad.line), "no net"});

    ScratchDir scratch("esker_spef");
    const std::string absent = scratch.file("absent.spef");
    expect_failure([&] { read_spef_file(absent); }, {absent, "cannot read"});
}

namespace {

struct DriverTiming {
    double arrival = 0.0;   // library time unit
    double slew = 0.0;
};

// Times the rising output of driver/Y with one SPEF file in OpenSTA. report_checks runs
// before get_property, because get_property before timing is updated crashed sta 3.1.0.
DriverTiming time_driver(const ScratchDir& scratch, const std::string& name, const Spef& spef) {
    write_spef_file(spef, scratch.file(name + ".spef"));
    write_text(scratch.file(name + ".tcl"),
               "read_liberty {" ESKER_SOURCE_DIR "/lib/esker_hd__tt_025C_1v80.lib}\n"
               "read_verilog top.v\n"
               "link_design top\n"
               "read_spef " + name + ".spef\n"
               "set_input_transition 0.1 [get_ports in]\n"
               "report_checks -unconstrained > /dev/null\n"
               "puts \"arrival [get_property [get_pins driver/Y] arrival_max_rise]\"\n"
               "puts \"slew [get_property [get_pins driver/Y] slew_max_rise]\"\n");

    // run sta in the scratch folder
    const std::string log = scratch.file(name + ".log");
    const std::string command = "cd '" + scratch.path() + "' && sta -no_init -no_splash -exit " + name + ".tcl > " +
                                name + ".log 2>&1";
    const int status = std::system(command.c_str());
    const std::string output = fs::exists(log) ? read_text(log) : std::string();
    if (status != 0)
        throw std::runtime_error("sta failed on " + name + " with status " + std::to_string(status) + "\n" + output);

    // figures and reader messages
    DriverTiming timing;
    bool arrival = false;
    bool slew = false;
    for (const std::string& line : lines_of(output)) {
        if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
            throw std::runtime_error("sta on " + name + ": " + line);
        std::istringstream words(line);
        std::string label;
        double figure = 0.0;
        words >> label;
        if (label != "arrival" && label != "slew") continue;
        if (!(words >> figure) || !(words >> std::ws).eof())
            throw std::runtime_error("sta on " + name + ": cannot parse '" + line + "'");
        (label == "arrival" ? timing.arrival : timing.slew) = figure;
        (label == "arrival" ? arrival : slew) = true;
    }
    if (!arrival || !slew) throw std::runtime_error("sta on " + name + " printed no arrival or slew\n" + output);
    std::cout << "  " << name << ": arrival " << timing.arrival << ", slew " << timing.slew << "\n";
    return timing;
}

}  // namespace

TEST(Spef, OpenStaReadsTheNearCapacitorFirst) {
    ASSERT_EQ(std::system("command -v sta > /dev/null 2>&1"), 0) << "sta is not on PATH";
    ScratchDir scratch("esker_spef");
    write_text(scratch.file("top.v"),
               "module top (in, out);\n"
               "  input in;\n"
               "  output out;\n"
               "  wire net1;\n"
               "  sky130_fd_sc_hd__inv_2 driver (.A(in), .Y(net1));\n"
               "  sky130_fd_sc_hd__inv_2 load (.A(net1), .Y(out));\n"
               "endmodule\n");

    // load/A's rise capacitance from the same library, which OpenSTA adds on the rising edge
    const auto library = esker::timing::read_library_file(ESKER_SOURCE_DIR "/lib/esker_hd__tt_025C_1v80.lib");
    const double pin_capacitance = esker::interconnect::pin_capacitance(library, inverter, "A", "rise");

    // OpenSTA adds the pin to a *D_NET only, so the ladder's far capacitor leaves it out
    const Pi pi{10e-15, 2000.0, 90e-15};
    Ladder wire;
    wire.resistance = {pi.resistance};
    wire.capacitance = {pi.near, pi.far - pin_capacitance};
    std::cout << "  load/A " << pin_capacitance * 1e15 << " fF, far capacitor of the *D_NET "
              << wire.capacitance[1] * 1e15 << " fF\n";

    Spef detailed;
    detailed.design = "top";
    detailed.detailed.push_back(detailed_net(wire, "net1", {"driver:Y", 'O', inverter}, {"load:A", 'I', ""}));
    Spef reduced;
    reduced.design = "top";
    reduced.reduced.push_back(reduced_net(pi, pi.resistance * pi.far, "net1", "driver:Y", inverter, "load:A"));
    Spef exchanged = reduced;
    exchanged.reduced[0] = reduced_net({pi.far, pi.resistance, pi.near}, pi.resistance * pi.near, "net1",
                                       "driver:Y", inverter, "load:A");

    const DriverTiming ladder = time_driver(scratch, "dnet", detailed);
    const DriverTiming ordered = time_driver(scratch, "rnet", reduced);
    const DriverTiming swapped = time_driver(scratch, "swapped", exchanged);

    const double delay_change = std::abs(ordered.arrival - ladder.arrival) / ladder.arrival;
    const double slew_change = std::abs(ordered.slew - ladder.slew) / ladder.slew;
    const double swapped_change = std::abs(swapped.arrival - ladder.arrival) / ladder.arrival;
    std::cout << "  *R_NET against *D_NET: delay " << 100.0 * delay_change << "%, slew " << 100.0 * slew_change
              << "%, exchanged capacitors: delay " << 100.0 * swapped_change << "%\n";
    EXPECT_LT(delay_change, 0.005);
    EXPECT_LT(slew_change, 0.005);
    EXPECT_GT(swapped_change, 0.05);
}
