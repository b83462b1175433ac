// Liberty model, reader and writer
#pragma once

#include "timing/table.h"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace esker::timing {

// Parsed Liberty text

struct Attribute {
    std::string name;
    std::vector<std::string> values;  // one for a simple attribute, unquoted
    bool complex = false;             // name (a, b, ...) ;
    int line = 0;
};

struct Group {
    std::string type;                // library, cell, pin, timing, cell_rise ...
    std::vector<std::string> names;  // the names in parentheses, unquoted
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    const Attribute* attribute(const std::string& name) const;
    std::vector<const Group*> children(const std::string& type) const;
};

// Reads plain or gzip-compressed Liberty. Throws std::runtime_error with the
// file and line on a syntax error.
Group parse_liberty_file(const std::string& path);
Group parse_liberty_text(const std::string& text, const std::string& source_name);

// Library model

struct Conventions {
    double input_threshold_rise = 50.0;  // percent of the swing
    double input_threshold_fall = 50.0;
    double output_threshold_rise = 50.0;
    double output_threshold_fall = 50.0;
    double slew_lower_rise = 20.0;
    double slew_lower_fall = 20.0;
    double slew_upper_rise = 80.0;
    double slew_upper_fall = 80.0;
    double slew_derate = 1.0;  // slew_derate_from_library
};

struct TimingArc {
    std::string related_pin;
    std::string timing_sense;  // positive_unate, negative_unate, non_unate
    std::string timing_type = "combinational";
    std::string when;
    // cell_rise, cell_fall, rise_transition, fall_transition
    std::map<std::string, Table> tables;
};

struct InternalPower {
    std::string related_pin;
    std::string when;
    std::optional<Table> rise_power;  // pJ, output rising or input rising
    std::optional<Table> fall_power;
    std::optional<double> rise_scalar;  // input pins without a table
    std::optional<double> fall_scalar;
};

struct Pin {
    std::string name;
    std::string direction;  // input, output, inout
    std::string function;
    std::string three_state;
    std::optional<double> capacitance;  // pF
    std::optional<double> rise_capacitance;
    std::optional<double> fall_capacitance;
    std::optional<double> max_capacitance;
    std::optional<double> max_transition;
    std::string related_power_pin = "VPWR";
    std::string related_ground_pin = "VGND";
    std::vector<TimingArc> timing;
    std::vector<InternalPower> internal_power;
};

struct PgPin {
    std::string name;
    std::string pg_type;  // primary_power, primary_ground, nwell, pwell
    std::string voltage_name;
};

struct Leakage {
    std::string when;
    double value = 0.0;  // nW
};

struct Cell {
    std::string name;
    double area = 0.0;
    std::vector<PgPin> pg_pins;
    std::vector<Pin> pins;
    std::vector<Leakage> leakage;
    std::optional<double> cell_leakage_power;

    const Pin* pin(const std::string& name) const;
};

struct Library {
    std::string name;
    std::vector<std::string> header_comment;  // lines written in /* */ first
    std::string operating_conditions;         // tt_025C_1v80
    double process = 1.0;
    double temperature = 25.0;
    double voltage = 1.8;
    Conventions conventions;
    std::vector<Cell> cells;

    const Cell* cell(const std::string& name) const;
};

// Builds the model from a parsed library group. Units other than 1ns, 1pf,
// 1nW and 1V are converted. Throws naming the file and line of a table whose
// indices or values don't match.
Library read_library(const Group& library, const std::string& source_name);
Library read_library_file(const std::string& path);

std::string write_library(const Library& library);

// A number as the writer prints it and a reader gets it back, so a run on
// written indices can simulate exactly the points that a rebuild will
double written_value(double value);
void write_library_file(const Library& library, const std::string& path);

// Table use under the library's conventions. A real slew is the time between
// the library's slew thresholds of a ramp; the table index is that time over
// slew_derate_from_library, and a table's transition value times the derate
// is a real slew again.
double slew_index(const Conventions& conventions, double real_slew_ns);
double real_slew(const Conventions& conventions, double table_value_ns);

// Looks a timing table up by real input slew (ns) and total load (pF). Delay
// tables return ns, transition tables a real slew in ns.
Lookup lookup_arc(const Conventions& conventions, const TimingArc& arc,
                  const std::string& table, double real_input_slew_ns,
                  double load_pf);

}  // namespace esker::timing
