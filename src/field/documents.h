// The reference documents' examples beside the project's solves
#pragma once

#include "field/study.h"
#include "geometry/section.h"

#include <optional>
#include <string>
#include <vector>

namespace esker::field {

// a value as a document prints it
struct PrintedValue {
    std::string quantity;    // as the document names it: C_g, C_12, C_ex(1,1) ...
    std::string condition;   // "k_2 = 1", empty when the example has one
    std::string method;      // the document's method and the table row it is read from
    std::string digits;      // the number as printed, in `unit`, kept as text so its digits stay
    double value = 0.0;      // the same number
    std::string printed;     // the text copy's own spelling where it differs from `digits`
    std::string unit;        // as printed: pF/m, aF/um or fF/um
    // the entry of the project's matrix it stands beside, for a solved example:
    // "ground NET", "coupling NET NET" (network form) or "self NET" (short-circuit diagonal)
    std::string entry;
    long line = 0;
};

struct Example {
    std::string name;
    std::string document;     // title, empty for the closed-form row
    std::string section;      // the document's own numbering
    std::string figure;       // where the document draws the geometry
    std::string case_file;    // the case that solves it, beside the examples file; empty when not solved
    std::string closed_form;  // "centred stripline" for the row whose reference is the closed form
    std::string entry;        // the matrix entry the closed form stands beside
    std::string not_solved;   // why nothing is solved for it
    std::string summary;      // the reason in a few words, for the summary table
    std::string note;         // how the values were read from the text copy
    std::vector<PrintedValue> values;
    long line = 0;
};

// Reads the examples file (TOML). Each [[example]] needs a name and either a case file that
// exists or a reason it is not solved; a closed-form row needs its entry, a document's row its
// title and section, and a solved one at least one value; each [[example.value]] needs
// quantity, method, a value that is a whole finite number, a known unit, and an entry when its example is solved.
// Throws naming the file and line.
std::vector<Example> read_examples(const std::string& path);

// A capacitance per unit length converted to aF/um; throws for a unit it does not know.
// 1 F/m = 1e18 aF / 1e6 um = 1e12 aF/um, so 1 pF/m = 1 aF/um.
double to_af_per_um(double value, const std::string& unit);

// C = 2 eps0 (eps_below + eps_above) K(k') / K(k), k = sech(pi w / 2b), k' = tanh(pi w / 2b),
// of a zero-thickness strip of width w midway between the ground plane and a ceiling at b, in
// one dielectric or in two that meet in the strip's plane (a conformal map). Throws for any
// other section.
double centred_stripline_capacitance(const geometry::Section& section);

// the entry a printed value or closed form names, from a matrix; throws for an unknown net or form
double matrix_entry(const Capacitance& capacitance, const std::string& entry);

struct ExampleRun {
    Example example;
    std::optional<CaseResult> result;        // for a solved example
    std::optional<double> closed_form;       // aF/um, for the closed-form row
};

// Solves every example that names a case, with FEM, BEM and the hybrid over `setup`'s steps
std::vector<ExampleRun> run_examples(const std::vector<Example>& examples, const std::string& examples_path,
                                     const InterconnectSetup& setup);

// the report: a summary, then per example its values as printed, in aF/um, and the three
// solvers' finest values with their refinement change and difference
std::string documents_report(const std::vector<ExampleRun>& runs, const InterconnectSetup& setup);

}  // namespace esker::field
