// Double layer matrix tests
#include "field/bem.h"
#include "field/double_layer.h"
#include "field/green.h"
#include "geometry/section.h"
#include "stack/stack.h"

#include "expect_failure.h"
#include "kit_files.h"
#include "stripline.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <iostream>
#include <optional>
#include <string>
#include <vector>

using esker::field::double_layer_matrix;
using esker::field::green_options;
using esker::field::lay_panels;
using esker::field::LayeredGreen;
using esker::field::Panel;
using esker::geometry::GridOptions;
using esker::geometry::Layer;
using esker::geometry::Rect;
using esker::geometry::Section;
using esker::stack::unbounded;

namespace {

Section section_of(const std::string& name, const std::vector<Layer>& layers, const Rect& box, const Rect& other,
                   std::optional<double> ceiling = std::nullopt) {
    Section section;
    section.name = name;
    section.layers = layers;
    section.conductors = {{"box", {box}}, {"other", {other}}};
    section.ceiling = ceiling;
    return section;
}

struct Closure {
    double on = 0.0;       // worst |row sum - expected| for panels on the summed conductor
    double off = 0.0;      // worst |row sum| for panels on the other one
    double offset = 0.0;   // largest |expected - 1/2|
};

// Row sum of Gn over a rectangle, normals into it, at a panel on it. Off an interface it is
// 1/2. A face on an interface sees its own image in that interface, and the image's jump
// adds R/2 with R = (eps_in - eps_out) / (eps_in + eps_out), so the sum is
// eps_in / (eps_in + eps_out), with eps_in the stack's permittivity just inside.
double expected_sum(const Section& section, const Panel& panel) {
    constexpr double offset = 1e-6;  // um
    if (panel.normal_z == 0.0) return 0.5;
    const double z = panel.segment.z0;
    const double inside = section.permittivity_at(z + offset * panel.normal_z);
    const double outside = section.permittivity_at(z - offset * panel.normal_z);
    return inside / (inside + outside);
}

// Row sums of Gn over each conductor's panels, which close a rectangle with normals into it
Closure closure(const Section& section, const std::vector<Panel>& panels, const Eigen::MatrixXd& matrix) {
    Closure result;
    for (int conductor : {0, 1})
        for (std::size_t i = 0; i < panels.size(); ++i) {
            double sum = 0.0;
            for (std::size_t j = 0; j < panels.size(); ++j)
                if (panels[j].conductor == conductor) sum += matrix(i, j);
            if (panels[i].conductor == conductor) {
                const double expected = expected_sum(section, panels[i]);
                result.on = std::max(result.on, std::abs(sum - expected));
                result.offset = std::max(result.offset, std::abs(expected - 0.5));
            } else {
                result.off = std::max(result.off, std::abs(sum));
            }
        }
    return result;
}

// worst deviations at steps 0 to 2, each under the tolerance
void expect_closed(const Section& section, double tolerance) {
    const LayeredGreen green(section.layers, section.ceiling, green_options(section));
    std::cout << "  " << section.name << '\n';
    for (int step = 0; step <= 2; ++step) {
        GridOptions options;
        options.step = step;
        const std::vector<Panel> panels = lay_panels(section, green, options);
        const auto start = std::chrono::steady_clock::now();
        const Eigen::MatrixXd matrix = double_layer_matrix(panels, green);
        const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        const Closure result = closure(section, panels, matrix);
        std::cout << "    step " << step << ": " << panels.size() << " panels, worst |sum - expected| " << result.on
                  << " on the conductor (expected sums up to " << result.offset << " from 1/2), worst |sum| "
                  << result.off << " off it, " << seconds << " s\n";
        EXPECT_TRUE(matrix.allFinite());
        EXPECT_LT(result.on, tolerance) << section.name << ", step " << step;
        EXPECT_LT(result.off, tolerance) << section.name << ", step " << step;
    }
}

std::vector<Layer> kit_layers() { return esker::geometry::layers_of(esker::stack::read_stack(kit_tech(), "")); }

}  // namespace

TEST(DoubleLayer, ClosesInOneDielectric) {
    expect_closed(section_of("one dielectric", {{0.0, unbounded, 3.9}}, {0.0, 0.5, 1.0, 1.3}, {0.8, 1.2, 1.0, 1.3}),
                  1e-12);
}

TEST(DoubleLayer, ClosesInKitStack) {
    const auto stack = esker::stack::read_stack(kit_tech(), "");
    const auto& met1 = stack.plane("met1");
    const std::vector<Layer> layers = kit_layers();
    expect_closed(section_of("met1 pair", layers, {0.0, 0.14, met1.bottom, met1.top},
                             {0.28, 0.42, met1.bottom, met1.top}),
                  1e-6);
    expect_closed(section_of("tall box from 0.7 to 2.2 um beside a met1 wire", layers, {0.0, 0.3, 0.7, 2.2},
                             {0.5, 0.64, met1.bottom, met1.top}),
                  1e-6);
    expect_closed(section_of("tall box from li top to met2 top, faces on interfaces", layers,
                             {0.0, 0.4, 1.0361, 2.3661}, {0.6, 0.74, met1.bottom, met1.top}),
                  1e-6);
}

TEST(DoubleLayer, ClosesUnderCeiling) {
    const std::vector<Layer> layers{{0.0, 0.5, 4.0}, {0.5, 1.2, 2.5}, {1.2, unbounded, 3.2}};
    expect_closed(section_of("under a ceiling at 2 um", layers, {0.0, 0.4, 0.3, 1.5}, {0.7, 1.0, 0.9, 1.7}, 2.0),
                  1e-6);
    expect_closed(section_of("under a ceiling at 2 um, faces on both interfaces", layers, {0.0, 0.4, 0.5, 1.2},
                             {0.7, 1.0, 0.9, 1.7}, 2.0),
                  1e-6);
}

// Time of the matrix for the minimum met1 pair at step 2
TEST(DoubleLayer, Met1PairTiming) {
    const auto stack = esker::stack::read_stack(kit_tech(), "");
    const auto& met1 = stack.plane("met1");
    const Section section = section_of("met1 pair", kit_layers(), {0.0, 0.14, met1.bottom, met1.top},
                                       {0.28, 0.42, met1.bottom, met1.top});
    const LayeredGreen green(section.layers, section.ceiling, green_options(section));
    GridOptions options;
    options.step = 2;
    const std::vector<Panel> panels = lay_panels(section, green, options);
    double_layer_matrix(panels, green);
    const auto start = std::chrono::steady_clock::now();
    const Eigen::MatrixXd matrix = double_layer_matrix(panels, green);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << "  " << panels.size() << " panels, " << seconds << " s with the tables built ("
              << green.build_seconds() << " s to build them)\n";
    EXPECT_EQ(matrix.rows(), static_cast<long>(panels.size()));
}

TEST(DoubleLayer, RejectsBadInput) {
    // a zero-thickness strip has no normal
    const Section strip = centred_stripline();
    const LayeredGreen green(strip.layers, strip.ceiling, green_options(strip));
    const std::vector<Panel> flat = lay_panels(strip, green, GridOptions{});
    expect_failure([&] { double_layer_matrix(flat, green); }, {"double layer", "normal (0, 0)", "not a unit axis"});

    // garbled normals
    const Section box = section_of("box", {{0.0, unbounded, 3.9}}, {0.0, 0.5, 1.0, 1.3}, {0.8, 1.2, 1.0, 1.3});
    const LayeredGreen open(box.layers, box.ceiling, green_options(box));
    std::vector<Panel> panels = lay_panels(box, open, GridOptions{});
    panels[3].normal_x = 0.5 * panels[3].normal_x;
    panels[3].normal_z = 0.5 * panels[3].normal_z;
    expect_failure([&] { double_layer_matrix(panels, open); }, {"panel 3", "not a unit axis"});
    panels = lay_panels(box, open, GridOptions{});
    panels[0].normal_x = 1.0;
    panels[0].normal_z = 1.0;
    expect_failure([&] { double_layer_matrix(panels, open); }, {"panel 0", "not a unit axis"});

    // a normal along its own panel
    panels = lay_panels(box, open, GridOptions{});
    std::swap(panels[0].normal_x, panels[0].normal_z);
    expect_failure([&] { double_layer_matrix(panels, open); }, {"not a unit normal"});

    // a slab the Green's function lacks
    panels = lay_panels(box, open, GridOptions{});
    panels[2].slab = 1;
    expect_failure([&] { double_layer_matrix(panels, open); }, {"panel 2", "names slab 1"});

    // a stack the Green's function was not built for
    Section other = box;
    other.layers[0].permittivity = 4.0;
    expect_failure([&] { lay_panels(other, open, GridOptions{}); }, {"built for another stack"});
}
