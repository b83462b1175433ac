// Stack and cross-section benches
#include "field/study.h"

#include "characterise/setup.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace esker::field {

std::string InterconnectSetup::variant(const std::string& corner) const {
    auto found = variants.find(corner);
    if (found == variants.end()) throw std::runtime_error("no extract variant for corner '" + corner + "'");
    return found->second == "nominal" ? "" : found->second;
}

InterconnectSetup read_interconnect_setup(const std::string& path) {
    const toml::table document = characterise::read_toml(path);
    auto need = [&](const std::string& key) {
        auto value = document[key].value<std::string>();
        if (!value) throw std::runtime_error(path + ": needs '" + key + "'");
        return *value;
    };

    InterconnectSetup setup;
    setup.tech = characterise::expand_path(need("tech"));
    setup.lef = characterise::expand_path(need("lef"));
    setup.cases = need("cases");
    const auto* variants = document["variant"].as_table();
    if (!variants || variants->empty()) throw std::runtime_error(path + ": needs a [variant] table");
    for (const auto& [corner, node] : *variants) {
        auto value = node.value<std::string>();
        if (!value) throw std::runtime_error(path + ": variant." + std::string(corner.str()) + " is not a string");
        setup.variants[std::string(corner.str())] = *value;
    }

    // FEM refinement
    setup.steps = document["fem"]["steps"].value_or(0);
    setup.grading = document["fem"]["grading"].value_or(0.0);
    if (setup.steps < 3) throw std::runtime_error(path + ": fem.steps must be at least 3");
    if (!(setup.grading > 0.0)) throw std::runtime_error(path + ": fem.grading must be positive");

    // plates
    const auto* widths = document["plate"]["widths"].as_array();
    if (!widths || widths->size() != 2) throw std::runtime_error(path + ": plate.widths needs two widths");
    for (const auto& node : *widths) {
        auto width = node.value<double>();
        if (!width || !(*width > 0.0)) throw std::runtime_error(path + ": plate.widths must be positive");
        setup.plate_widths.push_back(*width);
    }
    if (!(setup.plate_widths[1] > setup.plate_widths[0]))
        throw std::runtime_error(path + ": the second plate width must be the larger");
    setup.plate_margin = document["plate"]["margin"].value_or(-1.0);
    if (!(setup.plate_margin > 0.0)) throw std::runtime_error(path + ": plate.margin must be positive");
    return setup;
}

namespace {

// flux through the upper plate's lower face at two widths, differenced
PlateResult solve_plate(const stack::Stack& stack, const InterconnectSetup& setup, const stack::Plane& upper,
                        const stack::Plane* lower) {
    PlateResult result;
    result.upper = upper.name;
    result.lower = lower ? lower->name : "";
    const stack::PlateLine& line = lower ? stack.overlap_line(upper.name, lower->name) : stack.area_line(upper.name);
    result.tech = line.capacitance;
    result.line = fs::path(line.line.file).filename().string() + ":" + std::to_string(line.line.number);

    geometry::GridOptions options;
    options.grading = setup.grading;
    double flux[2];
    for (int index = 0; index < 2; ++index) {
        const double width = setup.plate_widths[index];
        geometry::Section section;
        section.name = "plate " + upper.name + (lower ? " over " + lower->name : "");
        section.layers = geometry::layers_of(stack);
        section.truncation = 40.0 * (setup.plate_widths[1] + 2.0 * setup.plate_margin);
        section.conductors.push_back({"upper", {{0.0, width, upper.bottom, upper.top}}});
        if (lower)
            section.conductors.push_back(
                {"lower", {{-setup.plate_margin, width + setup.plate_margin, lower->bottom, lower->top}}});
        const FemSolution solution = solve_fem(section, options, upper.bottom);
        flux[index] = solution.lower(0, 0);
        result.nodes = std::max(result.nodes, solution.nodes);
        result.seconds += solution.seconds;
    }
    result.solved = (flux[1] - flux[0]) / (setup.plate_widths[1] - setup.plate_widths[0]);
    result.error = (result.solved - result.tech) / result.tech;
    if (!std::isfinite(result.error)) throw std::runtime_error("plate " + upper.name + " gave no finite capacitance");
    return result;
}

}  // namespace

std::string variant_name(const stack::Stack& stack) { return stack.variant.empty() ? "nominal" : stack.variant; }

std::vector<PlateResult> plate_study(const stack::Stack& stack, const InterconnectSetup& setup) {
    std::vector<PlateResult> results;
    for (std::size_t index = 0; index < stack.planes.size(); ++index)
        results.push_back(solve_plate(stack, setup, stack.planes[index], nullptr));
    for (std::size_t index = 1; index < stack.planes.size(); ++index)
        results.push_back(solve_plate(stack, setup, stack.planes[index], &stack.planes[index - 1]));
    return results;
}

CaseResult solve_case(const geometry::Case& study, const stack::Stack& stack, const InterconnectSetup& setup) {
    CaseResult result;
    result.name = study.name;
    result.description = study.description;
    geometry::GridOptions options;
    options.grading = setup.grading;
    result.fem = refine_fem(geometry::build_section(study, stack), setup.steps, options);
    for (const auto& step : result.fem.steps) check_physical(step.capacitance, 1e-6, study.name);
    return result;
}

std::vector<std::string> case_files(const std::string& folder) {
    if (!fs::is_directory(folder)) throw std::runtime_error("no case folder " + folder);
    std::vector<std::string> files;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.path().extension() == ".toml") files.push_back(entry.path().string());
    std::sort(files.begin(), files.end());
    if (files.empty()) throw std::runtime_error("no case file in " + folder);
    return files;
}

std::string plate_name(const PlateResult& result) {
    return result.lower.empty() ? result.upper : result.upper + "_" + result.lower;
}

Worst worst_plate(const std::vector<PlateResult>& results) {
    if (results.empty()) throw std::runtime_error("no plate was solved");
    Worst worst{-1.0, ""};
    for (const auto& result : results)
        if (!(std::abs(result.error) <= worst.value)) worst = {std::abs(result.error), plate_name(result)};
    return worst;
}

Worst worst_case(const std::vector<CaseResult>& results) {
    if (results.empty()) throw std::runtime_error("no case was solved");
    Worst worst{-1.0, ""};
    for (const auto& result : results)
        if (!(result.fem.worst().relative <= worst.value)) worst = {result.fem.worst().relative, result.name};
    return worst;
}

std::string plate_report(const stack::Stack& stack, const std::vector<PlateResult>& results) {
    std::ostringstream text;
    text << std::fixed;
    text << "Plates of the " << variant_name(stack) << " stack, each plate's lower-face flux at two widths differenced\n\n";
    text << "| plate | over | tech line | tech aF/um^2 | solved aF/um^2 | error % | nodes | seconds |\n";
    text << "|---|---|---|---|---|---|---|---|\n";
    for (const auto& result : results)
        text << "| " << result.upper << " | " << (result.lower.empty() ? "substrate" : result.lower) << " | "
             << result.line << " | " << std::setprecision(3) << result.tech << " | " << std::setprecision(4) << result.solved << " | "
             << std::setprecision(4) << 100.0 * result.error << " | " << result.nodes << " | "
             << std::setprecision(2) << result.seconds << " |\n";
    return text.str();
}

std::string convergence_report(const stack::Stack& stack, const std::vector<CaseResult>& results) {
    std::ostringstream text;
    text << std::fixed;
    text << "FEM refinement on the " << variant_name(stack) << " stack. Changes follow the entry rule: an entry or "
         << "ground capacitance of at least 1% of its row's diagonal is taken relative to itself, a smaller one "
         << "relative to the diagonal.\n\n";
    text << "The figure is the larger of the grid change (finest step against the one before) and the domain change "
         << "(the step before the finest at twice the truncation distance).\n\n";
    text << "| case | C11 aF/um | Cg1 aF/um | grid change % | worst at | domain change % | figure % | nodes | seconds |\n";
    text << "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& result : results) {
        const auto& finest = result.fem.steps.back();
        text << "| " << result.name << " | " << std::setprecision(3) << finest.capacitance.matrix(0, 0) << " | "
             << finest.capacitance.ground()(0) << " | " << std::setprecision(3)
             << 100.0 * result.fem.last_change.relative << " | " << result.fem.last_change.where << " | "
             << std::setprecision(4) << 100.0 * result.fem.truncation_change.relative << " | " << std::setprecision(3)
             << 100.0 * result.fem.worst().relative << " | " << finest.nodes
             << " | " << std::setprecision(2) << finest.seconds << " |\n";
    }
    return text.str();
}

}  // namespace esker::field
