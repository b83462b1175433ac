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

// a wire of a case file, by Magic layer
struct Wire {
    std::string net;
    std::string layer;
    double x = 0.0;      // left edge, um
    double width = 0.0;  // um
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
};

// Reads a case file (TOML); throws naming the file for a missing or malformed key
Case read_case(const std::string& path);

// Places the wires on the stack; throws for an unknown layer, a negative or zero
// width, two wires of one plane that overlap, or two nets that touch on one plane
Section build_section(const Case& study, const stack::Stack& stack);

// Stack slabs as solver layers
std::vector<Layer> layers_of(const stack::Stack& stack);

}  // namespace esker::geometry
