// TOML files and kit paths
#include "config/toml_file.h"

#include <algorithm>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

namespace esker::config {

toml::table read_toml(const std::string& path) {
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        std::ostringstream message;
        message << path << ": line " << error.source().begin.line << ": " << error.description();
        throw std::runtime_error(message.str());
    }
}

std::string line_of(const std::string& path, const toml::node& node) {
    return path + ": line " + std::to_string(node.source().begin.line);
}

void allow_keys(const toml::table& table, const std::vector<std::string>& keys, const std::string& where) {
    for (const auto& [key, node] : table) {
        (void)node;
        if (std::find(keys.begin(), keys.end(), std::string(key.str())) == keys.end())
            throw std::runtime_error(where + ": unknown key '" + std::string(key.str()) + "'");
    }
}

std::string expand_path(const std::string& text) {
    const char* root = std::getenv("PDK_ROOT");
    std::string pdk_root = root && *root ? root : "/opt/pdk";
    std::string result = text;
    for (std::size_t at = result.find("$PDK_ROOT"); at != std::string::npos;
         at = result.find("$PDK_ROOT", at + pdk_root.size()))
        result.replace(at, 9, pdk_root);
    return result;
}

std::string need_text(const toml::table& table, const std::string& key, const std::string& where) {
    if (!table.contains(key)) throw std::runtime_error(where + ": needs '" + key + "'");
    if (!table[key].is_string()) throw std::runtime_error(where + ": '" + key + "' must be text");
    std::string value = *table[key].value<std::string>();
    if (value.empty()) throw std::runtime_error(where + ": '" + key + "' is empty");
    return value;
}

}  // namespace esker::config
