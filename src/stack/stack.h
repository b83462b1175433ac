// Dielectric stack from the Magic tech file
#pragma once

#include <limits>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace esker::stack {

// vacuum permittivity in aF/um
constexpr double epsilon0 = 8.854;

// one extract line as read, kept for reports
struct TechLine {
    std::string file;
    int number = 0;
    std::string text;
};

// a wiring plane of the stack: poly, li, met1 to met5
struct Plane {
    std::string name;                 // poly, li, met1 ... met5
    std::string type;                 // Magic's first type name: poly, locali, metal1 ...
    std::vector<std::string> aliases; // every name Magic accepts for the type
    double bottom = 0.0;              // um
    double top = 0.0;                 // um
    double sheet_resistance = 0.0;    // ohm per square
    TechLine height_line;
    TechLine resist_line;
};

// a planar dielectric layer; the top slab has top = infinity
struct Slab {
    std::string name;        // "substrate to poly", "poly level", "poly to li gap", "above met5" ...
    double bottom = 0.0;     // um
    double top = 0.0;        // um
    double permittivity = 0.0;
    std::string source;      // the tech line it was solved from, or the assumption taken
};

// a parallel-plate line of the tech file, in aF/um^2; lower empty means the substrate
struct PlateLine {
    std::string upper;
    std::string lower;
    double capacitance = 0.0;
    TechLine line;
    bool used = false;                 // the stack was solved from it
    double stack_capacitance = 0.0;    // recomputed from the solved slabs
    double relative_error = 0.0;       // (stack - tech) / tech
};

struct Stack {
    std::string variant;                // "" nominal, "hrhc", "lrlc" ...
    std::string tech_path;
    std::vector<Plane> planes;          // bottom to top
    std::vector<Slab> slabs;            // bottom to top, contiguous from z = 0
    std::vector<PlateLine> plate_lines; // every area and overlap line between the planes
    std::vector<std::string> assumptions;
    std::vector<TechLine> other_lines;  // extract lines of the variant not used here

    // by plane name or any Magic alias; throws naming the layer when unknown
    const Plane& plane(const std::string& layer) const;
    // slab index holding z; a z on an interface belongs to the slab above
    std::size_t slab_at(double z) const;
    // tech file's line for a plane over the substrate or over a lower plane; throws when absent
    const PlateLine& area_line(const std::string& plane) const;
    const PlateLine& overlap_line(const std::string& upper, const std::string& lower) const;
};

constexpr double unbounded = std::numeric_limits<double>::infinity();

// Magic layer names of a tech file: planes, types, contacts and aliases
struct LayerNames {
    std::map<std::string, std::string> plane_of_name;             // any plane name to its first name
    std::map<std::string, std::string> type_of_name;              // any type name to its first name
    std::map<std::string, std::vector<std::string>> type_names;   // first name to every name, in file order
    std::map<std::string, std::string> plane_of_type;             // first type name to its plane
    std::map<std::string, std::set<std::string>> contact_residues;
    std::map<std::string, std::string> alias_text;                // alias to its definition as written
    std::vector<std::string> alias_order;

    // a layer list such as (allm1), *poly or nwell,pwell as first type names
    std::set<std::string> resolve(const std::string& list) const;
};

struct HeightLine {
    std::set<std::string> types;
    double z = 0.0;
    double thickness = 0.0;
    TechLine line;
};

struct ResistLine {
    std::set<std::string> types;
    std::string plane;          // empty when the line names none
    bool none = false;          // written as None
    double milliohms = 0.0;     // per square
    TechLine line;
};

struct AreaCapLine {
    std::set<std::string> types;
    std::string plane;
    std::set<std::string> substrate_types;  // empty for the three-word form
    std::string substrate_plane;
    double value = 0.0;                     // aF/um^2
    TechLine line;
};

struct OverlapLine {
    std::set<std::string> types;
    std::string plane;
    std::set<std::string> lower_types;
    std::string lower_plane;
    double value = 0.0;                     // aF/um^2
    TechLine line;
};

// the ngspice extract style of a tech file, for one variant
struct Extract {
    std::string path;
    std::string variant;                    // "" for ()
    std::vector<std::string> variants;      // every variant the style declares
    LayerNames names;
    std::vector<HeightLine> heights;
    std::vector<ResistLine> resists;
    std::vector<AreaCapLine> area_caps;
    std::vector<OverlapLine> overlaps;
    std::vector<TechLine> other_lines;      // lines of no kind parsed above
};

// Reads the layer sections and the extract lines of one variant; throws naming
// file and line for a line of the four parsed kinds that does not parse
Extract read_extract(const std::string& tech_path, const std::string& variant);

// Solves the slabs from extract lines already read
Stack solve_stack(const Extract& extract);

// Reads the extract section (style ngspice) of a Magic tech file for one variant
// ("" or "nominal", "hrhc", "lrlc", ...) and solves the slab permittivities.
// Throws std::runtime_error naming file and line for a garbled or missing line, and
// for a permittivity outside 1 to 15.
Stack read_stack(const std::string& tech_path, const std::string& variant);

// Text report: planes, slabs with their source, assumptions and every residual
std::string stack_report(const Stack& stack);

}  // namespace esker::stack
