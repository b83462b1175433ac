// Capacitance matrices and their comparison
#include "field/capacitance.h"

#include <cmath>
#include <optional>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace esker::field {

Eigen::VectorXd Capacitance::ground() const { return matrix.rowwise().sum(); }

Eigen::MatrixXd Capacitance::network() const {
    Eigen::MatrixXd result = -matrix;
    result.diagonal() = ground();
    return result;
}

namespace {

double relative_to(double value, double reference, double diagonal) {
    const double scale = std::abs(reference) >= 0.01 * std::abs(diagonal) ? std::abs(reference) : std::abs(diagonal);
    if (scale == 0.0) return value == reference ? 0.0 : INFINITY;
    return std::abs(value - reference) / scale;
}

}  // namespace

Difference compare(const Capacitance& value, const Capacitance& reference) {
    if (value.names != reference.names || value.matrix.rows() != reference.matrix.rows() ||
        value.matrix.cols() != reference.matrix.cols() || value.matrix.rows() != value.matrix.cols())
        throw std::runtime_error("capacitance matrices of different conductors can't be compared");
    if (!value.matrix.allFinite() || !reference.matrix.allFinite())
        throw std::runtime_error("capacitance matrix is not finite");

    Difference worst;
    worst.relative = -1.0;
    const Eigen::VectorXd ground_value = value.ground();
    const Eigen::VectorXd ground_reference = reference.ground();
    const auto n = value.matrix.rows();
    for (Eigen::Index row = 0; row < n; ++row) {
        const double diagonal = reference.matrix(row, row);

        // entries of the row
        for (Eigen::Index column = 0; column < n; ++column) {
            const double difference = relative_to(value.matrix(row, column), reference.matrix(row, column), diagonal);
            if (difference > worst.relative)
                worst = {difference, "C(" + value.names[row] + "," + value.names[column] + ")"};
        }

        // its ground capacitance
        const double difference = relative_to(ground_value(row), ground_reference(row), diagonal);
        if (difference > worst.relative) worst = {difference, "Cg(" + value.names[row] + ")"};
    }
    if (worst.relative < 0.0) throw std::runtime_error("capacitance matrices have no conductor");
    return worst;
}

Difference spread(const Capacitance& first, const Capacitance& second) {
    const Difference forward = compare(first, second), backward = compare(second, first);
    return backward.relative > forward.relative ? backward : forward;
}

std::optional<std::string> physical_problem(const Capacitance& capacitance, double tolerance) {
    const Eigen::MatrixXd& matrix = capacitance.matrix;
    if (matrix.rows() == 0 || matrix.rows() != matrix.cols() ||
        static_cast<std::size_t>(matrix.rows()) != capacitance.names.size())
        return "capacitance matrix is not square over its conductors";
    if (!matrix.allFinite()) return "capacitance matrix is not finite";
    const double scale = matrix.diagonal().cwiseAbs().maxCoeff();
    const Eigen::VectorXd ground = capacitance.ground();
    for (Eigen::Index row = 0; row < matrix.rows(); ++row) {
        const std::string name = capacitance.names[row];
        if (!(matrix(row, row) > 0.0)) return "C(" + name + ") is not positive";
        if (ground(row) < -tolerance * scale) return "ground capacitance of " + name + " is negative";
        for (Eigen::Index column = 0; column < matrix.cols(); ++column) {
            if (row == column) continue;
            const std::string pair = "C(" + name + "," + capacitance.names[column] + ")";
            if (std::abs(matrix(row, column) - matrix(column, row)) > tolerance * scale)
                return pair + " is not symmetric";
            if (matrix(row, column) > tolerance * scale) return "coupling " + pair + " is positive";
        }
    }
    return std::nullopt;
}

void check_physical(const Capacitance& capacitance, double tolerance, const std::string& what) {
    if (const auto problem = physical_problem(capacitance, tolerance)) throw std::runtime_error(what + ": " + *problem);
}

std::string format(const Capacitance& capacitance) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(4);
    text << std::setw(12) << "aF/um";
    for (const auto& name : capacitance.names) text << std::setw(12) << name;
    text << std::setw(12) << "ground" << '\n';
    const Eigen::VectorXd ground = capacitance.ground();
    for (Eigen::Index row = 0; row < capacitance.matrix.rows(); ++row) {
        text << std::setw(12) << capacitance.names[row];
        for (Eigen::Index column = 0; column < capacitance.matrix.cols(); ++column)
            text << std::setw(12) << capacitance.matrix(row, column);
        text << std::setw(12) << ground(row) << '\n';
    }
    return text.str();
}

}  // namespace esker::field
