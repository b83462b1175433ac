// NLDM tables
#pragma once

#include <Eigen/Dense>
#include <string>
#include <vector>

namespace esker::timing {

// index_1 is the input transition in ns, index_2 the total output net
// capacitance in pF, values(i, j) belongs to index_1[i] and index_2[j]
struct Table {
    std::vector<double> index1;
    std::vector<double> index2;
    Eigen::MatrixXd values;
};

struct Lookup {
    double value = 0.0;
    bool extrapolated = false;
};

// Bilinear inside the grid, linear from the last interval outside it.
// A table with a single index in an axis is constant in that axis.
Lookup lookup(const Table& table, double index1, double index2);

// The slope in index_2 at fixed index_1, made continuous in index_2: each interval's slope
// stands at its midpoint and is interpolated linearly between midpoints (held beyond the
// first and last), so it is exact on a table linear in index_2 and has no step at a grid
// point; zero for a table with a single index_2
double slope_in_index2(const Table& table, double index1, double index2);

// Throws std::runtime_error naming `what` when the indices are not strictly
// increasing or the value matrix does not match them
void validate(const Table& table, const std::string& what);

}  // namespace esker::timing
