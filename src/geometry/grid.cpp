// Graded rectilinear grid and its triangles
#include "geometry/grid.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace esker::geometry {

namespace {

constexpr double snap = 1e-9;

void sort_unique(std::vector<double>& values) {
    std::sort(values.begin(), values.end());
    std::vector<double> kept;
    for (double value : values)
        if (kept.empty() || value - kept.back() > snap) kept.push_back(value);
    values = kept;
}

std::size_t index_of(const std::vector<double>& axis, double value) {
    auto found = std::lower_bound(axis.begin(), axis.end(), value - snap);
    if (found == axis.end() || std::abs(*found - value) > snap)
        throw std::runtime_error("grid has no line at " + std::to_string(value));
    return static_cast<std::size_t>(found - axis.begin());
}

}  // namespace

std::vector<double> graded_axis(std::vector<double> breakpoints, const std::vector<double>& corners,
                                double smallest, double grading, int step) {
    if (!(smallest > 0.0) || !(grading > 0.0) || step < 0)
        throw std::runtime_error("graded axis needs a positive cell size and grading");
    sort_unique(breakpoints);
    if (breakpoints.size() < 2) throw std::runtime_error("graded axis needs two breakpoints");
    std::vector<double> sorted_corners = corners;
    sort_unique(sorted_corners);

    // cell size h = smallest + grading * d, with d the distance to the nearest corner;
    // on a piece where d runs linearly from d0 to d1 the stretched length is
    // |ln(h(d1) / h(d0))| / grading, worked in closed form so mirrored sections grid alike
    auto size_of = [&](double distance) { return smallest + grading * distance; };
    auto nearest = [&](double t) {
        double best = std::numeric_limits<double>::infinity();
        for (double corner : sorted_corners)
            if (std::abs(t - corner) < std::abs(t - best)) best = corner;
        return best;
    };

    std::vector<double> nodes{breakpoints.front()};
    for (std::size_t interval = 0; interval + 1 < breakpoints.size(); ++interval) {
        const double start = breakpoints[interval], end = breakpoints[interval + 1];

        // pieces split where the nearest corner changes
        std::vector<double> cuts{start};
        for (std::size_t index = 0; index + 1 < sorted_corners.size(); ++index) {
            const double middle = 0.5 * (sorted_corners[index] + sorted_corners[index + 1]);
            if (middle > start + snap && middle < end - snap) cuts.push_back(middle);
        }
        for (double corner : sorted_corners)
            if (corner > start + snap && corner < end - snap) cuts.push_back(corner);
        cuts.push_back(end);
        sort_unique(cuts);

        struct Piece {
            double from, to, corner, length;
        };
        std::vector<Piece> pieces;
        double total = 0.0;
        for (std::size_t index = 0; index + 1 < cuts.size(); ++index) {
            const double from = cuts[index], to = cuts[index + 1];
            const double corner = sorted_corners.empty() ? -std::numeric_limits<double>::infinity()
                                                         : nearest(0.5 * (from + to));
            const double length =
                std::isfinite(corner)
                    ? std::abs(std::log(size_of(std::abs(to - corner)) / size_of(std::abs(from - corner)))) / grading
                    : (to - from) / smallest;
            pieces.push_back({from, to, corner, length});
            total += length;
        }

        // equal steps in the stretched length, every cell halved per refinement step
        const long cells = std::max(1L, static_cast<long>(std::ceil(total - 1e-9))) << step;
        std::size_t piece = 0;
        double before = 0.0;
        for (long cell = 1; cell < cells; ++cell) {
            const double target = total * static_cast<double>(cell) / static_cast<double>(cells);
            while (piece + 1 < pieces.size() && before + pieces[piece].length < target) before += pieces[piece++].length;
            const Piece& here = pieces[piece];
            const double into = target - before;
            double position;
            if (!std::isfinite(here.corner)) {
                position = here.from + into * smallest;
            } else {
                const double distance_from = std::abs(here.from - here.corner);
                const double distance_to = std::abs(here.to - here.corner);
                const double direction = distance_to >= distance_from ? 1.0 : -1.0;
                const double distance =
                    (size_of(distance_from) * std::exp(direction * grading * into) - smallest) / grading;
                position = here.corner + (here.from >= here.corner ? distance : -distance);
            }
            nodes.push_back(std::clamp(position, here.from, here.to));
        }
        nodes.push_back(end);
    }
    return nodes;
}

double smallest_feature(const Section& section) {
    double smallest = std::numeric_limits<double>::infinity();
    std::vector<Rect> rects;
    for (const auto& conductor : section.conductors)
        for (const auto& rect : conductor.rects) {
            smallest = std::min(smallest, rect.x1 - rect.x0);
            if (rect.z1 > rect.z0) smallest = std::min(smallest, rect.z1 - rect.z0);
            rects.push_back(rect);
        }

    // gaps between rectangles that face each other in x or in z
    for (std::size_t a = 0; a < rects.size(); ++a)
        for (std::size_t b = 0; b < rects.size(); ++b) {
            if (a == b) continue;
            const Rect& left = rects[a];
            const Rect& right = rects[b];
            const bool share_z = left.z0 <= right.z1 && right.z0 <= left.z1;
            const bool share_x = left.x0 < right.x1 && right.x0 < left.x1;
            if (share_z && right.x0 > left.x1) smallest = std::min(smallest, right.x0 - left.x1);
            if (share_x && right.z0 > left.z1) smallest = std::min(smallest, right.z0 - left.z1);
        }
    if (section.ceiling)
        for (const auto& rect : rects) smallest = std::min(smallest, *section.ceiling - rect.z1);
    if (!std::isfinite(smallest) || !(smallest > 0.0))
        throw std::runtime_error(section.name + ": no conductor of positive width");
    return smallest;
}

double first_cell(const Section& section, const GridOptions& options) {
    return options.smallest > 0.0 ? options.smallest : smallest_feature(section) / 16.0;
}

bool boxes_touch(const Rect& a, const Rect& b) {
    return a.x0 <= b.x1 + snap && b.x0 <= a.x1 + snap && a.z0 <= b.z1 + snap && b.z0 <= a.z1 + snap;
}

Grid build_grid(const Section& section, const GridOptions& options) {
    if (section.conductors.empty()) throw std::runtime_error(section.name + ": no conductor to solve");
    if (section.layers.empty() || section.layers.front().bottom != 0.0)
        throw std::runtime_error(section.name + ": the dielectric must start at the ground plane");

    for (const auto& conductor : section.conductors)
        for (const auto& rect : conductor.rects)
            if (section.ceiling && rect.z1 >= *section.ceiling)
                throw std::runtime_error(section.name + ": conductor " + conductor.name + " reaches the ceiling");

    Grid grid;
    grid.truncation = section.truncation_distance() * options.scale;
    const double smallest = first_cell(section, options);

    // extent of the wires
    double left = std::numeric_limits<double>::infinity(), right = -left, high = 0.0;
    std::vector<double> x_corners, z_corners;
    for (const auto& conductor : section.conductors)
        for (const auto& rect : conductor.rects) {
            if (rect.x1 <= rect.x0 || rect.z1 < rect.z0 || rect.z0 <= 0.0)
                throw std::runtime_error(section.name + ": conductor " + conductor.name + " has a malformed rectangle");
            left = std::min(left, rect.x0);
            right = std::max(right, rect.x1);
            high = std::max(high, rect.z1);
            x_corners.insert(x_corners.end(), {rect.x0, rect.x1});
            z_corners.insert(z_corners.end(), {rect.z0, rect.z1});
        }

    // x lines at edges, z lines at edges and interfaces
    std::vector<double> x_breaks = x_corners;
    x_breaks.insert(x_breaks.end(), {left - grid.truncation, right + grid.truncation});
    double top = 0.0;
    for (const auto& layer : section.layers)
        if (std::isfinite(layer.top)) top = std::max(top, layer.top);
    top = section.ceiling ? *section.ceiling : std::max(top, high) + grid.truncation;
    std::vector<double> z_breaks = z_corners;
    z_breaks.insert(z_breaks.end(), {0.0, top});
    for (const auto& layer : section.layers)
        if (layer.top < top) z_breaks.push_back(layer.top);

    // windows of their own dielectric are bounded by grid lines
    for (const auto& window : section.windows) {
        if (!window.permittivity) continue;
        x_breaks.insert(x_breaks.end(), {window.box.x0, window.box.x1});
        z_breaks.insert(z_breaks.end(), {window.box.z0, window.box.z1});
    }

    grid.x = graded_axis(x_breaks, x_corners, smallest, options.grading, options.step);
    grid.z = graded_axis(z_breaks, z_corners, smallest, options.grading, options.step);

    // node kinds: ground plane, ceiling, conductors
    const std::size_t nx = grid.x.size(), nz = grid.z.size();
    grid.conductor.assign(nx * nz, -1);
    for (std::size_t i = 0; i < nx; ++i) {
        grid.conductor[grid.node(i, 0)] = -2;
        if (section.ceiling) grid.conductor[grid.node(i, nz - 1)] = -2;
    }
    std::vector<char> inside((nx - 1) * (nz - 1), 0);
    for (std::size_t index = 0; index < section.conductors.size(); ++index)
        for (const auto& rect : section.conductors[index].rects) {
            const std::size_t i0 = index_of(grid.x, rect.x0), i1 = index_of(grid.x, rect.x1);
            const std::size_t k0 = index_of(grid.z, rect.z0), k1 = index_of(grid.z, rect.z1);
            for (std::size_t k = k0; k <= k1; ++k)
                for (std::size_t i = i0; i <= i1; ++i) {
                    int& kind = grid.conductor[grid.node(i, k)];
                    if (kind >= 0 && kind != static_cast<int>(index))
                        throw std::runtime_error(section.name + ": conductors " + section.conductors[kind].name +
                                                 " and " + section.conductors[index].name + " touch");
                    kind = static_cast<int>(index);
                }
            for (std::size_t k = k0; k < k1; ++k)
                for (std::size_t i = i0; i < i1; ++i) inside[i + k * (nx - 1)] = 1;
        }

    // two triangles per cell outside the conductors
    grid.triangles.reserve(2 * (nx - 1) * (nz - 1));
    for (std::size_t k = 0; k + 1 < nz; ++k) {
        const double middle_z = 0.5 * (grid.z[k] + grid.z[k + 1]);
        const double stack_permittivity = section.permittivity_at(middle_z);
        for (std::size_t i = 0; i + 1 < nx; ++i) {
            if (inside[i + k * (nx - 1)]) continue;
            const double middle_x = 0.5 * (grid.x[i] + grid.x[i + 1]);
            double permittivity = stack_permittivity;
            for (const auto& window : section.windows)
                if (window.permittivity && middle_x > window.box.x0 && middle_x < window.box.x1 &&
                    middle_z > window.box.z0 && middle_z < window.box.z1)
                    permittivity = *window.permittivity;
            const std::size_t a = grid.node(i, k), b = grid.node(i + 1, k);
            const std::size_t c = grid.node(i + 1, k + 1), d = grid.node(i, k + 1);
            grid.triangles.push_back({{a, b, c}, permittivity});
            grid.triangles.push_back({{a, c, d}, permittivity});
        }
    }
    return grid;
}

}  // namespace esker::geometry
