// Galerkin double layer of the layered Green's function
#pragma once

#include "field/bem.h"
#include "field/green.h"

#include <Eigen/Dense>
#include <vector>

namespace esker::field {

// Gn(i, j) = 1/L_i * integral over x on panel i and y on panel j of
// eps(y) dG(x, y)/dn_y, with n_y the panel's own normal and eps(y) the permittivity of the
// panel's slab; dimensionless. Over the closed boundary of a region, with normals into it,
// a row sums to 0 for a panel outside the region and to 1/2 for a panel on that boundary.
// A panel that lies on a slab interface sums to eps_in / (eps_in + eps_out) instead, with
// eps_in the permittivity on the side its normal points to, because the image of the
// panel in that interface jumps too. Throws for a normal that is not a unit axis vector.
Eigen::MatrixXd double_layer_matrix(const std::vector<Panel>& panels, const LayeredGreen& green);

}  // namespace esker::field
