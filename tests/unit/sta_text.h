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

// one line of OpenSTA's output with its place and words
struct TextLine {
    std::string where;
    std::string text;
    std::vector<std::string> words;
};

// every line of the text; a warning or error line throws with its place
inline std::vector<TextLine> checked_lines(const std::string& text, const std::string& source) {
    std::vector<TextLine> result;
    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        const std::string where = source + ":" + std::to_string(number);
        if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
            throw std::runtime_error(where + ": " + line);
        result.push_back({where, line, words_of(line)});
    }
    return result;
}

// whether the line is the script's "QUANTITY UNIT" line; another unit throws
inline bool unit_line(const TextLine& line, const std::string& quantity, const std::string& unit) {
    if (line.words.size() != 2 || line.words[0] != quantity) return false;
    if (line.words[1] != unit)
        throw std::runtime_error(line.where + ": " + quantity + " unit " + line.words[1] + ", not " + unit);
    return true;
}
