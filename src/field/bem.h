// Galerkin boundary element solver
#pragma once

#include "field/capacitance.h"
#include "field/green.h"
#include "field/log_integral.h"
#include "geometry/grid.h"
#include "geometry/section.h"

#include <cstddef>
#include <vector>

namespace esker::field {

struct Panel {
    Segment segment;
    int conductor = 0;
    int slab = 0;          // slab whose side of an interface the panel is taken on
    bool faces_down = false;
};

struct BemSolution {
    Capacitance capacitance;
    // charge on each conductor's downward faces, same layout as the matrix
    Eigen::MatrixXd lower;
    std::size_t panels = 0;
    double seconds = 0.0;
    // false when Cholesky found P not positive definite and LU solved it instead
    bool definite = true;
};

// Table reach and height that cover every panel of the section
GreenOptions green_options(const geometry::Section& section);

// Conductor faces less the parts that touch another rectangle of the same net, cut at
// slab interfaces and graded as the FEM grid is, towards every conductor corner's x on a
// horizontal face and z on a vertical one
std::vector<Panel> lay_panels(const geometry::Section& section, const LayeredGreen& green,
                              const geometry::GridOptions& options);

// Constant charge on each panel, Galerkin elastance P, Cs = A^T P^-1 A
BemSolution solve_bem(const geometry::Section& section, const LayeredGreen& green,
                      const geometry::GridOptions& options);

struct BemRefinement {
    std::vector<BemSolution> steps;
    Difference last_change;   // finest step against the one before
};

// Steps 0 .. steps-1, at least three, every panel halved per step
BemRefinement refine_bem(const geometry::Section& section, const LayeredGreen& green, int steps,
                         geometry::GridOptions options);

}  // namespace esker::field
