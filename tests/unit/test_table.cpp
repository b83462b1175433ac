// Table lookup tests
#include "timing/table.h"

#include <gtest/gtest.h>

#include <iostream>
#include <stdexcept>

using esker::timing::Lookup;
using esker::timing::Table;
using esker::timing::lookup;
using esker::timing::validate;

namespace {

// Build a 3x4 table whose corners differ and whose slopes change from one
// interval to the next, so a lookup in the wrong interval gives another value
Table uneven_table() {
    Table table;
    table.index1 = {0.1, 0.3, 0.7};
    table.index2 = {0.01, 0.02, 0.05, 0.1};
    table.values.resize(3, 4);
    table.values << 1.0, 1.5, 2.6, 4.0,
                    1.8, 2.4, 3.9, 5.7,
                    3.1, 3.9, 5.5, 8.2;
    return table;
}

void expect_lookup(const Table& table, double index1, double index2, double expected,
                   bool extrapolated) {
    const Lookup result = lookup(table, index1, index2);
    std::cout << "  lookup (" << index1 << ", " << index2 << ") = " << result.value
              << (result.extrapolated ? " extrapolated" : "") << '\n';
    EXPECT_NEAR(result.value, expected, 1e-12) << "at " << index1 << ", " << index2;
    EXPECT_EQ(result.extrapolated, extrapolated) << "at " << index1 << ", " << index2;
}

}  // namespace

TEST(Table, ValidateAcceptsGoodTable) {
    EXPECT_NO_THROW(validate(uneven_table(), "good"));
}

TEST(Table, ValidateRejectsRepeatedIndex) {
    Table table = uneven_table();
    table.index1 = {0.1, 0.1, 0.7};
    try {
        validate(table, "repeated index");
        FAIL() << "a repeated index_1 entry was accepted";
    } catch (const std::runtime_error& error) {
        std::cout << "  " << error.what() << '\n';
        EXPECT_NE(std::string(error.what()).find("repeated index"), std::string::npos);
    }
}

TEST(Table, ValidateRejectsDecreasingIndex) {
    Table table = uneven_table();
    table.index2 = {0.01, 0.05, 0.02, 0.1};
    EXPECT_THROW(validate(table, "decreasing index"), std::runtime_error);
}

TEST(Table, ValidateRejectsWrongMatrixSize) {
    Table narrow = uneven_table();
    narrow.values.conservativeResize(3, 3);
    EXPECT_THROW(validate(narrow, "narrow values"), std::runtime_error);

    Table tall = uneven_table();
    tall.values.conservativeResize(4, 4);
    tall.values.row(3).setConstant(9.0);
    EXPECT_THROW(validate(tall, "tall values"), std::runtime_error);
}

TEST(Table, ValidateRejectsEmptyAxis) {
    Table table = uneven_table();
    table.index2.clear();
    table.values.resize(3, 0);
    EXPECT_THROW(validate(table, "empty index"), std::runtime_error);
}

TEST(Table, LookupOnGridPoints) {
    const Table table = uneven_table();
    for (std::size_t i = 0; i < table.index1.size(); ++i)
        for (std::size_t j = 0; j < table.index2.size(); ++j)
            expect_lookup(table, table.index1[i], table.index2[j],
                          table.values(static_cast<Eigen::Index>(i), static_cast<Eigen::Index>(j)),
                          false);
}

TEST(Table, LookupOffGridBothAxes) {
    // Row 0.1 at 0.03: 1.5 + (1/3)(2.6 - 1.5) = 1.8666667
    // Row 0.3 at 0.03: 2.4 + (1/3)(3.9 - 2.4) = 2.9
    // Halfway from 0.1 to 0.3: (1.8666667 + 2.9) / 2 = 2.3833333
    expect_lookup(uneven_table(), 0.2, 0.03, 2.3833333333333333, false);
}

TEST(Table, LookupLastIntervalBothAxes) {
    // Row 0.3 at 0.08: 3.9 + 0.6 (5.7 - 3.9) = 4.98
    // Row 0.7 at 0.08: 5.5 + 0.6 (8.2 - 5.5) = 7.12
    // At 0.6, 0.75 of the way: 4.98 + 0.75 (7.12 - 4.98) = 6.585
    expect_lookup(uneven_table(), 0.6, 0.08, 6.585, false);
}

TEST(Table, LookupExtrapolatesBelowIndex1) {
    // First interval at 0.02: 1.5 + (0.0 - 0.1) / 0.2 (2.4 - 1.5) = 1.05
    expect_lookup(uneven_table(), 0.0, 0.02, 1.05, true);
}

TEST(Table, LookupExtrapolatesAboveIndex1) {
    // Last interval at 0.02: 2.4 + (0.9 - 0.3) / 0.4 (3.9 - 2.4) = 4.65
    expect_lookup(uneven_table(), 0.9, 0.02, 4.65, true);
}

TEST(Table, LookupExtrapolatesBelowIndex2) {
    // First interval on row 0.3: 1.8 + (0.0 - 0.01) / 0.01 (2.4 - 1.8) = 1.2
    expect_lookup(uneven_table(), 0.3, 0.0, 1.2, true);
}

TEST(Table, LookupExtrapolatesAboveIndex2) {
    // Last interval on row 0.3: 3.9 + (0.15 - 0.05) / 0.05 (5.7 - 3.9) = 7.5
    expect_lookup(uneven_table(), 0.3, 0.15, 7.5, true);
}

TEST(Table, LookupExtrapolatesBothAxes) {
    // Row 0.3 at 0.15: 7.5, row 0.7 at 0.15: 5.5 + 2 (8.2 - 5.5) = 10.9
    // At 0.9: 7.5 + 1.5 (10.9 - 7.5) = 12.6
    expect_lookup(uneven_table(), 0.9, 0.15, 12.6, true);
}

TEST(Table, SingleIndexAxisIsConstant) {
    Table table;
    table.index1 = {0.2};
    table.index2 = {0.01, 0.05};
    table.values.resize(1, 2);
    table.values << 2.0, 3.0;
    ASSERT_NO_THROW(validate(table, "single index_1"));

    // Halfway along index_2, anywhere along index_1
    expect_lookup(table, 0.7, 0.03, 2.5, false);
    expect_lookup(table, 0.01, 0.03, 2.5, false);

    Table column;
    column.index1 = {0.1, 0.5};
    column.index2 = {0.02};
    column.values.resize(2, 1);
    column.values << 4.0, 6.0;
    expect_lookup(column, 0.2, 0.3, 4.5, false);
}

TEST(Table, LookupRejectsMismatchedTable) {
    Table table = uneven_table();
    table.values.conservativeResize(3, 3);
    EXPECT_THROW(lookup(table, 0.2, 0.03), std::runtime_error);
}
