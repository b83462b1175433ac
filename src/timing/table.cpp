// NLDM table lookup
#include "timing/table.h"

#include <cmath>
#include <stdexcept>

namespace esker::timing {

namespace {

struct Span {
    Eigen::Index low = 0;
    Eigen::Index high = 0;
    double fraction = 0.0;
    bool outside = false;
};

// Find the interval that holds x, or the end interval when x lies outside
Span locate(const std::vector<double>& axis, double x) {
    Span span;
    const auto count = static_cast<Eigen::Index>(axis.size());
    if (count == 1)
        return span;

    Eigen::Index low = 0;
    if (x < axis.front()) {
        span.outside = true;
    } else if (x > axis.back()) {
        span.outside = true;
        low = count - 2;
    } else {
        while (low < count - 2 && x > axis[low + 1])
            ++low;
    }

    span.low = low;
    span.high = low + 1;
    span.fraction = (x - axis[low]) / (axis[low + 1] - axis[low]);
    return span;
}

void check_axis(const std::vector<double>& axis, const std::string& what,
                const char* name) {
    if (axis.empty())
        throw std::runtime_error(what + ": " + name + " is empty");
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]))
            throw std::runtime_error(what + ": " + name + " entry " +
                                     std::to_string(i + 1) + " is not a number");
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw std::runtime_error(what + ": " + name +
                                     " is not strictly increasing at entry " +
                                     std::to_string(i + 1));
    }
}

}  // namespace

Lookup lookup(const Table& table, double index1, double index2) {
    const auto rows = static_cast<Eigen::Index>(table.index1.size());
    const auto cols = static_cast<Eigen::Index>(table.index2.size());
    if (rows == 0 || cols == 0 || table.values.rows() != rows ||
        table.values.cols() != cols)
        throw std::runtime_error("table lookup: value matrix does not match its indices");
    if (!std::isfinite(index1) || !std::isfinite(index2))
        throw std::runtime_error("table lookup: index is not a number");

    const Span a = locate(table.index1, index1);
    const Span b = locate(table.index2, index2);
    const auto& v = table.values;

    // Interpolate along index_2 on both rows, then along index_1
    const double near = v(a.low, b.low) + b.fraction * (v(a.low, b.high) - v(a.low, b.low));
    const double far = v(a.high, b.low) + b.fraction * (v(a.high, b.high) - v(a.high, b.low));

    Lookup result;
    result.value = near + a.fraction * (far - near);
    result.extrapolated = a.outside || b.outside;
    return result;
}

double slope_in_index2(const Table& table, double index1, double index2) {
    lookup(table, index1, index2);
    const auto& axis = table.index2;
    if (axis.size() == 1) return 0.0;

    // each interval's slope on the row interpolated at index1, placed at the interval's midpoint
    auto slope = [&](std::size_t interval) {
        const double low = lookup(table, index1, axis[interval]).value;
        const double high = lookup(table, index1, axis[interval + 1]).value;
        return (high - low) / (axis[interval + 1] - axis[interval]);
    };
    auto middle = [&](std::size_t interval) { return 0.5 * (axis[interval] + axis[interval + 1]); };
    const std::size_t last = axis.size() - 2;
    if (index2 <= middle(0)) return slope(0);
    if (index2 >= middle(last)) return slope(last);
    std::size_t interval = 0;
    while (index2 > middle(interval + 1)) ++interval;
    const double fraction = (index2 - middle(interval)) / (middle(interval + 1) - middle(interval));
    return slope(interval) + fraction * (slope(interval + 1) - slope(interval));
}

void validate(const Table& table, const std::string& what) {
    check_axis(table.index1, what, "index_1");
    check_axis(table.index2, what, "index_2");

    const auto rows = static_cast<Eigen::Index>(table.index1.size());
    const auto cols = static_cast<Eigen::Index>(table.index2.size());
    if (table.values.rows() != rows || table.values.cols() != cols)
        throw std::runtime_error(what + ": values are " +
                                 std::to_string(table.values.rows()) + "x" +
                                 std::to_string(table.values.cols()) + " but the indices give " +
                                 std::to_string(rows) + "x" + std::to_string(cols));
    if (!table.values.allFinite())
        throw std::runtime_error(what + ": values hold a non-number");
}

}  // namespace esker::timing
