// SPEF writer and reader
#include "interconnect/spef.h"

#include "config/text_file.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <locale>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace esker::interconnect {

namespace {

// units written to the header
constexpr double femtofarad = 1e-15;
constexpr double picosecond = 1e-12;

// a value in a unit of the header; 12 digits keep a read-back exact to far below 1e-9
std::string number(double value, double unit) {
    std::ostringstream text;
    text.imbue(std::locale::classic());
    text << std::setprecision(12) << value / unit;
    return text.str();
}

std::string quoted(const std::string& text) {
    std::string result = "\"";
    for (char symbol : text) {
        if (symbol == '"' || symbol == '\\') result += '\\';
        result += symbol;
    }
    return result + "\"";
}

// names go into the file as bare words
void check_name(const std::string& name, const std::string& what) {
    if (name.empty()) throw std::runtime_error("SPEF " + what + " is empty");
    bool plain = name[0] != '*';
    for (char symbol : name) plain = plain && !std::isspace(static_cast<unsigned char>(symbol)) && symbol != '"';
    if (!plain) throw std::runtime_error("SPEF " + what + " '" + name + "' is not a plain name");
}

}  // namespace

DetailedNet detailed_net(const Ladder& wire, const std::string& name, const Connection& driver,
                         const Connection& load) {
    const std::size_t nodes = wire.capacitance.size();
    if (nodes < 2 || wire.resistance.size() + 1 != nodes)
        throw std::runtime_error("net " + name + ": a ladder needs at least two nodes and one resistor fewer");

    DetailedNet net;
    net.name = name;
    net.connections = {driver, load};

    // node names along the ladder
    std::vector<std::string> node_names;
    node_names.push_back(driver.pin);
    for (std::size_t node = 1; node + 1 < nodes; ++node) node_names.push_back(name + ":" + std::to_string(node));
    node_names.push_back(load.pin);

    for (std::size_t node = 0; node < nodes; ++node) {
        net.capacitors.push_back({node_names[node], wire.capacitance[node]});
        net.total_capacitance += wire.capacitance[node];
    }
    for (std::size_t segment = 0; segment + 1 < nodes; ++segment)
        net.resistors.push_back({{node_names[segment], node_names[segment + 1]}, wire.resistance[segment]});
    return net;
}

ReducedNet reduced_net(const Pi& pi, double elmore, const std::string& name, const std::string& driver,
                       const std::string& cell, const std::string& load) {
    ReducedNet net;
    net.name = name;
    net.total_capacitance = pi.near + pi.far;
    net.driver = driver;
    net.cell = cell;
    net.pi = pi;
    net.loads = {{load, elmore}};
    return net;
}

std::string write_spef(const Spef& spef) {
    std::ostringstream text;
    text << "*SPEF \"IEEE 1481-1998\"\n"
         << "*DESIGN " << quoted(spef.design) << "\n"
         << "*DATE \"not recorded\"\n"
         << "*VENDOR \"esker-pi\"\n"
         << "*PROGRAM " << quoted(spef.program) << "\n"
         << "*VERSION \"not recorded\"\n"
         << "*DESIGN_FLOW \"NAME_SCOPE LOCAL\"\n"
         << "*DIVIDER /\n"
         << "*DELIMITER :\n"
         << "*BUS_DELIMITER [ ]\n"
         << "*T_UNIT 1 PS\n"
         << "*C_UNIT 1 FF\n"
         << "*R_UNIT 1 OHM\n"
         << "*L_UNIT 1 HENRY\n";

    for (const DetailedNet& net : spef.detailed) {
        check_name(net.name, "net name");
        text << "\n*D_NET " << net.name << " " << number(net.total_capacitance, femtofarad) << "\n";

        text << "*CONN\n";
        for (const Connection& connection : net.connections) {
            check_name(connection.pin, "pin of net " + net.name);
            if (connection.direction != 'I' && connection.direction != 'O' && connection.direction != 'B')
                throw std::runtime_error("net " + net.name + ": pin " + connection.pin + " has direction '" +
                                         std::string(1, connection.direction) + "', not I, O or B");
            text << "*I " << connection.pin << " " << connection.direction;
            if (!connection.cell.empty()) {
                // a driving cell on an input would be lost on the way back
                if (connection.direction == 'I')
                    throw std::runtime_error("net " + net.name + ": input pin " + connection.pin +
                                             " cannot carry a driving cell");
                check_name(connection.cell, "cell of pin " + connection.pin);
                text << " *D " << connection.cell;
            }
            text << "\n";
        }

        text << "*CAP\n";
        int id = 1;
        for (const auto& [node, capacitance] : net.capacitors) {
            check_name(node, "node of net " + net.name);
            text << id++ << " " << node << " " << number(capacitance, femtofarad) << "\n";
        }

        text << "*RES\n";
        id = 1;
        for (const auto& [nodes, resistance] : net.resistors) {
            check_name(nodes.first, "node of net " + net.name);
            check_name(nodes.second, "node of net " + net.name);
            text << id++ << " " << nodes.first << " " << nodes.second << " " << number(resistance, 1.0) << "\n";
        }
        text << "*END\n";
    }

    for (const ReducedNet& net : spef.reduced) {
        check_name(net.name, "net name");
        check_name(net.driver, "driver of net " + net.name);
        check_name(net.cell, "cell of net " + net.name);
        if (net.loads.empty()) throw std::runtime_error("net " + net.name + " has no load for *RC");
        text << "\n*R_NET " << net.name << " " << number(net.total_capacitance, femtofarad) << "\n"
             << "*DRIVER " << net.driver << "\n"
             << "*CELL " << net.cell << "\n"
             << "*C2_R1_C1 " << number(net.pi.near, femtofarad) << " " << number(net.pi.resistance, 1.0) << " "
             << number(net.pi.far, femtofarad) << "\n"
             << "*LOADS\n";
        for (const auto& [pin, elmore] : net.loads) {
            check_name(pin, "load of net " + net.name);
            text << "*RC " << pin << " " << number(elmore, picosecond) << "\n";
        }
        text << "*END\n";
    }
    return text.str();
}

void write_spef_file(const Spef& spef, const std::string& path) { config::write_text(path, write_spef(spef)); }

namespace {

struct Word {
    std::string text;
    bool quoted = false;
};

// Parses one SPEF text line by line
class Reader {
public:
    Reader(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    Spef read() {
        std::istringstream lines(text_);
        std::string line;
        bool blank = true;
        while (std::getline(lines, line)) {
            ++line_;
            words_ = split(line);
            if (words_.empty()) continue;
            blank = false;
            take_line();
        }

        // end of file
        if (blank) throw std::runtime_error(source_ + ": the file is empty");
        if (state_ == State::detailed || state_ == State::reduced)
            fail(net_line_, kind_ + " " + net_name_ + " is not closed by *END before the end of the file");
        if (nets_ == 0) {
            check_header();
            fail(line_, "the file holds no net");
        }
        return spef_;
    }

private:
    enum class State { header, outside, detailed, reduced };

    [[noreturn]] void fail(int line, const std::string& what) const {
        throw std::runtime_error(source_ + ":" + std::to_string(line) + ": " + what);
    }

    [[noreturn]] void fail(const std::string& what) const { fail(line_, what); }

    std::vector<Word> split(const std::string& line) const {
        std::vector<Word> words;
        std::size_t at = 0;
        while (at < line.size()) {
            const char symbol = line[at];
            if (std::isspace(static_cast<unsigned char>(symbol))) {
                ++at;
                continue;
            }

            // a comment runs to the end of the line
            if (line.compare(at, 2, "//") == 0) break;

            Word word;
            if (symbol == '"') {
                word.quoted = true;
                ++at;
                while (at < line.size() && line[at] != '"') {
                    if (line[at] == '\\' && at + 1 < line.size()) ++at;
                    word.text += line[at++];
                }
                if (at == line.size()) fail("unterminated quoted string");
                ++at;
            } else {
                while (at < line.size() && !std::isspace(static_cast<unsigned char>(line[at]))) word.text += line[at++];
            }
            words.push_back(word);
        }
        return words;
    }

    const std::string& keyword() const { return words_[0].text; }

    void need_count(std::size_t count) const {
        if (words_.size() != count)
            fail(std::to_string(count) + " fields expected, " + std::to_string(words_.size()) + " found");
    }

    double value(std::size_t index) const {
        const Word& word = words_[index];
        if (word.quoted || word.text.empty()) fail("'" + word.text + "' is not a number");
        errno = 0;
        char* end = nullptr;
        const double result = std::strtod(word.text.c_str(), &end);
        if (end != word.text.c_str() + word.text.size() || errno == ERANGE || !std::isfinite(result))
            fail("'" + word.text + "' is not a number");
        return result;
    }

    void check_id(std::size_t index) const {
        const std::string& text = words_[index].text;
        if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos || text == "0" ||
            text.size() > 9)
            fail("'" + text + "' is not an element id");
    }

    std::string name(std::size_t index) const {
        const Word& word = words_[index];
        if (word.quoted || word.text.empty() || word.text[0] == '*')
            fail("'" + word.text + "' is not a name");
        return word.text;
    }

    std::string quoted_text() const {
        need_count(2);
        if (!words_[1].quoted) fail(keyword() + " needs a quoted string");
        return words_[1].text;
    }

    void take_line() {
        if (keyword() == "*D_NET" || keyword() == "*R_NET") {
            begin_net();
            return;
        }
        switch (state_) {
            case State::header: take_header(); break;
            case State::outside: fail("'" + keyword() + "' outside a net"); break;
            case State::detailed: take_detailed(); break;
            case State::reduced: take_reduced(); break;
        }
    }

    // header keywords and their units
    void take_header() {
        const std::string& word = keyword();
        static const std::set<std::string> known = {
            "*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
            "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"};
        if (!known.count(word)) fail("'" + word + "' is not a header keyword this reader knows");
        if (!seen_.insert(word).second) fail(word + " appears twice in the header");

        if (word == "*SPEF" || word == "*DATE" || word == "*VENDOR" || word == "*VERSION") {
            quoted_text();
        } else if (word == "*DESIGN") {
            spef_.design = quoted_text();
        } else if (word == "*PROGRAM") {
            spef_.program = quoted_text();
        } else if (word == "*DESIGN_FLOW") {
            if (words_.size() < 2) fail("*DESIGN_FLOW needs at least one quoted string");
            for (std::size_t index = 1; index < words_.size(); ++index)
                if (!words_[index].quoted) fail("*DESIGN_FLOW needs quoted strings");
        } else if (word == "*DIVIDER" || word == "*DELIMITER") {
            need_count(2);
            const std::string& symbol = words_[1].text;
            if (symbol != "." && symbol != "/" && symbol != "|" && symbol != ":")
                fail(word + " '" + symbol + "' is not one of . / | :");
        } else if (word == "*BUS_DELIMITER") {
            if (words_.size() != 2 && words_.size() != 3) fail("*BUS_DELIMITER needs one or two fields");
        } else {
            need_count(3);
            const double scale = value(1);
            if (!(scale > 0.0)) fail(word + " needs a positive scale");
            const std::map<std::string, std::map<std::string, double>> units = {
                {"*T_UNIT", {{"NS", 1e-9}, {"PS", 1e-12}}},
                {"*C_UNIT", {{"PF", 1e-12}, {"FF", 1e-15}}},
                {"*R_UNIT", {{"OHM", 1.0}, {"KOHM", 1e3}}},
                {"*L_UNIT", {{"HENRY", 1.0}, {"MH", 1e-3}, {"UH", 1e-6}}}};
            const auto& choices = units.at(word);
            const auto unit = choices.find(words_[2].text);
            if (unit == choices.end()) fail(word + " unit '" + words_[2].text + "' is not known");
            if (word == "*T_UNIT") time_unit_ = scale * unit->second;
            if (word == "*C_UNIT") capacitance_unit_ = scale * unit->second;
            if (word == "*R_UNIT") resistance_unit_ = scale * unit->second;
        }
    }

    // the first net closes the header
    void check_header() const {
        for (const char* word : {"*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT"})
            if (!seen_.count(word))
                fail(first_net_line_ ? first_net_line_ : line_, "the header has no " + std::string(word));
    }

    void begin_net() {
        if (state_ == State::detailed || state_ == State::reduced)
            fail(keyword() + " begins inside " + kind_ + " " + net_name_ + " from line " + std::to_string(net_line_) +
                 ", which has no *END");
        if (state_ == State::header) {
            first_net_line_ = line_;
            check_header();
        }
        need_count(3);
        kind_ = keyword();
        net_name_ = name(1);
        net_line_ = line_;
        section_ = "";
        ++nets_;
        if (kind_ == "*D_NET") {
            state_ = State::detailed;
            spef_.detailed.emplace_back();
            spef_.detailed.back().name = net_name_;
            spef_.detailed.back().total_capacitance = value(2) * capacitance_unit_;
        } else {
            state_ = State::reduced;
            spef_.reduced.emplace_back();
            spef_.reduced.back().name = net_name_;
            spef_.reduced.back().total_capacitance = value(2) * capacitance_unit_;
        }
    }

    // move to the next section, in the order given
    void enter(const std::vector<std::string>& order) {
        const std::string& word = keyword();
        std::size_t now = 0;
        while (now < order.size() && order[now] != section_) ++now;
        std::size_t next = 0;
        while (next < order.size() && order[next] != word) ++next;
        const std::size_t start = section_.empty() ? 0 : now + 1;
        if (next < start) fail(word + " comes after " + section_ + " in " + kind_ + " " + net_name_);
        if (next > start)
            fail(kind_ + " " + net_name_ + " has no " + order[start] + " before " + word);
        section_ = word;
    }

    void take_detailed() {
        DetailedNet& net = spef_.detailed.back();
        const std::string& word = keyword();
        static const std::vector<std::string> order = {"*CONN", "*CAP", "*RES", "*END"};

        if (word == "*CONN" || word == "*CAP" || word == "*RES" || word == "*END") {
            need_count(1);
            enter(order);
            if (word == "*END") state_ = State::outside;
            return;
        }

        // entries of the open section
        if (section_.empty()) {
            fail("*D_NET " + net_name_ + " has no *CONN before this line");
        } else if (section_ == "*CONN") {
            if (word != "*I") fail("'" + word + "' is not a *CONN entry this reader knows");
            if (words_.size() != 3 && words_.size() != 5)
                fail("*I needs a pin and a direction, and may add *D and a cell");
            Connection connection;
            connection.pin = name(1);
            const std::string& direction = words_[2].text;
            if (direction != "I" && direction != "O" && direction != "B")
                fail("direction '" + direction + "' is not I, O or B");
            connection.direction = direction[0];
            if (words_.size() == 5) {
                if (words_[3].text != "*D") fail("'" + words_[3].text + "' is not *D");
                connection.cell = name(4);
            }
            net.connections.push_back(connection);
        } else if (section_ == "*CAP") {
            if (word[0] == '*') fail("'" + word + "' is not a keyword of a *D_NET");
            need_count(3);
            check_id(0);
            net.capacitors.push_back({name(1), value(2) * capacitance_unit_});
        } else if (section_ == "*RES") {
            if (word[0] == '*') fail("'" + word + "' is not a keyword of a *D_NET");
            need_count(4);
            check_id(0);
            net.resistors.push_back({{name(1), name(2)}, value(3) * resistance_unit_});
        } else {
            fail("'" + word + "' is not a keyword of a *D_NET");
        }
    }

    void take_reduced() {
        ReducedNet& net = spef_.reduced.back();
        const std::string& word = keyword();
        static const std::vector<std::string> order = {"*DRIVER", "*CELL", "*C2_R1_C1", "*LOADS", "*END"};

        if (word == "*RC") {
            if (section_ != "*LOADS") fail("*RC before *LOADS in *R_NET " + net_name_);
            need_count(3);
            net.loads.push_back({name(1), value(2) * time_unit_});
            return;
        }
        bool known = false;
        for (const std::string& section : order) known = known || section == word;
        if (!known) fail("'" + word + "' is not a keyword of an *R_NET");

        if (word == "*END" && section_ == "*LOADS" && net.loads.empty())
            fail("*R_NET " + net_name_ + " has no *RC under *LOADS");
        enter(order);
        if (word == "*DRIVER") {
            need_count(2);
            net.driver = name(1);
        } else if (word == "*CELL") {
            need_count(2);
            net.cell = name(1);
        } else if (word == "*C2_R1_C1") {
            need_count(4);
            net.pi.near = value(1) * capacitance_unit_;
            net.pi.resistance = value(2) * resistance_unit_;
            net.pi.far = value(3) * capacitance_unit_;
        } else if (word == "*LOADS") {
            need_count(1);
        } else {
            need_count(1);
            state_ = State::outside;
        }
    }

    const std::string& text_;
    std::string source_;
    Spef spef_;
    std::vector<Word> words_;
    int line_ = 0;
    State state_ = State::header;
    std::set<std::string> seen_;
    int first_net_line_ = 0;
    int nets_ = 0;

    // the open net
    std::string kind_;
    std::string net_name_;
    int net_line_ = 0;
    std::string section_;

    double time_unit_ = picosecond;
    double capacitance_unit_ = femtofarad;
    double resistance_unit_ = 1.0;
};

}  // namespace

Spef read_spef(const std::string& text, const std::string& source_name) {
    return Reader(text, source_name).read();
}

Spef read_spef_file(const std::string& path) { return read_spef(config::read_text(path), path); }

}  // namespace esker::interconnect
