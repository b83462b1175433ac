// Centred stripline shared by the solver tests
#pragma once

#include "geometry/section.h"
#include "stack/stack.h"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

constexpr double stripline_width = 1.0;
constexpr double stripline_spacing = 2.0;
constexpr double stripline_permittivity = 3.9;

// Zero-thickness strip midway between the substrate and a grounded ceiling
inline esker::geometry::Section centred_stripline() {
    esker::geometry::Section section;
    section.name = "stripline";
    section.layers = {{0.0, esker::stack::unbounded, stripline_permittivity}};
    const double half = 0.5 * stripline_width, middle = 0.5 * stripline_spacing;
    section.conductors = {{"strip", {{-half, half, middle, middle}}}};
    section.ceiling = stripline_spacing;
    return section;
}

// Conformal map: C = 4 eps0 eps K(k') / K(k), k = sech(pi w / 2b), k' = tanh(pi w / 2b)
inline double centred_stripline_capacitance() {
    const double argument = M_PI * stripline_width / (2.0 * stripline_spacing);
    return 4.0 * esker::stack::epsilon0 * stripline_permittivity * std::comp_ellint_1(std::tanh(argument)) /
           std::comp_ellint_1(1.0 / std::cosh(argument));
}

// Prints each step against the closed form, expects the error to fall at every step, and
// returns the finest step's error
inline double expect_converging(const std::vector<double>& values, const std::vector<std::string>& notes) {
    const double expected = centred_stripline_capacitance();
    std::cout << "  closed form " << expected << " aF/um\n";
    double previous = std::numeric_limits<double>::infinity();
    for (std::size_t step = 0; step < values.size(); ++step) {
        const double error = std::abs(values[step] - expected) / expected;
        std::cout << "  step " << step << ": " << values[step] << " aF/um, error " << 100.0 * error << " % ("
                  << notes[step] << ")\n";
        EXPECT_LT(error, previous) << "step " << step;
        previous = error;
    }
    return previous;
}

// The same for each step of a solver's refinement, noting the step's size as `size` gives it
template <typename Refinement, typename Size>
double expect_converging(const Refinement& refinement, Size size) {
    std::vector<double> values;
    std::vector<std::string> notes;
    for (const auto& solution : refinement.steps) {
        values.push_back(solution.capacitance.matrix(0, 0));
        notes.push_back(size(solution) + ", " + std::to_string(solution.seconds) + " s");
    }
    return expect_converging(values, notes);
}
