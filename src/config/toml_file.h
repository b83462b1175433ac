// TOML files and kit paths
#pragma once

#include <toml++/toml.hpp>

#include <string>
#include <vector>

namespace esker::config {

// Parses a TOML file; a syntax error throws with the file and line
toml::table read_toml(const std::string& path);

// "path: line N" of a node as the reader saw it
std::string line_of(const std::string& path, const toml::node& node);

// Throws "where: unknown key 'KEY'" for a key of the table that is not in `keys`
void allow_keys(const toml::table& table, const std::vector<std::string>& keys, const std::string& where);

// A non-empty string under key; throws "where: needs 'KEY'" when it is missing,
// and says so when it is not text or is empty
std::string need_text(const toml::table& table, const std::string& key, const std::string& where);

// Expands $PDK_ROOT (default /opt/pdk) in a path
std::string expand_path(const std::string& text);

}  // namespace esker::config
