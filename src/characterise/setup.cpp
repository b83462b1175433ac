// Characterisation set-up
#include "characterise/setup.h"

#include "characterise/deck.h"
#include "config/toml_file.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <toml++/toml.hpp>

namespace esker::characterise {

using config::expand_path;
using config::read_toml;

namespace {

std::string upper(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char symbol) { return static_cast<char>(std::toupper(symbol)); });
    return text;
}

std::string need_string(const toml::table& table, const std::string& key, const std::string& where) {
    auto value = table[key].value<std::string>();
    if (!value) throw std::runtime_error(where + ": missing string " + key);
    return *value;
}

double need_number(const toml::table& table, const std::string& key, const std::string& where) {
    auto value = table[key].value<double>();
    if (!value) throw std::runtime_error(where + ": missing number " + key);
    return *value;
}

const toml::table& need_table(const toml::table& table, const std::string& key, const std::string& where) {
    const toml::table* found = table[key].as_table();
    if (!found) throw std::runtime_error(where + ": missing table " + key);
    return *found;
}

}  // namespace

const Corner& Setup::corner(const std::string& name) const {
    auto found = corners.find(name);
    if (found == corners.end()) throw std::runtime_error("no corner " + name + " in the set-up");
    return found->second;
}

const LibrarySetup& Setup::library(const std::string& key) const {
    auto found = libraries.find(key);
    if (found == libraries.end()) throw std::runtime_error("no library " + key + " in the set-up");
    return found->second;
}

const CellSetup& Setup::cell(const std::string& name) const {
    auto found = cells.find(name);
    if (found == cells.end()) throw std::runtime_error("no cell " + name + " in the set-up");
    return found->second;
}

std::string Setup::netlist(const std::string& full_name) const {
    std::string path = netlists;
    for (auto at = path.find("{cell}"); at != std::string::npos; at = path.find("{cell}", at + full_name.size()))
        path.replace(at, 6, full_name);
    return path;
}

Setup read_setup(const std::string& path) {
    const toml::table root = read_toml(path);

    Setup setup;
    setup.models = expand_path(need_string(root, "models", path));
    setup.spinit = expand_path(need_string(root, "spinit", path));
    setup.netlists = need_string(root, "netlists", path);

    // corners
    for (const auto& [key, node] : need_table(root, "corner", path)) {
        const toml::table* table = node.as_table();
        std::string where = path + ": corner." + std::string(key.str());
        if (!table) throw std::runtime_error(where + " is not a table");
        Corner corner;
        corner.name = std::string(key.str());
        corner.process = need_string(*table, "process", where);
        corner.conditions = need_string(*table, "conditions", where);
        corner.vdd = need_number(*table, "vdd", where);
        corner.temperature = need_number(*table, "temperature", where);
        setup.corners[corner.name] = corner;
    }

    // libraries
    for (const auto& [key, node] : need_table(root, "library", path)) {
        const toml::table* table = node.as_table();
        std::string where = path + ": library." + std::string(key.str());
        if (!table) throw std::runtime_error(where + " is not a table");
        LibrarySetup library;
        library.key = std::string(key.str());
        library.name = need_string(*table, "name", where);
        library.prefix = need_string(*table, "prefix", where);
        library.lef = expand_path(need_string(*table, "lef", where));
        for (const auto& [corner, file] : need_table(*table, "kit", where)) {
            auto text = file.value<std::string>();
            if (!text) throw std::runtime_error(where + ": kit." + std::string(corner.str()) + " is not a path");
            library.kit[std::string(corner.str())] = expand_path(*text);
        }
        setup.libraries[library.key] = library;
    }

    // cells
    for (const auto& [key, node] : need_table(root, "cell", path)) {
        const toml::table* table = node.as_table();
        std::string where = path + ": cell." + std::string(key.str());
        if (!table) throw std::runtime_error(where + " is not a table");
        CellSetup cell;
        cell.name = std::string(key.str());
        const toml::array* inputs = (*table)["inputs"].as_array();
        if (!inputs || inputs->empty()) throw std::runtime_error(where + ": no inputs");
        for (const auto& input : *inputs) {
            auto text = input.value<std::string>();
            if (!text) throw std::runtime_error(where + ": an input is not a name");
            cell.inputs.push_back(*text);
        }
        for (const auto& [pin, function] : need_table(*table, "outputs", where)) {
            auto text = function.value<std::string>();
            if (!text) throw std::runtime_error(where + ": output " + std::string(pin.str()) + " has no function");
            cell.outputs.emplace_back(std::string(pin.str()), *text);
        }

        // three-state outputs and the condition that turns each off
        if (const toml::node* node = table->get("three_state")) {
            const toml::table* states = node->as_table();
            if (!states) throw std::runtime_error(where + ": three_state is not a table");
            for (const auto& [pin, condition] : *states) {
                auto text = condition.value<std::string>();
                std::string name(pin.str());
                if (!text) throw std::runtime_error(where + ": three_state of " + name + " is not a condition");
                bool known = std::any_of(cell.outputs.begin(), cell.outputs.end(),
                                         [&](const auto& output) { return output.first == name; });
                if (!known) throw std::runtime_error(where + ": three_state names " + name + ", which is not an output");
                cell.three_state[name] = *text;
            }
        }
        setup.cells[cell.name] = cell;
    }
    return setup;
}

std::vector<std::string> subckt_ports(const std::string& netlist_path, const std::string& cell) {
    std::ifstream stream(netlist_path);
    if (!stream) throw std::runtime_error("cannot read netlist " + netlist_path);
    std::string line;
    while (std::getline(stream, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (upper(keyword) != ".SUBCKT" || name != cell) continue;
        std::vector<std::string> ports;
        std::string port;
        while (words >> port) ports.push_back(port);
        if (ports.empty()) throw std::runtime_error(netlist_path + ": " + cell + " has no ports");
        return ports;
    }
    throw std::runtime_error(netlist_path + ": no .subckt " + cell);
}

double lef_area(const std::string& lef_path, const std::string& cell) {
    std::ifstream stream(lef_path);
    if (!stream) throw std::runtime_error("cannot read LEF " + lef_path);
    std::string line;
    bool inside = false;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        std::istringstream words(line);
        std::string keyword;
        words >> keyword;
        if (keyword == "MACRO") {
            std::string name;
            words >> name;
            inside = name == cell;
        } else if (inside && keyword == "SIZE") {
            double width = 0.0, height = 0.0;
            std::string by;
            if (!(words >> width >> by >> height) || by != "BY" || width <= 0.0 || height <= 0.0)
                throw std::runtime_error(lef_path + ":" + std::to_string(number) + ": bad SIZE line");
            return width * height;
        } else if (inside && keyword == "END") {
            std::string name;
            if (words >> name && name == cell) break;
        }
    }
    throw std::runtime_error(lef_path + ": no SIZE for MACRO " + cell);
}

}  // namespace esker::characterise
