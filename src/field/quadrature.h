// Gauss-Legendre rules
#pragma once

#include <vector>

namespace esker::field {

struct Rule {
    std::vector<double> nodes;    // on [-1, 1], ascending
    std::vector<double> weights;
};

// n-point Gauss-Legendre rule, n >= 1
const Rule& gauss_legendre(int points);

}  // namespace esker::field
