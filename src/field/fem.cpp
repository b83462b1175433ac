// Finite element solver
#include "field/fem.h"

#include <Eigen/Sparse>
#include <Eigen/SparseCholesky>

#include <chrono>
#include <cmath>
#include <stdexcept>

namespace esker::field {

// element network of a linear triangle: eps / (4 A) (b_a b_b + c_a c_b)
Eigen::Matrix3d element_network(const geometry::Grid& grid, const geometry::Triangle& triangle) {
    double bx[3], bz[3];
    for (int a = 0; a < 3; ++a) {
        const std::size_t p = triangle.nodes[(a + 1) % 3], q = triangle.nodes[(a + 2) % 3];
        const double xp = grid.x[p % grid.x.size()], zp = grid.z[p / grid.x.size()];
        const double xq = grid.x[q % grid.x.size()], zq = grid.z[q / grid.x.size()];
        bx[a] = zp - zq;
        bz[a] = xq - xp;
    }
    const double twice_area = std::abs(bz[2] * bx[1] - bz[1] * bx[2]);
    if (!(twice_area > 0.0)) throw std::runtime_error("degenerate triangle");
    Eigen::Matrix3d network;
    const double factor = stack::epsilon0 * triangle.permittivity / (2.0 * twice_area);
    for (int a = 0; a < 3; ++a)
        for (int b = 0; b < 3; ++b) network(a, b) = factor * (bx[a] * bx[b] + bz[a] * bz[b]);
    return network;
}

namespace {

double centroid_height(const geometry::Grid& grid, const geometry::Triangle& triangle) {
    double sum = 0.0;
    for (std::size_t node : triangle.nodes) sum += grid.z[node / grid.x.size()];
    return sum / 3.0;
}

}  // namespace

FemSolution solve_fem(const geometry::Section& section, const geometry::GridOptions& options,
                      std::optional<double> split) {
    const auto start = std::chrono::steady_clock::now();
    const geometry::Grid grid = geometry::build_grid(section, options);
    const std::size_t conductors = section.conductors.size();

    // number the free nodes
    std::vector<long> unknown(grid.nodes(), -1);
    std::size_t free_count = 0;
    for (std::size_t node = 0; node < grid.nodes(); ++node)
        if (grid.conductor[node] == -1) unknown[node] = static_cast<long>(free_count++);

    // element networks: free-free block and free-conductor coupling
    using Triplet = Eigen::Triplet<double>;
    std::vector<Triplet> free_entries, driven_entries;
    Eigen::MatrixXd conductor_block = Eigen::MatrixXd::Zero(conductors, conductors);
    free_entries.reserve(grid.triangles.size() * 9);
    for (const auto& triangle : grid.triangles) {
        const Eigen::Matrix3d network = element_network(grid, triangle);
        for (int a = 0; a < 3; ++a)
            for (int b = 0; b < 3; ++b) {
                const double value = network(a, b);
                const std::size_t p = triangle.nodes[a], q = triangle.nodes[b];
                const int kind_p = grid.conductor[p], kind_q = grid.conductor[q];
                if (kind_p == -1 && kind_q == -1)
                    free_entries.emplace_back(unknown[p], unknown[q], value);
                else if (kind_p == -1 && kind_q >= 0)
                    driven_entries.emplace_back(unknown[p], kind_q, value);
                else if (kind_p >= 0 && kind_q >= 0)
                    conductor_block(kind_p, kind_q) += value;
            }
    }

    Eigen::SparseMatrix<double> stiffness(free_count, free_count);
    stiffness.setFromTriplets(free_entries.begin(), free_entries.end());
    Eigen::SparseMatrix<double> driven(free_count, conductors);
    driven.setFromTriplets(driven_entries.begin(), driven_entries.end());

    // factor once, solve for every conductor at 1 V
    Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>> factor(stiffness);
    if (factor.info() != Eigen::Success) throw std::runtime_error(section.name + ": FEM factorisation failed");
    const Eigen::MatrixXd right = -Eigen::MatrixXd(driven);
    const Eigen::MatrixXd potentials = factor.solve(right);
    if (factor.info() != Eigen::Success || !potentials.allFinite())
        throw std::runtime_error(section.name + ": FEM solve failed");

    // conductor charges: Cs = K_cc - K_cf K_ff^-1 K_fc
    FemSolution solution;
    solution.capacitance.matrix = conductor_block + Eigen::MatrixXd(driven.transpose()) * potentials;
    solution.capacitance.matrix = 0.5 * (solution.capacitance.matrix + solution.capacitance.matrix.transpose()).eval();
    for (const auto& conductor : section.conductors) solution.capacitance.names.push_back(conductor.name);

    // charge from the elements below the split, for each conductor at 1 V
    if (split) {
        solution.lower = Eigen::MatrixXd::Zero(conductors, conductors);
        for (const auto& triangle : grid.triangles) {
            if (centroid_height(grid, triangle) >= *split) continue;
            const Eigen::Matrix3d network = element_network(grid, triangle);
            for (int a = 0; a < 3; ++a) {
                const int owner = grid.conductor[triangle.nodes[a]];
                if (owner < 0) continue;
                for (std::size_t driven_conductor = 0; driven_conductor < conductors; ++driven_conductor)
                    for (int b = 0; b < 3; ++b) {
                        const std::size_t node = triangle.nodes[b];
                        const int kind = grid.conductor[node];
                        const double potential = kind == -1 ? potentials(unknown[node], driven_conductor)
                                                 : kind == static_cast<int>(driven_conductor) ? 1.0 : 0.0;
                        solution.lower(owner, driven_conductor) += network(a, b) * potential;
                    }
            }
        }
    }
    solution.nodes = grid.nodes();
    solution.unknowns = free_count;
    solution.triangles = grid.triangles.size();
    solution.truncation = grid.truncation;
    solution.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return solution;
}

FemRefinement refine_fem(const geometry::Section& section, int steps, geometry::GridOptions options) {
    if (steps < 3) throw std::runtime_error("a refinement sequence needs at least three steps");
    FemRefinement refinement;
    for (int step = 0; step < steps; ++step) {
        options.step = step;
        refinement.steps.push_back(solve_fem(section, options));
    }
    const auto& finest = refinement.steps.back();
    refinement.last_change = compare(finest.capacitance, refinement.steps[steps - 2].capacitance);

    // truncation: the step before the finest again at twice the distance; the far
    // field it measures is coarse at every step, so the finest grid adds only time
    options.step = steps - 2;
    options.scale *= 2.0;
    refinement.doubled = solve_fem(section, options);
    refinement.truncation_change =
        compare(refinement.doubled.capacitance, refinement.steps[steps - 2].capacitance);
    return refinement;
}

}  // namespace esker::field
