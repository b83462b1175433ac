// ngspice measure parsing
#include "characterise/measure.h"

#include "characterise/deck.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>
#include <stdexcept>

namespace esker::characterise {

namespace {

std::string trim(const std::string& text) {
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    std::size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

}  // namespace

bool parse_number(const std::string& token, double& value) {
    if (token.empty()) return false;
    char* end = nullptr;
    value = std::strtod(token.c_str(), &end);
    return end == token.c_str() + token.size() && std::isfinite(value);
}

std::map<std::string, double> require_measures(const std::string& log_text,
                                               const std::vector<std::string>& names,
                                               const std::string& deck) {
    return read_measures(log_text, names, {}, deck).values;
}

Measures read_measures(const std::string& log_text, const std::vector<std::string>& names,
                       const std::set<std::string>& may_fail, const std::string& deck) {
    std::set<std::string> allowed;
    for (const auto& name : may_fail) allowed.insert(lower(name));
    std::set<std::string> wanted;
    for (const auto& name : names) wanted.insert(lower(name));

    std::map<std::string, std::string> tokens;
    std::set<std::string> failed;
    std::istringstream stream(log_text);
    std::string line;

    while (std::getline(stream, line)) {
        // ngspice's own report of a failed measure
        std::string lowered = lower(line);
        if (lowered.rfind("error: measure", 0) == 0 || lowered.find(" failed!") != std::string::npos) {
            std::istringstream words(lowered);
            std::string word;
            while (words >> word)
                if (wanted.count(word)) failed.insert(word);
            continue;
        }

        std::size_t equals = line.find('=');
        if (equals == std::string::npos) continue;
        std::string name = lower(trim(line.substr(0, equals)));
        if (!wanted.count(name)) continue;

        std::istringstream rest(line.substr(equals + 1));
        std::string token;
        rest >> token;
        if (tokens.count(name)) {
            throw std::runtime_error(deck + ": measure " + name + " is given twice");
        }
        tokens[name] = token;
    }

    Measures result;
    for (const auto& name : names) {
        std::string key = lower(name);
        if (failed.count(key) || (tokens.count(key) && lower(tokens[key]) == "failed")) {
            if (allowed.count(key)) {
                result.failed.insert(key);
                continue;
            }
            throw std::runtime_error(deck + ": measure " + key + " failed");
        }
        auto found = tokens.find(key);
        if (found == tokens.end()) {
            throw std::runtime_error(deck + ": measure " + key + " is missing");
        }
        double value = 0.0;
        if (!parse_number(found->second, value)) {
            throw std::runtime_error(deck + ": measure " + key + " has no number: \"" +
                                     found->second + "\"");
        }
        result.values[key] = value;
    }
    return result;
}

}  // namespace esker::characterise
