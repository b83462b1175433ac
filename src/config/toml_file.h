// TOML files and kit paths
#pragma once

#include <toml++/toml.hpp>

#include <string>

namespace esker::config {

// Parses a TOML file; a syntax error throws with the file and line
toml::table read_toml(const std::string& path);

// Expands $PDK_ROOT (default /opt/pdk) in a path
std::string expand_path(const std::string& text);

}  // namespace esker::config
