// Graded rectilinear grid and its triangles
#pragma once

#include "geometry/section.h"

#include <array>
#include <cstddef>
#include <vector>

namespace esker::geometry {

struct GridOptions {
    double smallest = 0.0;  // cell size at a conductor edge in um at step 0; 0 takes 1/16 of the smallest feature
    double grading = 0.3;   // growth of the cell size per um of distance from the nearest edge
    int step = 0;           // refinement step: every cell of step 0 is halved this many times
    double scale = 1.0;     // truncation distance as a multiple of the section's
};

// Node coordinates in [first, last] through every breakpoint, with cell size
// smallest + grading * distance to the nearest corner, every cell split in 2^step
std::vector<double> graded_axis(std::vector<double> breakpoints, const std::vector<double>& corners,
                                double smallest, double grading, int step);

struct Triangle {
    std::array<std::size_t, 3> nodes;
    double permittivity = 1.0;
};

// node (i, k) is x[i], z[k], numbered i + k * x.size()
struct Grid {
    std::vector<double> x;
    std::vector<double> z;
    std::vector<Triangle> triangles;      // every cell outside the conductors, split in two
    std::vector<int> conductor;           // per node: conductor index, -1 free, -2 grounded
    double truncation = 0.0;              // um, as used

    std::size_t nodes() const { return x.size() * z.size(); }
    std::size_t node(std::size_t i, std::size_t k) const { return i + k * x.size(); }
};

// Lays the grid through every conductor edge and layer interface. The ground plane
// (z = 0) and a ceiling are grounded; sides and top are left open (zero flux).
Grid build_grid(const Section& section, const GridOptions& options);

// Smallest wire width, thickness or gap of the section, in um
double smallest_feature(const Section& section);

// Cell size at a conductor edge at step 0: the options' own, else 1/16 of the smallest feature
double first_cell(const Section& section, const GridOptions& options);

// whether two closed rectangles share a point
bool boxes_touch(const Rect& a, const Rect& b);

}  // namespace esker::geometry
