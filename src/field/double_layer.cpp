// Galerkin double layer
#include "field/double_layer.h"

#include "field/log_integral.h"
#include "stack/stack.h"

#include <array>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace esker::field {

namespace {

bool unit_axis(double x, double z) {
    return (std::abs(x) == 1.0 && z == 0.0) || (x == 0.0 && std::abs(z) == 1.0);
}

}  // namespace

Eigen::MatrixXd double_layer_matrix(const std::vector<Panel>& panels, const LayeredGreen& green) {
    for (std::size_t index = 0; index < panels.size(); ++index) {
        const Panel& panel = panels[index];
        if (panel.slab < 0 || panel.slab >= green.slabs())
            throw std::runtime_error("double layer: panel " + std::to_string(index) + " names slab " +
                                     std::to_string(panel.slab) + " of a stack with " +
                                     std::to_string(green.slabs()));
        if (!unit_axis(panel.normal_x, panel.normal_z)) {
            std::ostringstream message;
            message << "double layer: panel " << index << " (" << panel.segment.x0 << ", " << panel.segment.z0
                    << ")-(" << panel.segment.x1 << ", " << panel.segment.z1 << ") has normal (" << panel.normal_x
                    << ", " << panel.normal_z << "), not a unit axis vector";
            throw std::runtime_error(message.str());
        }
    }

    const std::size_t count = panels.size();
    const PanelPoints points(panels, green);
    Eigen::MatrixXd matrix(count, count);
    for (std::size_t i = 0; i < count; ++i) {
        const Panel& field = panels[i];
        for (std::size_t j = 0; j < count; ++j) {
            const Panel& source = panels[j];

            // image terms in closed form
            double images = 0.0;
            for (const Image& image : green.images(field.slab, source.slab))
                images += image.weight * double_layer_integral(field.segment, mirrored(source.segment, image),
                                                               source.normal_x, image.sign * source.normal_z);

            // Take the remainder at the elastance's Gauss points. On the closure tests at step 0
            // they leave row sums within 2e-7, and more points move them by less than that.
            double smooth = 0.0;
            const double distance = middle_distance(field.segment, source.segment);
            const PanelRule& p = points.at(i, distance);
            const PanelRule& q = points.at(j, distance);
            for (std::size_t a = 0; a < p.x.size(); ++a)
                for (std::size_t b = 0; b < q.x.size(); ++b) {
                    const std::array<double, 2> slope =
                        green.remainder_gradient(p.x[a] - q.x[b], p.z[a], field.slab, q.z[b], source.slab);
                    smooth += p.weight[a] * q.weight[b] * (source.normal_x * slope[0] + source.normal_z * slope[1]);
                }

            const double permittivity = stack::epsilon0 * green.permittivity(source.slab);
            matrix(i, j) = permittivity * (images / field.segment.length() + smooth * source.segment.length());
        }
    }
    return matrix;
}

}  // namespace esker::field
