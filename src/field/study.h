// Stack and cross-section benches
#pragma once

#include "field/fem.h"
#include "geometry/section.h"
#include "stack/stack.h"

#include <map>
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
    FemRefinement fem;
};

CaseResult solve_case(const geometry::Case& study, const stack::Stack& stack, const InterconnectSetup& setup);

// case files of a folder, sorted by name; throws when there are none
std::vector<std::string> case_files(const std::string& folder);

// the largest |error| of the plates and the largest refinement figure of the cases, with
// the name of the plate or case; both throw on an empty list
struct Worst {
    double value = 0.0;   // as a fraction
    std::string name;
};
Worst worst_plate(const std::vector<PlateResult>& results);
Worst worst_case(const std::vector<CaseResult>& results);
std::string plate_name(const PlateResult& result);  // met1, met2_met1

// the stack's variant as reports print it: nominal, hrhc ...
std::string variant_name(const stack::Stack& stack);

std::string plate_report(const stack::Stack& stack, const std::vector<PlateResult>& results);
std::string convergence_report(const stack::Stack& stack, const std::vector<CaseResult>& results);

}  // namespace esker::field
