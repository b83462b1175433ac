// Galerkin boundary element solver
#pragma once

#include "field/capacitance.h"
#include "field/refinement.h"
#include "field/green.h"
#include "field/log_integral.h"
#include "geometry/grid.h"
#include "geometry/section.h"

#include <cstddef>
#include <vector>

namespace esker::field {

struct Panel {
    Segment segment;
    int conductor = 0;     // -1 on a hybrid window edge
    int slab = 0;          // slab whose side of an interface the panel is taken on
    bool faces_down = false;
    // unit normal out of the dielectric region the panel bounds: into the conductor, or
    // into the window for a window edge
    double normal_x = 0.0;
    double normal_z = 0.0;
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

// Table reach and height that cover every conductor and window of the section
GreenOptions green_options(const geometry::Section& section);

// Conductor faces less the parts that touch another rectangle of the same net or lie in or
// on one of the `covered` boxes (hybrid windows), cut at slab interfaces and graded as the
// FEM grid is, towards every conductor corner's x on a horizontal face and z on a vertical one
std::vector<Panel> lay_panels(const geometry::Section& section, const LayeredGreen& green,
                              const geometry::GridOptions& options, const std::vector<geometry::Rect>& covered = {});

// Gauss points along each panel, weights summing to one; more points on a panel that is
// long against the distance to the other panel or the Green's function's scale
struct PanelRule {
    std::vector<double> x, z, weight;
};

class PanelPoints {
public:
    static constexpr int most_points = 8;
    PanelPoints(const std::vector<Panel>& panels, const LayeredGreen& green);
    const PanelRule& at(std::size_t panel, double distance) const;

private:
    double scale_ = 0.0;
    std::vector<double> lengths_;
    std::vector<std::vector<PanelRule>> sets_;
};

// a panel moved to the image's place, z' = sign z + offset
Segment mirrored(const Segment& segment, const Image& image);

// distance between the midpoints of two panels, um
double middle_distance(const Segment& a, const Segment& b);

// Mean potential on panel i of a unit charge spread on panel j, um/aF
Eigen::MatrixXd elastance_matrix(const std::vector<Panel>& panels, const LayeredGreen& green);

// Constant charge on each panel, Galerkin elastance P, Cs = A^T P^-1 A
BemSolution solve_bem(const geometry::Section& section, const LayeredGreen& green,
                      const geometry::GridOptions& options);

using BemRefinement = Refinement<BemSolution>;

// Steps 0 .. steps-1, at least three, every panel halved per step
BemRefinement refine_bem(const geometry::Section& section, const LayeredGreen& green, int steps,
                         geometry::GridOptions options);

}  // namespace esker::field
