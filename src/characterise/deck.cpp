// SPICE deck templates
#include "characterise/deck.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace esker::characterise {

std::string fill(const std::string& text, const Fields& fields, const std::string& template_name) {
    std::string result;
    std::set<std::string> used;
    std::size_t position = 0;

    for (;;) {
        std::size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            result.append(text, position, std::string::npos);
            break;
        }
        std::size_t close = text.find("}}", open + 2);
        if (close == std::string::npos) {
            throw std::runtime_error(template_name + ": unclosed {{ at offset " + std::to_string(open));
        }
        std::string name = text.substr(open + 2, close - open - 2);
        auto found = fields.find(name);
        if (found == fields.end()) {
            throw std::runtime_error(template_name + ": no value for {{" + name + "}}");
        }
        result.append(text, position, open - position);
        result += found->second;
        used.insert(name);
        position = close + 2;
    }

    for (const auto& [name, value] : fields) {
        if (!used.count(name)) {
            throw std::runtime_error(template_name + ": field " + name + " is not in the template");
        }
    }
    return result;
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char symbol) { return static_cast<char>(std::tolower(symbol)); });
    return text;
}

std::string spice_number(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

}  // namespace esker::characterise
