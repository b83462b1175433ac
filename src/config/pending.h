// Rows of the pending list
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace esker::config {

// a row whose key starts with the prefix: its line, the key less the prefix, and the first
// word of its reason
struct PendingRow {
    int line = 0;
    std::string item;
    std::string first;
};

// Throws naming the path when the list can't be read
std::vector<PendingRow> pending_rows(const std::string& path, const std::string& prefix);

// a word such as "2.3%" as the fraction 0.023; nothing for any other word or a value not above zero
std::optional<double> leading_percent(const std::string& word);

}  // namespace esker::config
