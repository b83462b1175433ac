// Capacitance matrices and their comparison
#pragma once

#include <Eigen/Dense>
#include <optional>
#include <string>
#include <vector>

namespace esker::field {

// short-circuit (Maxwell) matrix in aF/um, ground plane as reference
struct Capacitance {
    std::vector<std::string> names;
    Eigen::MatrixXd matrix;

    // row sums: each conductor's capacitance to ground
    Eigen::VectorXd ground() const;
    // network form: ground capacitance on the diagonal, coupling -Cs(i, j) off it
    Eigen::MatrixXd network() const;
};

// the worst difference of two matrices and where it lies
struct Difference {
    double relative = 0.0;   // as a fraction
    std::string where;       // "C(a,b)" or "Cg(a)"
};

// Compares every entry and every ground capacitance of `value` with `reference`.
// A figure whose reference magnitude is at least 1% of its row's diagonal is taken
// relative to itself; a smaller one relative to that diagonal. Throws when the
// conductors differ or a matrix is not finite.
Difference compare(const Capacitance& value, const Capacitance& reference);

// The larger of compare(first, second) and compare(second, first), for two solvers
// where neither is the reference
Difference spread(const Capacitance& first, const Capacitance& second);

// Throws when Cs is not symmetric within `tolerance` of its largest diagonal, has a
// non-positive diagonal, a positive coupling, or a negative ground capacitance
// beyond the same tolerance (thesis Section 2.4.2)
void check_physical(const Capacitance& capacitance, double tolerance, const std::string& what);
// The same checks, giving the first one that fails instead of throwing
std::optional<std::string> physical_problem(const Capacitance& capacitance, double tolerance);

// Fixed-width text of the short-circuit matrix and the ground capacitances
std::string format(const Capacitance& capacitance);

}  // namespace esker::field
