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

}  // namespace

Segment mirrored(const Segment& segment, const Image& image) {
    return {segment.x0, image.sign * segment.z0 + image.offset, segment.x1, image.sign * segment.z1 + image.offset};
}

GreenOptions green_options(const geometry::Section& section) {
    double left = std::numeric_limits<double>::infinity(), right = -left, high = 0.0;
    for (const auto& conductor : section.conductors)
        for (const auto& rect : conductor.rects) {
            left = std::min(left, rect.x0);
            right = std::max(right, rect.x1);
            high = std::max(high, rect.z1);
        }
    if (!(right > left)) throw std::runtime_error(section.name + ": no conductor to solve");

    // hybrid window edges carry panels too
    for (const auto& window : section.windows) {
        left = std::min(left, window.box.x0);
        right = std::max(right, window.box.x1);
        high = std::max(high, window.box.z1);
    }
    GreenOptions options;
    options.reach = right - left;
    options.height = high;
    return options;
}

std::vector<Panel> lay_panels(const geometry::Section& section, const LayeredGreen& green,
                              const geometry::GridOptions& options, const std::vector<geometry::Rect>& covered) {
    if (!green.built_for(section.layers, section.ceiling))
        throw std::runtime_error(section.name + ": the Green's function was built for another stack");
    for (const auto& conductor : section.conductors)
        for (const auto& rect : conductor.rects) {
            if (rect.z0 <= snap)
                throw std::runtime_error(section.name + ": conductor " + conductor.name + " touches the ground plane");
            if (section.ceiling && rect.z1 >= *section.ceiling - snap)
                throw std::runtime_error(section.name + ": conductor " + conductor.name + " reaches the ceiling");
        }
    const double smallest = geometry::first_cell(section, options);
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
                        bool above, double normal, std::vector<Interval> touched) {
        // parts whose dielectric side lies in a covering box; a face on a box's edge that
        // looks out of the box borders the outside region and keeps its panels
        const double outward = -normal;
        for (const geometry::Rect& box : covered) {
            const double low = vertical ? box.x0 : box.z0, high = vertical ? box.x1 : box.z1;
            const bool looks_in = outward > 0.0 ? fixed >= low - snap && fixed < high - snap
                                                : fixed > low + snap && fixed <= high + snap;
            if (looks_in) touched.push_back(vertical ? Interval{box.z0, box.z1} : Interval{box.x0, box.x1});
        }
        for (const Interval& piece : exposed(from, to, touched)) {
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
                (vertical ? panel.normal_x : panel.normal_z) = normal;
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
                add_face(number, rect.z0, false, rect.x0, rect.x1, false, true, 0.0, {});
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
            add_face(number, rect.z0, false, rect.x0, rect.x1, true, true, 1.0, below);
            add_face(number, rect.z1, false, rect.x0, rect.x1, false, false, -1.0, above);
            add_face(number, rect.x0, true, rect.z0, rect.z1, false, true, 1.0, left);
            add_face(number, rect.x1, true, rect.z0, rect.z1, false, true, -1.0, right);
        }
    }
    // every face may lie in a window, but a section without windows needs panels
    if (panels.empty() && covered.empty()) throw std::runtime_error(section.name + ": no panel to solve");
    return panels;
}

PanelPoints::PanelPoints(const std::vector<Panel>& panels, const LayeredGreen& green) {
    scale_ = std::numeric_limits<double>::infinity();
    for (const Panel& panel : panels) scale_ = std::min(scale_, green.scale(panel.slab, panel.slab));
    sets_.assign(panels.size(), std::vector<PanelRule>(most_points + 1));
    lengths_.reserve(panels.size());
    for (std::size_t index = 0; index < panels.size(); ++index) {
        const Segment& segment = panels[index].segment;
        lengths_.push_back(segment.length());
        for (int order = 2; order <= most_points; ++order) {
            const Rule& rule = gauss_legendre(order);
            PanelRule& set = sets_[index][order];
            for (int m = 0; m < order; ++m) {
                const double s = 0.5 * (1.0 + rule.nodes[m]);
                set.x.push_back(segment.x0 + s * (segment.x1 - segment.x0));
                set.z.push_back(segment.z0 + s * (segment.z1 - segment.z0));
                set.weight.push_back(0.5 * rule.weights[m]);
            }
        }
    }
}

const PanelRule& PanelPoints::at(std::size_t panel, double distance) const {
    const double reach = std::max(scale_, distance);
    const int order = std::clamp(1 + static_cast<int>(std::ceil(2.0 * lengths_[panel] / reach)), 2, most_points);
    return sets_[panel][order];
}

double middle_distance(const Segment& a, const Segment& b) {
    return std::hypot(0.5 * (a.x0 + a.x1 - b.x0 - b.x1), 0.5 * (a.z0 + a.z1 - b.z0 - b.z1));
}

Eigen::MatrixXd elastance_matrix(const std::vector<Panel>& panels, const LayeredGreen& green) {
    const std::size_t count = panels.size();
    const PanelPoints points(panels, green);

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
            const PanelRule& p = points.at(i, distance);
            const PanelRule& q = points.at(j, distance);
            for (std::size_t a = 0; a < p.x.size(); ++a)
                for (std::size_t b = 0; b < q.x.size(); ++b)
                    smooth += p.weight[a] * q.weight[b] *
                              green.remainder(p.x[a] - q.x[b], p.z[a], field.slab, q.z[b], source.slab);
            elastance(i, j) = logarithmic + smooth;
            elastance(j, i) = elastance(i, j);
        }
    }
    return elastance;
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

    const Eigen::MatrixXd elastance = elastance_matrix(panels, green);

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
    return refine<BemSolution>("BEM", steps, options,
                           [&](const geometry::GridOptions& step) { return solve_bem(section, green, step); });
}

}  // namespace esker::field
