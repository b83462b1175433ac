// Hybrid windows
#pragma once

#include "geometry/section.h"
#include "stack/stack.h"

#include <cstddef>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace esker::geometry {

// a horizontal dielectric window edge must lie at least this far from every slab interface, um
constexpr double interface_clearance = 1e-3;

// Minimum spacing of each routing plane in the technology LEF, by Magic plane name
// (li, met1 .. met5). Throws naming the file for a missing file or a routing layer without
// a spacing, and naming file and line for a spacing that is not a positive number.
std::map<std::string, double> read_lef_spacings(const std::string& path);

// One window per group of wires on one plane that face each other at less than three
// minimum spacings: the group's span plus one spacing on each side, from the middle of the
// slab below the plane to the middle of the slab above it (or one spacing above the plane
// where that slab is open). A plane with no spacing in `spacings` gets no window. Throws
// naming the section for a spacing that is not positive or a plane without slabs on both sides.
std::vector<Window> default_windows(const Case& study, const Section& section, const stack::Stack& stack,
                                    const std::map<std::string, double>& spacings,
                                    std::optional<double> permittivity);

// The case's own windows, or the default ones of the case's window_permittivity when it
// names none, checked. Own windows together with a window_permittivity are an error.
void place_windows(Section& section, const Case& study, const stack::Stack& stack,
                   const std::map<std::string, double>& spacings);

// Throws naming the section and the window for a window without area or reaching below the
// ground plane or above the ceiling, overlapping windows, an edge that cuts through a
// conductor, or a dielectric edge part within interface_clearance of a slab interface, the
// ground plane or the ceiling. Edge parts on a conductor face or shared with another window
// are not dielectric.
void check_windows(const Section& section);

// windows that touch or share an edge form one FEM region
struct Region {
    std::vector<std::size_t> windows;  // indices into section.windows, ascending
    Rect bounds;                       // bounding box of the region's windows
};
std::vector<Region> window_regions(const Section& section);

}  // namespace esker::geometry
