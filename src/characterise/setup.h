// Characterisation set-up
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace esker::characterise {

struct Corner {
    std::string name;
    std::string process;
    std::string conditions;  // Liberty operating_conditions name
    double vdd = 0.0;
    double temperature = 0.0;
};

struct LibrarySetup {
    std::string key;     // hd
    std::string name;    // esker_hd
    std::string prefix;  // sky130_fd_sc_hd__
    std::string lef;
    std::map<std::string, std::string> kit;  // corner -> kit Liberty
};

struct CellSetup {
    std::string name;  // inv_2
    std::vector<std::string> inputs;
    std::vector<std::pair<std::string, std::string>> outputs;  // pin, function
    std::map<std::string, std::string> three_state;            // output -> Liberty three_state, true when off
};

struct Setup {
    std::string models;
    std::string spinit;
    std::string netlists;  // pattern with {cell}
    std::map<std::string, Corner> corners;
    std::map<std::string, LibrarySetup> libraries;
    std::map<std::string, CellSetup> cells;

    const Corner& corner(const std::string& name) const;
    const LibrarySetup& library(const std::string& key) const;
    const CellSetup& cell(const std::string& name) const;

    // the netlists pattern with {cell} replaced by the cell's full name
    std::string netlist(const std::string& full_name) const;
};

// Reads the TOML set-up; $PDK_ROOT (default /opt/pdk) is expanded in paths
Setup read_setup(const std::string& path);

// Port order of the cell's .subckt line
std::vector<std::string> subckt_ports(const std::string& netlist_path, const std::string& cell);

// Area from the SIZE of the cell's MACRO in a LEF, in square microns
double lef_area(const std::string& lef_path, const std::string& cell);

}  // namespace esker::characterise
