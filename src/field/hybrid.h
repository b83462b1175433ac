// Hybrid element solver
#pragma once

#include "field/bem.h"
#include "field/capacitance.h"
#include "field/refinement.h"
#include "field/green.h"
#include "geometry/grid.h"
#include "geometry/section.h"
#include "geometry/window.h"

#include <Eigen/Dense>
#include <Eigen/Sparse>
#include <cstddef>
#include <vector>

namespace esker::field {

// The FEM grid of one window region: the region's bounding box cut at every window edge,
// conductor edge and slab interface in it, graded as the FEM grid is. Only the cells inside
// one of the region's windows and outside the conductors carry triangles.
struct RegionGrid {
    geometry::Grid grid;   // conductor per node: index, or -1 for a free node
    std::vector<char> used;       // node is a corner of a triangle
    std::vector<char> boundary;   // free node on an edge that borders the outside region
    std::vector<Panel> panels;    // one per boundary edge, normal into the region
    std::vector<std::array<std::size_t, 2>> ends;   // grid nodes of each panel
};

RegionGrid build_region_grid(const geometry::Section& section, const geometry::Region& region,
                             const LayeredGreen& green, const geometry::GridOptions& options);

// T of Appendix A: one column per window panel, 1/2 in the rows of its two end nodes
Eigen::SparseMatrix<double> transformer(std::size_t nodes, const std::vector<std::array<std::size_t, 2>>& ends);

struct HybridSolution {
    Capacitance capacitance;
    std::size_t regions = 0;
    std::size_t interior = 0;           // free FEM nodes inside the windows, reduced first
    std::size_t boundary = 0;           // window boundary nodes
    std::size_t window_panels = 0;
    std::size_t conductor_panels = 0;   // outside conductor faces
    // eigenvalues of the joined boundary block T C_out T^T + H_bb, aF/um, and their ratio
    double smallest_eigenvalue = 0.0;
    double largest_eigenvalue = 0.0;
    double conditioning = 0.0;
    // false when Cholesky found the outside elastance or the joined boundary block not
    // positive definite and LU solved it instead
    bool outside_definite = true;
    bool joined_definite = true;
    double seconds = 0.0;

    std::size_t unknowns() const { return interior + boundary + window_panels + conductor_panels; }
};

// FEM inside the section's windows, BEM of the layered G outside them on the direct
// formulation C_out = sym(P^-1 (D + Gn)), D the free terms, joined by T and reduced to the
// conductors by Schur complement (Section 4.7). The section must hold at least one checked window,
// and a zero-thickness conductor must lie inside one window, whose FEM holds it.
HybridSolution solve_hybrid(const geometry::Section& section, const LayeredGreen& green,
                            const geometry::GridOptions& options);

using HybridRefinement = Refinement<HybridSolution>;

// Steps 0 .. steps-1, at least three, the window grids and the panels halved per step
HybridRefinement refine_hybrid(const geometry::Section& section, const LayeredGreen& green, int steps,
                               geometry::GridOptions options);

}  // namespace esker::field
