// Stack reader and slab solve tests
#include "stack/stack.h"

#include "expect_failure.h"
#include "kit_files.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

namespace fs = std::filesystem;
using esker::stack::Extract;
using esker::stack::PlateLine;
using esker::stack::Slab;
using esker::stack::Stack;
using esker::stack::epsilon0;
using esker::stack::read_extract;
using esker::stack::read_stack;
using esker::stack::stack_report;

namespace {

const Stack& kit_stack(const std::string& variant) {
    static std::map<std::string, Stack> stacks;
    auto found = stacks.find(variant);
    if (found == stacks.end())
        found = stacks.emplace(variant, read_stack(kit_tech(), variant)).first;
    return found->second;
}

const Slab& slab(const Stack& stack, const std::string& name) {
    for (const Slab& candidate : stack.slabs)
        if (candidate.name == name)
            return candidate;
    throw std::runtime_error("no slab " + name);
}

void expect_permittivity(const Stack& stack, const std::string& name, double expected, double tolerance) {
    const double value = slab(stack, name).permittivity;
    std::cout << "  " << name << " eps r = " << value << " (expect " << expected << ")\n";
    EXPECT_NEAR(value, expected, tolerance) << name;
}

void expect_used_lines(const Stack& stack) {
    for (const PlateLine& line : stack.plate_lines) {
        if (!line.used)
            continue;
        EXPECT_LT(std::fabs(line.relative_error), 1e-3)
            << line.upper << " over " << (line.lower.empty() ? "substrate" : line.lower);
    }
}

double largest_residual(const Stack& stack, const PlateLine** worst) {
    double largest = 0.0;
    for (const PlateLine& line : stack.plate_lines)
        if (!line.used && std::fabs(line.relative_error) >= largest) {
            largest = std::fabs(line.relative_error);
            *worst = &line;
        }
    return largest;
}

// Folder under the system temporary path, removed with everything in it
class ScratchFolder {
public:
    ScratchFolder() {
        static int count = 0;
        const auto stamp = std::chrono::steady_clock::now().time_since_epoch().count();
        path_ = fs::temp_directory_path() /
                ("esker_stack_" + std::to_string(getpid()) + "_" + std::to_string(++count) + "_" +
                 std::to_string(stamp));
        fs::create_directories(path_);
    }
    ~ScratchFolder() {
        std::error_code error;
        fs::remove_all(path_, error);
    }
    ScratchFolder(const ScratchFolder&) = delete;
    ScratchFolder& operator=(const ScratchFolder&) = delete;

    std::string file(const std::string& name) const { return (path_ / name).string(); }

private:
    fs::path path_;
};

std::vector<std::string> kit_lines() {
    std::ifstream stream(kit_tech());
    if (!stream)
        throw std::runtime_error("cannot open " + kit_tech());
    std::vector<std::string> lines;
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    return lines;
}

// Write the kit's file with line number replaced by text, or removed when text is empty
std::string edited_copy(const ScratchFolder& folder, int number, const std::string& text) {
    std::vector<std::string> lines = kit_lines();
    const std::string path = folder.file("sky130A.tech");
    std::ofstream stream(path);
    for (std::size_t i = 0; i < lines.size(); ++i) {
        if (static_cast<int>(i) + 1 != number)
            stream << lines[i] << '\n';
        else if (!text.empty())
            stream << text << '\n';
    }
    return path;
}

// Replace the last word of a line, keeping its indentation
std::string with_value(const std::string& text, double value) {
    const std::size_t end = text.find_last_not_of(" \t\r");
    const std::size_t start = text.find_last_of(" \t", end) + 1;
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6f", value);
    return text.substr(0, start) + buffer;
}

// Substrate capacitance of met5 that puts the met4 level slab at the given permittivity
double met5_area_for(const Stack& stack, double permittivity) {
    const auto& met4 = stack.plane("met4");
    const Slab& gap = slab(stack, "met4 to met5 gap");
    double elastance = (met4.top - met4.bottom) / (epsilon0 * permittivity) +
                       (gap.top - gap.bottom) / (epsilon0 * gap.permittivity);
    for (const Slab& below : stack.slabs)
        if (below.top <= met4.bottom)
            elastance += (below.top - below.bottom) / (epsilon0 * below.permittivity);
    return 1.0 / elastance;
}

// Substrate capacitance of poly that puts the substrate slab at the given permittivity
double poly_area_for(const Stack& stack, double permittivity) {
    return epsilon0 * permittivity / stack.plane("poly").bottom;
}

}  // namespace

TEST(StackKit, NominalSlabs) {
    const Stack& stack = kit_stack("");
    std::cout << stack_report(stack);
    expect_permittivity(stack, "substrate to poly", 3.91, 0.01);
    expect_permittivity(stack, "li to met1 gap", 4.39, 0.01);
    expect_permittivity(stack, "li level", 3.77, 0.01);
    expect_permittivity(stack, "met1 level", 3.74, 0.01);
    expect_permittivity(stack, "met4 to met5 gap", 3.90, 0.01);
    expect_permittivity(stack, "met5 level", 3.90, 0.01);
    expect_permittivity(stack, "above met5", 3.90, 0.01);
    EXPECT_TRUE(std::isinf(stack.slabs.back().top));
    expect_used_lines(stack);
}

TEST(StackKit, CornerSlabs) {
    const Stack& nominal = kit_stack("");
    const std::pair<const char*, double> corners[] = {{"hrhc", 6.56}, {"lrlc", 2.78}};
    for (const auto& [variant, expected] : corners) {
        const Stack& stack = kit_stack(variant);
        std::cout << "  variant (" << variant << ")\n";
        expect_permittivity(stack, "met4 to met5 gap", expected, 0.01);
        expect_permittivity(stack, "met5 level", expected, 0.01);
        expect_permittivity(stack, "above met5", expected, 0.01);
        expect_used_lines(stack);

        const std::string report = stack_report(stack);
        EXPECT_NE(report.find("(" + std::string(variant) + ")"), std::string::npos);
        EXPECT_NE(report.find("met5 level and the space above met5 take the met4 to met5 gap"), std::string::npos);

        // Check that heights stay and sheet resistance moves
        ASSERT_EQ(stack.planes.size(), nominal.planes.size());
        for (std::size_t i = 0; i < stack.planes.size(); ++i) {
            EXPECT_DOUBLE_EQ(stack.planes[i].bottom, nominal.planes[i].bottom);
            EXPECT_DOUBLE_EQ(stack.planes[i].top, nominal.planes[i].top);
            EXPECT_NE(stack.planes[i].sheet_resistance, nominal.planes[i].sheet_resistance);
        }
    }
}

// The met1 to met2 gap by hand from each variant's own overlap line (133.86, 313.0 and
// 80.4 aF/um^2 over 0.27 um), and the met1 level against a second, independent solve of the
// same equations, so a corner that read another variant's lines can't pass
TEST(StackKit, CornerGapsByHand) {
    const double gap = 2.0061 - 1.7361;
    const std::tuple<const char*, double, double> corners[] = {
        {"", 133.86 * gap / epsilon0, 3.736}, {"hrhc", 313.0 * gap / epsilon0, 3.583}, {"lrlc", 80.4 * gap / epsilon0, 4.286}};
    for (const auto& [variant, expected_gap, expected_level] : corners) {
        const Stack& stack = kit_stack(variant);
        std::cout << "  variant (" << variant << ")\n";
        expect_permittivity(stack, "met1 to met2 gap", expected_gap, 1e-9 * expected_gap);
        expect_permittivity(stack, "met1 level", expected_level, 0.0005);
    }
}

TEST(StackKit, AssumptionInReport) {
    const Stack& stack = kit_stack("nominal");
    ASSERT_EQ(stack.assumptions.size(), 1u);
    std::cout << "  " << stack.assumptions.front() << '\n';
    EXPECT_NE(stack_report(stack).find(stack.assumptions.front()), std::string::npos);
    EXPECT_EQ(stack.variant, "");
}

TEST(StackKit, SheetResistance) {
    const Stack& stack = kit_stack("");
    const std::pair<const char*, double> expected[] = {{"met1", 0.125}, {"li", 12.8}, {"met5", 0.029}};
    for (const auto& [name, value] : expected) {
        std::cout << "  " << name << " sheet resistance " << stack.plane(name).sheet_resistance << " ohm/sq\n";
        EXPECT_NEAR(stack.plane(name).sheet_resistance, value, 1e-12) << name;
    }
}

TEST(StackKit, PlateLines) {
    for (const char* variant : {"", "hrhc", "lrlc"}) {
        const Stack& stack = kit_stack(variant);
        std::size_t used = 0;
        for (const PlateLine& line : stack.plate_lines)
            used += line.used ? 1 : 0;
        EXPECT_EQ(stack.plate_lines.size(), 28u);
        EXPECT_EQ(used, 13u);

        const PlateLine* worst = nullptr;
        const double largest = largest_residual(stack, &worst);
        ASSERT_NE(worst, nullptr);
        std::cout << "  (" << variant << ") largest residual " << 100.0 * largest << " % on " << worst->upper
                  << " over " << worst->lower << '\n';

        // Check that every parsed line of the variant is held
        const Extract extract = read_extract(kit_tech(), variant);
        const std::size_t parsed = extract.heights.size() + extract.resists.size() + extract.area_caps.size() +
                                   extract.overlaps.size() + extract.other_lines.size();
        EXPECT_EQ(stack.other_lines.size() + 2 * stack.planes.size() + stack.plate_lines.size(), parsed);
    }

    const Stack& stack = kit_stack("");
    EXPECT_NE(stack.area_line("poly").line.text.find("defaultareacap"), std::string::npos);
    EXPECT_TRUE(stack.overlap_line("m1", "li1").used);
    EXPECT_FALSE(stack.overlap_line("met3", "met1").used);
    expect_failure([&] { stack.overlap_line("met1", "met3"); }, {"met1 over met3"});
}

TEST(StackNames, PlaneAliases) {
    const Stack& stack = kit_stack("");
    const std::pair<const char*, const char*> names[] = {
        {"met1", "met1"},  {"m1", "met1"},     {"metal1", "met1"},       {"allm1", "met1"},
        {"li", "li"},      {"li1", "li"},      {"locali", "li"},         {"allli", "li"},
        {"poly", "poly"},  {"p", "poly"},      {"polysilicon", "poly"},  {"met5", "met5"},
        {"allm3", "met3"}, {"metal4", "met4"}, {"m2", "met2"},
    };
    for (const auto& [alias, plane] : names) {
        std::cout << "  " << alias << " -> " << stack.plane(alias).name << '\n';
        EXPECT_EQ(stack.plane(alias).name, plane) << alias;
    }
    EXPECT_EQ(stack.plane("allm1").type, "metal1");
}

TEST(StackNames, UnknownLayer) {
    const Stack& stack = kit_stack("");
    expect_failure([&] { stack.plane("met9"); }, {"unknown layer", "met9"});
    expect_failure([&] { stack.area_line("diff"); }, {"unknown layer", "diff"});
}

TEST(StackNames, SlabAtInterface) {
    const Stack& stack = kit_stack("");
    const auto& met1 = stack.plane("met1");
    const std::pair<double, const char*> points[] = {
        {0.0, "substrate to poly"},
        {met1.bottom, "met1 level"},
        {met1.top, "met1 to met2 gap"},
        {0.5 * (met1.bottom + met1.top), "met1 level"},
        {stack.plane("met5").top, "above met5"},
        {100.0, "above met5"},
    };
    for (const auto& [z, name] : points) {
        const std::string found = stack.slabs[stack.slab_at(z)].name;
        std::cout << "  z = " << z << " um in " << found << '\n';
        EXPECT_EQ(found, name) << "at z = " << z;
    }
    expect_failure([&] { stack.slab_at(-0.1); }, {"no slab"});
}

TEST(StackErrors, MissingPolyArea) {
    const auto& line = kit_stack("").area_line("poly").line;
    ASSERT_NE(line.text.find("*poly"), std::string::npos);
    ScratchFolder folder;
    const std::string path = edited_copy(folder, line.number, "");
    expect_failure([&] { read_stack(path, ""); }, {path, "defaultareacap", "for poly"});
}

TEST(StackErrors, GarbledLine) {
    const auto& line = kit_stack("").overlap_line("met2", "met1").line;
    ScratchFolder folder;
    const std::string garbled = edited_copy(folder, line.number, " defaultoverlap allm2 metal2 allm1 metal1 abc");
    expect_failure([&] { read_stack(garbled, ""); },
                   {garbled + ":" + std::to_string(line.number), "'abc' is not a number"});

    const auto& height = kit_stack("").plane("met1").height_line;
    const std::string short_line = edited_copy(folder, height.number, " height allm1 1.3761");
    expect_failure([&] { read_stack(short_line, ""); },
                   {short_line + ":" + std::to_string(height.number), "height needs"});
}

TEST(StackErrors, UnknownVariant) {
    expect_failure([] { read_stack(kit_tech(), "nosuch"); }, {kit_tech(), "unknown variant 'nosuch'"});
}

TEST(StackErrors, PermittivityTooHigh) {
    const Stack& nominal = kit_stack("");
    const auto& line = nominal.area_line("poly").line;
    ScratchFolder folder;
    const std::string path = edited_copy(folder, line.number, with_value(line.text, poly_area_for(nominal, 15.01)));
    expect_failure([&] { read_stack(path, ""); },
                   {"substrate to poly", "15.010", "outside 1 to 15", path + ":" + std::to_string(line.number)});
}

TEST(StackErrors, PermittivityTooLow) {
    const Stack& nominal = kit_stack("");
    const auto& line = nominal.area_line("met5").line;
    ScratchFolder folder;
    const std::string path = edited_copy(folder, line.number, with_value(line.text, met5_area_for(nominal, 0.99)));
    expect_failure([&] { read_stack(path, ""); },
                   {"met4 level", "0.990", "outside 1 to 15", path + ":" + std::to_string(line.number)});
}

TEST(StackErrors, PermittivityJustInside) {
    const Stack& nominal = kit_stack("");
    ScratchFolder folder;

    const auto& poly = nominal.area_line("poly").line;
    const std::string high = edited_copy(folder, poly.number, with_value(poly.text, poly_area_for(nominal, 14.99)));
    expect_permittivity(read_stack(high, ""), "substrate to poly", 14.99, 1e-4);

    const auto& met5 = nominal.area_line("met5").line;
    const std::string low = edited_copy(folder, met5.number, with_value(met5.text, met5_area_for(nominal, 1.01)));
    expect_permittivity(read_stack(low, ""), "met4 level", 1.01, 1e-4);
}
