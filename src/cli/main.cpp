// esker-pi command line
#include "characterise/characterise.h"
#include "characterise/crosscheck.h"
#include "characterise/deck.h"
#include "timing/liberty.h"

#include <CLI/CLI.hpp>
#include <filesystem>
#include <iostream>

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
        "crosscheck", "compare a written library's pin capacitance, leakage and energy with second ngspice runs");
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

    CLI11_PARSE(app, argc, argv);

    try {
        if (*characterise_command) return run_characterise(options, output, report);
        if (*crosscheck_command) return run_crosscheck(crosscheck_options);
        if (*lookup_command)
            return run_lookup(lookup_path, lookup_cell, lookup_related, lookup_table, lookup_slew, lookup_load);
    } catch (const std::exception& error) {
        std::cerr << "esker-pi: " << error.what() << std::endl;
        return 1;
    }
    return 0;
}
