// Stack and cross-section benches
#include "field/study.h"

#include "config/pending.h"
#include "config/toml_file.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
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
    const toml::table document = config::read_toml(path);
    auto need = [&](const std::string& key) {
        auto value = document[key].value<std::string>();
        if (!value) throw std::runtime_error(path + ": needs '" + key + "'");
        return *value;
    };

    InterconnectSetup setup;
    setup.tech = config::expand_path(need("tech"));
    setup.lef = config::expand_path(need("lef"));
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

    // BEM refinement
    setup.bem_steps = document["bem"]["steps"].value_or(0);
    setup.bem_grading = document["bem"]["grading"].value_or(0.0);
    if (setup.bem_steps < 3) throw std::runtime_error(path + ": bem.steps must be at least 3");
    if (!(setup.bem_grading > 0.0)) throw std::runtime_error(path + ": bem.grading must be positive");

    // hybrid refinement and the disturbed-window cases
    setup.hybrid_steps = document["hybrid"]["steps"].value_or(0);
    setup.hybrid_grading = document["hybrid"]["grading"].value_or(0.0);
    if (setup.hybrid_steps < 3) throw std::runtime_error(path + ": hybrid.steps must be at least 3");
    if (!(setup.hybrid_grading > 0.0)) throw std::runtime_error(path + ": hybrid.grading must be positive");
    setup.hybrid_divisions = document["hybrid"]["divisions"].value_or(0);
    if (setup.hybrid_divisions < 1) throw std::runtime_error(path + ": hybrid.divisions must be at least 1");
    setup.disturbed = need("disturbed");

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

CaseResult solve_case(const geometry::Case& study, const geometry::Section& section, const InterconnectSetup& setup,
                      Methods methods, const LayeredGreen* green) {
    CaseResult result;
    result.name = study.name;
    result.description = study.description;
    for (const auto& window : section.windows)
        if (window.permittivity) result.window_permittivity = window.permittivity;
    if (methods.fem) {
        geometry::GridOptions options;
        options.grading = setup.grading;
        result.fem = refine_fem(section, setup.steps, options);
        for (std::size_t step = 0; step < result.fem->steps.size(); ++step)
            if (const auto problem = physical_problem(result.fem->steps[step].capacitance, 1e-6))
                result.problems.push_back("FEM step " + std::to_string(step) + ": " + *problem);
    }
    if (methods.bem) {
        if (!green) throw std::runtime_error(study.name + ": the BEM needs the stack's Green's function");
        geometry::GridOptions options;
        options.grading = setup.bem_grading;
        result.bem = refine_bem(section, *green, setup.bem_steps, options);
        for (std::size_t step = 0; step < result.bem->steps.size(); ++step) {
            const BemSolution& solution = result.bem->steps[step];
            if (!solution.definite)
                result.problems.push_back("BEM step " + std::to_string(step) + ": P is not positive definite");
            if (const auto problem = physical_problem(solution.capacitance, 1e-6))
                result.problems.push_back("BEM step " + std::to_string(step) + ": " + *problem);
        }
    }
    if (methods.hybrid) {
        if (!green) throw std::runtime_error(study.name + ": the hybrid needs the stack's Green's function");
        geometry::GridOptions options;
        options.grading = setup.hybrid_grading;
        options.smallest = geometry::smallest_feature(section) / setup.hybrid_divisions;
        result.hybrid = refine_hybrid(section, *green, setup.hybrid_steps, options);
        for (std::size_t step = 0; step < result.hybrid->steps.size(); ++step) {
            const HybridSolution& solution = result.hybrid->steps[step];
            if (!solution.outside_definite)
                result.problems.push_back("hybrid step " + std::to_string(step) +
                                          ": the outside elastance is not positive definite");
            if (!solution.joined_definite)
                result.problems.push_back("hybrid step " + std::to_string(step) +
                                          ": the joined boundary block is not positive definite");
            if (const auto problem = physical_problem(solution.capacitance, 1e-6))
                result.problems.push_back("hybrid step " + std::to_string(step) + ": " + *problem);
        }
    }

    // the widest pair of the solvers that ran
    std::vector<std::pair<std::string, Capacitance>> finest;
    if (result.fem) finest.emplace_back("FEM", result.fem->steps.back().capacitance);
    if (result.bem) finest.emplace_back("BEM", result.bem->steps.back().capacitance);
    if (result.hybrid) finest.emplace_back("hybrid", result.hybrid->steps.back().capacitance);
    result.spread = widest_spread(finest);
    return result;
}

std::optional<Difference> widest_spread(const std::vector<std::pair<std::string, Capacitance>>& finest) {
    std::optional<Difference> widest;
    for (std::size_t a = 0; a < finest.size(); ++a)
        for (std::size_t b = a + 1; b < finest.size(); ++b) {
            Difference pair = spread(finest[b].second, finest[a].second);
            if (widest && !(pair.relative > widest->relative)) continue;
            pair.where = finest[b].first + "/" + finest[a].first + " " + pair.where;
            widest = pair;
        }
    return widest;
}

LayeredGreen stack_green(const stack::Stack& stack, const std::vector<geometry::Section>& sections) {
    if (sections.empty()) throw std::runtime_error("no section for the Green's function to cover");
    GreenOptions options;
    for (const auto& section : sections) {
        const GreenOptions needed = green_options(section);
        options.reach = std::max(options.reach, needed.reach);
        options.height = std::max(options.height, needed.height);
    }
    return LayeredGreen(geometry::layers_of(stack), std::nullopt, options);
}

LayeredGreen section_green(const geometry::Section& section) {
    return LayeredGreen(section.layers, section.ceiling, green_options(section));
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

namespace {

// the largest figure of the cases, skipping those left out
template <typename Figure, typename Skip>
Worst worst_of(const std::vector<CaseResult>& results, const char* what, Figure figure, Skip skip) {
    if (results.empty()) throw std::runtime_error("no case was solved");
    Worst worst{-1.0, ""};
    for (const auto& result : results) {
        const std::optional<double> value = figure(result);
        if (!value) throw std::runtime_error(result.name + ": no " + what);
        if (skip(result)) continue;
        if (!(*value <= worst.value)) worst = {*value, result.name};
    }
    if (worst.name.empty()) throw std::runtime_error(std::string("every case is left out, so no ") + what + " is left");
    return worst;
}

bool keep(const CaseResult&) { return false; }

}  // namespace

Worst worst_case(const std::vector<CaseResult>& results) {
    return worst_of(
        results, "FEM refinement",
        [](const CaseResult& result) -> std::optional<double> {
            if (!result.fem) return std::nullopt;
            return result.fem->worst().relative;
        },
        keep);
}

Worst worst_bem_change(const std::vector<CaseResult>& results) {
    return worst_of(
        results, "BEM refinement",
        [](const CaseResult& result) -> std::optional<double> {
            if (!result.bem) return std::nullopt;
            return result.bem->last_change.relative;
        },
        keep);
}

Worst worst_hybrid_change(const std::vector<CaseResult>& results) {
    return worst_of(
        results, "hybrid refinement",
        [](const CaseResult& result) -> std::optional<double> {
            if (!result.hybrid) return std::nullopt;
            return result.hybrid->last_change.relative;
        },
        keep);
}

namespace {

template <typename Steps, typename Unknowns>
std::optional<Cost> cheapest(const Steps& steps, const Capacitance& reference, double target, Unknowns unknowns) {
    for (std::size_t step = 0; step < steps.size(); ++step) {
        const double difference = compare(steps[step].capacitance, reference).relative;
        if (difference <= target)
            return Cost{static_cast<int>(step), unknowns(steps[step]), steps[step].seconds, difference};
    }
    return std::nullopt;
}

}  // namespace

std::optional<Cost> fem_cost(const CaseResult& result, const Capacitance& reference, double target) {
    if (!result.fem) throw std::runtime_error(result.name + ": no FEM steps to cost");
    return cheapest(result.fem->steps, reference, target, [](const FemSolution& step) { return step.unknowns; });
}

std::optional<Cost> hybrid_cost(const CaseResult& result, const Capacitance& reference, double target) {
    if (!result.hybrid) throw std::runtime_error(result.name + ": no hybrid steps to cost");
    return cheapest(result.hybrid->steps, reference, target, [](const HybridSolution& step) { return step.unknowns(); });
}

bool left_out(const CaseResult& result, const Listed& listed) {
    auto found = listed.find(result.name);
    if (found == listed.end() || !result.spread) return false;
    const double spread = result.spread->relative;
    return spread > spread_limit && std::abs(spread - found->second) <= listed_margin;
}

Worst worst_spread(const std::vector<CaseResult>& results, const Listed& listed) {
    return worst_of(
        results, "solver spread",
        [](const CaseResult& result) -> std::optional<double> {
            if (!result.spread) return std::nullopt;
            return result.spread->relative;
        },
        [&](const CaseResult& result) { return left_out(result, listed); });
}

Listed listed_spread_misses(const std::string& pending, const std::string& corner) {
    const std::string prefix = "esker:spread:";
    Listed listed;
    for (const auto& row : config::pending_rows(pending, prefix)) {
        const std::string at = pending + ": line " + std::to_string(row.line) + ": " + prefix + row.item;
        const std::size_t slash = row.item.rfind('/');
        if (slash == std::string::npos || slash == 0 || slash + 1 == row.item.size())
            throw std::runtime_error(at + " must name a case and a corner, as in esker:spread:met1_three/tt");
        if (row.item.substr(slash + 1) != corner) continue;

        // the reason starts with the measured spread, such as "2.3%"
        const auto spread = config::leading_percent(row.first);
        if (!spread) throw std::runtime_error(at + " must give its measured spread first, as in 2.3%");
        listed[row.item.substr(0, slash)] = *spread;
    }
    return listed;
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
        if (!result.fem) throw std::runtime_error(result.name + ": no FEM result to report");
        const FemRefinement& fem = *result.fem;
        const auto& finest = fem.steps.back();
        text << "| " << result.name << " | " << std::setprecision(3) << finest.capacitance.matrix(0, 0) << " | "
             << finest.capacitance.ground()(0) << " | " << std::setprecision(3) << 100.0 * fem.last_change.relative
             << " | " << fem.last_change.where << " | " << std::setprecision(4)
             << 100.0 * fem.truncation_change.relative << " | " << std::setprecision(3)
             << 100.0 * fem.worst().relative << " | " << finest.nodes << " | " << std::setprecision(2)
             << finest.seconds << " |\n";
    }
    return text.str();
}

namespace {

std::string case_label(const CaseResult& result, const Listed& listed) {
    const bool listed_case = listed.count(result.name) > 0;
    return result.name +
           (left_out(result, listed) ? " (listed miss, left out)" : listed_case ? " (listed, counted)" : "");
}

}  // namespace

std::string spread_report(const stack::Stack& stack, const std::vector<CaseResult>& results, const Listed& listed) {
    std::ostringstream text;
    text << std::fixed;
    text << "FEM, BEM and hybrid on the " << variant_name(stack) << " stack, each at its finest step. The spread is "
         << "the largest of the three pairwise comparisons by the entry rule, each solver of a pair taken as the "
         << "reference once. C11 and Cg1 are the first conductor's self and ground capacitance in aF/um.\n\n";
    text << "| case | FEM C11 | BEM C11 | hybrid C11 | FEM Cg1 | BEM Cg1 | hybrid Cg1 | spread % | worst at "
         << "| BEM change % | hybrid change % | BEM panels | BEM s |\n";
    text << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& result : results) {
        if (!result.fem || !result.bem || !result.hybrid || !result.spread)
            throw std::runtime_error(result.name + ": no three solvers to report");
        const auto& fem = result.fem->steps.back().capacitance;
        const auto& bem = result.bem->steps.back().capacitance;
        const auto& hybrid = result.hybrid->steps.back().capacitance;
        text << "| " << case_label(result, listed) << " | " << std::setprecision(3) << fem.matrix(0, 0) << " | "
             << bem.matrix(0, 0) << " | " << hybrid.matrix(0, 0) << " | " << fem.ground()(0) << " | "
             << bem.ground()(0) << " | " << hybrid.ground()(0) << " | " << 100.0 * result.spread->relative << " | "
             << result.spread->where << " | " << 100.0 * result.bem->last_change.relative << " | "
             << 100.0 * result.hybrid->last_change.relative << " | " << result.bem->steps.back().panels << " | "
             << std::setprecision(2) << result.bem->steps.back().seconds << " |\n";
    }
    return text.str();
}

namespace {

// step, unknowns and seconds of a cost, or "not reached" in each column
std::string cells(const std::optional<Cost>& cost) {
    std::ostringstream cell;
    cell << std::fixed;
    if (!cost) cell << "not reached | not reached | not reached";
    else cell << cost->step << " | " << cost->unknowns << " | " << std::setprecision(2) << cost->seconds;
    return cell.str();
}

}  // namespace

std::string cost_report(const stack::Stack& stack, const std::vector<CaseResult>& results) {
    std::ostringstream text;
    text << std::fixed;
    text << "Cost of FEM and hybrid at the same accuracy on the " << variant_name(stack) << " stack: the first "
         << "refinement step of each whose largest difference from the finest BEM step is within "
         << std::setprecision(1) << 100.0 * cost_target << "% by the entry rule. The hybrid's unknowns are its "
         << "window nodes and its panels, the FEM's its free nodes. \"not reached\" marks a solver that no step "
         << "brought within the target.\n\n";
    text << "| case | FEM step | FEM unknowns | FEM s | hybrid step | hybrid unknowns | hybrid s | windows | "
         << "window panels | conductor panels | least eigenvalue ratio |\n";
    text << "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& result : results) {
        if (!result.fem || !result.bem || !result.hybrid) throw std::runtime_error(result.name + ": no three solvers to cost");
        const Capacitance& reference = result.bem->steps.back().capacitance;
        double least = 1.0;
        for (const auto& step : result.hybrid->steps)
            if (step.boundary > 0) least = std::min(least, step.conditioning);
        const HybridSolution& finest = result.hybrid->steps.back();
        text << "| " << result.name << " | " << cells(fem_cost(result, reference, cost_target)) << " | "
             << cells(hybrid_cost(result, reference, cost_target)) << " | " << finest.regions << " | "
             << finest.window_panels << " | " << finest.conductor_panels << " | " << std::scientific
             << std::setprecision(2) << least << std::fixed << " |\n";
    }
    return text.str();
}

std::string disturbed_report(const stack::Stack& stack, const std::vector<CaseResult>& results, const Listed& listed) {
    std::ostringstream text;
    text << std::fixed;
    text << "Disturbed windows on the " << variant_name(stack) << " stack: the default windows in a permittivity of "
         << "their own, solved by FEM and by the hybrid, each at its finest step. BEM does not apply, because the "
         << "layered Green's function holds the stack's own dielectric only. Capacitances in aF/um. The cost "
         << "columns give the first step of each solver within " << std::setprecision(1) << 100.0 * cost_target
         << "% of the reference, the finest step of whichever solver changed less over its last refinement.\n\n";
    text << "| case | window eps_r | FEM C11 | hybrid C11 | FEM Cg1 | hybrid Cg1 | spread % | worst at | FEM change % "
         << "| hybrid change % | reference | FEM step | FEM unknowns | FEM s | hybrid step | hybrid unknowns | hybrid s |\n";
    text << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& result : results) {
        if (!result.fem || !result.hybrid || !result.spread || !result.window_permittivity)
            throw std::runtime_error(result.name + ": no disturbed FEM and hybrid pair to report");
        const auto& fem = result.fem->steps.back();
        const auto& hybrid = result.hybrid->steps.back();
        const bool fem_reference = result.fem->worst().relative < result.hybrid->last_change.relative;
        const Capacitance& reference = fem_reference ? fem.capacitance : hybrid.capacitance;
        text << "| " << case_label(result, listed) << " | " << std::setprecision(2) << *result.window_permittivity
             << " | " << std::setprecision(3) << fem.capacitance.matrix(0, 0) << " | "
             << hybrid.capacitance.matrix(0, 0) << " | " << fem.capacitance.ground()(0) << " | "
             << hybrid.capacitance.ground()(0) << " | " << 100.0 * result.spread->relative << " | "
             << result.spread->where << " | " << 100.0 * result.fem->worst().relative << " | "
             << 100.0 * result.hybrid->last_change.relative << " | " << (fem_reference ? "FEM" : "hybrid") << " | "
             << cells(fem_cost(result, reference, cost_target)) << " | "
             << cells(hybrid_cost(result, reference, cost_target)) << " |\n";
    }
    return text.str();
}

}  // namespace esker::field
