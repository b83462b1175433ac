// Set-up parts shared by the benches' TOML readers
#pragma once

#include "interconnect/spef_bench.h"

#include <toml++/toml.hpp>

#include <set>
#include <string>
#include <vector>

namespace esker::interconnect {

// input_slews of a bench table: positive and increasing, ns
std::vector<double> read_input_slews(const toml::table& table, const std::string& where);

// one sample net of a bench: a name that is a Verilog identifier and not yet in names, a case,
// a wire and a positive length
BenchNet read_bench_net(const toml::table& entry, const std::string& at, std::set<std::string>& names);

}  // namespace esker::interconnect
