// esker-pi command line
#include "characterise/characterise.h"
#include "characterise/crosscheck.h"
#include "characterise/deck.h"
#include "characterise/settled.h"
#include "characterise/setup.h"
#include "field/documents.h"
#include "field/fem.h"
#include "field/study.h"
#include "geometry/window.h"
#include "interconnect/spef_bench.h"
#include "stack/stack.h"
#include "timing/liberty.h"
#include "timing/stage_bench.h"

#include <CLI/CLI.hpp>
#include <algorithm>
#include <optional>
#include <sstream>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <thread>

namespace fs = std::filesystem;
using namespace esker;

namespace {

int run_characterise(const characterise::Options& options, const std::string& output, const std::string& report) {
    auto outcome = characterise::characterise(options);

    // write what passed, list what was left out
    fs::create_directories(fs::path(output).parent_path());
    timing::write_library_file(outcome.library, output);
    std::cout << "wrote " << output << " with " << outcome.library.cells.size() << " cells" << std::endl;
    std::string text = characterise::growth_report(outcome, options);
    if (!report.empty()) {
        fs::create_directories(fs::path(report).parent_path());
        characterise::write_text(report, text);
        std::cout << "wrote " << report << std::endl;
    }
    std::cout << text;

    // a listed miss leaves the cell out; a failed run fails the command
    int errors = 0;
    for (const auto& cell : outcome.cells) {
        if (cell.written) continue;
        std::cerr << (cell.error ? "failed " : "left out ") << cell.name << ": " << cell.reason << std::endl;
        errors += cell.error ? 1 : 0;
    }
    return errors ? 1 : 0;
}

int run_lookup(const std::string& path, const std::string& cell_name, const std::string& related,
               const std::string& table, double slew, double load) {
    auto library = timing::read_library_file(path);
    const timing::Cell* cell = library.cell(cell_name);
    if (!cell) throw std::runtime_error(path + " has no cell " + cell_name);
    for (const auto& pin : cell->pins)
        for (const auto& arc : pin.timing)
            if (arc.related_pin == related) {
                auto result = timing::lookup_arc(library.conventions, arc, table, slew, load);
                std::cout << table << " = " << result.value << (result.extrapolated ? " (extrapolated)" : "")
                          << std::endl;
                return 0;
            }
    throw std::runtime_error(cell_name + " has no arc from " + related);
}

int run_crosscheck(const characterise::CrosscheckOptions& options) {
    auto outcome = characterise::crosscheck(options);

    // print the figures, then each comparison with its verdict
    auto print = [](const std::string& name, double value) {
        std::cout << name << " = " << characterise::spice_number(value) << std::endl;
    };
    for (const auto& figure : outcome.figures) print(figure.name, figure.value);
    for (const auto& comparison : outcome.comparisons) {
        if (comparison.value) print(comparison.key + "_" + comparison.method, *comparison.value);
        if (comparison.reference) print(comparison.key + "_liberty", *comparison.reference);
        std::cout << characterise::comparison_line(comparison) << std::endl;
    }
    for (const auto& note : outcome.notes) std::cout << note << std::endl;

    std::string report = (fs::path(options.work) / "crosscheck.md").string();
    fs::create_directories(options.work);
    characterise::write_text(report, characterise::crosscheck_report(outcome, options));
    std::cout << "wrote " << report << std::endl;

    if (outcome.passed()) return 0;
    std::cerr << "crosscheck of " << options.cell << " missed" << std::endl;
    return 1;
}

int run_settled(characterise::SettledOptions options, const std::string& report) {
    if (options.work.empty()) options.work = "build/settled/" + options.library + "_" + options.corner;
    auto outcome = characterise::settled(options);

    // each point with its verdict, then the listing's problems and a count
    for (const auto& result : outcome.results) std::cout << characterise::settled_line(result) << std::endl;
    for (const auto& problem : outcome.problems) std::cout << problem << std::endl;
    int passes = 0, listed = 0, failures = 0;
    for (const auto& result : outcome.results) {
        passes += result.verdict == characterise::Verdict::pass ? 1 : 0;
        listed += result.verdict == characterise::Verdict::listed_miss ? 1 : 0;
        failures += result.failed() ? 1 : 0;
    }
    std::cout << "settled " << options.library << " " << options.corner << ": " << outcome.results.size()
              << (outcome.results.size() == 1 ? " point, " : " points, ") << passes << " pass, " << listed << " listed miss" << (listed == 1 ? "" : "es") << ", "
              << failures << " fail, " << outcome.problems.size() << " pending problem"
              << (outcome.problems.size() == 1 ? "" : "s") << ", " << outcome.decks << " ngspice deck"
              << (outcome.decks == 1 ? "" : "s") << " in " << std::fixed << std::setprecision(1)
              << outcome.ngspice_seconds << " s" << std::endl;

    if (!report.empty()) {
        if (fs::path(report).has_parent_path()) fs::create_directories(fs::path(report).parent_path());
        characterise::write_text(report, characterise::settled_report(outcome, options));
        std::cout << "wrote " << report << std::endl;
    }

    if (outcome.passed()) return 0;
    std::cerr << "settled check of " << options.library << " at " << options.corner << " failed" << std::endl;
    return 1;
}

// interconnect options shared by stack, solve and bench
struct InterconnectOptions {
    std::string setup = "config/interconnect.toml";
    std::string tech;
    std::string variant;
    std::string corner;
};

// the corner given, else sign-off's, else none
std::string named_corner(const InterconnectOptions& options) {
    if (!options.corner.empty()) return options.corner;
    const char* from_signoff = std::getenv("SIGNOFF_CORNER");
    return from_signoff && *from_signoff ? from_signoff : "";
}

std::string corner_or_tt(const InterconnectOptions& options) {
    return named_corner(options).empty() ? "tt" : named_corner(options);
}

// a variant given wins, then the corner's, then tt's
std::string chosen_variant(const InterconnectOptions& options, const field::InterconnectSetup& setup) {
    if (!options.variant.empty()) return options.variant;
    return setup.variant(corner_or_tt(options));
}

// the options as typed, for the first line of a written report
std::string typed(const InterconnectOptions& options) {
    std::string text;
    if (options.setup != "config/interconnect.toml") text += " --setup " + options.setup;
    if (!options.tech.empty()) text += " --tech " + options.tech;
    if (!options.variant.empty()) text += " --variant " + options.variant;
    if (!options.corner.empty()) text += " --corner " + options.corner;
    return text;
}

stack::Stack load_stack(const InterconnectOptions& options, field::InterconnectSetup& setup) {
    setup = field::read_interconnect_setup(options.setup);
    if (!options.tech.empty()) setup.tech = options.tech;
    return stack::read_stack(setup.tech, chosen_variant(options, setup));
}

void write_report(const std::string& path, const std::string& command, const std::string& text) {
    if (path.empty()) return;
    if (fs::path(path).has_parent_path()) fs::create_directories(fs::path(path).parent_path());
    std::ofstream file(path);
    const char* revision = std::getenv("ESKER_REVISION");
    file << "<!-- generated by `" << command << "`"
         << (revision && *revision ? std::string(" on revision ") + revision : std::string()) << "; do not edit -->\n\n"
         << text;
    if (!file) throw std::runtime_error("can't write " + path);
    std::cout << "wrote " << path << std::endl;
}

void print_figure(const std::string& name, double value) {
    std::cout << name << " = " << std::setprecision(6) << value << std::endl;
}

int run_stack(const InterconnectOptions& options, const std::string& report) {
    field::InterconnectSetup setup;
    const stack::Stack stack = load_stack(options, setup);
    const std::string text = stack::stack_report(stack);
    std::cout << text;
    write_report(report, "esker-pi stack" + typed(options), text);
    return 0;
}

void print_fem(const field::FemRefinement& fem) {
    for (std::size_t step = 0; step < fem.steps.size(); ++step) {
        const auto& solution = fem.steps[step];
        std::cout << "FEM step " << step << ": " << solution.nodes << " nodes, " << solution.unknowns << " unknowns, "
                  << std::fixed << std::setprecision(3) << solution.seconds << " s\n"
                  << std::defaultfloat << field::format(solution.capacitance);
    }
    const auto& finest = fem.steps.back().capacitance;
    std::cout << "FEM network form (ground on the diagonal):\n" << field::format({finest.names, finest.network()});
    std::cout << std::fixed << std::setprecision(4) << "FEM change over the last refinement: "
              << 100.0 * fem.last_change.relative << "% at " << fem.last_change.where << '\n'
              << "FEM change at twice the truncation distance (" << std::setprecision(1) << fem.doubled.truncation
              << " um): " << std::setprecision(4) << 100.0 * fem.truncation_change.relative << "% at "
              << fem.truncation_change.where << std::defaultfloat << std::endl;
}

void print_bem(const field::BemRefinement& bem) {
    for (std::size_t step = 0; step < bem.steps.size(); ++step) {
        const auto& solution = bem.steps[step];
        std::cout << "BEM step " << step << ": " << solution.panels << " panels, " << std::fixed
                  << std::setprecision(3) << solution.seconds << " s\n"
                  << std::defaultfloat << field::format(solution.capacitance);
    }
    const auto& finest = bem.steps.back().capacitance;
    std::cout << "BEM network form (ground on the diagonal):\n" << field::format({finest.names, finest.network()});
    std::cout << std::fixed << std::setprecision(4) << "BEM change over the last refinement: "
              << 100.0 * bem.last_change.relative << "% at " << bem.last_change.where << std::defaultfloat
              << std::endl;
}

void print_hybrid(const field::HybridRefinement& hybrid) {
    for (std::size_t step = 0; step < hybrid.steps.size(); ++step) {
        const auto& solution = hybrid.steps[step];
        std::cout << "hybrid step " << step << ": " << solution.regions << " window regions, " << solution.interior
                  << " inner and " << solution.boundary << " boundary nodes, " << solution.window_panels
                  << " window and " << solution.conductor_panels << " conductor panels, eigenvalue ratio "
                  << std::scientific << std::setprecision(2) << solution.conditioning << ", " << std::fixed
                  << std::setprecision(3) << solution.seconds << " s\n"
                  << std::defaultfloat << field::format(solution.capacitance);
    }
    const auto& finest = hybrid.steps.back().capacitance;
    std::cout << "hybrid network form (ground on the diagonal):\n" << field::format({finest.names, finest.network()});
    std::cout << std::fixed << std::setprecision(4) << "hybrid change over the last refinement: "
              << 100.0 * hybrid.last_change.relative << "% at " << hybrid.last_change.where << std::defaultfloat
              << std::endl;
}

field::Methods methods_of(const std::string& method) {
    if (method == "fem") return {true, false, false};
    if (method == "bem") return {false, true, false};
    if (method == "hybrid") return {false, false, true};
    if (method == "all") return {true, true, true};
    throw std::runtime_error("method '" + method + "' is not built; fem, bem, hybrid and all are");
}

bool disturbed(const geometry::Section& section) {
    return std::any_of(section.windows.begin(), section.windows.end(),
                       [](const geometry::Window& window) { return window.permittivity.has_value(); });
}

// --steps for all three solvers; 0 keeps the set-up's
void set_steps(field::InterconnectSetup& setup, int steps) {
    if (steps < 0 || (steps > 0 && steps < 3)) throw std::runtime_error("--steps must be at least 3");
    if (steps > 0) setup.steps = setup.bem_steps = setup.hybrid_steps = steps;
}

int run_solve(const InterconnectOptions& options, const std::string& method, int steps,
              const std::vector<std::string>& cases) {
    const field::Methods methods = methods_of(method);
    field::InterconnectSetup setup;
    const stack::Stack chosen = load_stack(options, setup);
    set_steps(setup, steps);
    const bool named = !options.variant.empty() || !named_corner(options).empty();
    const auto spacings = geometry::read_lef_spacings(setup.lef);
    std::size_t problems = 0;
    for (const auto& path : cases) {
        const auto study = geometry::read_case(path);
        geometry::Section section;
        std::optional<stack::Stack> stack;   // the kit's, for a case without a stack of its own
        if (study.own_stack()) {
            std::cout << "== " << study.name << " (own stack): " << study.description << std::endl;
            section = geometry::build_section(study);
        } else {
            // a corner or variant given wins over the case's own variant
            stack = named || study.variant == chosen.variant ? chosen : stack::read_stack(setup.tech, study.variant);
            std::cout << "== " << study.name << " (" << field::variant_name(*stack) << "): " << study.description
                      << std::endl;
            section = geometry::build_section(study, *stack);
            geometry::place_windows(section, study, *stack, spacings);
        }

        // the layered G holds the stack's own dielectric, so a disturbed window leaves BEM out
        field::Methods chosen_methods = methods;
        if (method == "all" && disturbed(section)) {
            chosen_methods.bem = false;
            std::cout << "BEM left out: the case's windows have a permittivity of their own" << std::endl;
        }
        std::optional<field::LayeredGreen> green;
        if (chosen_methods.bem || chosen_methods.hybrid)
            green.emplace(stack ? field::stack_green(*stack, {section}) : field::section_green(section));
        const auto result = field::solve_case(study, section, setup, chosen_methods, green ? &*green : nullptr);
        if (result.fem) print_fem(*result.fem);
        if (result.bem) print_bem(*result.bem);
        if (result.hybrid) print_hybrid(*result.hybrid);
        if (result.spread)
            std::cout << std::fixed << std::setprecision(4) << "largest spread between the solvers at the finest steps: "
                      << 100.0 * result.spread->relative << "% at " << result.spread->where << std::defaultfloat
                      << std::endl;
        for (const auto& problem : result.problems) std::cerr << study.name << ": " << problem << std::endl;
        problems += result.problems.size();
    }
    return problems ? 1 : 0;
}

int run_bench_stack(const InterconnectOptions& options, const std::string& report) {
    field::InterconnectSetup setup;
    const stack::Stack stack = load_stack(options, setup);
    std::cout << "stack bench on the " << field::variant_name(stack) << " stack of "
              << setup.tech << std::endl;
    const auto results = field::plate_study(stack, setup);

    // each plate, then the worst
    for (const auto& result : results) {
        std::cout << "plate " << result.upper << " over " << (result.lower.empty() ? "substrate" : result.lower)
                  << ": tech " << result.tech << " (" << result.line << "), solved " << result.solved
                  << " aF/um^2" << std::endl;
        print_figure("plate_" + field::plate_name(result) + "_pct", 100.0 * std::abs(result.error));
    }
    const auto worst = field::worst_plate(results);
    std::cout << "worst plate: " << worst.name << std::endl;
    print_figure("plate_error_pct", 100.0 * worst.value);
    write_report(report, "esker-pi bench stack" + typed(options), field::plate_report(stack, results));
    return 0;
}

int run_bench_xsection(const InterconnectOptions& options, std::vector<std::string> cases, const std::string& report,
                       const std::string& pending) {
    field::InterconnectSetup setup;
    const stack::Stack stack = load_stack(options, setup);
    const std::string corner = corner_or_tt(options);
    const bool every_case = cases.empty();
    if (every_case) {
        cases = field::case_files(setup.cases);
        for (const auto& path : field::case_files(setup.disturbed)) cases.push_back(path);
    }
    std::cout << "xsection bench: " << cases.size() << " cases on the " << field::variant_name(stack) << " stack"
              << std::endl;

    // one Green's function whose tables cover every case and its windows
    const auto spacings = geometry::read_lef_spacings(setup.lef);
    std::vector<geometry::Case> studies;
    std::vector<geometry::Section> sections;
    for (const auto& path : cases) {
        studies.push_back(geometry::read_case(path));
        sections.push_back(geometry::build_section(studies.back(), stack));
        geometry::place_windows(sections.back(), studies.back(), stack, spacings);
    }
    const field::LayeredGreen green = field::stack_green(stack, sections);
    const field::Listed listed = field::listed_spread_misses(pending, corner);

    // every case, then the worst
    std::vector<field::CaseResult> results, study_results, disturbed_results;
    double worst_truncation = 0.0;
    std::size_t problems = 0;
    for (std::size_t index = 0; index < studies.size(); ++index) {
        const bool own_dielectric = disturbed(sections[index]);
        results.push_back(
            field::solve_case(studies[index], sections[index], setup, {true, !own_dielectric, true}, &green));
        const auto& result = results.back();
        (own_dielectric ? disturbed_results : study_results).push_back(result);
        const auto& fem = *result.fem;
        const auto& hybrid = *result.hybrid;
        std::cout << result.name << ": FEM " << fem.steps.back().nodes << " nodes in " << std::fixed
                  << std::setprecision(3) << fem.steps.back().seconds << " s, grid change " << std::setprecision(4)
                  << 100.0 * fem.last_change.relative << "% at " << fem.last_change.where << ", domain change "
                  << 100.0 * fem.truncation_change.relative << "% at " << fem.truncation_change.where;
        if (result.bem)
            std::cout << "; BEM " << result.bem->steps.back().panels << " panels in " << std::setprecision(3)
                      << result.bem->steps.back().seconds << " s, change " << std::setprecision(4)
                      << 100.0 * result.bem->last_change.relative << "% at " << result.bem->last_change.where;
        std::cout << "; hybrid " << hybrid.steps.back().unknowns() << " unknowns in " << std::setprecision(3)
                  << hybrid.steps.back().seconds << " s, change " << std::setprecision(4)
                  << 100.0 * hybrid.last_change.relative << "% at " << hybrid.last_change.where << "; spread "
                  << 100.0 * result.spread->relative << "% at " << result.spread->where
                  << (field::left_out(result, listed) ? " (listed miss, left out of the figure)" : "")
                  << std::defaultfloat << std::endl;
        print_figure("fem_refinement_" + result.name + "_pct", 100.0 * fem.worst().relative);
        if (result.bem) print_figure("bem_refinement_" + result.name + "_pct", 100.0 * result.bem->last_change.relative);
        print_figure("hybrid_refinement_" + result.name + "_pct", 100.0 * hybrid.last_change.relative);
        print_figure("spread_" + result.name + "_pct", 100.0 * result.spread->relative);
        worst_truncation = std::max(worst_truncation, 100.0 * fem.truncation_change.relative);
        for (const auto& problem : result.problems) std::cout << result.name << ": " << problem << std::endl;
        problems += result.problems.size();
    }

    // each listed miss: gone, back within the limit, or drifted past its listed spread
    for (const auto& [name, spread] : listed) {
        auto found = std::find_if(results.begin(), results.end(), [&](const auto& result) { return result.name == name; });
        if (found == results.end()) {
            if (every_case) throw std::runtime_error("listed spread miss " + name + " is not a study case");
            std::cout << "listed spread miss " << name << " is not a case of this run" << std::endl;
        } else if (found->spread->relative <= field::spread_limit) {
            std::cout << "listed spread miss " << name << " is within the limit now and counts; its pending row can go"
                      << std::endl;
        } else if (!field::left_out(*found, listed)) {
            std::cout << "listed spread miss " << name << " has moved from its listed " << 100.0 * spread
                      << "% and counts in the figure" << std::endl;
        }
    }

    const auto worst_fem = field::worst_case(results);
    const auto worst_hybrid = field::worst_hybrid_change(results);
    const auto worst_spread = field::worst_spread(results, listed);
    std::optional<field::Worst> worst_bem;
    if (!study_results.empty()) worst_bem = field::worst_bem_change(study_results);
    std::cout << "worst FEM case: " << worst_fem.name << ", worst BEM case: " << (worst_bem ? worst_bem->name : "none")
              << ", worst hybrid case: " << worst_hybrid.name << ", worst spread: " << worst_spread.name
              << ", Green's function tables " << green.table_entries() << " entries, largest spectral tail "
              << green.worst_tail() << " um/aF" << std::endl;
    print_figure("fem_refinement_pct", 100.0 * worst_fem.value);
    print_figure("fem_truncation_pct", worst_truncation);
    if (worst_bem) print_figure("bem_refinement_pct", 100.0 * worst_bem->value);
    print_figure("hybrid_refinement_pct", 100.0 * worst_hybrid.value);
    print_figure("solver_spread_pct", 100.0 * worst_spread.value);
    print_figure("unphysical_steps", static_cast<double>(problems));
    std::ostringstream tables;
    tables << "\nThe Green's function tables of this run hold " << green.table_entries() << " entries over "
           << green.tables() << " slab pairs, built in " << std::fixed << std::setprecision(2)
           << green.build_seconds() << " s. The largest spectral tail past the last k is " << std::scientific
           << std::setprecision(1) << green.worst_tail() << " um/aF (limit " << green.options().tail_limit << ").\n";
    std::string text = field::convergence_report(stack, results) + "\n";
    if (!study_results.empty())
        text += field::spread_report(stack, study_results, listed) + "\n" + field::cost_report(stack, study_results) + "\n";
    if (!disturbed_results.empty()) text += field::disturbed_report(stack, disturbed_results, listed);
    write_report(report, "esker-pi bench xsection" + typed(options), text + tables.str());
    return 0;
}

// the corner's own Liberty of every library of the characterisation set-up
std::vector<interconnect::BenchLibrary> bench_libraries(const std::string& characterise_setup,
                                                        const std::string& pattern, const std::string& corner) {
    const characterise::Setup setup = characterise::read_setup(characterise_setup);
    const std::string conditions = setup.corner(corner).conditions;
    std::vector<interconnect::BenchLibrary> libraries;
    for (const auto& [key, library] : setup.libraries) {
        std::string path = pattern;
        for (const auto& [field, value] : {std::pair<std::string, std::string>{"{library}", key}, {"{conditions}", conditions}})
            for (auto at = path.find(field); at != std::string::npos; at = path.find(field))
                path.replace(at, field.size(), value);
        libraries.push_back({key, library.prefix, path});
    }
    return libraries;
}

void print_net(const interconnect::NetRun& run) {
    const auto& net = run.net;
    std::cout << net.spec.name << " " << run.library << ": " << run.layer << " " << net.spec.length << " um, "
              << net.spec.resistance << " ohm/um, " << net.spec.capacitance << " aF/um, " << net.search.segments
              << " segments (last change " << 100.0 * net.search.change << "%, drive " << net.drive.resistance
              << " ohm from " << net.drive.arc << "), rise y1 " << net.rise.moments.y1 << " y2 " << net.rise.moments.y2
              << " y3 " << net.rise.moments.y3 << ", rise pi " << net.rise.pi.near * 1e15 << " fF / "
              << net.rise.pi.resistance << " ohm / " << net.rise.pi.far * 1e15 << " fF, Elmore "
              << net.rise.elmore * 1e12 << " ps, fall pi " << net.fall.pi.near * 1e15 << " fF / "
              << net.fall.pi.resistance << " ohm / " << net.fall.pi.far * 1e15 << " fF" << std::endl;
}

int run_net(const InterconnectOptions& options, const std::string& characterise_setup, const std::string& library_key,
            const interconnect::BenchNet& bench_net, const std::string& output) {
    field::InterconnectSetup setup;
    const stack::Stack stack = load_stack(options, setup);
    const auto bench = interconnect::read_spef_bench(options.setup);
    const auto libraries = bench_libraries(characterise_setup, bench.liberty, corner_or_tt(options));
    const auto library = std::find_if(libraries.begin(), libraries.end(),
                                      [&](const auto& candidate) { return candidate.key == library_key; });
    if (library == libraries.end()) throw std::runtime_error("no library " + library_key + " in " + characterise_setup);

    const auto wires = interconnect::solve_wires(stack, setup, {bench_net});
    const auto cells = timing::read_library_file(library->liberty);
    const auto run = interconnect::write_net(stack, bench, *library, cells, bench_net, wires.at(bench_net.name), output);
    print_net(run);

    // print the total load on each edge of the driver output
    const interconnect::CellPin driver{library->prefix + bench.driver, bench.driver_output};
    const interconnect::CellPin receiver{library->prefix + bench.receiver, bench.receiver_input};
    const double wire = run.net.wire.total_capacitance();
    for (const std::string edge : {"rise", "fall"})
        std::cout << "total load " << edge << " "
                  << interconnect::total_load(cells, driver, {receiver}, wire, edge) * 1e15 << " fF (wire "
                  << wire * 1e15 << " fF, receiver " << receiver.cell << " " << receiver.pin << " "
                  << interconnect::pin_capacitance(cells, receiver.cell, receiver.pin, edge) * 1e15 << " fF, "
                  << "driver " << driver.cell << " " << driver.pin << " "
                  << interconnect::output_capacitance(cells, driver, edge) * 1e15 << " fF)" << std::endl;
    std::cout << "wrote dnet.spef, rnet.spef, wire.sp and top.v in " << output << std::endl;
    return 0;
}

int run_bench_spef(const InterconnectOptions& options, const std::string& characterise_setup, std::string work,
                   const std::string& report) {
    field::InterconnectSetup setup;
    const stack::Stack stack = load_stack(options, setup);
    const std::string corner = corner_or_tt(options);
    const auto bench = interconnect::read_spef_bench(options.setup);
    const auto libraries = bench_libraries(characterise_setup, bench.liberty, corner);
    if (work.empty()) {
        const char* signoff = std::getenv("SIGNOFF_DIR");
        work = signoff && *signoff ? std::string(signoff) : "build/spef/" + corner;
    }
    std::cout << "spef bench: " << bench.nets.size() << " nets in " << libraries.size() << " libraries on the "
              << field::variant_name(stack) << " stack, files in " << work << std::endl;
    const auto result = interconnect::run_spef_bench(stack, setup, bench, libraries, work);

    // each net, then the worst
    for (const auto& run : result.runs) {
        print_net(run);
        std::vector<interconnect::Comparison> own;
        const std::string label = run.net.spec.name + " " + run.library + " ";
        for (const auto& comparison : result.gated)
            if (comparison.where.rfind(label, 0) == 0) own.push_back(comparison);
        const auto worst = interconnect::worst_comparison(own);
        std::cout << "  worst: " << worst.where << ", " << worst.value * 1e3 << " against " << worst.reference * 1e3
                  << " ps; " << run.messages << " OpenSTA messages" << std::endl;
        print_figure("rnet_" + run.net.spec.name + "_" + run.library + "_ratio", worst.ratio);
    }
    const auto worst = interconnect::worst_comparison(result.gated);
    const auto fall = interconnect::worst_comparison(result.file_fall);
    std::cout << "worst R_NET against D_NET: " << worst.where << "; worst falling edge from the file alone: "
              << fall.where << std::endl;
    if (result.pin_dominated.empty()) throw std::runtime_error("spef bench: no net's receiver pin capacitance exceeds its wire's");
    const auto pinned = interconnect::worst_comparison(result.pin_dominated, &interconnect::Comparison::relative);
    std::cout << "worst driver delay or slew where the pin capacitance exceeds the wire's: " << pinned.where << std::endl;
    print_figure("rnet_bound_ratio", worst.ratio);
    print_figure("pin_dominated_pct", 100.0 * pinned.relative);
    print_figure("rnet_file_fall_ratio", fall.ratio);
    print_figure("reader_messages", static_cast<double>(result.messages));
    write_report(report, "esker-pi bench spef" + typed(options), interconnect::spef_report(stack, bench, result));
    return 0;
}

// the stage sample at the corner, with or without ngspice and OpenSTA
timing::StageBenchResult stage_result(const InterconnectOptions& options, const std::string& characterise_setup,
                                      const std::string& pending, std::string work, int jobs, bool simulate,
                                      const std::string& cache, stack::Stack& stack) {
    field::InterconnectSetup setup;
    stack = load_stack(options, setup);
    const std::string corner = corner_or_tt(options);
    const auto bench = timing::read_stage_bench(options.setup);
    const auto characterise = characterise::read_setup(characterise_setup);
    if (work.empty()) {
        const char* signoff = std::getenv("SIGNOFF_DIR");
        work = signoff && *signoff ? std::string(signoff) : "build/stage/" + corner;
    }
    timing::StageRun run{corner, work, jobs > 0 ? jobs : static_cast<int>(std::max(1u, std::thread::hardware_concurrency())),
                         simulate, cache};
    std::cout << "stage bench: " << bench.drivers.size() << " drivers on " << bench.nets.size() << " nets in "
              << characterise.libraries.size() << " libraries on the " << field::variant_name(stack) << " stack"
              << (simulate ? ", decks in " + work : std::string()) << std::endl;
    return timing::run_stage_bench(stack, setup, bench, characterise, timing::listed_stage_misses(pending, corner), run);
}

int run_ceff(const InterconnectOptions& options, const std::string& characterise_setup, const std::string& pending) {
    stack::Stack stack;
    const auto result = stage_result(options, characterise_setup, pending, "", 1, false, "", stack);
    for (const auto& missing : result.left_out) std::cout << "left out, listed in signoff/pending: " << missing << std::endl;
    std::cout << timing::ceff_report(result, field::variant_name(stack), false);
    return 0;
}

int run_bench_stage(const InterconnectOptions& options, const std::string& characterise_setup, const std::string& pending,
                    const std::string& work, int jobs, const std::string& cache, const std::string& report) {
    stack::Stack stack;
    const std::string corner = corner_or_tt(options);
    const auto result = stage_result(options, characterise_setup, pending, work, jobs, true, cache, stack);
    for (const auto& missing : result.left_out) std::cout << "left out, listed in signoff/pending: " << missing << std::endl;
    std::cout << "ngspice: " << result.decks << " decks, " << result.cached << " of them from the cache, "
              << result.transients << " transients, " << result.ngspice_seconds << " s of runs" << std::endl;

    // the gated figure, then each source's worst, reported
    std::vector<std::string> notes;
    const auto gated = timing::gated_comparisons(result.points, timing::listed_stage_misses(pending, corner), notes);
    for (const auto& note : notes) std::cout << note << std::endl;
    const auto worst = interconnect::worst_comparison(gated);
    std::cout << "worst own stage delay in the figure: " << worst.where << ", " << worst.value * 1e3 << " against "
              << worst.reference * 1e3 << " ps" << std::endl;
    print_figure("own_bound_ratio", worst.ratio);
    for (auto [name, source] : {std::pair{"own", timing::Source::own}, std::pair{"kit", timing::Source::kit},
                                std::pair{"opensta", timing::Source::opensta}}) {
        const auto comparisons = timing::stage_comparisons(result.points, source);
        const auto relative = interconnect::worst_comparison(comparisons, &interconnect::Comparison::relative);
        std::cout << "worst " << name << " of every point: " << relative.where << ", " << relative.value * 1e3
                  << " against " << relative.reference * 1e3 << " ps" << std::endl;
        print_figure(std::string(name) + "_error_pct", 100.0 * relative.relative);
    }
    const auto slew = interconnect::worst_comparison(timing::receiver_slew_comparisons(result.points),
                                                     &interconnect::Comparison::relative);
    std::cout << "worst own receiver slew of every point: " << slew.where << ", " << slew.value * 1e3 << " against "
              << slew.reference * 1e3 << " ps" << std::endl;
    print_figure("own_slew_error_pct", 100.0 * slew.relative);
    int extrapolated = 0;
    for (const auto& point : result.points) extrapolated += point.own.ceff.extrapolated ? 1 : 0;
    print_figure("points", static_cast<double>(result.points.size()));
    print_figure("extrapolated_points", static_cast<double>(extrapolated));
    print_figure("ngspice_runs", static_cast<double>(result.decks - result.cached));
    print_figure("cached_decks", static_cast<double>(result.cached));
    print_figure("sta_messages", static_cast<double>(result.messages));
    // the figures and what became of each listed case head the report
    std::ostringstream summary;
    summary << "# Stage delay, " << field::variant_name(stack) << " stack\n\n"
            << "The bench timed " << result.points.size() << " points in " << result.decks << " ngspice decks of "
            << result.transients << " transients. The worst own stage delay that the `stage_delay` row holds is "
            << std::fixed << std::setprecision(2) << 100.0 * worst.relative << "% (" << worst.where << ", "
            << worst.value * 1e3 << " against " << worst.reference * 1e3 << " ps), a bound ratio of "
            << std::setprecision(4) << worst.ratio << ".";
    for (const auto& missing : result.left_out) summary << " " << missing << " is listed as left out of its library.";
    for (const auto& note : notes) summary << " The " << note.substr(note.find("listed")) << ".";
    summary << "\n\n";
    write_report(report, "esker-pi bench stage" + typed(options),
                 summary.str() + timing::ceff_report(result, field::variant_name(stack), true));
    return 0;
}

int run_documents(const InterconnectOptions& options, const std::string& examples_path, int steps,
                  const std::string& report) {
    field::InterconnectSetup setup = field::read_interconnect_setup(options.setup);
    set_steps(setup, steps);
    const auto examples = field::read_examples(examples_path);
    const auto runs = field::run_examples(examples, examples_path, setup);
    std::size_t problems = 0;
    for (const auto& run : runs) {
        std::cout << run.example.name << ": " << (run.result ? "solved" : "not solved, " + run.example.not_solved)
                  << std::endl;
        if (!run.result) continue;
        if (run.closed_form) std::cout << "  closed form " << *run.closed_form << " aF/um" << std::endl;
        std::cout << "  FEM " << field::format(run.result->fem->steps.back().capacitance) << "  BEM "
                  << field::format(run.result->bem->steps.back().capacitance) << "  hybrid "
                  << field::format(run.result->hybrid->steps.back().capacitance);
        for (const auto& problem : run.result->problems) std::cerr << run.example.name << ": " << problem << std::endl;
        problems += run.result->problems.size();
    }
    std::string command = "esker-pi documents" + typed(options) + " --examples " + examples_path;
    if (steps > 0) command += " --steps " + std::to_string(steps);
    write_report(report, command + (report.empty() ? "" : " --report " + report), field::documents_report(runs, setup));
    return problems ? 1 : 0;
}
}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"esker-pi: sky130 wire and driver models"};
    app.require_subcommand(1);

    // characterise
    characterise::Options options;
    std::string output, report;
    auto* characterise_command = app.add_subcommand("characterise", "characterise driver cells into Liberty");
    characterise_command->add_option("--setup", options.setup, "set-up file")->check(CLI::ExistingFile);
    characterise_command->add_option("--decks", options.decks, "deck template folder")->check(CLI::ExistingDirectory);
    characterise_command->add_option("--library", options.library, "library key, such as hd")->required();
    characterise_command->add_option("--corner", options.corner, "corner, such as tt")->required();
    characterise_command->add_option("--cells", options.cells, "cells without the library prefix")->required();
    characterise_command->add_option("--grid-from", options.grid_from, "Liberty whose grid is reused")
        ->check(CLI::ExistingFile);
    characterise_command->add_flag("--grow", options.grow, "add points until every midpoint is within the bound");
    characterise_command->add_option("--rounds", options.rounds, "most growth rounds");
    characterise_command->add_option("--jobs", options.jobs, "ngspice runs at once");
    characterise_command->add_option("--work", options.work, "run folders");
    characterise_command->add_option("--output", output, "Liberty to write")->required();
    characterise_command->add_option("--report", report, "grid report to write");

    // lookup
    std::string lookup_path, lookup_cell, lookup_related, lookup_table;
    double lookup_slew = 0.0, lookup_load = 0.0;
    auto* lookup_command = app.add_subcommand("lookup", "look a table up by real input slew (ns) and load (pF)");
    lookup_command->add_option("liberty", lookup_path)->required()->check(CLI::ExistingFile);
    lookup_command->add_option("cell", lookup_cell)->required();
    lookup_command->add_option("related_pin", lookup_related)->required();
    lookup_command->add_option("table", lookup_table)->required();
    lookup_command->add_option("slew", lookup_slew)->required();
    lookup_command->add_option("load", lookup_load)->required();

    // crosscheck
    characterise::CrosscheckOptions crosscheck_options;
    auto* crosscheck_command = app.add_subcommand(
        "crosscheck",
        "compare a written library's pin capacitance, leakage, energy and three-state arc timing with second ngspice runs");
    crosscheck_command->add_option("--setup", crosscheck_options.setup, "set-up file")->check(CLI::ExistingFile);
    crosscheck_command->add_option("--decks", crosscheck_options.decks, "deck template folder")
        ->check(CLI::ExistingDirectory);
    crosscheck_command->add_option("--library", crosscheck_options.library, "library key, such as hd")->required();
    crosscheck_command->add_option("--corner", crosscheck_options.corner, "corner, such as tt")->required();
    crosscheck_command->add_option("--cell", crosscheck_options.cell, "cell without the library prefix")->required();
    crosscheck_command->add_option("--liberty", crosscheck_options.liberty, "written Liberty to check")
        ->required()
        ->check(CLI::ExistingFile);
    crosscheck_command->add_option("--work", crosscheck_options.work, "run folders and report");
    bool no_leakage = false;
    crosscheck_command->add_flag("--no-leakage", no_leakage, "leave leakage out, for a library with no schematic netlist");

    // settled
    characterise::SettledOptions settled_options;
    std::string settled_report;
    auto* settled_command = app.add_subcommand(
        "settled", "time listed off-grid arc points from a settled cell in ngspice against a written library's tables");
    settled_command->add_option("--setup", settled_options.setup, "set-up file")->check(CLI::ExistingFile);
    settled_command->add_option("--decks", settled_options.decks, "deck template folder")
        ->check(CLI::ExistingDirectory);
    settled_command->add_option("--library", settled_options.library, "library key, such as hd")->required();
    settled_command->add_option("--corner", settled_options.corner, "corner, such as tt")->required();
    settled_command->add_option("--liberty", settled_options.liberty, "written Liberty to check")
        ->required()
        ->check(CLI::ExistingFile);
    settled_command->add_option("--cases", settled_options.cases, "points to time, such as tests/cases/settled/tt.toml")
        ->required()
        ->check(CLI::ExistingFile);
    settled_command->add_option("--work", settled_options.work, "run folders (default build/settled/LIBRARY_CORNER)");
    settled_command->add_option("--jobs", settled_options.jobs, "ngspice runs at once (default 1)")
        ->check(CLI::PositiveNumber);
    settled_command->add_option("--pending", settled_options.pending, "pending list naming the points that miss");
    settled_command->add_option("--report", settled_report, "markdown report to write");

    // interconnect: stack, solve, bench
    InterconnectOptions interconnect;
    auto add_interconnect = [&](CLI::App* command) {
        command->add_option("--setup", interconnect.setup, "interconnect set-up")->check(CLI::ExistingFile);
        command->add_option("--tech", interconnect.tech, "Magic tech file in place of the set-up's");
        command->add_option("--variant", interconnect.variant, "extract variant: nominal, hrhc, lrlc ...");
        command->add_option("--corner", interconnect.corner, "corner whose variant is taken (default $SIGNOFF_CORNER, else tt)");
    };
    std::string interconnect_report;
    auto* stack_command = app.add_subcommand("stack", "infer the dielectric stack from the tech file and report it");
    add_interconnect(stack_command);
    stack_command->add_option("--report", interconnect_report, "file to write the report to");

    std::string method = "all";
    int solve_steps = 0;
    std::vector<std::string> solve_cases;
    auto* solve_command = app.add_subcommand("solve", "solve cross-sections over the refinement sequence");
    add_interconnect(solve_command);
    solve_command->add_option("--method", method, "field solver: fem, bem, hybrid, or all for the three and their spread (default)");
    solve_command->add_option("--steps", solve_steps, "refinement steps, at least 3");
    solve_command->add_option("cases", solve_cases, "case files (a case's own variant serves when no corner is named)")
        ->required()
        ->check(CLI::ExistingFile);

    auto* bench_command = app.add_subcommand("bench", "benches that sign-off runs, printing name = number");
    bench_command->require_subcommand(1);
    auto* bench_stack = bench_command->add_subcommand("stack", "wide plates against the tech file's plate lines");
    add_interconnect(bench_stack);
    bench_stack->add_option("--report", interconnect_report, "file to write the plate table to");
    std::vector<std::string> bench_cases;
    auto* bench_xsection = bench_command->add_subcommand("xsection", "FEM, BEM and hybrid refinement and their spread on every study cross-section and disturbed window");
    add_interconnect(bench_xsection);
    bench_xsection->add_option("--report", interconnect_report, "file to write the convergence and spread tables to");
    std::string pending = "signoff/pending";
    bench_xsection->add_option("--pending", pending, "pending list whose spread misses are left out of the figure");
    bench_xsection->add_option("cases", bench_cases, "case files (default: the set-up's folder)")
        ->check(CLI::ExistingFile);

    std::string characterise_setup = "config/characterise.toml";
    std::string spef_work;
    auto* bench_spef = bench_command->add_subcommand(
        "spef", "OpenSTA times every sample net from its *D_NET and its *R_NET, in every library");
    add_interconnect(bench_spef);
    bench_spef->add_option("--characterise-setup", characterise_setup, "set-up naming the libraries")
        ->check(CLI::ExistingFile);
    bench_spef->add_option("--work", spef_work, "folder for the nets' files (default $SIGNOFF_DIR, else build/spef/CORNER)");
    bench_spef->add_option("--report", interconnect_report, "file to write the net table to");

    std::string stage_work, stage_pending = "signoff/pending", stage_cache = "build/stage/cache";
    int stage_jobs = 0;
    auto* bench_stage = bench_command->add_subcommand(
        "stage", "every driver on the stage nets: Ceff stage delay from own and kit tables and OpenSTA against ngspice");
    add_interconnect(bench_stage);
    bench_stage->add_option("--characterise-setup", characterise_setup, "set-up naming the libraries and cells")
        ->check(CLI::ExistingFile);
    bench_stage->add_option("--work", stage_work, "folder for the decks (default $SIGNOFF_DIR, else build/stage/CORNER)");
    bench_stage->add_option("--jobs", stage_jobs, "ngspice runs at once (default: every core)");
    bench_stage->add_option("--pending", stage_pending, "pending list naming the drivers and points left out");
    bench_stage->add_option("--cache", stage_cache, "folder of ngspice logs by deck, reused for an identical deck (empty for none)");
    bench_stage->add_option("--report", interconnect_report, "file to write the Ceff table to");

    auto* ceff_command = app.add_subcommand(
        "ceff", "Ceff, driver delay and slew, wire delay, stage delay and receiver slew of every stage net, from own and kit tables");
    add_interconnect(ceff_command);
    ceff_command->add_option("--characterise-setup", characterise_setup, "set-up naming the libraries and cells")
        ->check(CLI::ExistingFile);
    ceff_command->add_option("--pending", stage_pending, "pending list naming the drivers left out");

    interconnect::BenchNet bench_net;
    bench_net.name = "net";
    std::string net_library = "hd", net_output;
    auto* net_command = app.add_subcommand("net", "build one net's ladder, moments and pi, and write its SPEF and subcircuit");
    add_interconnect(net_command);
    net_command->add_option("--characterise-setup", characterise_setup, "set-up naming the libraries")
        ->check(CLI::ExistingFile);
    net_command->add_option("--library", net_library, "library whose cells drive and receive (default hd)");
    net_command->add_option("--case", bench_net.case_path, "study case file")->required()->check(CLI::ExistingFile);
    net_command->add_option("--wire", bench_net.wire, "the case's net name of the wire")->required();
    net_command->add_option("--length", bench_net.length, "length, um")->required();
    net_command->add_option("--name", bench_net.name, "net name in the files (default net)");
    net_command->add_option("--output", net_output, "folder to write the files to")->required();

    std::string examples_path = "tests/cases/documents/examples.toml";
    int document_steps = 0;
    auto* documents_command = app.add_subcommand(
        "documents", "solve the reference documents' examples whose geometry the text gives, and report them beside the documents' values");
    documents_command->add_option("--setup", interconnect.setup, "interconnect set-up (solver steps and gradings)")
        ->check(CLI::ExistingFile);
    documents_command->add_option("--examples", examples_path, "the examples file")->check(CLI::ExistingFile);
    documents_command->add_option("--steps", document_steps, "refinement steps of every solver, at least 3");
    documents_command->add_option("--report", interconnect_report, "file to write the report to");

    CLI11_PARSE(app, argc, argv);

    try {
        if (*characterise_command) return run_characterise(options, output, report);
        if (*crosscheck_command) {
            crosscheck_options.leakage = !no_leakage;
            return run_crosscheck(crosscheck_options);
        }
        if (*settled_command) return run_settled(settled_options, settled_report);
        if (*stack_command) return run_stack(interconnect, interconnect_report);
        if (*solve_command) return run_solve(interconnect, method, solve_steps, solve_cases);
        if (*bench_stack) return run_bench_stack(interconnect, interconnect_report);
        if (*bench_xsection) return run_bench_xsection(interconnect, bench_cases, interconnect_report, pending);
        if (*bench_stage)
            return run_bench_stage(interconnect, characterise_setup, stage_pending, stage_work, stage_jobs, stage_cache,
                                   interconnect_report);
        if (*ceff_command) return run_ceff(interconnect, characterise_setup, stage_pending);
        if (*bench_spef) return run_bench_spef(interconnect, characterise_setup, spef_work, interconnect_report);
        if (*documents_command) return run_documents(interconnect, examples_path, document_steps, interconnect_report);
        if (*net_command) return run_net(interconnect, characterise_setup, net_library, bench_net, net_output);
        if (*lookup_command)
            return run_lookup(lookup_path, lookup_cell, lookup_related, lookup_table, lookup_slew, lookup_load);
    } catch (const std::exception& error) {
        std::cerr << "esker-pi: " << error.what() << std::endl;
        return 1;
    }
    return 0;
}
