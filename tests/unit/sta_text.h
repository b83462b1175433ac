// OpenSTA output readers shared by the unit tests
#pragma once

#include "characterise/measure.h"

#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

inline std::vector<std::string> words_of(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

// a whole-token number, or an error naming the place
inline double number(const std::string& text, const std::string& where) {
    double value = 0.0;
    if (!esker::characterise::parse_number(text, value))
        throw std::runtime_error(where + ": cannot parse '" + text + "' as a number");
    return value;
}
