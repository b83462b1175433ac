// Liberty parser and library reader
#include "timing/liberty.h"

#include <zlib.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <stdexcept>
#include <utility>

namespace esker::timing {

// Group lookups

const Attribute* Group::attribute(const std::string& name) const {
    for (const auto& attribute : attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

std::vector<const Group*> Group::children(const std::string& type) const {
    std::vector<const Group*> found;
    for (const auto& group : groups)
        if (group.type == type)
            found.push_back(&group);
    return found;
}

const Pin* Cell::pin(const std::string& name) const {
    for (const auto& pin : pins)
        if (pin.name == name)
            return &pin;
    return nullptr;
}

const Cell* Library::cell(const std::string& name) const {
    for (const auto& cell : cells)
        if (cell.name == name)
            return &cell;
    return nullptr;
}

namespace {

// Tokens

enum class Kind { word, string, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
    Kind kind = Kind::end;
    std::string text;
    int line = 0;
    bool starts_line = false;  // a newline lies between this token and the last
};

const char* describe(Kind kind) {
    switch (kind) {
    case Kind::word: return "a word";
    case Kind::string: return "a string";
    case Kind::open_paren: return "'('";
    case Kind::close_paren: return "')'";
    case Kind::open_brace: return "'{'";
    case Kind::close_brace: return "'}'";
    case Kind::colon: return "':'";
    case Kind::semicolon: return "';'";
    case Kind::comma: return "','";
    case Kind::end: return "the end of the file";
    }
    return "a token";
}

bool is_word_char(char c) {
    if (std::isspace(static_cast<unsigned char>(c)))
        return false;
    return std::strchr("(){}:;,\"\\", c) == nullptr;
}

class Lexer {
public:
    Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    [[noreturn]] void fail(int line, const std::string& what) const {
        throw std::runtime_error(source_ + ":" + std::to_string(line) + ": " + what);
    }

    Token next() {
        bool newline = skip_blank();
        Token token;
        token.line = line_;
        token.starts_line = newline;
        if (pos_ >= text_.size())
            return token;

        const char c = text_[pos_];
        switch (c) {
        case '(': token.kind = Kind::open_paren; ++pos_; return token;
        case ')': token.kind = Kind::close_paren; ++pos_; return token;
        case '{': token.kind = Kind::open_brace; ++pos_; return token;
        case '}': token.kind = Kind::close_brace; ++pos_; return token;
        case ':': token.kind = Kind::colon; ++pos_; return token;
        case ';': token.kind = Kind::semicolon; ++pos_; return token;
        case ',': token.kind = Kind::comma; ++pos_; return token;
        case '"': token.kind = Kind::string; token.text = read_string(); return token;
        default: break;
        }

        if (!is_word_char(c))
            fail(line_, std::string("unexpected character '") + c + "'");
        const std::size_t start = pos_;
        while (pos_ < text_.size() && is_word_char(text_[pos_]))
            ++pos_;
        token.kind = Kind::word;
        token.text = text_.substr(start, pos_ - start);
        return token;
    }

private:
    // Skip white space, comments and line continuations; true if a newline was passed
    bool skip_blank() {
        bool newline = false;
        while (pos_ < text_.size()) {
            const char c = text_[pos_];
            if (c == '\n') {
                ++line_;
                ++pos_;
                newline = true;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++pos_;
            } else if (c == '\\') {
                std::size_t after = pos_ + 1;
                while (after < text_.size() && (text_[after] == ' ' || text_[after] == '\t' || text_[after] == '\r'))
                    ++after;
                if (after < text_.size() && text_[after] != '\n')
                    fail(line_, "stray backslash");
                pos_ = after;
                if (pos_ < text_.size()) {
                    ++pos_;
                    ++line_;
                }
            } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
                const int opened = line_;
                const std::size_t close = text_.find("*/", pos_ + 2);
                if (close == std::string::npos)
                    fail(opened, "comment is not closed");
                line_ += static_cast<int>(std::count(text_.begin() + static_cast<long>(pos_),
                                                     text_.begin() + static_cast<long>(close), '\n'));
                pos_ = close + 2;
            } else {
                break;
            }
        }
        return newline;
    }

    // Read a quoted string; a backslash before a newline continues it
    std::string read_string() {
        const int opened = line_;
        std::string value;
        ++pos_;
        while (true) {
            if (pos_ >= text_.size())
                fail(opened, "string is not closed");
            const char c = text_[pos_];
            if (c == '"') {
                ++pos_;
                return value;
            }
            if (c == '\\') {
                std::size_t after = pos_ + 1;
                while (after < text_.size() && (text_[after] == ' ' || text_[after] == '\t' || text_[after] == '\r'))
                    ++after;
                if (after < text_.size() && text_[after] == '\n') {
                    pos_ = after + 1;
                    ++line_;
                    continue;
                }
            }
            if (c == '\n')
                ++line_;
            value += c;
            ++pos_;
        }
    }

    const std::string& text_;
    const std::string& source_;
    std::size_t pos_ = 0;
    int line_ = 1;
};

class Parser {
public:
    Parser(const std::string& text, const std::string& source) : lexer_(text, source) { advance(); }

    Group parse_file() {
        std::vector<Group> groups;
        while (token_.kind != Kind::end) {
            if (token_.kind != Kind::word)
                unexpected("a group");
            Token name = take();
            if (token_.kind != Kind::open_paren)
                unexpected("'('");
            std::vector<std::string> arguments = parse_arguments();
            if (token_.kind != Kind::open_brace)
                unexpected("'{'");
            groups.push_back(parse_group_body(name, std::move(arguments)));
        }
        if (groups.empty())
            lexer_.fail(token_.line, "no library group");
        if (groups.size() > 1)
            lexer_.fail(groups[1].line, "more than one top-level group");
        return std::move(groups.front());
    }

private:
    void advance() { token_ = lexer_.next(); }

    Token take() {
        Token taken = std::move(token_);
        advance();
        return taken;
    }

    [[noreturn]] void unexpected(const std::string& wanted) {
        std::string found = describe(token_.kind);
        if (token_.kind == Kind::word || token_.kind == Kind::string)
            found += " (" + token_.text + ")";
        lexer_.fail(token_.line, "expected " + wanted + ", found " + found);
    }

    // Read "( a, b, ... )" with the current token on the opening paren
    std::vector<std::string> parse_arguments() {
        std::vector<std::string> arguments;
        advance();
        if (token_.kind == Kind::close_paren) {
            advance();
            return arguments;
        }
        while (true) {
            if (token_.kind != Kind::word && token_.kind != Kind::string)
                unexpected("a value");
            arguments.push_back(take().text);
            if (token_.kind == Kind::close_paren) {
                advance();
                return arguments;
            }
            if (token_.kind != Kind::comma)
                unexpected("',' or ')'");
            advance();
        }
    }

    Group parse_group_body(const Token& name, std::vector<std::string> arguments) {
        Group group;
        group.type = name.text;
        group.names = std::move(arguments);
        group.line = name.line;
        advance();

        while (token_.kind != Kind::close_brace) {
            if (token_.kind == Kind::end)
                lexer_.fail(group.line, "group " + group.type + " is not closed");
            if (token_.kind == Kind::semicolon) {
                advance();
                continue;
            }
            if (token_.kind != Kind::word)
                unexpected("an attribute or group");
            Token statement = take();

            if (token_.kind == Kind::colon) {
                group.attributes.push_back(parse_simple(statement));
            } else if (token_.kind == Kind::open_paren) {
                std::vector<std::string> values = parse_arguments();
                if (token_.kind == Kind::open_brace) {
                    group.groups.push_back(parse_group_body(statement, std::move(values)));
                } else {
                    end_statement(statement);
                    Attribute attribute;
                    attribute.name = statement.text;
                    attribute.values = std::move(values);
                    attribute.complex = true;
                    attribute.line = statement.line;
                    group.attributes.push_back(std::move(attribute));
                }
            } else {
                unexpected("':' or '(' after " + statement.text);
            }
        }
        advance();
        return group;
    }

    // Read "name : value ;" with the current token on the colon
    Attribute parse_simple(const Token& name) {
        Attribute attribute;
        attribute.name = name.text;
        attribute.line = name.line;
        advance();

        std::string value;
        bool first = true;
        while (token_.kind == Kind::word || token_.kind == Kind::string) {
            if (!first && token_.starts_line)
                break;
            if (!first)
                value += ' ';
            value += take().text;
            first = false;
        }
        if (first)
            unexpected("a value for " + name.text);
        attribute.values.push_back(std::move(value));
        end_statement(name);
        return attribute;
    }

    // Accept a semicolon, or a statement that simply ends at its line
    void end_statement(const Token& statement) {
        if (token_.kind == Kind::semicolon) {
            advance();
            return;
        }
        if (token_.kind == Kind::close_brace || token_.starts_line)
            return;
        unexpected("';' after " + statement.text);
    }

    Lexer lexer_;
    Token token_;
};

std::string read_whole_file(const std::string& path) {
    gzFile file = gzopen(path.c_str(), "rb");
    if (file == nullptr)
        throw std::runtime_error(path + ": cannot open");

    std::string text;
    char buffer[1 << 16];
    while (true) {
        const int count = gzread(file, buffer, sizeof buffer);
        if (count < 0) {
            int code = 0;
            const std::string message = gzerror(file, &code);
            gzclose(file);
            throw std::runtime_error(path + ": read failed: " + message);
        }
        if (count == 0)
            break;
        text.append(buffer, static_cast<std::size_t>(count));
    }
    gzclose(file);
    return text;
}

// Model building

struct Units {
    double time = 1.0;         // ns per library time unit
    double capacitance = 1.0;  // pF per library capacitance unit
    double leakage = 1.0;      // nW per library leakage unit
    double voltage = 1.0;      // V per library voltage unit
};

struct Template {
    std::vector<std::string> variables;
    std::vector<double> index1;
    std::vector<double> index2;
    bool has_index1 = false;
    bool has_index2 = false;
};

class Reader {
public:
    explicit Reader(const std::string& source) : source_(source) {}

    Library read(const Group& group);

private:
    [[noreturn]] void fail(int line, const std::string& what) const {
        throw std::runtime_error(source_ + ":" + std::to_string(line) + ": " + what);
    }

    double number(const std::string& text, int line, const std::string& what) const;
    double number(const Attribute& attribute) const;
    std::string text(const Group& group, const std::string& name) const;
    std::optional<double> optional_number(const Group& group, const std::string& name,
                                          double scale) const;
    std::vector<double> number_list(const Attribute& attribute, double scale) const;

    void read_units(const Group& library);
    void read_conventions(const Group& library, Conventions& conventions) const;
    void read_conditions(const Group& library, Library& model) const;
    void read_templates(const Group& library);
    Cell read_cell(const Group& group) const;
    void read_pins(const Group& group, const Cell& cell, std::vector<Pin>& pins) const;
    TimingArc read_arc(const Group& group, const std::string& where) const;
    InternalPower read_power(const Group& group, const std::string& where) const;
    Table read_table(const Group& group, double value_scale, const std::string& where) const;

    std::string source_;
    Units units_;
    std::map<std::string, Template> templates_;
};

double Reader::number(const std::string& text, int line, const std::string& what) const {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    while (end != nullptr && std::isspace(static_cast<unsigned char>(*end)))
        ++end;
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        fail(line, what + ": '" + text + "' is not a number");
    return value;
}

double Reader::number(const Attribute& attribute) const {
    if (attribute.values.size() != 1)
        fail(attribute.line, attribute.name + " needs one value");
    return number(attribute.values.front(), attribute.line, attribute.name);
}

std::string Reader::text(const Group& group, const std::string& name) const {
    const Attribute* attribute = group.attribute(name);
    if (attribute == nullptr || attribute->values.empty())
        return {};
    return attribute->values.front();
}

std::optional<double> Reader::optional_number(const Group& group, const std::string& name,
                                              double scale) const {
    const Attribute* attribute = group.attribute(name);
    if (attribute == nullptr)
        return std::nullopt;
    return number(*attribute) * scale;
}

// Split the strings of index_1 ("1, 2, 3") or values ("1, 2", "3, 4")
std::vector<double> Reader::number_list(const Attribute& attribute, double scale) const {
    std::vector<double> numbers;
    for (const auto& entry : attribute.values) {
        std::size_t pos = 0;
        while (pos < entry.size()) {
            const std::size_t stop = entry.find_first_of(", \t\r\n", pos);
            const std::string piece =
                entry.substr(pos, stop == std::string::npos ? std::string::npos : stop - pos);
            if (!piece.empty())
                numbers.push_back(number(piece, attribute.line, attribute.name) * scale);
            if (stop == std::string::npos)
                break;
            pos = stop + 1;
        }
    }
    return numbers;
}

// Split "1ns" or "10ps" into its multiplier and unit name
std::pair<double, std::string> split_unit(const std::string& text) {
    std::size_t pos = 0;
    while (pos < text.size() &&
           (std::isdigit(static_cast<unsigned char>(text[pos])) || text[pos] == '.'))
        ++pos;
    double multiplier = 1.0;
    if (pos > 0)
        multiplier = std::strtod(text.substr(0, pos).c_str(), nullptr);
    std::string unit = text.substr(pos);
    std::transform(unit.begin(), unit.end(), unit.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return {multiplier, unit};
}

void Reader::read_units(const Group& library) {
    struct Scale {
        const char* attribute;
        double* target;
        std::vector<std::pair<const char*, double>> factors;
    };
    const Scale scales[] = {
        {"time_unit", &units_.time, {{"fs", 1e-6}, {"ps", 1e-3}, {"ns", 1.0}, {"us", 1e3}}},
        {"leakage_power_unit", &units_.leakage,
         {{"fw", 1e-6}, {"pw", 1e-3}, {"nw", 1.0}, {"uw", 1e3}, {"mw", 1e6}, {"w", 1e9}}},
        {"voltage_unit", &units_.voltage, {{"mv", 1e-3}, {"v", 1.0}}},
    };

    for (const auto& scale : scales) {
        const Attribute* attribute = library.attribute(scale.attribute);
        if (attribute == nullptr)
            continue;
        const auto [multiplier, unit] = split_unit(attribute->values.front());
        bool known = false;
        for (const auto& [name, factor] : scale.factors) {
            if (unit == name) {
                *scale.target = multiplier * factor;
                known = true;
            }
        }
        if (!known || !(multiplier > 0.0))
            fail(attribute->line, std::string(scale.attribute) + " '" +
                                      attribute->values.front() + "' is not understood");
    }

    if (const Attribute* attribute = library.attribute("capacitive_load_unit")) {
        if (!attribute->complex || attribute->values.size() != 2)
            fail(attribute->line, "capacitive_load_unit needs a number and a unit");
        const double multiplier = number(attribute->values[0], attribute->line, attribute->name);
        std::string unit = attribute->values[1];
        std::transform(unit.begin(), unit.end(), unit.begin(),
                       [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
        if (unit == "ff")
            units_.capacitance = multiplier * 1e-3;
        else if (unit == "pf")
            units_.capacitance = multiplier;
        else if (unit == "nf")
            units_.capacitance = multiplier * 1e3;
        else
            fail(attribute->line, "capacitive_load_unit unit '" + attribute->values[1] +
                                      "' is not understood");
        if (!(multiplier > 0.0))
            fail(attribute->line, "capacitive_load_unit must be positive");
    }
}

void Reader::read_conventions(const Group& library, Conventions& conventions) const {
    const std::pair<const char*, double*> fields[] = {
        {"input_threshold_pct_rise", &conventions.input_threshold_rise},
        {"input_threshold_pct_fall", &conventions.input_threshold_fall},
        {"output_threshold_pct_rise", &conventions.output_threshold_rise},
        {"output_threshold_pct_fall", &conventions.output_threshold_fall},
        {"slew_lower_threshold_pct_rise", &conventions.slew_lower_rise},
        {"slew_lower_threshold_pct_fall", &conventions.slew_lower_fall},
        {"slew_upper_threshold_pct_rise", &conventions.slew_upper_rise},
        {"slew_upper_threshold_pct_fall", &conventions.slew_upper_fall},
        {"slew_derate_from_library", &conventions.slew_derate},
    };
    for (const auto& [name, target] : fields)
        if (const Attribute* attribute = library.attribute(name))
            *target = number(*attribute);

    if (!(conventions.slew_derate > 0.0))
        fail(library.attribute("slew_derate_from_library")->line,
             "slew_derate_from_library must be positive");
}

void Reader::read_conditions(const Group& library, Library& model) const {
    model.operating_conditions = text(library, "default_operating_conditions");

    // Take the named operating conditions, or the first when none is named
    const Group* conditions = nullptr;
    for (const Group* group : library.children("operating_conditions")) {
        const std::string name = group->names.empty() ? std::string() : group->names.front();
        if (conditions == nullptr && (model.operating_conditions.empty() || name == model.operating_conditions))
            conditions = group;
    }
    if (conditions != nullptr) {
        if (model.operating_conditions.empty() && !conditions->names.empty())
            model.operating_conditions = conditions->names.front();
        model.process = optional_number(*conditions, "process", 1.0).value_or(model.process);
        model.temperature = optional_number(*conditions, "temperature", 1.0).value_or(model.temperature);
        model.voltage = optional_number(*conditions, "voltage", units_.voltage).value_or(model.voltage);
    }

    model.process = optional_number(library, "nom_process", 1.0).value_or(model.process);
    model.temperature = optional_number(library, "nom_temperature", 1.0).value_or(model.temperature);
    model.voltage = optional_number(library, "nom_voltage", units_.voltage).value_or(model.voltage);
}

void Reader::read_templates(const Group& library) {
    for (const char* type : {"lu_table_template", "power_lut_template"}) {
        for (const Group* group : library.children(type)) {
            if (group->names.empty())
                fail(group->line, std::string(type) + " has no name");
            Template entry;
            for (const char* variable : {"variable_1", "variable_2", "variable_3"}) {
                const std::string name = text(*group, variable);
                if (name.empty())
                    break;
                entry.variables.push_back(name);
            }
            if (const Attribute* index = group->attribute("index_1")) {
                entry.index1 = number_list(*index, 1.0);
                entry.has_index1 = true;
            }
            if (const Attribute* index = group->attribute("index_2")) {
                entry.index2 = number_list(*index, 1.0);
                entry.has_index2 = true;
            }
            templates_[group->names.front()] = std::move(entry);
        }
    }
}

enum class Axis { slew, load };

// Table building

Table Reader::read_table(const Group& group, double value_scale, const std::string& where) const {
    const std::string what = source_ + ":" + std::to_string(group.line) + ": " + where;
    const std::string name = group.names.empty() ? std::string("scalar") : group.names.front();

    const Template* shape = nullptr;
    if (name != "scalar") {
        const auto found = templates_.find(name);
        if (found == templates_.end())
            fail(group.line, where + ": template " + name + " is not defined");
        shape = &found->second;
    }

    // Work out what each written axis holds
    std::vector<Axis> axes;
    if (shape != nullptr) {
        for (const auto& variable : shape->variables) {
            if (variable.find("transition") != std::string::npos)
                axes.push_back(Axis::slew);
            else if (variable.find("capacitance") != std::string::npos)
                axes.push_back(Axis::load);
            else
                fail(group.line, where + ": template " + name + " variable " + variable +
                                     " is not a transition or a capacitance");
        }
    }
    if (axes.size() > 2 || (axes.size() == 2 && axes[0] == axes[1]))
        fail(group.line, where + ": template " + name + " does not index by transition and load");

    // Collect each written axis from the table, else from its template
    std::vector<std::vector<double>> written(axes.size());
    for (std::size_t k = 0; k < axes.size(); ++k) {
        const double scale = axes[k] == Axis::slew ? units_.time : units_.capacitance;
        const std::string index_name = k == 0 ? "index_1" : "index_2";
        if (const Attribute* index = group.attribute(index_name))
            written[k] = number_list(*index, scale);
        else if (k == 0 ? shape->has_index1 : shape->has_index2)
            for (double entry : k == 0 ? shape->index1 : shape->index2)
                written[k].push_back(entry * scale);
        else
            fail(group.line, where + ": " + index_name + " is given neither by the table nor by " + name);
    }

    const Attribute* values = group.attribute("values");
    if (values == nullptr)
        fail(group.line, where + ": no values");

    Table table;
    table.index1 = {0.0};
    table.index2 = {0.0};
    for (std::size_t k = 0; k < axes.size(); ++k)
        (axes[k] == Axis::slew ? table.index1 : table.index2) = written[k];

    // Fill the matrix in the order the template writes it
    const std::size_t outer = written.empty() ? 1 : written[0].size();
    const std::size_t inner = written.size() < 2 ? 1 : written[1].size();
    std::vector<std::vector<double>> rows;
    if (axes.size() == 2) {
        if (values->values.size() != outer)
            fail(values->line, where + ": values have " + std::to_string(values->values.size()) +
                                   " rows but index_1 has " + std::to_string(outer) + " entries");
        for (const auto& row : values->values) {
            Attribute single{values->name, {row}, true, values->line};
            rows.push_back(number_list(single, value_scale));
            if (rows.back().size() != inner)
                fail(values->line, where + ": a values row has " + std::to_string(rows.back().size()) +
                                       " entries but index_2 has " + std::to_string(inner));
        }
    } else {
        const std::vector<double> flat = number_list(*values, value_scale);
        if (flat.size() != outer)
            fail(values->line, where + ": values have " + std::to_string(flat.size()) +
                                   " entries but the indices give " + std::to_string(outer));
        for (double entry : flat)
            rows.push_back({entry});
    }

    const bool transposed = axes.size() == 2 && axes[0] == Axis::load;
    const bool load_only = axes.size() == 1 && axes[0] == Axis::load;
    table.values.resize(static_cast<Eigen::Index>(table.index1.size()),
                        static_cast<Eigen::Index>(table.index2.size()));
    for (std::size_t i = 0; i < outer; ++i) {
        for (std::size_t j = 0; j < inner; ++j) {
            const auto a = static_cast<Eigen::Index>(i);
            const auto b = static_cast<Eigen::Index>(j);
            if (transposed)
                table.values(b, a) = rows[i][j];
            else if (load_only)
                table.values(0, a) = rows[i][j];
            else
                table.values(a, b) = rows[i][j];
        }
    }

    validate(table, what);
    return table;
}

TimingArc Reader::read_arc(const Group& group, const std::string& where) const {
    TimingArc arc;
    arc.related_pin = text(group, "related_pin");
    arc.timing_sense = text(group, "timing_sense");
    if (group.attribute("timing_type") != nullptr)
        arc.timing_type = text(group, "timing_type");
    arc.when = text(group, "when");

    for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        const auto tables = group.children(name);
        if (tables.size() > 1)
            fail(tables[1]->line, where + ": " + name + " is given twice");
        if (!tables.empty())
            arc.tables[name] = read_table(*tables.front(), units_.time, where + " " + name);
    }
    return arc;
}

InternalPower Reader::read_power(const Group& group, const std::string& where) const {
    InternalPower power;
    power.related_pin = text(group, "related_pin");
    power.when = text(group, "when");

    // Energy is capacitance times voltage squared in library units
    const double energy = units_.capacitance * units_.voltage * units_.voltage;
    for (const char* name : {"rise_power", "fall_power"}) {
        const auto tables = group.children(name);
        if (tables.empty())
            continue;
        if (tables.size() > 1)
            fail(tables[1]->line, where + ": " + name + " is given twice");
        Table table = read_table(*tables.front(), energy, where + " " + name);
        const bool rise = std::strcmp(name, "rise_power") == 0;
        const std::string shape = tables.front()->names.empty() ? "scalar" : tables.front()->names.front();
        if (shape == "scalar") {
            (rise ? power.rise_scalar : power.fall_scalar) = table.values(0, 0);
        } else {
            (rise ? power.rise_power : power.fall_power) = std::move(table);
        }
    }
    return power;
}

void Reader::read_pins(const Group& group, const Cell& cell, std::vector<Pin>& pins) const {
    if (group.names.empty())
        fail(group.line, "cell " + cell.name + ": pin without a name");

    Pin pin;
    pin.direction = text(group, "direction");
    pin.function = text(group, "function");
    pin.three_state = text(group, "three_state");
    pin.capacitance = optional_number(group, "capacitance", units_.capacitance);
    pin.rise_capacitance = optional_number(group, "rise_capacitance", units_.capacitance);
    pin.fall_capacitance = optional_number(group, "fall_capacitance", units_.capacitance);
    pin.max_capacitance = optional_number(group, "max_capacitance", units_.capacitance);
    pin.max_transition = optional_number(group, "max_transition", units_.time);
    if (group.attribute("related_power_pin") != nullptr)
        pin.related_power_pin = text(group, "related_power_pin");
    if (group.attribute("related_ground_pin") != nullptr)
        pin.related_ground_pin = text(group, "related_ground_pin");

    // Read the arcs once and give every name of the group its own copy
    const std::string where = "cell " + cell.name + " pin " + group.names.front();
    for (const Group* timing : group.children("timing"))
        pin.timing.push_back(read_arc(*timing, where + " timing"));
    for (const Group* power : group.children("internal_power"))
        pin.internal_power.push_back(read_power(*power, where + " internal_power"));

    for (const auto& name : group.names) {
        pins.push_back(pin);
        pins.back().name = name;
    }
}

Cell Reader::read_cell(const Group& group) const {
    if (group.names.empty())
        fail(group.line, "cell without a name");

    Cell cell;
    cell.name = group.names.front();
    cell.area = optional_number(group, "area", 1.0).value_or(0.0);
    cell.cell_leakage_power = optional_number(group, "cell_leakage_power", units_.leakage);

    for (const Group* pg : group.children("pg_pin")) {
        if (pg->names.empty())
            fail(pg->line, "cell " + cell.name + ": pg_pin without a name");
        cell.pg_pins.push_back({pg->names.front(), text(*pg, "pg_type"), text(*pg, "voltage_name")});
    }

    for (const Group* leakage : group.children("leakage_power")) {
        const Attribute* value = leakage->attribute("value");
        if (value == nullptr)
            fail(leakage->line, "cell " + cell.name + ": leakage_power without a value");
        cell.leakage.push_back({text(*leakage, "when"), number(*value) * units_.leakage});
    }

    for (const Group* pin : group.children("pin"))
        read_pins(*pin, cell, cell.pins);
    return cell;
}

Library Reader::read(const Group& group) {
    if (group.type != "library")
        fail(group.line, "expected a library group, found " + group.type);

    Library model;
    if (!group.names.empty())
        model.name = group.names.front();

    read_units(group);
    read_conventions(group, model.conventions);
    read_conditions(group, model);
    read_templates(group);

    for (const Group* cell : group.children("cell"))
        model.cells.push_back(read_cell(*cell));
    return model;
}

}  // namespace

// Entry points

Group parse_liberty_text(const std::string& text, const std::string& source_name) {
    Parser parser(text, source_name);
    return parser.parse_file();
}

Group parse_liberty_file(const std::string& path) {
    return parse_liberty_text(read_whole_file(path), path);
}

Library read_library(const Group& library, const std::string& source_name) {
    Reader reader(source_name);
    return reader.read(library);
}

Library read_library_file(const std::string& path) {
    return read_library(parse_liberty_file(path), path);
}

double slew_index(const Conventions& conventions, double real_slew_ns) {
    return real_slew_ns / conventions.slew_derate;
}

double real_slew(const Conventions& conventions, double table_value_ns) {
    return table_value_ns * conventions.slew_derate;
}

Lookup lookup_arc(const Conventions& conventions, const TimingArc& arc,
                  const std::string& table, double real_input_slew_ns, double load_pf) {
    const auto found = arc.tables.find(table);
    if (found == arc.tables.end())
        throw std::runtime_error("arc from " + arc.related_pin + " has no " + table + " table");

    Lookup result = lookup(found->second, slew_index(conventions, real_input_slew_ns), load_pf);
    if (table == "rise_transition" || table == "fall_transition")
        result.value = real_slew(conventions, result.value);
    return result;
}

}  // namespace esker::timing
