// Liberty writer
#include "timing/liberty.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace esker::timing {

namespace {

const char* const timing_tables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// Print with 7 significant digits, without an exponent for ordinary values
std::string format_number(double value) {
    if (!std::isfinite(value))
        throw std::runtime_error("Liberty writer: value is not a number");
    if (value == 0.0)
        return "0";

    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6e", value);
    const int exponent = std::atoi(std::strchr(buffer, 'e') + 1);
    if (exponent < -12 || exponent > 12) {
        std::snprintf(buffer, sizeof buffer, "%.7g", value);
        return buffer;
    }

    const int decimals = exponent >= 6 ? 0 : 6 - exponent;
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
    std::string text = buffer;
    if (text.find('.') != std::string::npos) {
        while (text.back() == '0')
            text.pop_back();
        if (text.back() == '.')
            text.pop_back();
    }
    return text;
}

std::string quote(const std::string& text) {
    if (text.find('"') != std::string::npos || text.find('\n') != std::string::npos)
        throw std::runtime_error("Liberty writer: cannot quote '" + text + "'");
    return "\"" + text + "\"";
}

std::string join(const std::vector<double>& numbers) {
    std::string text;
    for (std::size_t i = 0; i < numbers.size(); ++i) {
        if (i > 0)
            text += ", ";
        text += format_number(numbers[i]);
    }
    return text;
}

std::string size_name(std::pair<std::size_t, std::size_t> size) {
    return std::to_string(size.first) + "x" + std::to_string(size.second);
}

std::vector<double> placeholder(std::size_t count) {
    std::vector<double> numbers;
    for (std::size_t i = 1; i <= count; ++i)
        numbers.push_back(static_cast<double>(i));
    return numbers;
}

class Writer {
public:
    explicit Writer(const Library& library) : library_(library) {}

    std::string write();

private:
    void line(int depth, const std::string& text) {
        out_ << std::string(static_cast<std::size_t>(depth) * 2, ' ') << text << '\n';
    }
    void simple(int depth, const std::string& name, const std::string& value) {
        line(depth, name + " : " + value + " ;");
    }
    void number(int depth, const std::string& name, double value) {
        simple(depth, name, format_number(value));
    }

    void collect_sizes();
    void header();
    void templates();
    void cell(const Cell& cell);
    void pin(const Cell& cell, const Pin& pin);
    void table(int depth, const std::string& type, const std::string& template_name,
               const Table& table, const std::string& where);
    void scalar(int depth, const std::string& type, double value);

    const Library& library_;
    std::ostringstream out_;
    std::set<std::pair<std::size_t, std::size_t>> delay_sizes_;
    std::set<std::pair<std::size_t, std::size_t>> power_sizes_;
};

void Writer::collect_sizes() {
    for (const auto& cell : library_.cells) {
        for (const auto& pin : cell.pins) {
            for (const auto& arc : pin.timing) {
                for (const auto& [name, table] : arc.tables) {
                    bool known = false;
                    for (const char* kind : timing_tables)
                        known = known || name == kind;
                    if (!known)
                        throw std::runtime_error("Liberty writer: cell " + cell.name + " pin " + pin.name +
                                                 " has a timing table named " + name);
                    delay_sizes_.insert({table.index1.size(), table.index2.size()});
                }
            }
            for (const auto& power : pin.internal_power) {
                if (power.rise_power)
                    power_sizes_.insert({power.rise_power->index1.size(), power.rise_power->index2.size()});
                if (power.fall_power)
                    power_sizes_.insert({power.fall_power->index1.size(), power.fall_power->index2.size()});
            }
        }
    }
}

void Writer::header() {
    if (!library_.header_comment.empty()) {
        out_ << "/*\n";
        for (const auto& text : library_.header_comment) {
            if (text.find("*/") != std::string::npos)
                throw std::runtime_error("Liberty writer: header comment line holds '*/'");
            out_ << (text.empty() ? "" : " ") << text << '\n';
        }
        out_ << "*/\n";
    }

    if (library_.name.empty())
        throw std::runtime_error("Liberty writer: library has no name");
    line(0, "library (" + quote(library_.name) + ") {");

    // Units
    simple(1, "delay_model", "table_lookup");
    simple(1, "time_unit", quote("1ns"));
    simple(1, "voltage_unit", quote("1V"));
    simple(1, "current_unit", quote("1mA"));
    simple(1, "leakage_power_unit", quote("1nW"));
    simple(1, "pulling_resistance_unit", quote("1kohm"));
    line(1, "capacitive_load_unit (1, pf) ;");

    // Thresholds
    const Conventions& c = library_.conventions;
    number(1, "input_threshold_pct_rise", c.input_threshold_rise);
    number(1, "input_threshold_pct_fall", c.input_threshold_fall);
    number(1, "output_threshold_pct_rise", c.output_threshold_rise);
    number(1, "output_threshold_pct_fall", c.output_threshold_fall);
    number(1, "slew_lower_threshold_pct_rise", c.slew_lower_rise);
    number(1, "slew_lower_threshold_pct_fall", c.slew_lower_fall);
    number(1, "slew_upper_threshold_pct_rise", c.slew_upper_rise);
    number(1, "slew_upper_threshold_pct_fall", c.slew_upper_fall);
    number(1, "slew_derate_from_library", c.slew_derate);

    // Operating point
    number(1, "nom_process", library_.process);
    number(1, "nom_temperature", library_.temperature);
    number(1, "nom_voltage", library_.voltage);
    if (library_.operating_conditions.empty())
        throw std::runtime_error("Liberty writer: library has no operating conditions name");
    line(1, "operating_conditions (" + quote(library_.operating_conditions) + ") {");
    number(2, "process", library_.process);
    number(2, "temperature", library_.temperature);
    number(2, "voltage", library_.voltage);
    line(1, "}");
    simple(1, "default_operating_conditions", quote(library_.operating_conditions));

    // Supplies
    const std::string supply = format_number(library_.voltage);
    line(1, "voltage_map (VPWR, " + supply + ") ;");
    line(1, "voltage_map (VGND, 0) ;");
    line(1, "voltage_map (VPB, " + supply + ") ;");
    line(1, "voltage_map (VNB, 0) ;");
}

void Writer::templates() {
    for (const auto& size : delay_sizes_) {
        line(1, "lu_table_template (delay_" + size_name(size) + ") {");
        simple(2, "variable_1", "input_net_transition");
        simple(2, "variable_2", "total_output_net_capacitance");
        line(2, "index_1 (" + quote(join(placeholder(size.first))) + ") ;");
        line(2, "index_2 (" + quote(join(placeholder(size.second))) + ") ;");
        line(1, "}");
    }
    for (const auto& size : power_sizes_) {
        line(1, "power_lut_template (power_" + size_name(size) + ") {");
        simple(2, "variable_1", "input_transition_time");
        simple(2, "variable_2", "total_output_net_capacitance");
        line(2, "index_1 (" + quote(join(placeholder(size.first))) + ") ;");
        line(2, "index_2 (" + quote(join(placeholder(size.second))) + ") ;");
        line(1, "}");
    }
}

void Writer::table(int depth, const std::string& type, const std::string& template_name,
                   const Table& table, const std::string& where) {
    validate(table, where + " " + type);

    line(depth, type + " (" + template_name + ") {");
    line(depth + 1, "index_1 (" + quote(join(table.index1)) + ") ;");
    line(depth + 1, "index_2 (" + quote(join(table.index2)) + ") ;");

    // Write one row of values per index_1 entry
    const std::string indent(static_cast<std::size_t>(depth + 1) * 2, ' ');
    out_ << indent << "values (";
    for (Eigen::Index i = 0; i < table.values.rows(); ++i) {
        std::vector<double> row;
        for (Eigen::Index j = 0; j < table.values.cols(); ++j)
            row.push_back(table.values(i, j));
        if (i > 0)
            out_ << ", \\\n" << indent << "  ";
        out_ << quote(join(row));
    }
    out_ << ") ;\n";
    line(depth, "}");
}

void Writer::scalar(int depth, const std::string& type, double value) {
    line(depth, type + " (scalar) {");
    line(depth + 1, "values (" + quote(format_number(value)) + ") ;");
    line(depth, "}");
}

void Writer::pin(const Cell& cell, const Pin& pin) {
    const std::string where = "cell " + cell.name + " pin " + pin.name;
    line(2, "pin (" + quote(pin.name) + ") {");

    // Pin attributes
    if (pin.direction.empty())
        throw std::runtime_error("Liberty writer: " + where + " has no direction");
    simple(3, "direction", pin.direction);
    if (pin.capacitance)
        number(3, "capacitance", *pin.capacitance);
    if (pin.rise_capacitance)
        number(3, "rise_capacitance", *pin.rise_capacitance);
    if (pin.fall_capacitance)
        number(3, "fall_capacitance", *pin.fall_capacitance);
    if (pin.max_transition)
        number(3, "max_transition", *pin.max_transition);
    if (!pin.function.empty())
        simple(3, "function", quote(pin.function));
    if (!pin.three_state.empty())
        simple(3, "three_state", quote(pin.three_state));
    if (pin.max_capacitance)
        number(3, "max_capacitance", *pin.max_capacitance);
    if (!pin.related_power_pin.empty())
        simple(3, "related_power_pin", quote(pin.related_power_pin));
    if (!pin.related_ground_pin.empty())
        simple(3, "related_ground_pin", quote(pin.related_ground_pin));

    // Timing arcs
    for (const auto& arc : pin.timing) {
        line(3, "timing () {");
        simple(4, "related_pin", quote(arc.related_pin));
        if (!arc.timing_sense.empty())
            simple(4, "timing_sense", arc.timing_sense);
        if (!arc.timing_type.empty())
            simple(4, "timing_type", arc.timing_type);
        if (!arc.when.empty())
            simple(4, "when", quote(arc.when));
        for (const char* name : timing_tables) {
            const auto found = arc.tables.find(name);
            if (found == arc.tables.end())
                continue;
            const Table& entry = found->second;
            table(4, name, "delay_" + size_name({entry.index1.size(), entry.index2.size()}), entry,
                  where + " timing from " + arc.related_pin);
        }
        line(3, "}");
    }

    // Internal power
    for (const auto& power : pin.internal_power) {
        line(3, "internal_power () {");
        if (!power.related_pin.empty())
            simple(4, "related_pin", quote(power.related_pin));
        if (!power.when.empty())
            simple(4, "when", quote(power.when));
        const std::pair<const char*, std::pair<const std::optional<Table>*, const std::optional<double>*>> parts[] = {
            {"rise_power", {&power.rise_power, &power.rise_scalar}},
            {"fall_power", {&power.fall_power, &power.fall_scalar}},
        };
        for (const auto& [name, source] : parts) {
            const auto& [tabled, single] = source;
            if (*tabled && *single)
                throw std::runtime_error("Liberty writer: " + where + " " + name +
                                         " is both a table and a scalar");
            if (*tabled) {
                const Table& entry = **tabled;
                table(4, name, "power_" + size_name({entry.index1.size(), entry.index2.size()}), entry,
                      where + " internal_power from " + power.related_pin);
            } else if (*single) {
                scalar(4, name, **single);
            }
        }
        line(3, "}");
    }

    line(2, "}");
}

void Writer::cell(const Cell& cell) {
    line(1, "cell (" + quote(cell.name) + ") {");
    number(2, "area", cell.area);

    for (const auto& pg : cell.pg_pins) {
        line(2, "pg_pin (" + quote(pg.name) + ") {");
        simple(3, "pg_type", pg.pg_type);
        simple(3, "voltage_name", quote(pg.voltage_name));
        line(2, "}");
    }

    for (const auto& leakage : cell.leakage) {
        line(2, "leakage_power () {");
        if (!leakage.when.empty())
            simple(3, "when", quote(leakage.when));
        number(3, "value", leakage.value);
        line(2, "}");
    }
    if (cell.cell_leakage_power)
        number(2, "cell_leakage_power", *cell.cell_leakage_power);

    for (const auto& entry : cell.pins)
        pin(cell, entry);
    line(1, "}");
}

std::string Writer::write() {
    collect_sizes();
    header();
    templates();
    for (const auto& entry : library_.cells)
        cell(entry);
    line(0, "}");
    return out_.str();
}

}  // namespace

std::string write_library(const Library& library) {
    Writer writer(library);
    return writer.write();
}

void write_library_file(const Library& library, const std::string& path) {
    const std::string text = write_library(library);

    std::ofstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error(path + ": cannot open for writing");
    file << text;
    file.close();
    if (!file)
        throw std::runtime_error(path + ": write failed");
}

double written_value(double value) {
    return std::stod(format_number(value));
}

}  // namespace esker::timing
