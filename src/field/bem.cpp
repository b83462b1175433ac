// Galerkin boundary element solver
#include "field/bem.h"

#include "field/quadrature.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace esker::field {

namespace {

constexpr double snap = 1e-9;

struct Interval {
    double from = 0.0;
    double to = 0.0;
};

// [from, to] less the covered pieces
std::vector<Interval> exposed(double from, double to, std::vector<Interval> covered) {
    std::sort(covered.begin(), covered.end(), [](const Interval& a, const Interval& b) { return a.from < b.from; });
    std::vector<Interval> result;
    double start = from;
    for (const Interval& piece : covered) {
        if (piece.to <= start + snap) continue;
        if (piece.from >= to - snap) break;
        if (piece.from > start + snap) result.push_back({start, piece.from});
        start = std::max(start, piece.to);
    }
    if (to > start + snap) result.push_back({start, to});
    return result;
}

Segment mirrored(const Segment& segment, const Image& image) {
    return {segment.x0, image.sign * segment.z0 + image.offset, segment.x1, image.sign * segment.z1 + image.offset};
}

}  // namespace

GreenOptions green_options(const geometry::Section& section) {
    double left = std::numeric_limits<double>::infinity(), right = -left, high = 0.0;
    for (const auto& conductor : section.conductors)
        for (const auto& rect : conductor.rects) {
            left = std::min(left, rect.x0);
            right = std::max(right, rect.x1);
            high = std::max(high, rect.z1);
        }
    if (!(right > left)) throw std::runtime_error(section.name + ": no conductor to solve");
    GreenOptions options;
    options.reach = right - left;
    options.height = high;
    return options;
}

std::vector<Panel> lay_panels(const geometry::Section& section, const LayeredGreen& green,
                              const geometry::GridOptions& options) {
    if (!green.built_for(section.layers, section.ceiling))
        throw std::runtime_error(section.name + ": the Green's function was built for another stack");
    for (const auto& conductor : section.conductors)
        for (const auto& rect : conductor.rects) {
            if (rect.z0 <= snap)
                throw std::runtime_error(section.name + ": conductor " + conductor.name + " touches the ground plane");
            if (section.ceiling && rect.z1 >= *section.ceiling - snap)
                throw std::runtime_error(section.name + ": conductor " + conductor.name + " reaches the ceiling");
        }
    const double smallest = options.smallest > 0.0 ? options.smallest : geometry::smallest_feature(section) / 16.0;
    std::vector<double> interfaces;
    for (const auto& layer : section.layers)
        if (layer.bottom > 0.0) interfaces.push_back(layer.bottom);

    // every conductor corner, so a face is graded under a neighbour's edge as well as at its own ends
    std::vector<double> corner_x, corner_z;
    for (const auto& conductor : section.conductors)
        for (const auto& rect : conductor.rects) {
            corner_x.insert(corner_x.end(), {rect.x0, rect.x1});
            corner_z.insert(corner_z.end(), {rect.z0, rect.z1});
        }

    std::vector<Panel> panels;
    auto add_face = [&](int conductor, double fixed, bool vertical, double from, double to, bool faces_down,
                        bool above, const std::vector<Interval>& covered) {
        for (const Interval& piece : exposed(from, to, covered)) {
            // cut vertical faces at slab interfaces, grade towards the face ends
            std::vector<double> breaks{piece.from, piece.to};
            if (vertical)
                for (double z : interfaces)
                    if (z > piece.from + snap && z < piece.to - snap) breaks.push_back(z);
            std::vector<double> corners = vertical ? corner_z : corner_x;
            corners.insert(corners.end(), {piece.from, piece.to});
            const std::vector<double> nodes =
                geometry::graded_axis(breaks, corners, smallest, options.grading, options.step);
            for (std::size_t index = 0; index + 1 < nodes.size(); ++index) {
                Panel panel;
                panel.conductor = conductor;
                panel.faces_down = faces_down;
                if (vertical) {
                    panel.segment = {fixed, nodes[index], fixed, nodes[index + 1]};
                    panel.slab = green.slab_at(0.5 * (nodes[index] + nodes[index + 1]), true);
                } else {
                    panel.segment = {nodes[index], fixed, nodes[index + 1], fixed};
                    panel.slab = green.slab_at(fixed, above);
                }
                panels.push_back(panel);
            }
        }
    };

    for (std::size_t index = 0; index < section.conductors.size(); ++index) {
        const auto& conductor = section.conductors[index];
        const int number = static_cast<int>(index);
        for (std::size_t own = 0; own < conductor.rects.size(); ++own) {
            const geometry::Rect& rect = conductor.rects[own];

            // a zero-thickness strip carries the charge of both sides on one face
            if (rect.z1 - rect.z0 <= snap) {
                add_face(number, rect.z0, false, rect.x0, rect.x1, false, true, {});
                continue;
            }

            // parts of each face that another rectangle of the net touches
            std::vector<Interval> below, above, left, right;
            for (std::size_t other = 0; other < conductor.rects.size(); ++other) {
                if (other == own) continue;
                const geometry::Rect& next = conductor.rects[other];
                const bool x_overlap = next.x0 < rect.x1 - snap && next.x1 > rect.x0 + snap;
                const bool z_overlap = next.z0 < rect.z1 - snap && next.z1 > rect.z0 + snap;
                if (x_overlap && std::abs(next.z1 - rect.z0) <= snap) below.push_back({next.x0, next.x1});
                if (x_overlap && std::abs(next.z0 - rect.z1) <= snap) above.push_back({next.x0, next.x1});
                if (z_overlap && std::abs(next.x1 - rect.x0) <= snap) left.push_back({next.z0, next.z1});
                if (z_overlap && std::abs(next.x0 - rect.x1) <= snap) right.push_back({next.z0, next.z1});
            }
            add_face(number, rect.z0, false, rect.x0, rect.x1, true, true, below);
            add_face(number, rect.z1, false, rect.x0, rect.x1, false, false, above);
            add_face(number, rect.x0, true, rect.z0, rect.z1, false, true, left);
            add_face(number, rect.x1, true, rect.z0, rect.z1, false, true, right);
        }
    }
    if (panels.empty()) throw std::runtime_error(section.name + ": no panel to solve");
    return panels;
}

BemSolution solve_bem(const geometry::Section& section, const LayeredGreen& green,
                      const geometry::GridOptions& options) {
    const auto start = std::chrono::steady_clock::now();
    for (const auto& window : section.windows)
        if (window.permittivity)
            throw std::runtime_error(section.name + ": BEM takes the stack's own dielectric, not a window of its own");
    const std::vector<Panel> panels = lay_panels(section, green, options);
    const std::size_t count = panels.size();
    const std::size_t conductors = section.conductors.size();

    // Gauss points for the smooth remainder, more on a panel that is long against the distance
    // to the other panel or the table's scale, whichever is larger
    double scale = std::numeric_limits<double>::infinity();
    for (const Panel& panel : panels) scale = std::min(scale, green.scale(panel.slab, panel.slab));
    constexpr int most_points = 8;
    struct Points {
        std::vector<double> x, z, weight;
    };
    std::vector<std::vector<Points>> points(count, std::vector<Points>(most_points + 1));
    for (std::size_t index = 0; index < count; ++index) {
        const Segment& segment = panels[index].segment;
        for (int order = 2; order <= most_points; ++order) {
            const Rule& rule = gauss_legendre(order);
            Points& set = points[index][order];
            for (int m = 0; m < order; ++m) {
                const double s = 0.5 * (1.0 + rule.nodes[m]);
                set.x.push_back(segment.x0 + s * (segment.x1 - segment.x0));
                set.z.push_back(segment.z0 + s * (segment.z1 - segment.z0));
                set.weight.push_back(0.5 * rule.weights[m]);
            }
        }
    }
    auto order_of = [&](const Segment& segment, double distance) {
        const double reach = std::max(scale, distance);
        return std::clamp(1 + static_cast<int>(std::ceil(2.0 * segment.length() / reach)), 2, most_points);
    };
    auto middle_distance = [](const Segment& a, const Segment& b) {
        return std::hypot(0.5 * (a.x0 + a.x1 - b.x0 - b.x1), 0.5 * (a.z0 + a.z1 - b.z0 - b.z1));
    };

    // mean potential on panel i of a unit charge spread on panel j
    Eigen::MatrixXd elastance(count, count);
    for (std::size_t i = 0; i < count; ++i) {
        const Panel& field = panels[i];
        for (std::size_t j = i; j < count; ++j) {
            const Panel& source = panels[j];
            double logarithmic = 0.0;
            for (const Image& image : green.images(field.slab, source.slab))
                logarithmic += image.weight * log_integral(field.segment, mirrored(source.segment, image));
            logarithmic /= field.segment.length() * source.segment.length();

            double smooth = 0.0;
            const double distance = middle_distance(field.segment, source.segment);
            const Points& p = points[i][order_of(field.segment, distance)];
            const Points& q = points[j][order_of(source.segment, distance)];
            for (std::size_t a = 0; a < p.x.size(); ++a)
                for (std::size_t b = 0; b < q.x.size(); ++b)
                    smooth += p.weight[a] * q.weight[b] *
                              green.remainder(p.x[a] - q.x[b], p.z[a], field.slab, q.z[b], source.slab);
            elastance(i, j) = logarithmic + smooth;
            elastance(j, i) = elastance(i, j);
        }
    }

    // panel charges for each conductor at 1 V, the others at 0 V
    Eigen::MatrixXd incidence = Eigen::MatrixXd::Zero(count, conductors);
    for (std::size_t index = 0; index < count; ++index) incidence(index, panels[index].conductor) = 1.0;
    // a P that is not positive definite is solved all the same and flagged, so the case still reports
    BemSolution solution;
    Eigen::MatrixXd charge;
    const Eigen::LLT<Eigen::MatrixXd> factor(elastance);
    if (factor.info() == Eigen::Success) {
        charge = factor.solve(incidence);
    } else {
        solution.definite = false;
        charge = elastance.partialPivLu().solve(incidence);
    }

    for (const auto& conductor : section.conductors) solution.capacitance.names.push_back(conductor.name);
    solution.capacitance.matrix = incidence.transpose() * charge;
    solution.lower = Eigen::MatrixXd::Zero(conductors, conductors);
    for (std::size_t index = 0; index < count; ++index)
        if (panels[index].faces_down) solution.lower.row(panels[index].conductor) += charge.row(index);
    if (!solution.capacitance.matrix.allFinite()) throw std::runtime_error(section.name + ": BEM gave a matrix that is not finite");
    solution.panels = count;
    solution.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return solution;
}

BemRefinement refine_bem(const geometry::Section& section, const LayeredGreen& green, int steps,
                         geometry::GridOptions options) {
    if (steps < 3) throw std::runtime_error("BEM refinement needs at least three steps");
    BemRefinement refinement;
    for (int step = 0; step < steps; ++step) {
        options.step = step;
        refinement.steps.push_back(solve_bem(section, green, options));
    }
    refinement.last_change =
        compare(refinement.steps.back().capacitance, refinement.steps[refinement.steps.size() - 2].capacitance);
    return refinement;
}

}  // namespace esker::field
