// Slab permittivities from plate capacitances
#include "stack/stack.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace esker::stack {

namespace {

struct WiringPlane {
    const char* name;
    const char* type;
};

// Diff is left out because the kit comments its capacitance lines out and it touches poly
const WiringPlane wiring_planes[] = {
    {"poly", "poly"},     {"li", "locali"},     {"met1", "metal1"}, {"met2", "metal2"},
    {"met3", "metal3"},   {"met4", "metal4"},   {"met5", "metal5"},
};
constexpr std::size_t plane_count = sizeof wiring_planes / sizeof wiring_planes[0];

constexpr double lowest_permittivity = 1.0;
constexpr double highest_permittivity = 15.0;

std::string where(const TechLine& line) {
    const std::size_t slash = line.file.rfind('/');
    const std::string name = slash == std::string::npos ? line.file : line.file.substr(slash + 1);
    return name + ":" + std::to_string(line.number);
}

std::string full_where(const TechLine& line) {
    return line.file + ":" + std::to_string(line.number);
}

std::string variant_label(const std::string& variant) {
    return "(" + variant + ")";
}

std::string fixed(double value, int decimals) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
    return buffer;
}

// Magic's own type and plane of one wiring plane
struct PlaneKey {
    std::string type;
    std::string magic_plane;
};

bool covers(const std::set<std::string>& types, const std::string& line_plane, const PlaneKey& key) {
    return types.count(key.type) && (line_plane.empty() || line_plane == key.magic_plane);
}

// Sum of thickness over permittivity between two heights, in um^2/aF
double elastance(const std::vector<Slab>& slabs, double bottom, double top) {
    double sum = 0.0;
    for (const Slab& slab : slabs) {
        const double low = std::max(bottom, slab.bottom);
        const double high = std::min(top, slab.top);
        if (high > low)
            sum += (high - low) / (epsilon0 * slab.permittivity);
    }
    return sum;
}

class Solver {
public:
    explicit Solver(const Extract& extract) : extract_(extract) {}

    Stack solve() {
        stack_.variant = extract_.variant;
        stack_.tech_path = extract_.path;

        find_keys();
        read_planes();
        read_plate_lines();
        solve_slabs();
        compare_plate_lines();
        keep_other_lines();
        return stack_;
    }

private:
    std::string context() const {
        return extract_.path + " variant " + variant_label(extract_.variant);
    }

    void find_keys() {
        const LayerNames& names = extract_.names;
        for (const WiringPlane& wiring : wiring_planes) {
            auto type = names.type_of_name.find(wiring.type);
            if (type == names.type_of_name.end())
                throw std::runtime_error(extract_.path + ": the types section has no type " + wiring.type +
                                         " for plane " + wiring.name);
            keys_.push_back({type->second, names.plane_of_type.at(type->second)});
        }
    }

    // Names Magic accepts for the type: its own names and every alias that holds it alone
    std::vector<std::string> aliases(std::size_t index) const {
        const LayerNames& names = extract_.names;
        std::vector<std::string> result = names.type_names.at(keys_[index].type);
        for (const std::string& alias : names.alias_order) {
            const std::set<std::string> types = names.resolve(names.alias_text.at(alias));
            if (!types.count(keys_[index].type))
                continue;
            bool alone = true;
            for (std::size_t other = 0; other < plane_count; ++other)
                alone = alone && (other == index || !types.count(keys_[other].type));
            if (alone)
                result.push_back(alias);
        }
        return result;
    }

    template <typename Line>
    const Line& single(const std::vector<Line>& lines, std::size_t index, const char* keyword,
                       const std::string& need, bool (*applies)(const Line&, const PlaneKey&)) const {
        const Line* found = nullptr;
        for (const Line& line : lines) {
            if (!applies(line, keys_[index]))
                continue;
            if (found)
                throw std::runtime_error(context() + ": " + wiring_planes[index].name + " has two " + keyword +
                                         " lines, " + full_where(found->line) + " and " + full_where(line.line));
            found = &line;
        }
        if (!found)
            throw std::runtime_error(context() + ": no " + keyword + " line for " + wiring_planes[index].name +
                                     " (type " + keys_[index].type + " on plane " + keys_[index].magic_plane + "), needed for " +
                                     need);
        return *found;
    }

    void read_planes() {
        for (std::size_t i = 0; i < plane_count; ++i) {
            Plane plane;
            plane.name = wiring_planes[i].name;
            plane.type = keys_[i].type;
            plane.aliases = aliases(i);

            const HeightLine& height = single<HeightLine>(
                extract_.heights, i, "height", "its z extent",
                [](const HeightLine& line, const PlaneKey& key) { return covers(line.types, "", key); });
            plane.bottom = height.z;
            plane.top = height.z + height.thickness;
            plane.height_line = height.line;
            if (!(height.thickness > 0.0))
                throw std::runtime_error(full_where(height.line) + ": " + plane.name + " has no thickness (" +
                                         height.line.text + ")");

            const ResistLine& resist = single<ResistLine>(
                extract_.resists, i, "resist", "its sheet resistance",
                [](const ResistLine& line, const PlaneKey& key) { return covers(line.types, line.plane, key); });
            if (resist.none || !(resist.milliohms > 0.0))
                throw std::runtime_error(full_where(resist.line) + ": " + plane.name +
                                         " has no positive sheet resistance (" + resist.line.text + ")");
            plane.sheet_resistance = resist.milliohms / 1000.0;
            plane.resist_line = resist.line;

            // Check that planes rise with a dielectric gap between neighbours
            if (!stack_.planes.empty()) {
                const Plane& below = stack_.planes.back();
                if (!(plane.bottom > below.top))
                    throw std::runtime_error(context() + ": " + plane.name + " at " + fixed(plane.bottom, 4) +
                                             " um does not lie above " + below.name + " (top " +
                                             fixed(below.top, 4) + " um), see " + full_where(height.line) +
                                             " and " + full_where(below.height_line));
            } else if (!(plane.bottom > 0.0)) {
                throw std::runtime_error(full_where(height.line) + ": " + plane.name +
                                         " does not lie above the substrate (" + height.line.text + ")");
            }
            stack_.planes.push_back(plane);
        }
    }

    void read_plate_lines() {
        for (std::size_t i = 0; i < plane_count; ++i)
            areas_.push_back(&single<AreaCapLine>(
                extract_.area_caps, i, "defaultareacap",
                i == 0 ? "the substrate to " + stack_.planes[0].name + " slab"
                       : "the " + stack_.planes[i - 1].name + " level slab",
                [](const AreaCapLine& line, const PlaneKey& key) {
                    return line.substrate_types.empty() && covers(line.types, line.plane, key);
                }));

        // Index overlaps between wiring planes as [upper][lower]
        overlaps_.assign(plane_count, std::vector<const OverlapLine*>(plane_count, nullptr));
        for (const OverlapLine& line : extract_.overlaps)
            for (std::size_t upper = 0; upper < plane_count; ++upper)
                for (std::size_t lower = 0; lower < plane_count; ++lower) {
                    if (!covers(line.types, line.plane, keys_[upper]) ||
                        !covers(line.lower_types, line.lower_plane, keys_[lower]))
                        continue;
                    if (upper <= lower)
                        throw std::runtime_error(full_where(line.line) + ": overlap of " + wiring_planes[upper].name +
                                                 " over " + wiring_planes[lower].name +
                                                 ", which does not lie below it (" + line.line.text + ")");
                    if (overlaps_[upper][lower])
                        throw std::runtime_error(context() + ": two defaultoverlap lines for " +
                                                 wiring_planes[upper].name + " over " + wiring_planes[lower].name +
                                                 ", " + full_where(overlaps_[upper][lower]->line) + " and " +
                                                 full_where(line.line));
                    overlaps_[upper][lower] = &line;
                }

        for (std::size_t k = 0; k + 1 < plane_count; ++k)
            if (!overlaps_[k + 1][k])
                throw std::runtime_error(context() + ": no defaultoverlap line for " + wiring_planes[k + 1].name +
                                         " over " + wiring_planes[k].name + ", needed for the gap between them");
    }

    void add_slab(const std::string& name, double bottom, double top, double permittivity, const TechLine& line,
                  const std::string& source) {
        check(permittivity, name, line);
        stack_.slabs.push_back({name, bottom, top, permittivity, source});
    }

    void check(double permittivity, const std::string& name, const TechLine& line) const {
        if (permittivity >= lowest_permittivity && permittivity <= highest_permittivity)
            return;
        const std::string value = std::isfinite(permittivity) ? fixed(permittivity, 3) : "no positive value";
        throw std::runtime_error(context() + ": the " + name + " slab solves to permittivity " + value +
                                 ", outside 1 to 15, from " + full_where(line) + " (" + line.text + ")");
    }

    void solve_slabs() {
        const auto& planes = stack_.planes;
        const std::size_t top = plane_count - 1;
        std::vector<double> gaps(top);

        // Solve the substrate slab from poly's area line
        const double below_poly = planes[0].bottom;
        add_slab("substrate to " + planes[0].name, 0.0, below_poly, areas_[0]->value * below_poly / epsilon0,
                 areas_[0]->line, where(areas_[0]->line));

        // Solve the gap slabs from adjacent overlaps
        for (std::size_t k = 0; k < top; ++k) {
            const OverlapLine& line = *overlaps_[k + 1][k];
            const double gap = planes[k + 1].bottom - planes[k].top;
            gaps[k] = line.value * gap / epsilon0;
            check(gaps[k], planes[k].name + " to " + planes[k + 1].name + " gap", line.line);
        }

        // Solve each level slab from what the next plane's area line leaves
        for (std::size_t k = 0; k < top; ++k) {
            const AreaCapLine& line = *areas_[k + 1];
            const Plane& plane = planes[k];
            const double gap = planes[k + 1].bottom - plane.top;
            const double left = 1.0 / line.value - elastance(stack_.slabs, 0.0, plane.bottom) -
                                gap / (epsilon0 * gaps[k]);
            const double permittivity =
                left > 0.0 ? (plane.top - plane.bottom) / (epsilon0 * left) : std::numeric_limits<double>::quiet_NaN();
            add_slab(plane.name + " level", plane.bottom, plane.top, permittivity, line.line, where(line.line));
            add_slab(plane.name + " to " + planes[k + 1].name + " gap", plane.top, planes[k + 1].bottom, gaps[k],
                     overlaps_[k + 1][k]->line, where(overlaps_[k + 1][k]->line));
        }

        // Give the top plane and the half-space the gap value below them, because no area line covers them
        const OverlapLine& top_gap = *overlaps_[top][top - 1];
        const std::string assumed = where(top_gap.line) + " (assumed)";
        add_slab(planes[top].name + " level", planes[top].bottom, planes[top].top, gaps[top - 1], top_gap.line,
                 assumed);
        add_slab("above " + planes[top].name, planes[top].top, unbounded, gaps[top - 1], top_gap.line, assumed);
        stack_.assumptions.push_back(planes[top].name + " level and the space above " + planes[top].name +
                                     " take the " + planes[top - 1].name + " to " + planes[top].name +
                                     " gap permittivity " + fixed(gaps[top - 1], 3) + " of variant " +
                                     variant_label(extract_.variant) + " (" + where(top_gap.line) +
                                     "), because no area line covers them");
    }

    PlateLine plate(const std::string& upper, const std::string& lower, double value, const TechLine& line,
                    bool used, double bottom, double top) const {
        PlateLine plate;
        plate.upper = upper;
        plate.lower = lower;
        plate.capacitance = value;
        plate.line = line;
        plate.used = used;
        plate.stack_capacitance = 1.0 / elastance(stack_.slabs, bottom, top);
        plate.relative_error = (plate.stack_capacitance - value) / value;
        return plate;
    }

    // Recompute every plate line from the solved slabs
    void compare_plate_lines() {
        const auto& planes = stack_.planes;
        for (std::size_t upper = 0; upper < plane_count; ++upper) {
            const AreaCapLine& area = *areas_[upper];
            stack_.plate_lines.push_back(
                plate(planes[upper].name, "", area.value, area.line, true, 0.0, planes[upper].bottom));
            for (std::size_t lower = 0; lower < upper; ++lower) {
                const OverlapLine* overlap = overlaps_[upper][lower];
                if (!overlap)
                    continue;
                stack_.plate_lines.push_back(plate(planes[upper].name, planes[lower].name, overlap->value,
                                                   overlap->line, lower + 1 == upper, planes[lower].top,
                                                   planes[upper].bottom));
            }
        }
    }

    // Keep every parsed line the planes and plate lines do not hold, in file order
    void keep_other_lines() {
        std::set<int> held;
        for (const Plane& plane : stack_.planes) {
            held.insert(plane.height_line.number);
            held.insert(plane.resist_line.number);
        }
        for (const PlateLine& line : stack_.plate_lines)
            held.insert(line.line.number);

        std::vector<TechLine> lines = extract_.other_lines;
        auto keep = [&](const TechLine& line) {
            if (!held.count(line.number))
                lines.push_back(line);
        };
        for (const HeightLine& line : extract_.heights)
            keep(line.line);
        for (const ResistLine& line : extract_.resists)
            keep(line.line);
        for (const AreaCapLine& line : extract_.area_caps)
            keep(line.line);
        for (const OverlapLine& line : extract_.overlaps)
            keep(line.line);
        std::sort(lines.begin(), lines.end(),
                  [](const TechLine& a, const TechLine& b) { return a.number < b.number; });
        stack_.other_lines = lines;
    }

    const Extract& extract_;
    Stack stack_;
    std::vector<PlaneKey> keys_;
    std::vector<const AreaCapLine*> areas_;
    std::vector<std::vector<const OverlapLine*>> overlaps_;
};

}  // namespace

const Plane& Stack::plane(const std::string& layer) const {
    for (const Plane& candidate : planes) {
        if (candidate.name == layer)
            return candidate;
        for (const std::string& alias : candidate.aliases)
            if (alias == layer)
                return candidate;
    }
    std::string known;
    for (const Plane& candidate : planes)
        known += (known.empty() ? "" : ", ") + candidate.name;
    throw std::runtime_error("unknown layer '" + layer + "' in the stack (planes " + known + ")");
}

std::size_t Stack::slab_at(double z) const {
    for (std::size_t i = 0; i < slabs.size(); ++i)
        if (z >= slabs[i].bottom && z < slabs[i].top)
            return i;
    throw std::runtime_error("z = " + fixed(z, 4) + " um lies in no slab of the stack");
}

const PlateLine& Stack::area_line(const std::string& layer) const {
    const std::string& name = plane(layer).name;
    for (const PlateLine& line : plate_lines)
        if (line.upper == name && line.lower.empty())
            return line;
    throw std::runtime_error("no area line for " + name + " in the stack");
}

const PlateLine& Stack::overlap_line(const std::string& upper, const std::string& lower) const {
    const std::string& upper_name = plane(upper).name;
    const std::string& lower_name = plane(lower).name;
    for (const PlateLine& line : plate_lines)
        if (line.upper == upper_name && line.lower == lower_name)
            return line;
    throw std::runtime_error("no overlap line for " + upper_name + " over " + lower_name + " in the stack");
}

Stack solve_stack(const Extract& extract) {
    return Solver(extract).solve();
}

Stack read_stack(const std::string& tech_path, const std::string& variant) {
    return solve_stack(read_extract(tech_path, variant));
}

}  // namespace esker::stack
