// Whole text files
#pragma once

#include <string>

namespace esker::config {

// Both throw naming the path when the file can't be opened, read or written
std::string read_text(const std::string& path);
void write_text(const std::string& path, const std::string& text);

}  // namespace esker::config
