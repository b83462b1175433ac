// Galerkin integrals of the log kernel
#pragma once

namespace esker::field {

// straight panel in the x-z plane, horizontal (z0 == z1) or vertical (x0 == x1), um
struct Segment {
    double x0 = 0.0, z0 = 0.0, x1 = 0.0, z1 = 0.0;
    double length() const;
};

// Midpoint distance, in lengths of the longer segment, beyond which log_integral
// uses Gauss-Legendre instead of the closed form
constexpr double gauss_distance = 4.0;

// Integral over p on `field` and q on `source` of ln|p - q|, um^2. Both segments must
// be axis-aligned with positive length, or std::runtime_error is thrown. The value
// doesn't depend on the direction of either segment or on their order.
double log_integral(const Segment& field, const Segment& source);

// Either method alone, at any distance. Gauss-Legendre is accurate only beyond gauss_distance.
double log_integral_closed(const Segment& field, const Segment& source);
double log_integral_gauss(const Segment& field, const Segment& source);

// Integral over x on `field` and y on `source` of n.(y - x) / |y - x|^2, um, with n the
// unit normal (normal_x, normal_z) of the source. It is the signed angle the source
// subtends, integrated along the field, so it is zero for collinear segments. The same
// checks as log_integral apply, and a normal that is not a unit normal of the source
// throws too.
double double_layer_integral(const Segment& field, const Segment& source, double normal_x, double normal_z);

}  // namespace esker::field
