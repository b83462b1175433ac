// Finite element solver
#pragma once

#include "field/capacitance.h"
#include "geometry/grid.h"
#include "geometry/section.h"

#include <cstddef>
#include <optional>
#include <vector>

namespace esker::field {

// Capacitance network of one linear triangle of the grid (Appendix A), aF/um
Eigen::Matrix3d element_network(const geometry::Grid& grid, const geometry::Triangle& triangle);

struct FemSolution {
    Capacitance capacitance;
    // charge drawn by each conductor from the elements below `split` (the flux through
    // the faces that look down), same layout as the matrix; empty without a split
    Eigen::MatrixXd lower;
    std::size_t nodes = 0;
    std::size_t unknowns = 0;
    std::size_t triangles = 0;
    double truncation = 0.0;  // um
    double seconds = 0.0;
};

// Linear triangles on the graded grid; conductor nodes are Dirichlet nodes, the
// system is factored once and solved for each conductor at 1 V
FemSolution solve_fem(const geometry::Section& section, const geometry::GridOptions& options,
                      std::optional<double> split = std::nullopt);

struct FemRefinement {
    std::vector<FemSolution> steps;
    Difference last_change;       // finest step against the one before
    FemSolution doubled;          // the step before the finest at twice the truncation distance
    Difference truncation_change; // doubled against the same step

    // the larger of the two: a domain too small is as much a miss as a grid too coarse
    const Difference& worst() const {
        return truncation_change.relative > last_change.relative ? truncation_change : last_change;
    }
};

// Steps 0 .. steps-1 (at least three), then the step before the finest at twice the distance
FemRefinement refine_fem(const geometry::Section& section, int steps, geometry::GridOptions options);

}  // namespace esker::field
