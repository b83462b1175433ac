// Cross-sections and case files
#include "geometry/section.h"

#include "config/toml_file.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <map>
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

void allow_keys(const toml::table& table, const std::vector<std::string>& keys, const std::string& where) {
    for (const auto& [key, node] : table) {
        (void)node;
        if (std::find(keys.begin(), keys.end(), std::string(key.str())) == keys.end())
            fail(where, "unknown key '" + std::string(key.str()) + "'");
    }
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

Case read_case(const std::string& path) {
    const toml::table document = config::read_toml(path);
    allow_keys(document, {"name", "description", "variant", "truncation", "window_permittivity", "wire", "window"},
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

    // wires
    const auto* wires = document["wire"].as_array();
    if (!wires || wires->empty()) fail(path, "needs at least one [[wire]]");
    for (std::size_t index = 0; index < wires->size(); ++index) {
        const auto* table = wires->get(index)->as_table();
        const std::string where = path + " wire " + std::to_string(index + 1);
        if (!table) fail(where, "is not a table");
        allow_keys(*table, {"net", "layer", "x", "width"}, where);
        Wire wire;
        wire.net = text(*table, "net", where);
        wire.layer = text(*table, "layer", where);
        wire.x = number(*table, "x", where);
        wire.width = number(*table, "width", where);
        study.wires.push_back(wire);
    }

    // windows
    if (const auto* windows = document["window"].as_array()) {
        for (std::size_t index = 0; index < windows->size(); ++index) {
            const auto* table = windows->get(index)->as_table();
            const std::string where = path + " window " + std::to_string(index + 1);
            if (!table) fail(where, "is not a table");
            allow_keys(*table, {"x0", "x1", "z0", "z1", "permittivity"}, where);
            Window window;
            window.box = {number(*table, "x0", where), number(*table, "x1", where), number(*table, "z0", where),
                          number(*table, "z1", where)};
            if (window.box.x1 <= window.box.x0 || window.box.z1 <= window.box.z0)
                fail(where, "has no area");
            if (table->contains("permittivity")) {
                window.permittivity = number(*table, "permittivity", where);
                if (*window.permittivity < 1.0 || *window.permittivity > 15.0)
                    fail(where, "permittivity outside 1 to 15");
            }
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
    Section section;
    section.name = study.name;
    section.layers = layers_of(stack);
    section.windows = study.windows;
    section.truncation = study.truncation;

    // place each wire on its plane
    std::map<std::string, std::vector<std::pair<Rect, std::string>>> by_plane;
    for (std::size_t index = 0; index < study.wires.size(); ++index) {
        const Wire& wire = study.wires[index];
        const std::string where = study.path + " wire " + std::to_string(index + 1);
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

        auto found = std::find_if(section.conductors.begin(), section.conductors.end(),
                                  [&](const Conductor& conductor) { return conductor.name == wire.net; });
        if (found == section.conductors.end()) {
            section.conductors.push_back({wire.net, {}});
            found = section.conductors.end() - 1;
        }
        found->rects.push_back(rect);
    }
    return section;
}

}  // namespace esker::geometry
