// Gauss-Legendre rules
#include "field/quadrature.h"

#include <cmath>
#include <map>
#include <mutex>
#include <stdexcept>

namespace esker::field {

namespace {

Rule make_rule(int points) {
    Rule rule;
    rule.nodes.resize(points);
    rule.weights.resize(points);

    // Newton on the Legendre polynomial from the Chebyshev guesses
    for (int index = 0; index < (points + 1) / 2; ++index) {
        double x = std::cos(M_PI * (index + 0.75) / (points + 0.5));
        double derivative = 1.0;
        for (int iteration = 0; iteration < 100; ++iteration) {
            double p0 = 1.0, p1 = x;
            for (int order = 2; order <= points; ++order) {
                const double p2 = ((2.0 * order - 1.0) * x * p1 - (order - 1.0) * p0) / order;
                p0 = p1;
                p1 = p2;
            }
            derivative = points * (x * p1 - p0) / (x * x - 1.0);
            const double step = p1 / derivative;
            x -= step;
            if (std::abs(step) < 1e-16) break;
        }
        const double weight = 2.0 / ((1.0 - x * x) * derivative * derivative);
        rule.nodes[index] = -x;
        rule.nodes[points - 1 - index] = x;
        rule.weights[index] = weight;
        rule.weights[points - 1 - index] = weight;
    }
    return rule;
}

}  // namespace

const Rule& gauss_legendre(int points) {
    if (points < 1 || points > 64) throw std::runtime_error("Gauss-Legendre rule of " + std::to_string(points) + " points");
    static std::map<int, Rule> rules;
    static std::mutex guard;
    std::lock_guard<std::mutex> lock(guard);
    auto found = rules.find(points);
    if (found == rules.end()) found = rules.emplace(points, make_rule(points)).first;
    return found->second;
}

}  // namespace esker::field
