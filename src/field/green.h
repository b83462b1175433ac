// Layered Green's function
#pragma once

#include "geometry/section.h"

#include <Eigen/Dense>
#include <array>
#include <cstddef>
#include <map>
#include <memory>
#include <optional>
#include <utility>
#include <vector>

namespace esker::field {

// one logarithmic term of G: weight * ln|p - q'|, with the source mirrored to
// q' = (x', sign * z' + offset)
struct Image {
    double weight = 0.0;  // um/aF
    double sign = 1.0;
    double offset = 0.0;  // um
};

struct GreenOptions {
    double reach = 0.0;        // largest |x - x'| the tables cover, um
    double height = 0.0;       // highest z used in an unbounded top slab, um
    int resolution = 96;       // table nodes per unit of the slab pair's scale
    double tail_limit = 1e-9;  // largest spectral tail at the last k, um/aF
};

// Potential of a unit line charge in the slab stack over the grounded plane z = 0, with
// an optional grounded ceiling. G = images + remainder: the images are the large-k part,
// chosen by the slab pair of field and source point and integrated analytically; the
// remainder is the rest of the spectral integral, tabulated per slab pair on first use.
// A point on an interface belongs to whichever slab the caller names, and both give the
// same G. Not safe for concurrent use while tables are being built.
class LayeredGreen {
public:
    LayeredGreen(std::vector<geometry::Layer> layers, std::optional<double> ceiling, GreenOptions options);
    LayeredGreen(LayeredGreen&&) noexcept;
    LayeredGreen& operator=(LayeredGreen&&) noexcept;
    ~LayeredGreen();

    int slabs() const { return static_cast<int>(slabs_.size()); }
    // whether it was built for these layers and ceiling
    bool built_for(const std::vector<geometry::Layer>& layers, std::optional<double> ceiling) const;
    // slab holding z; on an interface, the one above or the one below
    int slab_at(double z, bool above) const;
    const GreenOptions& options() const { return options_; }
    // relative permittivity of a slab
    double permittivity(int slab) const;

    const std::vector<Image>& images(int slab, int source_slab) const;
    double remainder(double dx, double z, int slab, double zs, int source_slab) const;
    double value(double dx, double z, int slab, double zs, int source_slab) const;

    // (dR/dx', dR/dzs) and (dG/dx', dG/dzs) at the source point x' = x - dx, um/aF per um.
    // The remainder's comes from the slopes of the same cubic interpolants, so it keeps
    // their small kinks at table nodes.
    std::array<double, 2> remainder_gradient(double dx, double z, int slab, double zs, int source_slab) const;
    std::array<double, 2> source_gradient(double dx, double z, int slab, double zs, int source_slab) const;

    // spectral form g(k; z, zs) / epsilon0 of the whole G and of its remainder, um/aF
    double spectral(double k, double z, int slab, double zs, int source_slab) const;
    double spectral_remainder(double k, double z, int slab, double zs, int source_slab) const;

    // smallest singularity distance the remainder of a slab pair keeps, um
    double scale(int slab, int source_slab) const;
    // figures of the tables built so far
    double worst_tail() const { return worst_tail_; }
    std::size_t table_entries() const;
    std::size_t tables() const { return tables_.size(); }
    double build_seconds() const { return build_seconds_; }

    struct Slab {
        double bottom = 0.0;
        double top = 0.0;       // infinite for an open top slab
        double permittivity = 1.0;
        bool bounded = true;
    };
    struct Table;

private:
    const Table& table(int upper, int lower) const;
    std::unique_ptr<Table> build(int upper, int lower) const;

    std::vector<Slab> slabs_;
    std::vector<geometry::Layer> layers_;
    std::optional<double> ceiling_height_;
    bool ceiling_ = false;
    GreenOptions options_;
    std::vector<std::vector<std::vector<Image>>> images_;
    mutable std::map<std::pair<int, int>, std::unique_ptr<Table>> tables_;
    mutable double worst_tail_ = 0.0;
    mutable double build_seconds_ = 0.0;
};

}  // namespace esker::field
