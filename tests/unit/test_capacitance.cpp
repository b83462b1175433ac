// Capacitance matrix tests
#include "field/capacitance.h"

#include "expect_failure.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using esker::field::Capacitance;
using esker::field::Difference;
using esker::field::check_physical;
using esker::field::compare;
using esker::field::format;
using esker::field::spread;

namespace {

Capacitance pair_of(double first, double coupling, double second) {
    Capacitance capacitance;
    capacitance.names = {"a", "b"};
    capacitance.matrix.resize(2, 2);
    capacitance.matrix << first, coupling, coupling, second;
    return capacitance;
}

Capacitance asymmetric_pair(double first, double upper, double lower, double second) {
    Capacitance capacitance = pair_of(first, upper, second);
    capacitance.matrix(1, 0) = lower;
    return capacitance;
}

void expect_difference(const Capacitance& value, const Capacitance& reference, double expected,
                       const std::string& where) {
    const Difference difference = compare(value, reference);
    std::cout << "  worst " << 100.0 * difference.relative << " % at " << difference.where << " (expect "
              << 100.0 * expected << " % at " << where << ")\n";
    EXPECT_NEAR(difference.relative, expected, 1e-9);
    EXPECT_EQ(difference.where, where);
}

void expect_physical(const Capacitance& capacitance, double tolerance, const std::string& what) {
    try {
        check_physical(capacitance, tolerance, what);
        std::cout << "  " << what << " passes\n";
    } catch (const std::exception& error) {
        ADD_FAILURE() << what << " was rejected: " << error.what();
    }
}

}  // namespace

TEST(Capacitance, GroundAndNetwork) {
    const Capacitance capacitance = pair_of(100.0, -20.0, 80.0);
    std::cout << format(capacitance);

    // Row sums: 100 - 20 = 80 and 80 - 20 = 60
    EXPECT_DOUBLE_EQ(capacitance.ground()(0), 80.0);
    EXPECT_DOUBLE_EQ(capacitance.ground()(1), 60.0);
    const Eigen::MatrixXd network = capacitance.network();
    EXPECT_DOUBLE_EQ(network(0, 0), 80.0);
    EXPECT_DOUBLE_EQ(network(1, 1), 60.0);
    EXPECT_DOUBLE_EQ(network(0, 1), 20.0);
    EXPECT_DOUBLE_EQ(network(1, 0), 20.0);
}

TEST(Capacitance, GroundDifferenceOutweighsEntries) {
    const Capacitance reference = pair_of(159.0, -112.8, 159.0);
    const Capacitance value = pair_of(162.0, -110.7, 162.0);
    std::cout << format(reference) << format(value);

    // Every entry is within 2%: 3 / 159 = 1.89% and 2.1 / 112.8 = 1.86%
    EXPECT_LT(3.0 / 159.0, 0.02);
    EXPECT_LT(2.1 / 112.8, 0.02);

    // Ground 162 - 110.7 = 51.3 against 159 - 112.8 = 46.2, so 5.1 / 46.2 = 11.04%
    expect_difference(value, reference, 5.1 / 46.2, "Cg(a)");

    // Other way round the denominator is 51.3, so 5.1 / 51.3 = 9.94%
    expect_difference(reference, value, 5.1 / 51.3, "Cg(a)");
}

// The spread of two solvers takes the larger comparison, whichever is given first
TEST(Capacitance, SpreadIsTheLargerOfBothOrders) {
    const Capacitance first = pair_of(159.0, -112.8, 159.0);
    const Capacitance second = pair_of(162.0, -110.7, 162.0);
    for (const auto& [a, b] : {std::pair{first, second}, std::pair{second, first}}) {
        const Difference difference = spread(a, b);
        std::cout << "  spread " << 100.0 * difference.relative << " % at " << difference.where << '\n';
        EXPECT_NEAR(difference.relative, 5.1 / 46.2, 1e-9);
        EXPECT_EQ(difference.where, "Cg(a)");
    }
}

TEST(Capacitance, CouplingJustAboveOnePercentIsRelativeToItself) {
    // Coupling 1.01 is 1.01% of the diagonal 100, so 0.5 / 1.01 = 49.5%
    const Capacitance reference = pair_of(100.0, -1.01, 100.0);
    const Capacitance value = pair_of(100.4, -1.51, 100.4);
    expect_difference(value, reference, 0.5 / 1.01, "C(a,b)");
}

TEST(Capacitance, CouplingJustBelowOnePercentIsRelativeToDiagonal) {
    // Coupling 0.99 is 0.99% of the diagonal 100, so 0.5 / 100 = 0.5%. The diagonal
    // moves 0.4 / 100 = 0.4% and the ground 0.1 / 99.01 = 0.1%.
    const Capacitance reference = pair_of(100.0, -0.99, 100.0);
    const Capacitance value = pair_of(100.4, -1.49, 100.4);
    expect_difference(value, reference, 0.5 / 100.0, "C(a,b)");
}

TEST(Capacitance, SmallGroundIsRelativeToDiagonal) {
    // Ground 100 - 99.5 = 0.5 is 0.5% of the diagonal. Value ground 100.2 - 99.5 = 0.7
    // differs by 0.2 / 100 = 0.2%, the diagonal by 0.2 / 100 too, so the diagonal
    // (found first) is the worst.
    const Capacitance reference = pair_of(100.0, -99.5, 100.0);
    const Capacitance value = pair_of(100.2, -99.5, 100.2);
    const Difference difference = compare(value, reference);
    std::cout << "  worst " << 100.0 * difference.relative << " % at " << difference.where << '\n';
    EXPECT_NEAR(difference.relative, 0.2 / 100.0, 1e-9);
    EXPECT_LT(difference.relative, 0.01);
}

TEST(Capacitance, WorstInEitherRow) {
    // Reference grounds 80 and 60, value grounds 84 and 61
    //   row a: C(a,a) 4 / 100 = 4%, Cg(a) 4 / 80 = 5%
    //   row b: C(b,b) 1 / 80 = 1.25%, Cg(b) 1 / 60 = 1.67%
    const Capacitance reference = pair_of(100.0, -20.0, 80.0);
    const Capacitance value = pair_of(104.0, -20.0, 81.0);
    expect_difference(value, reference, 4.0 / 80.0, "Cg(a)");

    // Reversed: C(a,a) 4 / 104 = 3.85%, Cg(a) 4 / 84 = 4.76%
    expect_difference(reference, value, 4.0 / 84.0, "Cg(a)");

    // Swap the conductors, so the worst is in row b
    const Capacitance swapped_reference = pair_of(80.0, -20.0, 100.0);
    const Capacitance swapped_value = pair_of(81.0, -20.0, 104.0);
    expect_difference(swapped_value, swapped_reference, 4.0 / 80.0, "Cg(b)");
    expect_difference(swapped_reference, swapped_value, 4.0 / 84.0, "Cg(b)");
}

TEST(Capacitance, WorstEntryOffDiagonal) {
    // Coupling 23 against 20 is 15%, ground 77 against 80 is 3.75%
    const Capacitance reference = pair_of(100.0, -20.0, 100.0);
    const Capacitance value = pair_of(100.0, -23.0, 100.0);
    expect_difference(value, reference, 3.0 / 20.0, "C(a,b)");
    expect_difference(reference, value, 3.0 / 23.0, "C(a,b)");

    // Coupling of b to a alone, so the worst is in row b
    const Capacitance lopsided = asymmetric_pair(100.0, -20.0, -23.0, 100.0);
    expect_difference(lopsided, reference, 3.0 / 20.0, "C(b,a)");
}

TEST(Capacitance, CompareRejectsOtherConductors) {
    const Capacitance reference = pair_of(100.0, -20.0, 80.0);
    Capacitance renamed = reference;
    renamed.names = {"a", "c"};
    expect_failure([&] { compare(renamed, reference); }, {"different conductors"});

    Capacitance larger;
    larger.names = {"a", "b", "c"};
    larger.matrix = Eigen::MatrixXd::Identity(3, 3) * 100.0;
    expect_failure([&] { compare(larger, reference); }, {"different conductors"});
    expect_failure([&] { compare(reference, larger); }, {"different conductors"});
}

TEST(Capacitance, CompareRejectsNonFinite) {
    const Capacitance reference = pair_of(100.0, -20.0, 80.0);
    Capacitance broken = reference;
    broken.matrix(0, 1) = std::numeric_limits<double>::quiet_NaN();
    expect_failure([&] { compare(broken, reference); }, {"not finite"});
    expect_failure([&] { compare(reference, broken); }, {"not finite"});

    broken = reference;
    broken.matrix(1, 1) = std::numeric_limits<double>::infinity();
    expect_failure([&] { compare(broken, reference); }, {"not finite"});
}

TEST(Capacitance, PhysicalMatrixPasses) {
    expect_physical(pair_of(100.0, -20.0, 80.0), 1e-6, "good pair");

    Capacitance three;
    three.names = {"a", "b", "c"};
    three.matrix.resize(3, 3);
    three.matrix << 50.0, -10.0, -5.0,
                    -10.0, 60.0, -20.0,
                    -5.0, -20.0, 40.0;
    expect_physical(three, 1e-6, "good three");
}

TEST(Capacitance, PhysicalRejectsEachFault) {
    const double tolerance = 1e-6;
    expect_failure([&] { check_physical(asymmetric_pair(100.0, -20.0, -21.0, 80.0), tolerance, "asymmetric"); },
                   {"asymmetric", "C(a,b)", "not symmetric"});
    expect_failure([&] { check_physical(pair_of(100.0, 5.0, 80.0), tolerance, "positive coupling"); },
                   {"positive coupling", "C(a,b)", "is positive"});
    expect_failure([&] { check_physical(pair_of(100.0, 0.0, 0.0), tolerance, "zero diagonal"); },
                   {"zero diagonal", "C(b)", "not positive"});
    expect_failure([&] { check_physical(pair_of(-100.0, 0.0, 80.0), tolerance, "negative diagonal"); },
                   {"negative diagonal", "C(a)", "not positive"});
    expect_failure([&] { check_physical(pair_of(100.0, -20.0, 15.0), tolerance, "negative ground"); },
                   {"negative ground", "ground capacitance of b", "negative"});

    Capacitance nan = pair_of(100.0, -20.0, 80.0);
    nan.matrix(1, 1) = std::numeric_limits<double>::quiet_NaN();
    expect_failure([&] { check_physical(nan, tolerance, "nan"); }, {"nan", "not finite"});

    Capacitance wide = pair_of(100.0, -20.0, 80.0);
    wide.matrix.conservativeResize(2, 3);
    wide.matrix.col(2).setConstant(-1.0);
    expect_failure([&] { check_physical(wide, tolerance, "non-square"); }, {"non-square", "not square"});

    Capacitance unnamed = pair_of(100.0, -20.0, 80.0);
    unnamed.names = {"a"};
    expect_failure([&] { check_physical(unnamed, tolerance, "one name"); }, {"one name", "not square"});
}

TEST(Capacitance, PhysicalToleranceEdges) {
    // Tolerance 1e-3 of the largest diagonal 100 is 0.1
    const double tolerance = 1e-3;

    // Asymmetry 0.09 passes, 0.11 fails
    expect_physical(asymmetric_pair(100.0, -20.0, -20.09, 80.0), tolerance, "asymmetry 0.09");
    expect_failure([&] { check_physical(asymmetric_pair(100.0, -20.0, -20.11, 80.0), tolerance, "asymmetry 0.11"); },
                   {"not symmetric"});

    // Positive coupling 0.09 passes, 0.11 fails
    expect_physical(pair_of(100.0, 0.09, 80.0), tolerance, "coupling +0.09");
    expect_failure([&] { check_physical(pair_of(100.0, 0.11, 80.0), tolerance, "coupling +0.11"); },
                   {"is positive"});

    // Ground of b at 20.09 - 20.18 = -0.09 passes, 20.09 - 20.2 = -0.11 fails
    expect_physical(pair_of(100.0, -20.18, 20.09), tolerance, "ground -0.09");
    expect_failure([&] { check_physical(pair_of(100.0, -20.2, 20.09), tolerance, "ground -0.11"); },
                   {"ground capacitance of b", "negative"});
}
