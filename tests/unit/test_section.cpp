// Case file and cross-section tests
#include "field/fem.h"
#include "geometry/section.h"
#include "stack/stack.h"

#include "expect_failure.h"
#include "kit_files.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

using esker::geometry::Case;
using esker::geometry::Conductor;
using esker::geometry::Section;
using esker::geometry::Wire;
using esker::geometry::build_section;
using esker::geometry::read_case;
using esker::stack::Stack;
using esker::stack::read_stack;

namespace {

std::string case_path(const std::string& name) {
    return std::string(ESKER_SOURCE_DIR) + "/tests/cases/section/" + name + ".toml";
}

std::string window_case(const std::string& name) {
    return std::string(ESKER_SOURCE_DIR) + "/tests/cases/windows/" + name + ".toml";
}

// The kit's nominal stack, read once; a missing tech file throws in every test that needs it
const Stack& nominal_stack() {
    static const Stack stack = read_stack(kit_tech(), "");
    return stack;
}

void expect_wire(const Wire& wire, const std::string& net, const std::string& layer, double x, double width) {
    std::cout << "  wire " << wire.net << " on " << wire.layer << " at " << wire.x << " width " << wire.width << '\n';
    EXPECT_EQ(wire.net, net);
    EXPECT_EQ(wire.layer, layer);
    EXPECT_DOUBLE_EQ(wire.x, x);
    EXPECT_DOUBLE_EQ(wire.width, width);
}

void expect_build_failure(const std::string& name, const std::vector<std::string>& parts) {
    const std::string path = case_path(name);
    Case study;
    ASSERT_NO_THROW(study = read_case(path)) << path;
    std::vector<std::string> expected = parts;
    expected.push_back(path);
    const Stack& stack = nominal_stack();
    expect_failure([&] { build_section(study, stack); }, expected);
}

void expect_read_failure(const std::string& name, const std::vector<std::string>& parts) {
    const std::string path = case_path(name);
    std::vector<std::string> expected = parts;
    expected.push_back(path);
    expect_failure([&] { read_case(path); }, expected);
}

// Wires on met1 at (x, width)
Case wires_on_met1(const std::vector<std::pair<double, double>>& placements) {
    Case study;
    study.name = "met1 wires";
    study.path = "met1 wires";
    for (std::size_t index = 0; index < placements.size(); ++index)
        study.wires.push_back({"n" + std::to_string(index), "met1", placements[index].first, placements[index].second});
    return study;
}

}  // namespace

TEST(Section, GoodCaseReads) {
    const std::string path = case_path("met1_pair");
    const Case study = read_case(path);
    std::cout << "  " << study.name << ": " << study.description << '\n';
    EXPECT_EQ(study.name, "met1_pair");
    EXPECT_EQ(study.path, path);
    EXPECT_EQ(study.description, "two met1 wires 0.14 um wide, 0.14 um apart");
    EXPECT_EQ(study.variant, "");
    EXPECT_EQ(study.truncation, 0.0);
    EXPECT_TRUE(study.windows.empty());

    // Integer x = 0 is read as a number
    ASSERT_EQ(study.wires.size(), 2u);
    expect_wire(study.wires[0], "a", "met1", 0.0, 0.14);
    expect_wire(study.wires[1], "b", "m1", 0.28, 0.14);
}

TEST(Section, VariantAndTruncationRead) {
    const Case nominal = read_case(case_path("nominal_variant"));
    std::cout << "  " << nominal.name << " variant '" << nominal.variant << "'\n";
    EXPECT_EQ(nominal.variant, "");
    EXPECT_EQ(nominal.description, "");

    const Case corner = read_case(case_path("corner_truncated"));
    std::cout << "  " << corner.name << " variant '" << corner.variant << "', truncation " << corner.truncation
              << " um\n";
    EXPECT_EQ(corner.variant, "hrhc");
    EXPECT_DOUBLE_EQ(corner.truncation, 50.0);
}

TEST(Section, OverlapFails) {
    // met1 and its alias metal1 are one plane, and 0.4 < 0.5 overlaps
    expect_build_failure("overlap", {"wire 2", "overlaps a wire of net a", "met1"});
}

TEST(Section, UnknownLayerFails) { expect_build_failure("unknown_layer", {"wire 1", "met9"}); }

TEST(Section, NegativeWidthFails) { expect_build_failure("negative_width", {"wire 2", "width must be positive"}); }

TEST(Section, ZeroWidthFails) { expect_build_failure("zero_width", {"wire 1", "width must be positive"}); }

TEST(Section, MissingNameFails) { expect_read_failure("no_name", {"'name'"}); }

TEST(Section, MissingWireFails) { expect_read_failure("no_wire", {"[[wire]]"}); }

TEST(Section, WireWithoutWidthFails) { expect_read_failure("wire_without_width", {"wire 2", "'width'"}); }

TEST(Section, UnknownKeyFails) { expect_read_failure("unknown_key", {"unknown key 'thickness'"}); }

TEST(Section, SyntaxErrorFails) { expect_read_failure("syntax_error", {"line 3"}); }

TEST(Section, MissingFileFails) { expect_read_failure("absent", {}); }

TEST(Section, NetOnTwoPlanes) {
    const Section section = build_section(read_case(case_path("two_planes")), nominal_stack());
    ASSERT_EQ(section.conductors.size(), 2u);
    const Conductor& a = section.conductors[0];
    const Conductor& b = section.conductors[1];
    EXPECT_EQ(a.name, "a");
    EXPECT_EQ(b.name, "b");
    ASSERT_EQ(a.rects.size(), 2u);
    ASSERT_EQ(b.rects.size(), 1u);
    for (const auto& rect : a.rects)
        std::cout << "  a: x " << rect.x0 << " to " << rect.x1 << ", z " << rect.z0 << " to " << rect.z1 << '\n';

    // met1 1.3761 to 1.7361, met2 2.0061 to 2.3661 at nominal
    EXPECT_NEAR(a.rects[0].x0, 0.0, 1e-12);
    EXPECT_NEAR(a.rects[0].x1, 0.5, 1e-12);
    EXPECT_NEAR(a.rects[0].z0, 1.3761, 1e-9);
    EXPECT_NEAR(a.rects[0].z1, 1.7361, 1e-9);
    EXPECT_NEAR(a.rects[1].z0, 2.0061, 1e-9);
    EXPECT_NEAR(a.rects[1].z1, 2.3661, 1e-9);
    EXPECT_NEAR(b.rects[0].x0, 1.0, 1e-12);
    EXPECT_NEAR(b.rects[0].x1, 1.14, 1e-12);
    EXPECT_NEAR(b.rects[0].z0, 1.3761, 1e-9);
    EXPECT_NEAR(b.rects[0].z1, 1.7361, 1e-9);

    // Layers are the stack's slabs
    EXPECT_EQ(section.layers.size(), nominal_stack().slabs.size());
    EXPECT_NEAR(section.permittivity_at(1.5), nominal_stack().slabs[nominal_stack().slab_at(1.5)].permittivity,
                1e-12);
}

TEST(Section, TruncationFromStackHeight) {
    // Width 0.14 and spacing 0.14 are under the met5 top 6.6311, so 40 x 6.6311
    const Section section = build_section(read_case(case_path("met1_pair")), nominal_stack());
    std::cout << "  met1 pair truncation " << section.truncation_distance() << " um\n";
    EXPECT_NEAR(section.truncation_distance(), 265.244, 1e-9);
}

TEST(Section, TruncationFromWidthAndSpacing) {
    // One wire 10 um wide: 40 x 10
    const Section wide = build_section(wires_on_met1({{0.0, 10.0}}), nominal_stack());
    std::cout << "  10 um wire truncation " << wide.truncation_distance() << " um\n";
    EXPECT_NEAR(wide.truncation_distance(), 400.0, 1e-9);

    // Two narrow wires 20 um apart: 40 x 20
    const Section apart = build_section(wires_on_met1({{0.0, 0.14}, {20.14, 0.14}}), nominal_stack());
    std::cout << "  20 um spacing truncation " << apart.truncation_distance() << " um\n";
    EXPECT_NEAR(apart.truncation_distance(), 800.0, 1e-9);
}

TEST(Section, ExplicitTruncationWins) {
    const Section section = build_section(read_case(case_path("corner_truncated")), nominal_stack());
    std::cout << "  explicit truncation " << section.truncation_distance() << " um\n";
    EXPECT_DOUBLE_EQ(section.truncation_distance(), 50.0);
}

TEST(Section, TouchingNetsFail) {
    expect_build_failure("touching_nets", {"wire 2", "touches a wire of net a", "shorts"});
}

// Two abutting wires of one net are one 0.28 um wire. The shared edge adds a grid line and
// grades the grid towards it, so the two agree to the discretisation error, not exactly
TEST(Section, AbuttingWiresOfOneNet) {
    const Stack& stack = nominal_stack();
    const Section section = build_section(read_case(case_path("abutting_one_net")), stack);
    ASSERT_EQ(section.conductors.size(), 1u);
    EXPECT_EQ(section.conductors.front().rects.size(), 2u);

    Section single = section;
    single.conductors.front().rects = {{0.0, 0.28, 1.3761, 1.7361}};
    esker::geometry::GridOptions options;
    options.smallest = 0.01;
    const double split = esker::field::solve_fem(section, options).capacitance.matrix(0, 0);
    const double whole = esker::field::solve_fem(single, options).capacitance.matrix(0, 0);
    std::cout << "  abutting " << split << " aF/um, one wire " << whole << " aF/um\n";
    EXPECT_NEAR(split, whole, 1e-3 * whole);
}

TEST(Section, WindowPermittivityReads) {
    const Case study = read_case(window_case("window_permittivity"));
    ASSERT_TRUE(study.window_permittivity);
    std::cout << "  " << study.name << " window permittivity " << *study.window_permittivity << '\n';
    EXPECT_DOUBLE_EQ(*study.window_permittivity, 7.0);
    EXPECT_TRUE(study.windows.empty());
    EXPECT_FALSE(read_case(case_path("met1_pair")).window_permittivity);
}

TEST(Section, WindowPermittivityOutOfRangeFails) {
    for (const std::string name : {"window_permittivity_low", "window_permittivity_high"}) {
        const std::string path = window_case(name);
        expect_failure([&] { read_case(path); }, {path, "window_permittivity outside 1 to 15"});
    }
}

TEST(Section, WindowPermittivityTextFails) {
    const std::string path = window_case("window_permittivity_text");
    expect_failure([&] { read_case(path); }, {path, "'window_permittivity'"});
}

TEST(Section, WindowPermittivityWithWindowFails) {
    const std::string path = window_case("window_permittivity_and_window");
    expect_failure([&] { read_case(path); }, {path, "window_permittivity", "[[window]]"});
}

// Cases that carry their own stack

namespace {

std::string document_case(const std::string& name) {
    return std::string(ESKER_SOURCE_DIR) + "/tests/cases/documents/" + name + ".toml";
}

}  // namespace

TEST(Section, OwnStackReadsAndBuilds) {
    const Case study = read_case(document_case("centred_stripline"));
    ASSERT_TRUE(study.own_stack());
    ASSERT_EQ(study.slabs.size(), 1u);
    EXPECT_DOUBLE_EQ(study.slabs[0].bottom, 0.0);
    EXPECT_TRUE(std::isinf(study.slabs[0].top));
    EXPECT_DOUBLE_EQ(study.slabs[0].permittivity, 3.9);
    ASSERT_TRUE(study.ceiling.has_value());
    EXPECT_DOUBLE_EQ(*study.ceiling, 2.0);
    ASSERT_EQ(study.wires.size(), 1u);
    EXPECT_EQ(study.wires[0].layer, "");
    EXPECT_EQ(study.wires[0].line, 13);

    const Section section = esker::geometry::build_section(study);
    ASSERT_EQ(section.conductors.size(), 1u);
    const auto& strip = section.conductors[0].rects.at(0);
    std::cout << "  strip x " << strip.x0 << " to " << strip.x1 << ", z " << strip.z0 << " to " << strip.z1 << '\n';
    EXPECT_DOUBLE_EQ(strip.x0, -0.5);
    EXPECT_DOUBLE_EQ(strip.x1, 0.5);
    EXPECT_DOUBLE_EQ(strip.z0, 1.0);
    EXPECT_DOUBLE_EQ(strip.z1, 1.0);
    EXPECT_EQ(section.ceiling, study.ceiling);
    ASSERT_EQ(section.windows.size(), 1u);

    // the kit's stack does not place it, nor does its own build take a kit case
    expect_failure([&] { build_section(study, nominal_stack()); }, {"centred_stripline", "its own stack"});
    const Case kit = read_case(case_path("met1_pair"));
    expect_failure([&] { esker::geometry::build_section(kit); }, {"met1_pair", "no stack of its own"});
}

TEST(Section, OwnStackOfTwoSlabs) {
    const Case study = read_case(case_path("own_stack_two_slabs"));
    ASSERT_EQ(study.slabs.size(), 2u);
    EXPECT_DOUBLE_EQ(study.slabs[0].top, 1.0);
    EXPECT_DOUBLE_EQ(study.slabs[1].bottom, 1.0);
    // the ceiling bounds the top slab, as the solvers take it
    EXPECT_TRUE(std::isinf(study.slabs[1].top));
    const Section section = esker::geometry::build_section(study);
    ASSERT_EQ(section.conductors.size(), 2u);
    EXPECT_DOUBLE_EQ(section.permittivity_at(0.5), 4.0);
    EXPECT_DOUBLE_EQ(section.permittivity_at(2.5), 1.0);
}

TEST(Section, OwnStackGarbledFails) { expect_read_failure("own_stack_garbled", {"line 8"}); }

TEST(Section, OwnStackGapFails) {
    expect_read_failure("own_stack_gap", {"line 10", "slab 2", "lacks a slab", "z = 1 to z = 1.5"});
}

TEST(Section, OwnStackClosedTopFails) {
    expect_read_failure("own_stack_closed_top", {"line 5", "slab 1", "lacks a slab", "z = 2 and up"});
}

TEST(Section, OwnStackWireAboveCeilingFails) {
    expect_read_failure("own_stack_outside", {"line 17", "wire 2", "outside every slab", "ceiling"});
}

TEST(Section, OwnStackWireBelowGroundFails) {
    expect_read_failure("own_stack_below", {"line 9", "wire 1", "outside every slab", "ground plane"});
}

TEST(Section, OwnStackWithoutWindowBuilds) {
    const Case study = read_case(case_path("own_stack_no_window"));
    const Section section = esker::geometry::build_section(study);
    EXPECT_TRUE(section.windows.empty());
    EXPECT_EQ(section.conductors.size(), 1u);
}

TEST(Section, OwnStackTopShortOfCeilingFails) {
    expect_read_failure("own_stack_short_of_ceiling", {"line 6", "slab 1", "not at the ceiling"});
}

TEST(Section, OwnStackSlabPastCeilingFails) {
    expect_read_failure("own_stack_ceiling_in_slab", {"line 6", "slab 1", "reaches the ceiling"});
}

TEST(Section, OwnStackOverlappingSlabsFail) {
    expect_read_failure("own_stack_overlapping_slabs", {"line 10", "slab 2", "inside the slab below"});
}

TEST(Section, OwnStackUpsideDownSlabFails) {
    expect_read_failure("own_stack_upside_down", {"line 5", "slab 1", "top must lie above bottom"});
}

TEST(Section, KitCaseWithCeilingFails) {
    expect_read_failure("kit_case_with_ceiling", {"line 4", "ceiling belongs to a case with its own"});
}

TEST(Section, OwnStackCollinearStripsFail) {
    const std::string path = case_path("own_stack_collinear_strips");
    const Case study = read_case(path);
    expect_failure([&] { esker::geometry::build_section(study); }, {path, "line 17", "wire 2", "overlaps"});
}

TEST(Section, OwnStackStripOnFaceFails) {
    const std::string path = case_path("own_stack_strip_on_face");
    const Case study = read_case(path);
    expect_failure([&] { esker::geometry::build_section(study); }, {path, "line 16", "wire 2", "overlaps"});
}

TEST(Section, OwnStackAbuttingStripsBuild) {
    const Section section = esker::geometry::build_section(read_case(case_path("own_stack_abutting_strips")));
    ASSERT_EQ(section.conductors.size(), 1u);
    EXPECT_EQ(section.conductors[0].rects.size(), 2u);
}

TEST(Section, OwnStackWireWithLayerFails) {
    expect_read_failure("own_stack_layer", {"line 9", "wire 1", "unknown key 'layer'"});
}

TEST(Section, OwnStackShortFails) {
    const std::string path = case_path("own_stack_short");
    const Case study = read_case(path);
    expect_failure([&] { esker::geometry::build_section(study); }, {path, "line 16", "wire 2", "meets a wire of net a"});
}
