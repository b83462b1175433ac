// Whole text files
#include "config/text_file.h"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace esker::config {

std::string read_text(const std::string& path) {
    std::ifstream stream(path, std::ios::binary);
    if (!stream) throw std::runtime_error("cannot read " + path);
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    if (stream.bad()) throw std::runtime_error("read failed: " + path);
    return buffer.str();
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream stream(path, std::ios::binary);
    if (!stream) throw std::runtime_error("cannot write " + path);
    stream << text;
    if (!stream) throw std::runtime_error("write failed: " + path);
}

}  // namespace esker::config
