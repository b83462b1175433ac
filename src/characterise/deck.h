// SPICE deck templates
#pragma once

#include "config/text_file.h"

#include <map>
#include <string>

namespace esker::characterise {

using Fields = std::map<std::string, std::string>;

// Replaces every {{name}} with its field. A placeholder with no field, a field
// that the template never uses, or an unclosed {{ throws and names the
// template, so a renamed placeholder can't leave a deck half filled.
std::string fill(const std::string& text, const Fields& fields, const std::string& template_name);

using config::read_text;
using config::write_text;

std::string lower(std::string text);

// SPICE number in engineering form with enough digits for a rebuild to match
std::string spice_number(double value);

}  // namespace esker::characterise
