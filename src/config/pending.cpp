// Rows of the pending list
#include "config/pending.h"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace esker::config {

std::vector<PendingRow> pending_rows(const std::string& path, const std::string& prefix) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read the pending list " + path);
    std::vector<PendingRow> rows;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key.rfind(prefix, 0) != 0) continue;
        PendingRow row;
        row.line = number;
        row.item = key.substr(prefix.size());
        words >> row.first;
        rows.push_back(row);
    }
    return rows;
}

std::optional<double> leading_percent(const std::string& word) {
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        return std::nullopt;
    }
    if (used + 1 != word.size() || word.back() != '%' || !(value > 0.0)) return std::nullopt;
    return value / 100.0;
}

}  // namespace esker::config
