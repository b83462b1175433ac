// ngspice measure parsing
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace esker::characterise {

// Values of the expected names among the "name = number" lines that meas and
// print write. A measure that ngspice reports as failed, one that is missing,
// one given twice or one whose number is garbled throws, naming the deck and
// the measure. Names are compared in lower case, as ngspice prints them.
std::map<std::string, double> require_measures(const std::string& log_text,
                                               const std::vector<std::string>& names,
                                               const std::string& deck);

// As require_measures, except that a name in may_fail which ngspice reports as
// failed is returned in failed instead of throwing. Such a name that is
// missing altogether still throws.
struct Measures {
    std::map<std::string, double> values;
    std::set<std::string> failed;
};
Measures read_measures(const std::string& log_text, const std::vector<std::string>& names,
                       const std::set<std::string>& may_fail, const std::string& deck);

// Reads a whole number token such as 1.2e-10 or 4.5E-15; false if any of the
// token is left over or the value is not finite
bool parse_number(const std::string& token, double& value);

}  // namespace esker::characterise
