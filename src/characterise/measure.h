// ngspice measure parsing
#pragma once

#include <map>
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

// Reads a whole number token such as 1.2e-10 or 4.5E-15; false if any of the
// token is left over or the value is not finite
bool parse_number(const std::string& token, double& value);

}  // namespace esker::characterise
