// Refinement sequences
#pragma once

#include "field/capacitance.h"
#include "geometry/grid.h"

#include <stdexcept>
#include <string>
#include <vector>

namespace esker::field {

template <typename Solution>
struct Refinement {
    std::vector<Solution> steps;
    Difference last_change;   // finest step against the one before
};

// Solves steps 0 .. steps-1 (at least three) and compares the finest with the one before
template <typename Solution, typename Solve>
Refinement<Solution> refine(const std::string& solver, int steps, geometry::GridOptions options, Solve solve) {
    if (steps < 3) throw std::runtime_error(solver + " refinement needs at least three steps");
    Refinement<Solution> refinement;
    for (int step = 0; step < steps; ++step) {
        options.step = step;
        refinement.steps.push_back(solve(options));
    }
    refinement.last_change =
        compare(refinement.steps.back().capacitance, refinement.steps[refinement.steps.size() - 2].capacitance);
    return refinement;
}

}  // namespace esker::field
