// Hybrid windows
#include "geometry/window.h"

#include "geometry/grid.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <numeric>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace esker::geometry {

namespace {

// lengths closer than this are taken as equal, um
constexpr double tolerance = 1e-9;

const std::map<std::string, std::string> lef_to_magic = {{"li1", "li"},     {"met1", "met1"}, {"met2", "met2"},
                                                          {"met3", "met3"}, {"met4", "met4"}, {"met5", "met5"}};

std::string decimal(double value) {
    std::ostringstream text;
    text.precision(10);
    text << value;
    return text.str();
}

double lef_spacing(const std::vector<std::string>& words, std::size_t index, const std::string& path, int line) {
    const std::string where = path + ":" + std::to_string(line) + ": ";
    if (index >= words.size() || words[index] == ";") throw std::runtime_error(where + words[0] + " has no spacing");

    const std::string& word = words[index];
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != word.size() || !std::isfinite(value))
        throw std::runtime_error(where + "'" + word + "' is not a number");
    if (value <= 0.0) throw std::runtime_error(where + "spacing " + word + " is not positive");
    return value;
}

std::vector<std::string> lef_words(const std::string& raw) {
    std::string line = raw.substr(0, raw.find('#'));
    std::string spaced;
    for (char character : line) {
        if (character == ';') spaced += ' ';
        spaced += character;
    }
    std::istringstream stream(spaced);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

// z extent of a plane's window, from mid-slab below to mid-slab above
std::pair<double, double> window_heights(const stack::Plane& plane, const stack::Stack& stack, double margin) {
    const stack::Slab* below = nullptr;
    const stack::Slab* above = nullptr;
    for (const auto& slab : stack.slabs) {
        if (std::abs(slab.top - plane.bottom) < tolerance) below = &slab;
        if (std::abs(slab.bottom - plane.top) < tolerance) above = &slab;
    }
    if (!below) throw std::runtime_error("the stack has no slab ending at the bottom of " + plane.name);
    if (!above) throw std::runtime_error("the stack has no slab starting at the top of " + plane.name);

    const double bottom = 0.5 * (below->bottom + below->top);
    const double top = std::isfinite(above->top) ? 0.5 * (above->bottom + above->top) : plane.top + margin;
    return {bottom, top};
}

bool interiors_overlap(const Rect& a, const Rect& b) {
    return std::min(a.x1, b.x1) - std::max(a.x0, b.x0) > tolerance &&
           std::min(a.z1, b.z1) - std::max(a.z0, b.z0) > tolerance;
}

bool inside_closed(const Rect& inner, const Rect& box) {
    return inner.x0 >= box.x0 - tolerance && inner.x1 <= box.x1 + tolerance && inner.z0 >= box.z0 - tolerance &&
           inner.z1 <= box.z1 + tolerance;
}

bool clear_of_interior(const Rect& rect, const Rect& box) {
    return rect.x1 <= box.x0 + tolerance || rect.x0 >= box.x1 - tolerance || rect.z1 <= box.z0 + tolerance ||
           rect.z0 >= box.z1 - tolerance;
}

// parts of [x0, x1] that no interval covers
std::vector<std::pair<double, double>> uncovered(double x0, double x1, std::vector<std::pair<double, double>> covers) {
    std::sort(covers.begin(), covers.end());
    std::vector<std::pair<double, double>> gaps;
    double reach = x0;
    for (const auto& [start, end] : covers) {
        if (start > reach + tolerance) gaps.emplace_back(reach, std::min(start, x1));
        reach = std::max(reach, end);
        if (reach >= x1 - tolerance) break;
    }
    if (x1 > reach + tolerance) gaps.emplace_back(reach, x1);
    return gaps;
}

}  // namespace

std::map<std::string, double> read_lef_spacings(const std::string& path) {
    std::ifstream lef(path);
    if (!lef) throw std::runtime_error(path + ": cannot read the technology LEF");

    // Read spacings by LEF name. A LAYER block opens with "LAYER name" alone, because a via's
    // "LAYER name ;" only names a layer, and only the first block of a name counts.
    std::map<std::string, double> by_lef_name;
    std::set<std::string> opened;
    std::string layer;
    bool spacing_table = false;
    std::string raw;
    for (int line = 1; std::getline(lef, raw); ++line) {
        const std::vector<std::string> words = lef_words(raw);
        if (words.empty()) continue;

        if (words[0] == "LAYER" && words.size() == 2) {
            layer = lef_to_magic.count(words[1]) && !opened.count(words[1]) ? words[1] : "";
            spacing_table = false;
            if (!layer.empty()) opened.insert(layer);
            continue;
        }
        if (layer.empty()) continue;

        if (words[0] == "END") {
            layer.clear();
        } else if (words[0] == "SPACING") {
            if (!by_lef_name.count(layer)) by_lef_name[layer] = lef_spacing(words, 1, path, line);
        } else if (words[0] == "SPACINGTABLE") {
            spacing_table = true;
        } else if (spacing_table && words[0] == "WIDTH") {
            if (words.size() < 2 || words[1] == ";")
                throw std::runtime_error(path + ":" + std::to_string(line) + ": WIDTH row has no width");
            if (words[1] == "0") {
                by_lef_name[layer] = lef_spacing(words, 2, path, line);
                spacing_table = false;
            }
        }
    }
    if (lef.bad()) throw std::runtime_error(path + ": read error");

    std::map<std::string, double> spacings;
    for (const auto& [lef_name, plane] : lef_to_magic) {
        auto found = by_lef_name.find(lef_name);
        if (found == by_lef_name.end())
            throw std::runtime_error(path + ": layer " + lef_name + " has no minimum spacing");
        spacings[plane] = found->second;
    }
    return spacings;
}

std::vector<Window> default_windows(const Case& study, const Section& section, const stack::Stack& stack,
                                    const std::map<std::string, double>& spacings,
                                    std::optional<double> permittivity) {
    // collect wire spans by plane
    std::map<std::string, std::vector<std::pair<double, double>>> spans;
    for (std::size_t index = 0; index < study.wires.size(); ++index) {
        const Wire& wire = study.wires[index];
        const stack::Plane* plane = nullptr;
        try {
            plane = &stack.plane(wire.layer);
        } catch (const std::exception& error) {
            throw std::runtime_error(section.name + ": wire " + std::to_string(index + 1) + ": " + error.what());
        }
        spans[plane->name].emplace_back(wire.x, wire.x + wire.width);
    }

    std::vector<Window> windows;
    for (const stack::Plane& plane : stack.planes) {
        auto wires = spans.find(plane.name);
        auto rule = spacings.find(plane.name);
        if (wires == spans.end() || rule == spacings.end()) continue;
        const double spacing = rule->second;
        if (!(spacing > 0.0) || !std::isfinite(spacing))
            throw std::runtime_error(section.name + ": the spacing of " + plane.name + " is " + decimal(spacing) +
                                     ", not a positive length");

        std::pair<double, double> heights;
        try {
            heights = window_heights(plane, stack, spacing);
        } catch (const std::exception& error) {
            throw std::runtime_error(section.name + ": " + error.what());
        }

        // Chain neighbours that face each other closer than three spacings. Exactly three
        // spacings leaves one spacing between the two windows, so that pair stays apart.
        auto& placed = wires->second;
        std::sort(placed.begin(), placed.end());
        double left = placed.front().first;
        double right = placed.front().second;
        for (std::size_t index = 1; index <= placed.size(); ++index) {
            if (index < placed.size() && placed[index].first - right < 3.0 * spacing - tolerance) {
                right = std::max(right, placed[index].second);
                continue;
            }
            windows.push_back({{left - spacing, right + spacing, heights.first, heights.second}, permittivity});
            if (index < placed.size()) {
                left = placed[index].first;
                right = placed[index].second;
            }
        }
    }
    return windows;
}

void place_windows(Section& section, const Case& study, const stack::Stack& stack,
                   const std::map<std::string, double>& spacings) {
    if (!study.windows.empty() && study.window_permittivity)
        throw std::runtime_error(section.name + ": a case with its own windows takes no window_permittivity");

    if (!study.windows.empty())
        section.windows = study.windows;
    else
        section.windows = default_windows(study, section, stack, spacings, study.window_permittivity);
    check_windows(section);
}

void check_windows(const Section& section) {
    const std::vector<Window>& windows = section.windows;
    auto fail = [&](std::size_t index, const std::string& message) {
        throw std::runtime_error(section.name + ": window " + std::to_string(index + 1) + " " + message);
    };

    // check each box has area and lies between the ground plane and the ceiling
    for (std::size_t i = 0; i < windows.size(); ++i) {
        const Rect& box = windows[i].box;
        if (!std::isfinite(box.x0) || !std::isfinite(box.x1) || !std::isfinite(box.z0) || !std::isfinite(box.z1))
            fail(i, "has a bound that is not finite");
        if (box.x1 - box.x0 <= tolerance || box.z1 - box.z0 <= tolerance) fail(i, "has no area");
        if (box.z0 < -tolerance) fail(i, "reaches below the ground plane to z = " + decimal(box.z0));
        if (section.ceiling && box.z1 > *section.ceiling + tolerance)
            fail(i, "reaches above the ceiling at z = " + decimal(*section.ceiling));
    }

    // reject overlapping interiors
    for (std::size_t j = 1; j < windows.size(); ++j)
        for (std::size_t i = 0; i < j; ++i)
            if (interiors_overlap(windows[i].box, windows[j].box)) fail(j, "overlaps window " + std::to_string(i + 1));

    // reject edges through a conductor
    for (std::size_t i = 0; i < windows.size(); ++i)
        for (const auto& conductor : section.conductors)
            for (const auto& rect : conductor.rects)
                if (!inside_closed(rect, windows[i].box) && !clear_of_interior(rect, windows[i].box))
                    fail(i, "has an edge through conductor " + conductor.name + " (x " + decimal(rect.x0) + " to " +
                                decimal(rect.x1) + ", z " + decimal(rect.z0) + " to " + decimal(rect.z1) + ")");

    // gather slab interfaces, the ground plane and the ceiling
    std::vector<double> interfaces{0.0};
    for (const auto& layer : section.layers)
        for (double z : {layer.bottom, layer.top})
            if (std::isfinite(z)) interfaces.push_back(z);
    if (section.ceiling) interfaces.push_back(*section.ceiling);

    // reject dielectric parts of horizontal edges near an interface
    for (std::size_t i = 0; i < windows.size(); ++i) {
        const Rect& box = windows[i].box;
        for (const auto& [z, side] : {std::pair<double, const char*>{box.z0, "bottom"}, {box.z1, "top"}}) {
            double nearest = interfaces.front();
            for (double interface : interfaces)
                if (std::abs(interface - z) < std::abs(nearest - z)) nearest = interface;
            if (std::abs(nearest - z) >= interface_clearance - tolerance) continue;

            // collect conductor faces and edges shared with a touching window
            std::vector<std::pair<double, double>> covers;
            for (const auto& conductor : section.conductors)
                for (const auto& rect : conductor.rects)
                    if (std::abs(rect.z0 - z) < tolerance || std::abs(rect.z1 - z) < tolerance)
                        covers.emplace_back(rect.x0, rect.x1);
            // only a window on the other side of the edge shares it: below a bottom edge, above a top one
            const bool bottom = z == box.z0;
            for (std::size_t j = 0; j < windows.size(); ++j)
                if (j != i && std::abs((bottom ? windows[j].box.z1 : windows[j].box.z0) - z) < tolerance)
                    covers.emplace_back(windows[j].box.x0, windows[j].box.x1);

            const auto gaps = uncovered(box.x0, box.x1, covers);
            if (!gaps.empty())
                fail(i, std::string("has its ") + side + " edge at z = " + decimal(z) + " in dielectric from x = " +
                            decimal(gaps.front().first) + " to " + decimal(gaps.front().second) + ", within " +
                            decimal(interface_clearance * 1e3) + " nm of the interface at z = " + decimal(nearest));
        }
    }
}

std::vector<Region> window_regions(const Section& section) {
    const std::vector<Window>& windows = section.windows;

    // join touching windows
    std::vector<std::size_t> parent(windows.size());
    std::iota(parent.begin(), parent.end(), 0);
    auto root = [&](std::size_t index) {
        while (parent[index] != index) index = parent[index] = parent[parent[index]];
        return index;
    };
    for (std::size_t j = 1; j < windows.size(); ++j)
        for (std::size_t i = 0; i < j; ++i)
            if (boxes_touch(windows[i].box, windows[j].box)) {
                const std::size_t a = root(i), b = root(j);
                parent[std::max(a, b)] = std::min(a, b);
            }

    // collect regions in order of their first window
    std::vector<Region> regions;
    std::map<std::size_t, std::size_t> region_of_root;
    for (std::size_t index = 0; index < windows.size(); ++index) {
        const Rect& box = windows[index].box;
        auto [found, added] = region_of_root.emplace(root(index), regions.size());
        if (added) {
            regions.push_back({{}, box});
        }
        Region& region = regions[found->second];
        region.windows.push_back(index);
        region.bounds.x0 = std::min(region.bounds.x0, box.x0);
        region.bounds.x1 = std::max(region.bounds.x1, box.x1);
        region.bounds.z0 = std::min(region.bounds.z0, box.z0);
        region.bounds.z1 = std::max(region.bounds.z1, box.z1);
    }
    return regions;
}

}  // namespace esker::geometry
