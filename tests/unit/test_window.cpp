// Hybrid window tests
#include "geometry/section.h"
#include "geometry/window.h"
#include "stack/stack.h"

#include "expect_failure.h"
#include "kit_files.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>
#include <vector>

using esker::geometry::Case;
using esker::geometry::Rect;
using esker::geometry::Region;
using esker::geometry::Section;
using esker::geometry::Window;
using esker::geometry::build_section;
using esker::geometry::check_windows;
using esker::geometry::default_windows;
using esker::geometry::interface_clearance;
using esker::geometry::place_windows;
using esker::geometry::read_case;
using esker::geometry::read_lef_spacings;
using esker::geometry::window_regions;
using esker::stack::Stack;
using esker::stack::read_stack;

namespace {

const std::vector<std::string> routing_planes = {"li", "met1", "met2", "met3", "met4", "met5"};

std::string hd_lef() {
    const char* root = std::getenv("PDK_ROOT");
    return std::string(root && *root ? root : "/opt/pdk") +
           "/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef";
}

std::string source_path(const std::string& relative) { return std::string(ESKER_SOURCE_DIR) + "/" + relative; }

std::string window_case(const std::string& name) { return source_path("tests/cases/windows/" + name); }

const Stack& nominal_stack() {
    static const Stack stack = read_stack(kit_tech(), "");
    return stack;
}

const std::map<std::string, double>& kit_spacings() {
    static const std::map<std::string, double> spacings = read_lef_spacings(hd_lef());
    return spacings;
}

// the generator's case of that name, written from the kit LEF's minimum widths and spacings
Case study_case(const std::string& name) { return read_case(source_path("tests/cases/xsection/" + name + ".toml")); }

double minimum_width(const std::string& plane) { return study_case(plane + "_single_w1x").wires.front().width; }

Case wires_on(const std::string& layer, const std::vector<std::pair<double, double>>& placements) {
    Case study;
    study.name = layer + " wires";
    study.path = study.name;
    for (std::size_t index = 0; index < placements.size(); ++index)
        study.wires.push_back({"n" + std::to_string(index), layer, placements[index].first, placements[index].second});
    return study;
}

Section with_windows(const Case& study, const std::vector<Rect>& boxes) {
    Section section = build_section(study, nominal_stack());
    for (const Rect& box : boxes) section.windows.push_back({box, std::nullopt});
    return section;
}

void print_window(const Window& window) {
    std::cout << "  window x " << window.box.x0 << " to " << window.box.x1 << ", z " << window.box.z0 << " to "
              << window.box.z1 << '\n';
}

double middle_of_slab(double bottom, double top) { return 0.5 * (bottom + top); }

// Every horizontal edge of every window is at least the clearance from each interface
void expect_clear_edges(const Section& section) {
    std::vector<double> interfaces{0.0};
    for (const auto& layer : section.layers)
        for (double z : {layer.bottom, layer.top})
            if (std::isfinite(z)) interfaces.push_back(z);
    for (const auto& window : section.windows)
        for (double z : {window.box.z0, window.box.z1}) {
            double nearest = 1e9;
            for (double interface : interfaces) nearest = std::min(nearest, std::abs(z - interface));
            std::cout << "    edge z " << z << " is " << nearest * 1e3 << " nm from the nearest interface\n";
            EXPECT_GE(nearest, interface_clearance);
        }
}

// default windows of a case, checked
Section placed(const Case& study) {
    Section section = build_section(study, nominal_stack());
    place_windows(section, study, nominal_stack(), kit_spacings());
    return section;
}

}  // namespace

TEST(Window, KitSpacingsRead) {
    const auto& spacings = kit_spacings();
    for (const auto& plane : routing_planes) {
        ASSERT_TRUE(spacings.count(plane)) << plane;
        std::cout << "  " << plane << " minimum spacing " << spacings.at(plane) << " um\n";
        EXPECT_GT(spacings.at(plane), 0.0);
    }
    EXPECT_FALSE(spacings.count("poly"));
    EXPECT_EQ(spacings.size(), routing_planes.size());
}

TEST(Window, MissingLefFails) {
    const std::string path = window_case("absent.tlef");
    expect_failure([&] { read_lef_spacings(path); }, {path});
}

TEST(Window, GarbledLefFails) {
    const std::string path = window_case("garbled.tlef");
    expect_failure([&] { read_lef_spacings(path); }, {path + ":21:", "'0.l4' is not a number"});
}

TEST(Window, LayerWithoutSpacingFails) {
    const std::string path = window_case("no_met3_spacing.tlef");
    expect_failure([&] { read_lef_spacings(path); }, {path, "met3", "no minimum spacing"});
}

TEST(Window, ZeroSpacingFails) {
    const std::string path = window_case("zero_spacing.tlef");
    expect_failure([&] { read_lef_spacings(path); }, {path + ":13:", "not positive"});
}

TEST(Window, DefaultWindowsForMet1Groups) {
    const double spacing = kit_spacings().at("met1");
    for (const std::string name : {"met1_single_w1x", "met1_pair_s1x", "met1_three"}) {
        const Case study = study_case(name);
        std::cout << "  " << name << ": " << study.wires.size() << " wires\n";
        Section section;
        ASSERT_NO_THROW(section = placed(study));
        ASSERT_EQ(section.windows.size(), 1u);
        const Window& window = section.windows.front();
        print_window(window);

        // span plus one spacing on each side, mid-slab to mid-slab
        const double left = study.wires.front().x;
        const double right = study.wires.back().x + study.wires.back().width;
        EXPECT_NEAR(window.box.x0, left - spacing, 1e-12);
        EXPECT_NEAR(window.box.x1, right + spacing, 1e-12);
        EXPECT_NEAR(window.box.z0, 1.2061, 1e-9);
        EXPECT_NEAR(window.box.z1, 1.8711, 1e-9);
        EXPECT_FALSE(window.permittivity);
        expect_clear_edges(section);
    }
}

TEST(Window, DefaultWindowOnEveryPlane) {
    const Stack& stack = nominal_stack();
    for (const auto& plane_name : routing_planes) {
        const Case study = study_case(plane_name + "_single_w1x");
        const auto& plane = stack.plane(plane_name);
        const double spacing = kit_spacings().at(plane_name);
        std::cout << "  " << plane_name << " wire " << study.wires.front().width << " um wide, spacing " << spacing
                  << " um\n";
        Section section;
        ASSERT_NO_THROW(section = placed(study));
        ASSERT_EQ(section.windows.size(), 1u);
        const Rect& box = section.windows.front().box;
        print_window(section.windows.front());

        // the slabs on both sides of the plane
        const auto& below = stack.slabs[stack.slab_at(plane.bottom) - 1];
        const auto& above = stack.slabs[stack.slab_at(plane.top)];
        EXPECT_NEAR(box.z0, middle_of_slab(below.bottom, below.top), 1e-12);
        if (std::isfinite(above.top))
            EXPECT_NEAR(box.z1, middle_of_slab(above.bottom, above.top), 1e-12);
        else
            EXPECT_NEAR(box.z1, plane.top + spacing, 1e-12);
        if (plane_name == "met5") {
            EXPECT_FALSE(std::isfinite(above.top));
            EXPECT_NEAR(box.z1, plane.top + spacing, 1e-12);
        }
        expect_clear_edges(section);
    }
}

TEST(Window, ChainBreaksAtThreeSpacings) {
    const double width = minimum_width("met1");
    const double spacing = kit_spacings().at("met1");
    for (bool reversed : {false, true}) {
        for (double multiple : {3.0, 2.9}) {
            std::vector<std::pair<double, double>> wires = {{0.0, width}, {width + multiple * spacing, width}};
            if (reversed) std::swap(wires[0], wires[1]);
            const Section section = placed(wires_on("met1", wires));
            std::cout << "  gap " << multiple << " spacings" << (reversed ? ", right wire first" : "") << ": "
                      << "windows " << section.windows.size() << '\n';
            EXPECT_EQ(section.windows.size(), multiple == 3.0 ? 2u : 1u);
            for (const auto& window : section.windows) print_window(window);
        }
    }
}

TEST(Window, PolyHasNoWindow) {
    const Case study = wires_on("poly", {{0.0, 0.5}});
    Case both = study;
    both.wires.push_back({"m", "met1", 0.0, minimum_width("met1")});
    EXPECT_TRUE(placed(study).windows.empty());
    const Section section = placed(both);
    ASSERT_EQ(section.windows.size(), 1u);
    print_window(section.windows.front());
    EXPECT_NEAR(section.windows.front().box.z0, 1.2061, 1e-9);
}

TEST(Window, AdjacentPlaneWindowsTouch) {
    // met1 and met2 windows meet in the middle of the gap between the planes
    Case study = wires_on("met1", {{0.0, minimum_width("met1")}});
    study.wires.push_back({"upper", "met2", 0.0, minimum_width("met2")});
    const Section section = placed(study);
    ASSERT_EQ(section.windows.size(), 2u);
    for (const auto& window : section.windows) print_window(window);
    EXPECT_DOUBLE_EQ(section.windows[0].box.z1, section.windows[1].box.z0);
    EXPECT_EQ(window_regions(section).size(), 1u);
}

TEST(Window, EdgeNearInterface) {
    const auto& met1 = nominal_stack().plane("met1");
    EXPECT_NEAR(met1.bottom, 1.3761, 1e-9);
    EXPECT_NEAR(met1.top, 1.7361, 1e-9);
    const Case study = wires_on("met1", {{0.0, minimum_width("met1")}});

    // bottom edge over dielectric, at and just past the clearance above met1's bottom
    for (double offset : {0.0, 0.0009, 0.0011}) {
        const Section section = with_windows(study, {{1.0, 2.0, met1.bottom + offset, 1.6}});
        std::cout << "  bottom edge " << offset * 1e3 << " nm above the interface\n";
        if (offset < interface_clearance)
            expect_failure([&] { check_windows(section); }, {"met1 wires", "window 1", "bottom edge"});
        else
            EXPECT_NO_THROW(check_windows(section));
    }

    // top edge approaching met1's top from below
    for (double offset : {0.0, 0.0009, 0.0011}) {
        const Section section = with_windows(study, {{1.0, 2.0, 1.5, met1.top - offset}});
        std::cout << "  top edge " << offset * 1e3 << " nm below the interface\n";
        if (offset < interface_clearance)
            expect_failure([&] { check_windows(section); }, {"met1 wires", "window 1", "top edge"});
        else
            EXPECT_NO_THROW(check_windows(section));
    }
}

TEST(Window, EdgeOnConductorFace) {
    const auto& met1 = nominal_stack().plane("met1");
    const Case study = wires_on("met1", {{0.0, 2.0}});

    // the whole bottom edge lies on the wide wire's top face
    const Section on_face = with_windows(study, {{0.5, 1.5, met1.top, 1.8711}});
    std::cout << "  bottom edge on the top face\n";
    EXPECT_NO_THROW(check_windows(on_face));

    // past either end of the wire the edge runs along the interface through dielectric
    for (const Rect& box : {Rect{0.5, 2.5, met1.top, 1.8711}, Rect{-0.5, 1.5, met1.top, 1.8711}}) {
        const Section past = with_windows(study, {box});
        std::cout << "  bottom edge from x " << box.x0 << " to " << box.x1 << '\n';
        expect_failure([&] { check_windows(past); }, {"window 1", "bottom edge", "dielectric"});
    }
}

TEST(Window, EdgeThroughWireFails) {
    const double width = minimum_width("met1");
    const Case study = wires_on("met1", {{0.0, width}});

    // a side through the wire, then a bottom through it
    const Section side = with_windows(study, {{0.5 * width, 1.0, 1.2061, 1.8711}});
    expect_failure([&] { check_windows(side); }, {"met1 wires", "window 1", "conductor n0"});
    const Section bottom = with_windows(study, {{-1.0, 1.0, 1.5, 1.8711}});
    expect_failure([&] { check_windows(bottom); }, {"met1 wires", "window 1", "conductor n0"});

    // a side along the wire's side face holds the wire inside
    const Section along = with_windows(study, {{0.0, 1.0, 1.2061, 1.8711}});
    EXPECT_NO_THROW(check_windows(along));
}

TEST(Window, OverlappingWindowsFail) {
    const Case study = wires_on("met1", {{0.0, minimum_width("met1")}});
    const Rect first{1.0, 2.0, 1.2061, 1.8711};
    const Rect second{1.9, 3.0, 1.2061, 1.8711};
    for (const auto& boxes : {std::vector<Rect>{first, second}, std::vector<Rect>{second, first}}) {
        const Section section = with_windows(study, boxes);
        expect_failure([&] { check_windows(section); }, {"met1 wires", "window 2", "overlaps window 1"});
    }
}

TEST(Window, SharedEdgeIsExempt) {
    const auto& met1 = nominal_stack().plane("met1");
    const Case study = wires_on("met1", {{0.0, minimum_width("met1")}});

    // windows stacked on met1's bottom interface share the whole edge
    const Section whole = with_windows(study, {{1.0, 2.0, 1.2061, met1.bottom}, {1.0, 2.0, met1.bottom, 1.6}});
    EXPECT_NO_THROW(check_windows(whole));

    // a narrower upper window leaves part of the lower window's top in dielectric
    const Section part = with_windows(study, {{1.0, 2.0, 1.2061, met1.bottom}, {1.0, 1.5, met1.bottom, 1.6}});
    expect_failure([&] { check_windows(part); }, {"window 1", "top edge", "x = 1.5 to 2"});

    // side by side on the interface, neither lies across the other's edge
    const Section beside = with_windows(study, {{1.0, 2.0, 1.2061, met1.bottom}, {2.0, 3.0, 1.2061, met1.bottom}});
    expect_failure([&] { check_windows(beside); }, {"window 1", "top edge", "x = 1 to 2"});
    const Section reversed = with_windows(study, {{2.0, 3.0, 1.2061, met1.bottom}, {1.0, 2.0, 1.2061, met1.bottom}});
    expect_failure([&] { check_windows(reversed); }, {"window 1", "top edge", "x = 2 to 3"});
}

TEST(Window, GroundPlaneAndCeiling) {
    const Case study = wires_on("met1", {{0.0, minimum_width("met1")}});

    // the ground plane is an interface
    const Section low = with_windows(study, {{1.0, 2.0, 0.0005, 0.2}});
    expect_failure([&] { check_windows(low); }, {"window 1", "bottom edge", "interface at z = 0"});
    const Section below = with_windows(study, {{1.0, 2.0, -0.1, 0.2}});
    expect_failure([&] { check_windows(below); }, {"window 1", "below the ground plane"});

    // a ceiling inside the met3 level slab
    const double ceiling = 3.0;
    for (double top : {ceiling - 0.0005, ceiling - 0.0015, ceiling + 0.0005}) {
        Section section = with_windows(study, {{1.0, 2.0, 2.9, top}});
        section.ceiling = ceiling;
        std::cout << "  top edge at " << top << " under a ceiling at " << ceiling << '\n';
        if (top > ceiling)
            expect_failure([&] { check_windows(section); }, {"window 1", "above the ceiling"});
        else if (ceiling - top < interface_clearance)
            expect_failure([&] { check_windows(section); }, {"window 1", "top edge", "interface at z = 3"});
        else
            EXPECT_NO_THROW(check_windows(section));
    }
}

TEST(Window, WindowWithoutAreaFails) {
    const Case study = wires_on("met1", {{0.0, minimum_width("met1")}});
    const Section flat = with_windows(study, {{1.0, 2.0, 1.5, 1.5}});
    expect_failure([&] { check_windows(flat); }, {"window 1", "no area"});
}

TEST(Window, Regions) {
    const Case study = wires_on("met1", {{0.0, minimum_width("met1")}});

    // 0 alone, 1 and 2 share an edge, 4 meets 2 at a corner, 3 alone
    const Section section = with_windows(study, {{3.0, 4.0, 1.0, 2.0},
                                                 {0.0, 1.0, 1.0, 2.0},
                                                 {1.0, 2.0, 1.0, 2.0},
                                                 {5.0, 6.0, 1.0, 2.0},
                                                 {2.0, 2.5, 2.0, 2.5}});
    const std::vector<Region> regions = window_regions(section);
    for (const auto& region : regions) {
        std::cout << "  region of windows " << region.windows.size() << ", x " << region.bounds.x0 << " to "
                  << region.bounds.x1 << ", z " << region.bounds.z0 << " to " << region.bounds.z1 << '\n';
    }
    ASSERT_EQ(regions.size(), 3u);
    EXPECT_EQ(regions[0].windows, std::vector<std::size_t>({0}));
    EXPECT_EQ(regions[1].windows, std::vector<std::size_t>({1, 2, 4}));
    EXPECT_EQ(regions[2].windows, std::vector<std::size_t>({3}));
    EXPECT_DOUBLE_EQ(regions[1].bounds.x0, 0.0);
    EXPECT_DOUBLE_EQ(regions[1].bounds.x1, 2.5);
    EXPECT_DOUBLE_EQ(regions[1].bounds.z0, 1.0);
    EXPECT_DOUBLE_EQ(regions[1].bounds.z1, 2.5);
    EXPECT_DOUBLE_EQ(regions[0].bounds.x0, 3.0);
    EXPECT_DOUBLE_EQ(regions[0].bounds.x1, 4.0);

    // a gap of 1 nm keeps two windows apart, in either order
    for (const auto& boxes : {std::vector<Rect>{{0.0, 1.0, 1.0, 2.0}, {1.001, 2.0, 1.0, 2.0}},
                              std::vector<Rect>{{1.001, 2.0, 1.0, 2.0}, {0.0, 1.0, 1.0, 2.0}}})
        EXPECT_EQ(window_regions(with_windows(study, boxes)).size(), 2u);
    EXPECT_TRUE(window_regions(build_section(study, nominal_stack())).empty());
}

TEST(Window, PlaceWindows) {
    const Stack& stack = nominal_stack();

    // the default window takes the case's permittivity
    const Case dense = read_case(window_case("window_permittivity.toml"));
    const Section filled = placed(dense);
    ASSERT_EQ(filled.windows.size(), 1u);
    ASSERT_TRUE(filled.windows.front().permittivity);
    EXPECT_DOUBLE_EQ(*filled.windows.front().permittivity, 7.0);

    // the case's own windows replace the default ones
    Case own = wires_on("met1", {{0.0, minimum_width("met1")}});
    own.windows.push_back({{-1.0, 1.0, 1.2061, 1.8711}, 2.0});
    const Section kept = placed(own);
    ASSERT_EQ(kept.windows.size(), 1u);
    EXPECT_DOUBLE_EQ(kept.windows.front().box.x0, -1.0);
    EXPECT_DOUBLE_EQ(*kept.windows.front().permittivity, 2.0);

    // own windows with a default permittivity, and own windows that cut a wire
    Case both = own;
    both.window_permittivity = 3.0;
    Section section = build_section(both, stack);
    expect_failure([&] { place_windows(section, both, stack, kit_spacings()); }, {"met1 wires", "window_permittivity"});
    Case cutting = wires_on("met1", {{0.0, minimum_width("met1")}});
    cutting.windows.push_back({{0.05, 1.0, 1.2061, 1.8711}, std::nullopt});
    section = build_section(cutting, stack);
    expect_failure([&] { place_windows(section, cutting, stack, kit_spacings()); }, {"window 1", "conductor n0"});
}

TEST(Window, DisturbedCases) {
    const std::map<std::string, std::pair<std::size_t, double>> expected = {
        {"met1_single_air", {1, 1.0}}, {"met1_single_dense", {1, 7.0}}, {"met1_pair_air", {2, 1.0}},
        {"met3_pair_air", {2, 1.0}}};
    for (const auto& [name, figures] : expected) {
        const Case study = read_case(source_path("tests/cases/disturbed/" + name + ".toml"));
        const Section section = placed(study);
        std::cout << "  " << name << ": " << study.description << '\n';
        EXPECT_EQ(study.wires.size(), figures.first);
        ASSERT_EQ(section.windows.size(), 1u);
        print_window(section.windows.front());
        ASSERT_TRUE(section.windows.front().permittivity);
        EXPECT_DOUBLE_EQ(*section.windows.front().permittivity, figures.second);
        expect_clear_edges(section);
    }
}

TEST(Window, BadStackOrSpacingFails) {
    const Case study = wires_on("met1", {{0.0, minimum_width("met1")}});
    const Section section = build_section(study, nominal_stack());

    // a stack without the slab under met1
    Stack holed = nominal_stack();
    const std::size_t gap = holed.slab_at(holed.plane("met1").bottom) - 1;
    holed.slabs.erase(holed.slabs.begin() + static_cast<std::ptrdiff_t>(gap));
    expect_failure([&] { default_windows(study, section, holed, kit_spacings(), std::nullopt); },
                   {"met1 wires", "bottom of met1"});

    // zero and negative spacings
    for (double spacing : {0.0, -0.14}) {
        std::map<std::string, double> spacings = kit_spacings();
        spacings["met1"] = spacing;
        expect_failure([&] { default_windows(study, section, nominal_stack(), spacings, std::nullopt); },
                       {"met1 wires", "spacing of met1"});
    }
}
