// The reference documents' examples beside the project's solves
#include "field/documents.h"

#include "config/toml_file.h"
#include "stack/stack.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace esker::field {

namespace {

constexpr double snap = 1e-9;

[[noreturn]] void fail(const std::string& where, const std::string& message) {
    throw std::runtime_error(where + ": " + message);
}



std::string text(const toml::table& table, const std::string& key, const std::string& where, bool required) {
    const toml::node* node = table.get(key);
    if (!node) {
        if (required) fail(where, "needs a string '" + key + "'");
        return "";
    }
    const auto value = node->value<std::string>();
    if (!value) fail(where, "'" + key + "' is not a string");
    if (required && value->empty()) fail(where, "'" + key + "' is empty");
    return *value;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> result;
    for (std::string word; stream >> word;) result.push_back(word);
    return result;
}

// the number as a report prints it
std::string fixed(double value, int digits) {
    std::ostringstream out;
    out << std::fixed << std::setprecision(digits) << value;
    return out.str();
}

// the whole text as one finite number, or none
std::optional<double> whole_number(const std::string& text) {
    if (text.empty() || std::isspace(static_cast<unsigned char>(text.front()))) return std::nullopt;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || !std::isfinite(value)) return std::nullopt;
    return value;
}

}  // namespace

double to_af_per_um(double value, const std::string& unit) {
    // 1 F/m = 1e18 aF / 1e6 um = 1e12 aF/um, so 1 pF/m = 1e-12 F/m = 1 aF/um
    if (unit == "pF/m" || unit == "aF/um") return value;
    if (unit == "fF/um") return 1e3 * value;
    if (unit == "F/m") return 1e12 * value;
    throw std::runtime_error("unit '" + unit + "' is not known; pF/m, F/m, aF/um and fF/um are");
}

double centred_stripline_capacitance(const geometry::Section& section) {
    const std::string name = section.name + ": ";
    if (!section.ceiling) throw std::runtime_error(name + "a centred stripline needs a ceiling");
    if (section.conductors.size() != 1 || section.conductors[0].rects.size() != 1)
        throw std::runtime_error(name + "a centred stripline has one strip");
    const geometry::Rect& strip = section.conductors[0].rects[0];
    const double spacing = *section.ceiling, width = strip.x1 - strip.x0;
    if (std::abs(strip.z1 - strip.z0) > snap) throw std::runtime_error(name + "the strip is not of zero thickness");
    if (std::abs(strip.z0 - 0.5 * spacing) > snap * spacing)
        throw std::runtime_error(name + "the strip is not midway between the ground plane and the ceiling");
    if (!(width > 0.0)) throw std::runtime_error(name + "the strip has no width");

    // one dielectric, or two that meet in the strip's plane
    double below = 0.0, above = 0.0;
    if (section.layers.size() == 1) {
        below = above = section.layers[0].permittivity;
    } else if (section.layers.size() == 2 && std::abs(section.layers[1].bottom - strip.z0) <= snap * spacing) {
        below = section.layers[0].permittivity;
        above = section.layers[1].permittivity;
    } else {
        throw std::runtime_error(name + "a centred stripline lies in one dielectric, or in two that meet at the strip");
    }

    // the symmetric field has no normal component off the strip in its plane, so each half
    // keeps its own dielectric
    const double argument = M_PI * width / (2.0 * spacing);
    return 2.0 * stack::epsilon0 * (below + above) * std::comp_ellint_1(std::tanh(argument)) /
           std::comp_ellint_1(1.0 / std::cosh(argument));
}

double matrix_entry(const Capacitance& capacitance, const std::string& entry) {
    const std::vector<std::string> parts = words(entry);
    auto index = [&](const std::string& net) {
        const auto found = std::find(capacitance.names.begin(), capacitance.names.end(), net);
        if (found == capacitance.names.end()) throw std::runtime_error("entry '" + entry + "': no net " + net);
        return static_cast<Eigen::Index>(found - capacitance.names.begin());
    };
    if (parts.size() == 2 && parts[0] == "ground") return capacitance.ground()(index(parts[1]));
    if (parts.size() == 2 && parts[0] == "self") return capacitance.matrix(index(parts[1]), index(parts[1]));
    if (parts.size() == 3 && parts[0] == "coupling") {
        if (parts[1] == parts[2]) throw std::runtime_error("entry '" + entry + "' couples a net with itself");
        return -capacitance.matrix(index(parts[1]), index(parts[2]));
    }
    throw std::runtime_error("entry '" + entry + "' is not 'ground NET', 'self NET' or 'coupling NET NET'");
}

std::vector<Example> read_examples(const std::string& path) {
    const toml::table document = config::read_toml(path);
    config::allow_keys(document, {"example"}, path);
    const auto* array = document["example"].as_array();
    if (!array || array->empty()) fail(path, "needs at least one [[example]]");
    const fs::path folder = fs::path(path).parent_path();

    std::vector<Example> examples;
    for (std::size_t index = 0; index < array->size(); ++index) {
        const auto* table = array->get(index)->as_table();
        const std::string where = config::line_of(path, *array->get(index)) + ": example " + std::to_string(index + 1);
        if (!table) fail(where, "is not a table");
        config::allow_keys(*table,
                   {"name", "document", "section", "figure", "case", "closed_form", "entry", "not_solved", "summary", "note",
                    "value"},
                   where);
        Example example;
        example.line = array->get(index)->source().begin.line;
        example.name = text(*table, "name", where, true);
        example.document = text(*table, "document", where, false);
        example.section = text(*table, "section", where, false);
        example.figure = text(*table, "figure", where, false);
        example.case_file = text(*table, "case", where, false);
        example.closed_form = text(*table, "closed_form", where, false);
        example.entry = text(*table, "entry", where, false);
        example.not_solved = text(*table, "not_solved", where, false);
        example.summary = text(*table, "summary", where, false);
        if (!example.summary.empty() && example.not_solved.empty()) fail(where, "'summary' belongs to an example not solved");
        example.note = text(*table, "note", where, false);

        if (example.case_file.empty() == example.not_solved.empty())
            fail(where, "needs either a 'case' that solves it or a 'not_solved' reason, not both");
        if (!example.case_file.empty() && !fs::is_regular_file(folder / example.case_file))
            fail(where, "case file " + (folder / example.case_file).string() + " does not exist");
        if (!example.closed_form.empty()) {
            if (example.closed_form != "centred stripline")
                fail(where, "closed form '" + example.closed_form + "' is not built; 'centred stripline' is");
            if (example.case_file.empty()) fail(where, "a closed-form row needs a case to solve");
            if (example.entry.empty()) fail(where, "a closed-form row needs the 'entry' it stands beside");
        } else {
            if (example.document.empty() || example.section.empty())
                fail(where, "a document's example needs its 'document' title and 'section'");
            if (!example.entry.empty()) fail(where, "'entry' belongs to a closed-form row; a value names its own");
        }

        if (const toml::node* values = table->get("value")) {
            const auto* list = values->as_array();
            if (!list) fail(config::line_of(path, *values), "'value' must be an array of [[example.value]] tables");
            for (std::size_t number = 0; number < list->size(); ++number) {
                const auto* item = list->get(number)->as_table();
                const std::string place = config::line_of(path, *list->get(number)) + ": value " + std::to_string(number + 1);
                if (!item) fail(place, "is not a table");
                config::allow_keys(*item, {"quantity", "condition", "method", "value", "printed", "unit", "entry"}, place);
                PrintedValue value;
                value.line = list->get(number)->source().begin.line;
                value.quantity = text(*item, "quantity", place, true);
                value.condition = text(*item, "condition", place, false);
                value.method = text(*item, "method", place, true);
                value.printed = text(*item, "printed", place, false);
                value.unit = text(*item, "unit", place, true);
                value.entry = text(*item, "entry", place, false);
                value.digits = text(*item, "value", place, true);
                const auto number_value = whole_number(value.digits);
                if (!number_value) fail(place, "'value' is not a finite number: '" + value.digits + "'");
                value.value = *number_value;
                try {
                    to_af_per_um(value.value, value.unit);
                } catch (const std::exception& error) {
                    fail(place, error.what());
                }
                if (!example.case_file.empty() && example.closed_form.empty() && value.entry.empty())
                    fail(place, "a solved example's value needs the 'entry' it stands beside");
                example.values.push_back(value);
            }
        }
        if (!example.case_file.empty() && example.closed_form.empty() && example.values.empty())
            fail(where, "a solved document's example needs at least one [[example.value]]");
        examples.push_back(example);
    }
    return examples;
}

std::vector<ExampleRun> run_examples(const std::vector<Example>& examples, const std::string& examples_path,
                                     const InterconnectSetup& setup) {
    const fs::path folder = fs::path(examples_path).parent_path();
    std::vector<ExampleRun> runs;
    for (const auto& example : examples) {
        ExampleRun run;
        run.example = example;
        if (!example.case_file.empty()) {
            const geometry::Case study = geometry::read_case((folder / example.case_file).string());
            if (!study.own_stack())
                throw std::runtime_error(study.path + ": an example's case must carry its own stack, not take the kit's");
            const geometry::Section section = geometry::build_section(study);
            const LayeredGreen green = section_green(section);
            run.result = solve_case(study, section, setup, {true, true, true}, &green);
            if (!example.closed_form.empty()) run.closed_form = centred_stripline_capacitance(section);

            // every entry must be in the solved matrix
            const Capacitance& finest = run.result->fem->steps.back().capacitance;
            if (!example.entry.empty()) matrix_entry(finest, example.entry);
            for (const auto& value : example.values) matrix_entry(finest, value.entry);
        }
        runs.push_back(run);
    }
    return runs;
}

namespace {

// one reference against the three solvers at their finest steps
void solver_rows(std::ostringstream& out, const CaseResult& result, const std::string& entry, double reference) {
    struct Solver {
        std::string name;
        const Capacitance* finest;
        double change;
        std::string extra;
    };
    std::vector<Solver> solvers;
    if (result.fem)
        solvers.push_back({"FEM", &result.fem->steps.back().capacitance, result.fem->last_change.relative,
                           "; domain change " + fixed(100.0 * result.fem->truncation_change.relative, 4) + " %"});
    if (result.bem) solvers.push_back({"BEM", &result.bem->steps.back().capacitance, result.bem->last_change.relative, ""});
    if (result.hybrid)
        solvers.push_back({"hybrid", &result.hybrid->steps.back().capacitance, result.hybrid->last_change.relative, ""});
    for (const auto& solver : solvers) {
        const double value = matrix_entry(*solver.finest, entry);
        out << "| " << entry << " | " << fixed(reference, 3) << " | " << solver.name << " | " << fixed(value, 3) << " | "
            << fixed(100.0 * solver.change, 4) << " %" << solver.extra << " | " << std::showpos
            << fixed(100.0 * (value - reference) / reference, 3) << std::noshowpos << " % |\n";
    }
}

// a converted value with the printed number's decimals, less the powers of ten the unit adds
std::string converted_text(const PrintedValue& value) {
    const double factor = to_af_per_um(1.0, value.unit);
    const auto point = value.digits.find('.');
    const int decimals = point == std::string::npos ? 0 : static_cast<int>(value.digits.size() - point - 1);
    return fixed(to_af_per_um(value.value, value.unit),
                 std::max(0, decimals - static_cast<int>(std::lround(std::log10(factor)))));
}

std::string summary_reason(const Example& example) {
    if (!example.summary.empty()) return example.summary;
    return example.figure.empty() ? "geometry not given" : "geometry only in " + example.figure;
}

std::string place_of(const Example& example) {
    if (example.document.empty()) return "closed form";
    return "\"" + example.document + "\", Section " + example.section;
}

}  // namespace

std::string documents_report(const std::vector<ExampleRun>& runs, const InterconnectSetup& setup) {
    std::ostringstream out;
    out << "# The documents' examples beside the project's solves\n\n"
        << "Every example of \"Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits\", Section 6.2 "
           "(Examples 1 to 6), and of \"2D capacitance extraction with direct boundary methods\", Sections 5.1 to 5.3, "
           "with the values as read from the text copy, in the unit it prints and in aF/um (1 pF/m = 1 aF/um). A value "
           "is as printed unless its example's note says how a garbled table was read. An example is solved only "
           "where the text copy gives its geometry in full; no dimension is guessed. No figure of this report is "
           "gated. The first rows are the zero-thickness centred stripline in one dielectric and on the interface of "
           "two, whose reference is the closed form of a conformal map with eps0 = 8.854 aF/um.\n\n"
        << "Each solved case ran FEM, BEM and the hybrid over " << setup.steps << ", " << setup.bem_steps << " and "
        << setup.hybrid_steps << " refinement steps (gradings " << setup.grading << ", " << setup.bem_grading << " and "
        << setup.hybrid_grading << ", hybrid window cells " << setup.hybrid_divisions
        << " across the smallest feature at step 0). A solver's value is its finest step's; its change is the "
           "finest step against the one before; the difference is (solver - reference) / reference.\n\n";

    out << "## Summary\n\n| example | where | solved |\n|---|---|---|\n";
    for (const auto& run : runs)
        out << "| " << run.example.name << " | " << place_of(run.example) << " | "
            << (run.result ? "yes, " + run.example.case_file : "no: " + summary_reason(run.example)) << " |\n";

    for (const auto& run : runs) {
        const Example& example = run.example;
        out << "\n## " << example.name << "\n\n";
        if (!example.document.empty())
            out << "\"" << example.document << "\", Section " << example.section
                << (example.figure.empty() ? "" : ", geometry in " + example.figure) << ".\n\n";
        if (run.result)
            out << "Solved from tests/cases/documents/" << example.case_file << ": " << run.result->description
                << ".\n\n";
        else
            out << "Not solved: " << example.not_solved << "\n\n";
        if (!example.note.empty()) out << example.note << "\n\n";

        if (!example.values.empty()) {
            out << "| quantity | condition | method, row | as printed | unit | aF/um |\n|---|---|---|---|---|---|\n";
            for (const auto& value : example.values) {
                out << "| " << value.quantity << " | " << value.condition << " | " << value.method << " | "
                    << (value.printed.empty() ? value.digits : value.printed) << " | " << value.unit << " | "
                    << converted_text(value) << " |\n";
            }
            out << "\n";
        }
        if (run.result) {
            out << "| entry | reference, aF/um | solver | finest, aF/um | refinement change | difference |\n"
                   "|---|---|---|---|---|---|\n";
            if (run.closed_form) solver_rows(out, *run.result, example.entry, *run.closed_form);
            for (const auto& value : example.values)
                solver_rows(out, *run.result, value.entry, to_af_per_um(value.value, value.unit));
            out << "\n";
            if (run.closed_form)
                out << "The closed form gives " << fixed(*run.closed_form, 3) << " aF/um.\n\n";
            for (const auto& problem : run.result->problems) out << "Physical check failed: " << problem << "\n\n";
        }
    }
    return out.str();
}

}  // namespace esker::field
