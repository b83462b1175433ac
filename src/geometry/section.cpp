// Cross-sections and case files
#include "geometry/section.h"

#include "config/toml_file.h"
#include "geometry/window.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>
#include <stdexcept>

namespace esker::geometry {

namespace {

[[noreturn]] void fail(const std::string& path, const std::string& message) {
    throw std::runtime_error(path + ": " + message);
}

double number(const toml::table& table, const std::string& key, const std::string& where) {
    auto value = table[key].value<double>();
    if (!value) fail(where, "needs a number '" + key + "'");
    if (!std::isfinite(*value)) fail(where, "'" + key + "' is not finite");
    return *value;
}

std::string text(const toml::table& table, const std::string& key, const std::string& where) {
    auto value = table[key].value<std::string>();
    if (!value) fail(where, "needs a string '" + key + "'");
    return *value;
}


// "path: line N: wire K" of a case's wire
std::string wire_place(const Case& study, std::size_t index) {
    return study.path + ": line " + std::to_string(study.wires[index].line) + ": wire " + std::to_string(index + 1);
}

// a wire's rectangle into its net's conductor, the conductor made on its first wire
void add_rect(Section& section, const std::string& net, const Rect& rect) {
    auto found = std::find_if(section.conductors.begin(), section.conductors.end(),
                              [&](const Conductor& conductor) { return conductor.name == net; });
    if (found == section.conductors.end()) {
        section.conductors.push_back({net, {}});
        found = section.conductors.end() - 1;
    }
    found->rects.push_back(rect);
}

}  // namespace

double Section::permittivity_at(double z) const {
    for (const auto& layer : layers)
        if (z >= layer.bottom && z < layer.top) return layer.permittivity;
    throw std::runtime_error(name + ": no dielectric layer holds z = " + std::to_string(z));
}

double Section::truncation_distance() const {
    if (truncation > 0.0) return truncation;

    // largest wire width and outer spacing
    double width = 0.0, spacing = 0.0;
    std::vector<std::pair<double, double>> spans;
    for (const auto& conductor : conductors)
        for (const auto& rect : conductor.rects) {
            width = std::max(width, rect.x1 - rect.x0);
            spans.emplace_back(rect.x0, rect.x1);
        }
    std::sort(spans.begin(), spans.end());
    double reach = spans.empty() ? 0.0 : spans.front().second;
    for (const auto& span : spans) {
        if (span.first > reach) spacing = std::max(spacing, span.first - reach);
        reach = std::max(reach, span.second);
    }

    // stack height: top of the highest bounded layer, or the ceiling
    double height = 0.0;
    for (const auto& layer : layers)
        if (std::isfinite(layer.top)) height = std::max(height, layer.top);
    if (ceiling) height = std::max(height, *ceiling);
    return 40.0 * std::max({width, spacing, height});
}

namespace {


std::string z_text(double z) {
    std::ostringstream text;
    text << "z = " << z;
    return text.str();
}

double permittivity(const toml::table& table, const std::string& key, const std::string& where) {
    const double value = number(table, key, where);
    if (value < 1.0 || value > 15.0) fail(where, key + " outside 1 to 15");
    return value;
}

// [[slab]] and ceiling of a case with its own stack
void read_own_stack(const toml::table& document, const std::string& path, Case& study) {
    const auto* slabs = document["slab"].as_array();
    if (!slabs || slabs->empty()) fail(path, "'slab' must be an array of [[slab]] tables");
    if (document.contains("ceiling")) {
        const std::string where = config::line_of(path, *document.get("ceiling"));
        study.ceiling = number(document, "ceiling", where);
        if (!(*study.ceiling > 0.0)) fail(where, "ceiling must lie above the ground plane");
    }
    double reach = 0.0;
    for (std::size_t index = 0; index < slabs->size(); ++index) {
        const auto* table = slabs->get(index)->as_table();
        const std::string where = config::line_of(path, *slabs->get(index)) + ": slab " + std::to_string(index + 1);
        if (!table) fail(where, "is not a table");
        config::allow_keys(*table, {"bottom", "top", "permittivity"}, where);
        Layer slab;
        slab.bottom = number(*table, "bottom", where);
        slab.permittivity = permittivity(*table, "permittivity", where);
        const bool last = index + 1 == slabs->size();
        if (table->contains("top")) {
            slab.top = number(*table, "top", where);
            if (!(slab.top > slab.bottom)) fail(where, "top must lie above bottom");
        } else if (!last) {
            fail(where, "needs a number 'top'; only the top slab may be open");
        } else {
            slab.top = stack::unbounded;
        }
        if (slab.bottom != reach)
            fail(where, slab.bottom > reach ? "lacks a slab: nothing holds " + z_text(reach) + " to " + z_text(slab.bottom)
                                            : "starts at " + z_text(slab.bottom) + ", inside the slab below, which ends at " +
                                                  z_text(reach));
        if (last) {
            if (study.ceiling) {
                if (!(*study.ceiling > slab.bottom))
                    fail(where, "the ceiling at " + z_text(*study.ceiling) + " lies on or below the top slab's bottom");
                if (std::isfinite(slab.top) && slab.top != *study.ceiling)
                    fail(where, "the top slab ends at " + z_text(slab.top) + ", not at the ceiling at " +
                                    z_text(*study.ceiling) + "; leave its top out or give it the ceiling's");
                slab.top = stack::unbounded;   // the ceiling bounds it, as the solvers take it
            } else if (std::isfinite(slab.top)) {
                fail(where, "lacks a slab: nothing holds " + z_text(slab.top) +
                                " and up; leave the top slab's top out for an open half-space, or give a ceiling");
            }
        } else if (study.ceiling && slab.top >= *study.ceiling) {
            fail(where, "reaches the ceiling at " + z_text(*study.ceiling) + " but slabs follow it");
        }
        reach = slab.top;
        study.slabs.push_back(slab);
    }
}

}  // namespace

Case read_case(const std::string& path) {
    const toml::table document = config::read_toml(path);
    config::allow_keys(document,
               {"name", "description", "variant", "truncation", "window_permittivity", "wire", "window", "slab", "ceiling"},
               path);

    Case study;
    study.path = path;
    study.name = text(document, "name", path);
    study.description = document["description"].value_or(std::string());
    study.variant = document["variant"].value_or(std::string());
    if (study.variant == "nominal") study.variant.clear();
    if (document.contains("truncation")) {
        study.truncation = number(document, "truncation", path);
        if (study.truncation <= 0.0) fail(path, "truncation must be positive");
    }

    // the case's own stack
    if (document.contains("slab")) {
        read_own_stack(document, path, study);
        if (document.contains("variant"))
            fail(config::line_of(path, *document.get("variant")), "a case with its own stack has no kit variant");
        if (document.contains("window_permittivity"))
            fail(config::line_of(path, *document.get("window_permittivity")),
                 "a case with its own stack names its windows; default windows follow the kit's planes");
    } else if (document.contains("ceiling")) {
        fail(config::line_of(path, *document.get("ceiling")), "a ceiling belongs to a case with its own [[slab]] stack");
    }

    // wires
    const auto* wires = document["wire"].as_array();
    if (!wires || wires->empty()) fail(path, "needs at least one [[wire]]");
    for (std::size_t index = 0; index < wires->size(); ++index) {
        const auto* table = wires->get(index)->as_table();
        const std::string where = config::line_of(path, *wires->get(index)) + ": wire " + std::to_string(index + 1);
        if (!table) fail(where, "is not a table");
        Wire wire;
        wire.line = wires->get(index)->source().begin.line;
        wire.net = text(*table, "net", where);
        wire.x = number(*table, "x", where);
        wire.width = number(*table, "width", where);
        if (study.own_stack()) {
            config::allow_keys(*table, {"net", "x", "width", "bottom", "top"}, where + " (a case with its own stack)");
            wire.bottom = number(*table, "bottom", where);
            wire.top = number(*table, "top", where);
            if (wire.top < wire.bottom) fail(where, "top lies below bottom");
            if (!(wire.bottom > 0.0)) fail(where, "lies outside every slab: its bottom is on or below the ground plane");
            if (study.ceiling && !(wire.top < *study.ceiling))
                fail(where, "lies outside every slab: its top is on or above the ceiling at " + z_text(*study.ceiling));
        } else {
            config::allow_keys(*table, {"net", "layer", "x", "width"}, where);
            wire.layer = text(*table, "layer", where);
        }
        study.wires.push_back(wire);
    }

    // windows
    if (const auto* windows = document["window"].as_array()) {
        for (std::size_t index = 0; index < windows->size(); ++index) {
            const auto* table = windows->get(index)->as_table();
            const std::string where = config::line_of(path, *windows->get(index)) + ": window " + std::to_string(index + 1);
            if (!table) fail(where, "is not a table");
            config::allow_keys(*table, {"x0", "x1", "z0", "z1", "permittivity"}, where);
            Window window;
            window.box = {number(*table, "x0", where), number(*table, "x1", where), number(*table, "z0", where),
                          number(*table, "z1", where)};
            if (window.box.x1 <= window.box.x0 || window.box.z1 <= window.box.z0)
                fail(where, "has no area");
            if (table->contains("permittivity")) window.permittivity = permittivity(*table, "permittivity", where);
            study.windows.push_back(window);
        }
    }

    // permittivity of the default windows
    if (document.contains("window_permittivity")) {
        if (!study.windows.empty()) fail(path, "window_permittivity is for the default windows, not with [[window]]");
        study.window_permittivity = number(document, "window_permittivity", path);
        if (*study.window_permittivity < 1.0 || *study.window_permittivity > 15.0)
            fail(path, "window_permittivity outside 1 to 15");
    }
    return study;
}

std::vector<Layer> layers_of(const stack::Stack& stack) {
    std::vector<Layer> layers;
    for (const auto& slab : stack.slabs) layers.push_back({slab.bottom, slab.top, slab.permittivity});
    return layers;
}

Section build_section(const Case& study, const stack::Stack& stack) {
    if (study.own_stack()) fail(study.path, "carries its own stack, not the kit's");
    Section section;
    section.name = study.name;
    section.layers = layers_of(stack);
    section.windows = study.windows;
    section.truncation = study.truncation;

    // place each wire on its plane
    std::map<std::string, std::vector<std::pair<Rect, std::string>>> by_plane;
    for (std::size_t index = 0; index < study.wires.size(); ++index) {
        const Wire& wire = study.wires[index];
        const std::string where = wire_place(study, index);
        if (!(wire.width > 0.0)) fail(where, "width must be positive, not " + std::to_string(wire.width));
        const stack::Plane* plane = nullptr;
        try {
            plane = &stack.plane(wire.layer);
        } catch (const std::exception& error) {
            fail(where, error.what());
        }
        Rect rect{wire.x, wire.x + wire.width, plane->bottom, plane->top};

        // overlapping wires of one plane
        for (const auto& [other, net] : by_plane[plane->name]) {
            if (rect.x0 < other.x1 && other.x0 < rect.x1)
                fail(where, "overlaps a wire of net " + net + " on " + plane->name);
            if (net != wire.net && (rect.x0 == other.x1 || other.x0 == rect.x1))
                fail(where, "touches a wire of net " + net + " on " + plane->name + ", which shorts them");
        }
        by_plane[plane->name].emplace_back(rect, wire.net);

        add_rect(section, wire.net, rect);
    }
    return section;
}

Section build_section(const Case& study) {
    if (!study.own_stack()) fail(study.path, "has no stack of its own; it is built on the kit's");
    Section section;
    section.name = study.name;
    section.layers = study.slabs;
    section.ceiling = study.ceiling;
    section.windows = study.windows;
    section.truncation = study.truncation;

    // wires of two nets may not meet; wires of one net may abut but not overlap
    std::vector<std::pair<Rect, std::string>> placed;
    for (std::size_t index = 0; index < study.wires.size(); ++index) {
        const Wire& wire = study.wires[index];
        const std::string where = wire_place(study, index);
        if (!(wire.width > 0.0)) fail(where, "width must be positive, not " + std::to_string(wire.width));
        const Rect rect{wire.x, wire.x + wire.width, wire.bottom, wire.top};
        for (const auto& [other, net] : placed) {
            const bool meet = rect.x0 <= other.x1 && other.x0 <= rect.x1 && rect.z0 <= other.z1 && other.z0 <= rect.z1;
            const bool overlap = rect.x0 < other.x1 && other.x0 < rect.x1 &&
                                 ((rect.z0 < other.z1 && other.z0 < rect.z1) ||
                                  ((rect.z0 == rect.z1 || other.z0 == other.z1) && meet));
            if (net != wire.net && meet) fail(where, "meets a wire of net " + net + ", which shorts them");
            if (overlap) fail(where, "overlaps another wire of net " + net);
        }
        placed.emplace_back(rect, wire.net);
        add_rect(section, wire.net, rect);
    }
    check_windows(section);
    return section;
}

}  // namespace esker::geometry
