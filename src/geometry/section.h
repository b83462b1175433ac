// Cross-sections and case files
#pragma once

#include "stack/stack.h"

#include <optional>
#include <string>
#include <vector>

namespace esker::geometry {

// an axis-aligned rectangle in um; z0 == z1 is a zero-thickness strip
struct Rect {
    double x0 = 0.0;
    double x1 = 0.0;
    double z0 = 0.0;
    double z1 = 0.0;
};

struct Conductor {
    std::string name;
    std::vector<Rect> rects;
};

// a planar dielectric layer; top may be infinite
struct Layer {
    double bottom = 0.0;
    double top = 0.0;
    double permittivity = 1.0;
};

// a hybrid inside region, optionally with its own permittivity
struct Window {
    Rect box;
    std::optional<double> permittivity;
};

// what the field solvers see
struct Section {
    std::string name;
    std::vector<Layer> layers;            // bottom to top from z = 0
    std::vector<Conductor> conductors;    // one per net
    std::vector<Window> windows;
    double truncation = 0.0;              // um; 0 takes the default
    std::optional<double> ceiling;        // a grounded plane at this height, for closed test geometries

    double permittivity_at(double z) const;
    // distance from the wires to the truncated sides and top
    double truncation_distance() const;
};

// a wire of a case file: on a Magic layer of the kit's stack, or at its own heights in a
// case that carries its own stack
struct Wire {
    std::string net;
    std::string layer;   // empty in a case with its own stack
    double x = 0.0;      // left edge, um
    double width = 0.0;  // um
    double bottom = 0.0; // um, a case with its own stack only; bottom == top is a zero-thickness strip
    double top = 0.0;
    long line = 0;       // the wire's line in the case file
};

struct Case {
    std::string name;
    std::string path;
    std::string variant;                  // stack variant the case names, "" nominal
    std::string description;
    std::vector<Wire> wires;
    std::vector<Window> windows;
    double truncation = 0.0;
    std::optional<double> window_permittivity;  // of the default windows when the case names none
    // the case's own stack, bottom to top from the ground plane at z = 0, for cross-sections
    // that are not the kit's: empty for a case on the kit's stack
    std::vector<Layer> slabs;
    std::optional<double> ceiling;              // a grounded top plane of the own stack

    bool own_stack() const { return !slabs.empty(); }
};

// Reads a case file (TOML); throws naming the file and line for a missing or malformed key.
// A case with its own stack ([[slab]] and an optional ceiling) must give its slabs from the
// ground plane up without a gap or overlap, end open or at the ceiling, hold every wire
// strictly inside the slabs (off the ground plane and the ceiling), and give its wires bottom
// and top instead of a layer. It gets no default windows, so the hybrid needs its own.
Case read_case(const std::string& path);

// Places the wires on the kit's stack; throws for a case with its own stack, an unknown
// layer, a negative or zero width, two wires of one plane that overlap, or two nets that
// touch on one plane
Section build_section(const Case& study, const stack::Stack& stack);

// The cross-section of a case with its own stack, its windows placed and checked; throws
// for a case on the kit's stack, a negative or zero width, wires that overlap, or wires of
// two nets that touch
Section build_section(const Case& study);

// Stack slabs as solver layers
std::vector<Layer> layers_of(const stack::Stack& stack);

}  // namespace esker::geometry
