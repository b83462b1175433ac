// Hybrid element solver
#include "field/hybrid.h"

#include "field/double_layer.h"
#include "field/fem.h"

#include <Eigen/Sparse>
#include <Eigen/SparseCholesky>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace esker::field {

namespace {

constexpr double snap = 1e-9;
constexpr std::size_t solve_block = 64;

bool inside(const geometry::Rect& box, double x, double z) {
    return x > box.x0 && x < box.x1 && z > box.z0 && z < box.z1;
}

std::size_t first_at_least(const std::vector<double>& axis, double value) {
    return static_cast<std::size_t>(std::lower_bound(axis.begin(), axis.end(), value - snap) - axis.begin());
}

std::size_t last_at_most(const std::vector<double>& axis, double value) {
    return static_cast<std::size_t>(std::upper_bound(axis.begin(), axis.end(), value + snap) - axis.begin());
}

using Factor = Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>>;
using Block = Eigen::Matrix<double, Eigen::Dynamic, Eigen::Dynamic, Eigen::RowMajor>;

// Solves for a block of right-hand sides at once, so the factor is read once per block
// and not once per column as the factor's own solve does
Block solve_rows(const Factor& factor, const Block& right) {
    Block x = factor.permutationP() * right;
    const auto& lower = factor.matrixL().nestedExpression();
    const auto& diagonal = factor.vectorD();
    const Eigen::Index size = x.rows();

    // L z = P b, with L unit lower and stored by columns
    for (Eigen::Index column = 0; column < size; ++column)
        for (Eigen::SparseMatrix<double>::InnerIterator entry(lower, column); entry; ++entry)
            if (entry.row() > column) x.row(entry.row()) -= entry.value() * x.row(column);
    for (Eigen::Index row = 0; row < size; ++row) x.row(row) /= diagonal(row);

    // L^T w = z
    for (Eigen::Index column = size - 1; column >= 0; --column)
        for (Eigen::SparseMatrix<double>::InnerIterator entry(lower, column); entry; ++entry)
            if (entry.row() > column) x.row(column) -= entry.value() * x.row(entry.row());
    return factor.permutationPinv() * x;
}

// The free term of the direct formulation: 1/2 on a panel inside a slab; on a conductor face
// that lies on an interface the layered G's double layer jumps by eps_in / (eps_in + eps_out),
// so the term left is eps_out / (eps_in + eps_out), eps_out on the dielectric side
double free_term(const Panel& panel, const LayeredGreen& green) {
    if (panel.normal_z == 0.0) return 0.5;
    const double z = panel.segment.z0;
    const double into = green.permittivity(green.slab_at(z, panel.normal_z > 0.0));
    const double out = green.permittivity(green.slab_at(z, panel.normal_z < 0.0));
    return out / (into + out);
}

}  // namespace

RegionGrid build_region_grid(const geometry::Section& section, const geometry::Region& region,
                             const LayeredGreen& green, const geometry::GridOptions& options) {
    const geometry::Rect& bounds = region.bounds;
    const double smallest = geometry::first_cell(section, options);

    // lines at window edges, conductor edges and interfaces in the region
    std::vector<double> x_breaks{bounds.x0, bounds.x1}, z_breaks{bounds.z0, bounds.z1};
    for (std::size_t index : region.windows) {
        const geometry::Rect& box = section.windows.at(index).box;
        x_breaks.insert(x_breaks.end(), {box.x0, box.x1});
        z_breaks.insert(z_breaks.end(), {box.z0, box.z1});
    }
    std::vector<double> x_corners, z_corners;
    for (const auto& conductor : section.conductors)
        for (const auto& rect : conductor.rects) {
            x_corners.insert(x_corners.end(), {rect.x0, rect.x1});
            z_corners.insert(z_corners.end(), {rect.z0, rect.z1});
            if (!geometry::boxes_touch(rect, bounds)) continue;
            for (double x : {rect.x0, rect.x1})
                if (x > bounds.x0 && x < bounds.x1) x_breaks.push_back(x);
            for (double z : {rect.z0, rect.z1})
                if (z > bounds.z0 && z < bounds.z1) z_breaks.push_back(z);
        }
    for (const auto& layer : section.layers)
        if (layer.bottom > bounds.z0 + snap && layer.bottom < bounds.z1 - snap) z_breaks.push_back(layer.bottom);

    RegionGrid result;
    geometry::Grid& grid = result.grid;
    grid.x = geometry::graded_axis(x_breaks, x_corners, smallest, options.grading, options.step);
    grid.z = geometry::graded_axis(z_breaks, z_corners, smallest, options.grading, options.step);
    const std::size_t nx = grid.x.size(), nz = grid.z.size();

    // conductor nodes, on the closed rectangles
    grid.conductor.assign(nx * nz, -1);
    for (std::size_t index = 0; index < section.conductors.size(); ++index)
        for (const auto& rect : section.conductors[index].rects) {
            if (!geometry::boxes_touch(rect, bounds)) continue;
            const std::size_t i0 = first_at_least(grid.x, rect.x0), i1 = last_at_most(grid.x, rect.x1);
            const std::size_t k0 = first_at_least(grid.z, rect.z0), k1 = last_at_most(grid.z, rect.z1);
            for (std::size_t k = k0; k < k1; ++k)
                for (std::size_t i = i0; i < i1; ++i) {
                    int& kind = grid.conductor[grid.node(i, k)];
                    if (kind >= 0 && kind != static_cast<int>(index))
                        throw std::runtime_error(section.name + ": conductors " + section.conductors[kind].name +
                                                 " and " + section.conductors[index].name + " touch");
                    kind = static_cast<int>(index);
                }
        }

    // cells: -2 conductor, -1 outside the windows, else the window holding it
    const std::size_t cells_x = nx - 1, cells_z = nz - 1;
    std::vector<int> cell(cells_x * cells_z, -1);
    for (std::size_t k = 0; k < cells_z; ++k)
        for (std::size_t i = 0; i < cells_x; ++i) {
            const double middle_x = 0.5 * (grid.x[i] + grid.x[i + 1]), middle_z = 0.5 * (grid.z[k] + grid.z[k + 1]);
            int& kind = cell[i + k * cells_x];
            for (std::size_t index : region.windows)
                if (inside(section.windows[index].box, middle_x, middle_z)) kind = static_cast<int>(index);
            for (const auto& conductor : section.conductors)
                for (const auto& rect : conductor.rects)
                    if (inside(rect, middle_x, middle_z)) kind = -2;
        }
    auto kind_at = [&](long i, long k) {
        if (i < 0 || k < 0 || i >= static_cast<long>(cells_x) || k >= static_cast<long>(cells_z)) return -1;
        return cell[static_cast<std::size_t>(i) + static_cast<std::size_t>(k) * cells_x];
    };

    // two triangles per window cell, in the window's permittivity or the stack's
    result.used.assign(nx * nz, 0);
    for (std::size_t k = 0; k < cells_z; ++k)
        for (std::size_t i = 0; i < cells_x; ++i) {
            const int kind = cell[i + k * cells_x];
            if (kind < 0) continue;
            const auto& window = section.windows[kind];
            const double permittivity =
                window.permittivity ? *window.permittivity : section.permittivity_at(0.5 * (grid.z[k] + grid.z[k + 1]));
            const std::size_t a = grid.node(i, k), b = grid.node(i + 1, k);
            const std::size_t c = grid.node(i + 1, k + 1), d = grid.node(i, k + 1);
            grid.triangles.push_back({{a, b, c}, permittivity});
            grid.triangles.push_back({{a, c, d}, permittivity});
            for (std::size_t node : {a, b, c, d}) result.used[node] = 1;
        }
    if (grid.triangles.empty()) throw std::runtime_error(section.name + ": a window region holds no dielectric");

    // panels on cell edges between a window cell and the outside region
    result.boundary.assign(nx * nz, 0);
    auto add_panel = [&](std::size_t from, std::size_t to, double normal_x, double normal_z) {
        Panel panel;
        panel.conductor = -1;
        const double x0 = grid.x[from % nx], z0 = grid.z[from / nx];
        const double x1 = grid.x[to % nx], z1 = grid.z[to / nx];
        panel.segment = {x0, z0, x1, z1};
        panel.normal_x = normal_x;
        panel.normal_z = normal_z;
        panel.slab = green.slab_at(0.5 * (z0 + z1), true);
        result.panels.push_back(panel);
        result.ends.push_back({from, to});
        for (std::size_t node : {from, to})
            if (grid.conductor[node] < 0) result.boundary[node] = 1;
    };
    for (std::size_t k = 0; k < cells_z; ++k)
        for (std::size_t i = 0; i < cells_x; ++i) {
            if (cell[i + k * cells_x] < 0) continue;
            const long li = static_cast<long>(i), lk = static_cast<long>(k);
            if (kind_at(li, lk - 1) == -1) add_panel(grid.node(i, k), grid.node(i + 1, k), 0.0, 1.0);
            if (kind_at(li, lk + 1) == -1) add_panel(grid.node(i, k + 1), grid.node(i + 1, k + 1), 0.0, -1.0);
            if (kind_at(li - 1, lk) == -1) add_panel(grid.node(i, k), grid.node(i, k + 1), 1.0, 0.0);
            if (kind_at(li + 1, lk) == -1) add_panel(grid.node(i + 1, k), grid.node(i + 1, k + 1), -1.0, 0.0);
        }
    return result;
}

Eigen::SparseMatrix<double> transformer(std::size_t nodes, const std::vector<std::array<std::size_t, 2>>& ends) {
    std::vector<Eigen::Triplet<double>> entries;
    for (std::size_t panel = 0; panel < ends.size(); ++panel)
        for (std::size_t node : ends[panel]) {
            if (node >= nodes) throw std::runtime_error("transformer: panel end beyond the node count");
            entries.emplace_back(node, panel, 0.5);
        }
    Eigen::SparseMatrix<double> result(nodes, ends.size());
    result.setFromTriplets(entries.begin(), entries.end());
    return result;
}

HybridSolution solve_hybrid(const geometry::Section& section, const LayeredGreen& green,
                            const geometry::GridOptions& options) {
    const auto start = std::chrono::steady_clock::now();
    if (section.windows.empty()) throw std::runtime_error(section.name + ": the hybrid needs at least one window");
    geometry::check_windows(section);
    // a zero-thickness strip is held by the FEM of the window around it; outside the windows
    // the direct formulation's free term needs a closed conductor face
    for (const auto& conductor : section.conductors)
        for (const auto& rect : conductor.rects) {
            if (rect.z1 - rect.z0 > snap) continue;
            const bool held = std::any_of(section.windows.begin(), section.windows.end(), [&](const geometry::Window& window) {
                const geometry::Rect& box = window.box;
                return box.x0 - snap <= rect.x0 && rect.x1 <= box.x1 + snap && box.z0 + snap < rect.z0 &&
                       rect.z1 < box.z1 - snap;
            });
            if (!held)
                throw std::runtime_error(section.name + ": the hybrid needs the zero-thickness conductor " +
                                         conductor.name + " inside one window");
        }
    const std::vector<geometry::Region> regions = geometry::window_regions(section);
    const std::size_t conductors = section.conductors.size();

    HybridSolution solution;
    solution.regions = regions.size();
    std::vector<RegionGrid> grids;
    for (const auto& region : regions) grids.push_back(build_region_grid(section, region, green, options));

    // variables: conductors, then the boundary nodes of every region
    std::vector<std::vector<long>> variable(grids.size());
    std::size_t count = conductors;
    for (std::size_t r = 0; r < grids.size(); ++r) {
        const RegionGrid& region = grids[r];
        variable[r].assign(region.grid.nodes(), -1);
        for (std::size_t node = 0; node < region.grid.nodes(); ++node) {
            if (region.grid.conductor[node] >= 0) variable[r][node] = region.grid.conductor[node];
            else if (region.boundary[node]) variable[r][node] = static_cast<long>(count++);
        }
    }
    const std::size_t variables = count;
    solution.boundary = variables - conductors;
    Eigen::MatrixXd joined = Eigen::MatrixXd::Zero(variables, variables);

    // each window network reduced to its boundary and conductor nodes
    using Triplet = Eigen::Triplet<double>;
    for (std::size_t r = 0; r < grids.size(); ++r) {
        const geometry::Grid& grid = grids[r].grid;
        std::vector<long> interior(grid.nodes(), -1);
        std::size_t free_count = 0;
        for (std::size_t node = 0; node < grid.nodes(); ++node)
            if (grids[r].used[node] && variable[r][node] < 0) interior[node] = static_cast<long>(free_count++);
        solution.interior += free_count;

        std::vector<Triplet> free_entries, coupling_entries;
        for (const auto& triangle : grid.triangles) {
            const Eigen::Matrix3d network = element_network(grid, triangle);
            for (int a = 0; a < 3; ++a)
                for (int b = 0; b < 3; ++b) {
                    const std::size_t p = triangle.nodes[a], q = triangle.nodes[b];
                    const double value = network(a, b);
                    if (interior[p] >= 0 && interior[q] >= 0)
                        free_entries.emplace_back(interior[p], interior[q], value);
                    else if (interior[p] >= 0)
                        coupling_entries.emplace_back(interior[p], variable[r][q], value);
                    else if (interior[q] < 0)
                        joined(variable[r][p], variable[r][q]) += value;
                }
        }
        if (free_count == 0) continue;
        Eigen::SparseMatrix<double> stiffness(free_count, free_count);
        stiffness.setFromTriplets(free_entries.begin(), free_entries.end());
        Eigen::SparseMatrix<double> coupling(free_count, variables);
        coupling.setFromTriplets(coupling_entries.begin(), coupling_entries.end());
        const Eigen::SparseMatrix<double> coupling_t = coupling.transpose();
        const Factor factor(stiffness);
        if (factor.info() != Eigen::Success)
            throw std::runtime_error(section.name + ": window network factorisation failed");

        // H_oo - H_oi H_ii^-1 H_io, a block of columns at a time
        std::vector<long> columns;
        for (int column = 0; column < coupling.outerSize(); ++column)
            if (coupling.col(column).nonZeros() > 0) columns.push_back(column);
        for (std::size_t first = 0; first < columns.size(); first += solve_block) {
            const std::size_t width = std::min(solve_block, columns.size() - first);
            Block right = Block::Zero(free_count, width);
            for (std::size_t c = 0; c < width; ++c)
                for (Eigen::SparseMatrix<double>::InnerIterator entry(coupling, columns[first + c]); entry; ++entry)
                    right(entry.row(), c) = entry.value();
            const Block potentials = solve_rows(factor, right);
            if (!potentials.allFinite())
                throw std::runtime_error(section.name + ": window network solve failed");
            const Eigen::MatrixXd reduced = coupling_t * potentials;
            for (std::size_t c = 0; c < width; ++c) joined.col(columns[first + c]) -= reduced.col(c);
        }
    }

    // outside panels: conductor faces outside the windows, then every window edge
    std::vector<geometry::Rect> boxes;
    for (const auto& window : section.windows) boxes.push_back(window.box);
    std::vector<Panel> panels = lay_panels(section, green, options, boxes);
    solution.conductor_panels = panels.size();
    std::vector<std::array<std::size_t, 2>> window_ends;
    for (std::size_t r = 0; r < grids.size(); ++r)
        for (std::size_t index = 0; index < grids[r].panels.size(); ++index) {
            panels.push_back(grids[r].panels[index]);
            std::array<std::size_t, 2> ends{};
            for (int end = 0; end < 2; ++end) {
                const long column = variable[r][grids[r].ends[index][end]];
                if (column < 0) throw std::runtime_error(section.name + ": a window panel ends on an unnumbered node");
                ends[end] = static_cast<std::size_t>(column);
            }
            window_ends.push_back(ends);
        }
    solution.window_panels = window_ends.size();

    // panel potentials from the variables: a conductor's own, or T^T on a window edge
    std::vector<Eigen::Triplet<double>> entries;
    for (std::size_t index = 0; index < solution.conductor_panels; ++index)
        entries.emplace_back(index, panels[index].conductor, 1.0);
    const Eigen::SparseMatrix<double> t = transformer(variables, window_ends);
    for (int panel = 0; panel < t.outerSize(); ++panel)
        for (Eigen::SparseMatrix<double>::InnerIterator entry(t, panel); entry; ++entry)
            entries.emplace_back(solution.conductor_panels + panel, entry.row(), entry.value());
    Eigen::SparseMatrix<double> mapping(panels.size(), variables);
    mapping.setFromTriplets(entries.begin(), entries.end());

    // outside network on the direct formulation
    const Eigen::MatrixXd elastance = elastance_matrix(panels, green);
    Eigen::MatrixXd right = double_layer_matrix(panels, green);
    for (std::size_t index = 0; index < panels.size(); ++index) right(index, index) += free_term(panels[index], green);
    // a block that is not positive definite is solved all the same and flagged, so the case still reports
    Eigen::MatrixXd outside;
    const Eigen::LLT<Eigen::MatrixXd> factor(elastance);
    if (factor.info() == Eigen::Success) {
        outside = factor.solve(right);
    } else {
        solution.outside_definite = false;
        outside = elastance.partialPivLu().solve(right);
    }
    outside = (0.5 * (outside + outside.transpose())).eval();
    const Eigen::MatrixXd gathered = mapping.transpose() * outside;
    joined += (mapping.transpose() * gathered.transpose()).transpose();

    // Schur reduction to the conductors
    const std::size_t boundary = solution.boundary;
    Eigen::MatrixXd reduced = joined.topLeftCorner(conductors, conductors);
    if (boundary > 0) {
        const Eigen::MatrixXd block = joined.bottomRightCorner(boundary, boundary);
        const Eigen::LLT<Eigen::MatrixXd> joined_factor(block);
        if (joined_factor.info() == Eigen::Success) {
            reduced -= joined.topRightCorner(conductors, boundary) *
                       joined_factor.solve(joined.bottomLeftCorner(boundary, conductors));
        } else {
            solution.joined_definite = false;
            reduced -= joined.topRightCorner(conductors, boundary) *
                       block.partialPivLu().solve(joined.bottomLeftCorner(boundary, conductors));
        }
        const Eigen::VectorXd eigenvalues = Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd>(block, Eigen::EigenvaluesOnly).eigenvalues();
        solution.smallest_eigenvalue = eigenvalues.minCoeff();
        solution.largest_eigenvalue = eigenvalues.maxCoeff();
        solution.conditioning = solution.smallest_eigenvalue / solution.largest_eigenvalue;
    }
    for (const auto& conductor : section.conductors) solution.capacitance.names.push_back(conductor.name);
    solution.capacitance.matrix = 0.5 * (reduced + reduced.transpose());
    if (!solution.capacitance.matrix.allFinite())
        throw std::runtime_error(section.name + ": the hybrid gave a matrix that is not finite");
    solution.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return solution;
}

HybridRefinement refine_hybrid(const geometry::Section& section, const LayeredGreen& green, int steps,
                               geometry::GridOptions options) {
    return refine<HybridSolution>("hybrid", steps, options,
                           [&](const geometry::GridOptions& step) { return solve_hybrid(section, green, step); });
}

}  // namespace esker::field
