// Magic tech file reader
#include "stack/stack.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>

namespace esker::stack {

namespace {

const std::set<std::string> needed_sections = {"planes", "types", "contact", "aliases", "extract"};

std::vector<std::string> split_words(const std::string& text) {
    std::vector<std::string> words;
    std::istringstream stream(text);
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

std::vector<std::string> split_commas(const std::string& text) {
    std::vector<std::string> items;
    std::size_t start = 0;
    while (true) {
        const std::size_t comma = text.find(',', start);
        items.push_back(text.substr(start, comma - start));
        if (comma == std::string::npos)
            break;
        start = comma + 1;
    }
    return items;
}

std::string where(const TechLine& line) {
    return line.file + ":" + std::to_string(line.number);
}

[[noreturn]] void fail(const TechLine& line, const std::string& message) {
    throw std::runtime_error(where(line) + ": " + message + " (" + line.text + ")");
}

double number(const TechLine& line, const std::string& word, const std::string& what) {
    const char* begin = word.c_str();
    char* end = nullptr;
    const double value = std::strtod(begin, &end);
    if (word.empty() || *end != '\0' || !std::isfinite(value))
        fail(line, what + " '" + word + "' is not a number");
    return value;
}

// Read logical lines, joining backslash continuations and numbering each by its first line
class LineReader {
public:
    explicit LineReader(const std::string& path) : path_(path), stream_(path) {
        if (!stream_)
            throw std::runtime_error(path + ": cannot open the tech file");
    }

    bool next(TechLine& line) {
        std::string text;
        if (!std::getline(stream_, text))
            return false;
        ++count_;
        line.file = path_;
        line.number = count_;
        trim_end(text);
        while (!text.empty() && text.back() == '\\') {
            text.pop_back();
            std::string more;
            if (!std::getline(stream_, more))
                break;
            ++count_;
            trim_end(more);
            text += " " + more;
        }
        line.text = text.substr(std::min(text.size(), text.find_first_not_of(" \t")));
        return true;
    }

private:
    static void trim_end(std::string& text) {
        while (!text.empty() && (text.back() == '\r' || text.back() == ' ' || text.back() == '\t'))
            text.pop_back();
    }

    std::string path_;
    std::ifstream stream_;
    int count_ = 0;
};

// A variant list as written, (),(orig),(si) or *
std::vector<std::string> variant_list(const TechLine& line, const std::string& text) {
    std::vector<std::string> names;
    for (const std::string& item : split_commas(text)) {
        if (item.size() < 2 || item.front() != '(' || item.back() != ')')
            fail(line, "variant '" + item + "' is not written as (name)");
        names.push_back(item.substr(1, item.size() - 2));
    }
    return names;
}

std::string normal_variant(const std::string& variant) {
    if (variant == "nominal" || variant == "()")
        return "";
    if (variant.size() >= 2 && variant.front() == '(' && variant.back() == ')')
        return variant.substr(1, variant.size() - 2);
    return variant;
}

std::string variant_label(const std::string& name) {
    return "(" + name + ")";
}

// Split a layer field such as (allli)/locali into the list and its plane
std::pair<std::string, std::string> split_plane(const std::string& field) {
    const std::size_t slash = field.rfind('/');
    if (slash == std::string::npos)
        return {field, ""};
    const std::string plane = field.substr(slash + 1);
    if (plane.find_first_of(",()") != std::string::npos)
        return {field, ""};
    return {field.substr(0, slash), plane};
}

class ExtractParser {
public:
    ExtractParser(Extract& extract) : extract_(extract) {}

    void planes(const TechLine& line, const std::vector<std::string>& words) {
        if (words.size() != 1)
            fail(line, "a plane line holds one comma-separated list of names");
        const auto names = split_commas(words[0]);
        for (const std::string& name : names)
            extract_.names.plane_of_name[name] = names.front();
    }

    void types(const TechLine& line, const std::vector<std::string>& words) {
        if (words.size() != 2)
            fail(line, "a type line holds a plane and a list of names");
        std::string plane = words[0];
        if (!plane.empty() && plane.front() == '-')
            plane.erase(0, 1);
        auto found = extract_.names.plane_of_name.find(plane);
        if (found == extract_.names.plane_of_name.end())
            fail(line, "unknown plane '" + plane + "'");

        const auto names = split_commas(words[1]);
        const std::string& first = names.front();
        for (const std::string& name : names) {
            extract_.names.type_of_name[name] = first;
            extract_.names.type_names[first].push_back(name);
        }
        extract_.names.plane_of_type[first] = found->second;
    }

    // Read a contact type and its residues, skipping stackable lines
    void contact(const std::vector<std::string>& words) {
        if (words.size() < 3 || words[0] == "stackable")
            return;
        const auto& type_of = extract_.names.type_of_name;
        auto contact = type_of.find(words[0]);
        if (contact == type_of.end())
            return;
        for (std::size_t i = 1; i < words.size(); ++i) {
            auto residue = type_of.find(words[i]);
            if (residue != type_of.end())
                extract_.names.contact_residues[contact->second].insert(residue->second);
        }
    }

    void aliases(const TechLine& line, const std::vector<std::string>& words) {
        if (words.size() != 2)
            fail(line, "an alias line holds a name and a list of layers");
        extract_.names.alias_text[words[0]] = words[1];
        extract_.names.alias_order.push_back(words[0]);
    }

    // Style and variant directives decide which of the following lines apply
    void extract(const TechLine& line, const std::vector<std::string>& words) {
        const std::string& keyword = words[0];
        if (keyword == "style") {
            in_style_ = words.size() >= 2 && words[1] == "ngspice";
            active_ = true;
            if (!in_style_)
                return;
            found_style_ = true;
            extract_.variants = {""};
            if (words.size() >= 4 && words[2] == "variants")
                extract_.variants = variant_list(line, join(words, 3));
            else if (words.size() != 2)
                fail(line, "style line is not 'style ngspice variants LIST'");
            check_variant(line);
            return;
        }
        if (!in_style_)
            return;
        if (keyword == "variants") {
            if (words.size() < 2)
                fail(line, "variants needs a list or *");
            const std::string list = join(words, 1);
            if (list == "*") {
                active_ = true;
                return;
            }
            active_ = false;
            for (const std::string& name : variant_list(line, list))
                active_ = active_ || name == extract_.variant;
            return;
        }
        if (!active_)
            return;

        if (keyword == "height")
            height(line, words);
        else if (keyword == "resist")
            resist(line, words);
        else if (keyword == "defaultareacap")
            area_cap(line, words);
        else if (keyword == "defaultoverlap")
            overlap(line, words);
        else
            extract_.other_lines.push_back(line);
    }

    void finish() const {
        if (!found_style_)
            throw std::runtime_error(extract_.path + ": the extract section has no style ngspice");
    }

private:
    static std::string join(const std::vector<std::string>& words, std::size_t from) {
        std::string text;
        for (std::size_t i = from; i < words.size(); ++i)
            text += words[i];
        return text;
    }

    void check_variant(const TechLine& line) const {
        for (const std::string& name : extract_.variants)
            if (name == extract_.variant)
                return;
        std::string known;
        for (const std::string& name : extract_.variants)
            known += (known.empty() ? "" : " ") + variant_label(name);
        fail(line, "unknown variant '" + extract_.variant + "', style ngspice has " + known);
    }

    std::set<std::string> layers(const TechLine& line, const std::string& list) const {
        try {
            return extract_.names.resolve(list);
        } catch (const std::runtime_error& error) {
            fail(line, error.what());
        }
    }

    std::string plane(const TechLine& line, const std::string& name) const {
        auto found = extract_.names.plane_of_name.find(name);
        if (found == extract_.names.plane_of_name.end())
            fail(line, "unknown plane '" + name + "'");
        return found->second;
    }

    void height(const TechLine& line, const std::vector<std::string>& words) {
        if (words.size() != 4)
            fail(line, "height needs a layer list, z and thickness");
        HeightLine height;
        height.z = number(line, words[2], "height z");
        height.thickness = number(line, words[3], "height thickness");
        height.types = layers(line, words[1]);
        height.line = line;
        extract_.heights.push_back(height);
    }

    void resist(const TechLine& line, const std::vector<std::string>& words) {
        if (words.size() != 3 && words.size() != 4)
            fail(line, "resist needs a layer list, a value and an optional scale");
        ResistLine resist;
        const auto [list, plane_name] = split_plane(words[1]);
        if (words[2] == "None")
            resist.none = true;
        else
            resist.milliohms = number(line, words[2], "resist value");
        if (words.size() == 4)
            number(line, words[3], "resist scale");
        resist.types = layers(line, list);
        if (!plane_name.empty())
            resist.plane = plane(line, plane_name);
        resist.line = line;
        extract_.resists.push_back(resist);
    }

    void area_cap(const TechLine& line, const std::vector<std::string>& words) {
        if (words.size() != 4 && words.size() != 6)
            fail(line, "defaultareacap needs a layer list, its plane, an optional substrate list and plane, and a value");
        AreaCapLine area;
        area.value = number(line, words.back(), "defaultareacap value");
        area.types = layers(line, words[1]);
        area.plane = plane(line, words[2]);
        if (words.size() == 6) {
            area.substrate_types = layers(line, words[3]);
            area.substrate_plane = plane(line, words[4]);
        }
        area.line = line;
        extract_.area_caps.push_back(area);
    }

    void overlap(const TechLine& line, const std::vector<std::string>& words) {
        if (words.size() != 6)
            fail(line, "defaultoverlap needs two layer lists with their planes and a value");
        OverlapLine overlap;
        overlap.value = number(line, words[5], "defaultoverlap value");
        overlap.types = layers(line, words[1]);
        overlap.plane = plane(line, words[2]);
        overlap.lower_types = layers(line, words[3]);
        overlap.lower_plane = plane(line, words[4]);
        overlap.line = line;
        extract_.overlaps.push_back(overlap);
    }

    Extract& extract_;
    bool in_style_ = false;
    bool found_style_ = false;
    bool active_ = true;
};

}  // namespace

std::set<std::string> LayerNames::resolve(const std::string& list) const {
    std::set<std::string> result;
    std::function<void(const std::string&, int)> add = [&](const std::string& text, int depth) {
        if (depth > 32)
            throw std::runtime_error("alias loop through '" + text + "'");
        std::string body = text;
        if (body.size() >= 2 && body.front() == '(' && body.back() == ')')
            body = body.substr(1, body.size() - 2);

        for (std::string item : split_commas(body)) {
            item = split_plane(item).first;
            if (item.empty())
                throw std::runtime_error("empty layer name in '" + text + "'");
            if (item == "space") {
                result.insert(item);
                continue;
            }

            // *X is X with every contact that holds X
            const bool with_contacts = item.front() == '*';
            if (with_contacts)
                item.erase(0, 1);

            auto alias = alias_text.find(item);
            if (alias != alias_text.end() && !with_contacts) {
                add(alias->second, depth + 1);
                continue;
            }
            auto type = type_of_name.find(item);
            if (type == type_of_name.end())
                throw std::runtime_error("unknown layer '" + item + "'");
            result.insert(type->second);
            if (with_contacts)
                for (const auto& [contact, residues] : contact_residues)
                    if (residues.count(type->second))
                        result.insert(contact);
        }
    };
    add(list, 0);
    return result;
}

Extract read_extract(const std::string& tech_path, const std::string& variant) {
    Extract extract;
    extract.path = tech_path;
    extract.variant = normal_variant(variant);
    ExtractParser parser(extract);
    LineReader reader(tech_path);

    std::string section;
    TechLine line;
    while (reader.next(line)) {
        const std::string& text = line.text;
        if (text.empty() || text.front() == '#')
            continue;

        // Skip sections the stack does not need up to their end line
        const bool end = text.compare(0, 3, "end") == 0 && (text.size() == 3 || std::isspace(
                                                                  static_cast<unsigned char>(text[3])));
        if (section.empty()) {
            section = text.substr(0, text.find_first_of(" \t"));
            continue;
        }
        if (end) {
            section.clear();
            continue;
        }
        if (!needed_sections.count(section))
            continue;

        const std::vector<std::string> words = split_words(text);

        if (section == "planes")
            parser.planes(line, words);
        else if (section == "types")
            parser.types(line, words);
        else if (section == "contact")
            parser.contact(words);
        else if (section == "aliases")
            parser.aliases(line, words);
        else
            parser.extract(line, words);
    }
    parser.finish();
    return extract;
}

}  // namespace esker::stack
