// Stack and cross-section benches
#pragma once

#include "field/bem.h"
#include "field/fem.h"
#include "field/hybrid.h"
#include "geometry/section.h"
#include "stack/stack.h"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace esker::field {

// interconnect set-up: config/interconnect.toml
struct InterconnectSetup {
    std::string tech;                              // Magic tech file
    std::string lef;                               // technology LEF of the study cases
    std::string cases;                             // folder of the study case files
    std::map<std::string, std::string> variants;   // corner -> extract variant
    int steps = 3;                                 // FEM refinement steps
    double grading = 0.3;
    int bem_steps = 3;                             // BEM refinement steps
    double bem_grading = 0.3;
    int hybrid_steps = 3;                          // hybrid refinement steps
    double hybrid_grading = 0.3;
    int hybrid_divisions = 16;                     // window cells across the smallest feature at step 0
    std::string disturbed;                         // folder of the disturbed-window cases
    std::vector<double> plate_widths;              // two widths, um
    double plate_margin = 0.0;                     // lower plate beyond the upper on each side, um

    std::string variant(const std::string& corner) const;
};

InterconnectSetup read_interconnect_setup(const std::string& path);

// area capacitance from the flux through a wide plate's lower face, two widths differenced
struct PlateResult {
    std::string upper;
    std::string lower;        // "" for the ground plane
    double tech = 0.0;        // aF/um^2
    std::string line;         // the tech line, file:number
    double solved = 0.0;      // aF/um^2
    double error = 0.0;       // (solved - tech) / tech
    std::size_t nodes = 0;
    double seconds = 0.0;
};

// every plane over the ground plane and every adjacent pair
std::vector<PlateResult> plate_study(const stack::Stack& stack, const InterconnectSetup& setup);

struct CaseResult {
    std::string name;
    std::string description;
    std::optional<FemRefinement> fem;
    std::optional<BemRefinement> bem;
    std::optional<HybridRefinement> hybrid;
    // the largest spread between any two solvers that ran, at their finest steps; where
    // names the pair, as in "hybrid/FEM C(left,right)"
    std::optional<Difference> spread;
    std::optional<double> window_permittivity;   // default windows of their own dielectric
    // steps whose matrix fails the checks of Section 2.4.2 or whose P is not positive definite
    std::vector<std::string> problems;
};

struct Methods {
    bool fem = true;
    bool bem = true;
    bool hybrid = true;
};

// Solves the case with the methods asked for and lists the steps that fail the physical
// checks; the BEM and the hybrid need the stack's Green's function, the hybrid the section's
// windows placed
CaseResult solve_case(const geometry::Case& study, const geometry::Section& section, const InterconnectSetup& setup,
                      Methods methods, const LayeredGreen* green);

// The largest spread of any two of the named matrices, its where naming the pair as
// "second/first"; none for fewer than two
std::optional<Difference> widest_spread(const std::vector<std::pair<std::string, Capacitance>>& finest);

// Green's function of the stack whose tables cover every section given
LayeredGreen stack_green(const stack::Stack& stack, const std::vector<geometry::Section>& sections);

// Green's function of a case's own stack and ceiling, its tables covering the section
LayeredGreen section_green(const geometry::Section& section);

// case files of a folder, sorted by name; throws when there are none
std::vector<std::string> case_files(const std::string& folder);

// the largest |error| of the plates and the largest refinement figure of the cases, with
// the name of the plate or case; both throw on an empty list
struct Worst {
    double value = 0.0;   // as a fraction
    std::string name;
};
Worst worst_plate(const std::vector<PlateResult>& results);
Worst worst_case(const std::vector<CaseResult>& results);        // FEM refinement figure
Worst worst_bem_change(const std::vector<CaseResult>& results);
Worst worst_hybrid_change(const std::vector<CaseResult>& results);

// The cheapest step of a solver whose largest difference from a reference matrix (the
// finest BEM step) is within `target`, by the entry rule
struct Cost {
    int step = 0;
    std::size_t unknowns = 0;
    double seconds = 0.0;
    double difference = 0.0;   // as a fraction
};
constexpr double cost_target = 0.005;
std::optional<Cost> fem_cost(const CaseResult& result, const Capacitance& reference, double target);
std::optional<Cost> hybrid_cost(const CaseResult& result, const Capacitance& reference, double target);
// the specification's solver spread limit, and how far a listed miss may drift from its listed spread
constexpr double spread_limit = 0.02;
constexpr double listed_margin = 0.002;

// cases that signoff/pending lists as spread misses at the corner, rows "esker:spread:CASE/CORNER"
// whose reason starts with the measured spread in percent, as fractions
using Listed = std::map<std::string, double>;
Listed listed_spread_misses(const std::string& pending, const std::string& corner);

// whether a listed case stays out of the figure: only while it misses the limit and its
// spread lies within the margin of its listed spread, either way
bool left_out(const CaseResult& result, const Listed& listed);

// the largest spread of the cases that are not left out; throws when none is left
Worst worst_spread(const std::vector<CaseResult>& results, const Listed& listed);
std::string plate_name(const PlateResult& result);  // met1, met2_met1

// the stack's variant as reports print it: nominal, hrhc ...
std::string variant_name(const stack::Stack& stack);

std::string plate_report(const stack::Stack& stack, const std::vector<PlateResult>& results);
std::string convergence_report(const stack::Stack& stack, const std::vector<CaseResult>& results);
std::string spread_report(const stack::Stack& stack, const std::vector<CaseResult>& results, const Listed& listed);
std::string cost_report(const stack::Stack& stack, const std::vector<CaseResult>& results);
std::string disturbed_report(const stack::Stack& stack, const std::vector<CaseResult>& results, const Listed& listed);

}  // namespace esker::field
