// Nets: one wire of a study cross-section turned into a ladder and its pi
#include "interconnect/net.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <optional>
#include <stdexcept>

namespace esker::interconnect {

double wire_resistance(const stack::Stack& stack, const std::string& layer, double width) {
    if (!(width > 0.0)) throw std::runtime_error("wire width must be positive");
    const stack::Plane& plane = stack.plane(layer);
    if (!(plane.sheet_resistance > 0.0)) throw std::runtime_error(plane.name + " has no sheet resistance");
    return plane.sheet_resistance / width;
}

namespace {

constexpr double pf = 1e-12;
constexpr double ns = 1e-9;

const timing::Cell& need_cell(const timing::Library& library, const std::string& cell) {
    const timing::Cell* found = library.cell(cell);
    if (!found) throw std::runtime_error(library.name + " has no cell " + cell);
    return *found;
}

const timing::Pin& need_pin(const timing::Library& library, const std::string& cell, const std::string& pin) {
    const timing::Pin* found = need_cell(library, cell).pin(pin);
    if (!found) throw std::runtime_error(cell + " has no pin " + pin);
    return *found;
}

// the edge's own value, else the pin's capacitance, in pF
std::optional<double> edge_capacitance(const timing::Pin& pin, const std::string& edge) {
    if (edge != "rise" && edge != "fall") throw std::runtime_error("pin capacitance edge must be rise or fall");
    const auto& own = edge == "rise" ? pin.rise_capacitance : pin.fall_capacitance;
    return own ? own : pin.capacitance;
}

}  // namespace

double pin_capacitance(const timing::Library& library, const std::string& cell, const std::string& pin,
                       const std::string& edge) {
    const std::optional<double> found = edge_capacitance(need_pin(library, cell, pin), edge);
    if (!found) throw std::runtime_error(cell + " pin " + pin + " has no capacitance");
    return *found * pf;
}

double output_capacitance(const timing::Library& library, const CellPin& driver, const std::string& edge) {
    return edge_capacitance(need_pin(library, driver.cell, driver.pin), edge).value_or(0.0) * pf;
}

double total_load(const timing::Library& library, const CellPin& driver, const std::vector<CellPin>& receivers,
                  double wire_capacitance, const std::string& edge) {
    if (!(wire_capacitance >= 0.0)) throw std::runtime_error("wire capacitance must not be negative");
    double load = wire_capacitance + output_capacitance(library, driver, edge);
    for (const CellPin& receiver : receivers) load += pin_capacitance(library, receiver.cell, receiver.pin, edge);
    return load;
}

Drive table_drive(const timing::Library& library, const std::string& cell, const std::string& output_pin,
                  double input_slew, double load) {
    const timing::Pin* pin = need_cell(library, cell).pin(output_pin);
    if (!pin) throw std::runtime_error(cell + " has no pin " + output_pin);
    const timing::Conventions& conventions = library.conventions;

    Drive best;
    best.resistance = std::numeric_limits<double>::infinity();
    for (const auto& arc : pin->timing) {
        for (const std::string edge : {"rise", "fall"}) {
            const auto delay = arc.tables.find("cell_" + edge);
            if (delay == arc.tables.end() || arc.tables.count(edge + "_transition") == 0) continue;
            const auto& loads = delay->second.index2;
            if (loads.size() < 2) throw std::runtime_error(cell + " " + arc.related_pin + " cell_" + edge +
                                                           " has a single load index, so no slope");

            // slope over the load interval that holds the net, or the nearest one
            const double load_pf = load / pf;
            std::size_t upper = std::upper_bound(loads.begin(), loads.end(), load_pf) - loads.begin();
            upper = std::clamp<std::size_t>(upper, 1, loads.size() - 1);
            const double slew_ns = input_slew / ns;
            const double low = timing::lookup_arc(conventions, arc, "cell_" + edge, slew_ns, loads[upper - 1]).value;
            const double high = timing::lookup_arc(conventions, arc, "cell_" + edge, slew_ns, loads[upper]).value;
            const double resistance = (high - low) / (loads[upper] - loads[upper - 1]) * 1e3 / std::log(2.0);
            if (!(resistance > 0.0))
                throw std::runtime_error(cell + " " + arc.related_pin + " cell_" + edge + " does not rise with load");

            // ramp from the same edge's slew over the span of its thresholds
            const double span = edge == "rise" ? conventions.slew_upper_rise - conventions.slew_lower_rise
                                               : conventions.slew_upper_fall - conventions.slew_lower_fall;
            const double slew = timing::lookup_arc(conventions, arc, edge + "_transition", slew_ns, load_pf).value;
            if (resistance < best.resistance) {
                best.resistance = resistance;
                best.ramp_time = slew * ns / (span / 100.0);
                best.arc = arc.related_pin + " cell_" + edge;
            }
        }
    }
    if (!std::isfinite(best.resistance))
        throw std::runtime_error(cell + " pin " + output_pin + " has no delay and transition tables");
    return best;
}

double net_load(const NetSpec& spec, double receiver_capacitance) {
    return spec.capacitance * 1e-18 * spec.length + receiver_capacitance;
}

Net build_net(const NetSpec& spec, double receiver_rise, double receiver_fall, const Drive& drive) {
    if (!(spec.length > 0.0)) throw std::runtime_error(spec.name + ": length must be positive");
    if (!(spec.resistance > 0.0) || !(spec.capacitance > 0.0))
        throw std::runtime_error(spec.name + ": resistance and capacitance per length must be positive");
    if (!(receiver_rise >= 0.0) || !(receiver_fall >= 0.0))
        throw std::runtime_error(spec.name + ": receiver capacitance negative");

    Net net;
    net.spec = spec;
    net.drive = drive;
    const double resistance = spec.resistance * spec.length;
    const double capacitance = spec.capacitance * 1e-18 * spec.length;
    auto loaded = [&](int segments, double receiver) {
        Ladder ladder = uniform_ladder(resistance, capacitance, segments);
        ladder.capacitance.back() += receiver;
        return ladder;
    };

    // segment count of each edge, the larger kept
    for (double receiver : {receiver_rise, receiver_fall}) {
        SegmentSearch search;
        try {
            search = choose_segments(
                [&](int segments) { return far_end_delay(loaded(segments, receiver), drive.resistance, drive.ramp_time); });
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(spec.name + ": " + error.what());
        }
        if (search.segments > net.search.segments) net.search = search;
    }

    // the wire and both reductions at that count
    net.wire = uniform_ladder(resistance, capacitance, net.search.segments);
    for (auto [reduction, receiver] : {std::pair{&net.rise, receiver_rise}, std::pair{&net.fall, receiver_fall}}) {
        reduction->receiver = receiver;
        reduction->loaded = loaded(net.search.segments, receiver);
        reduction->moments = driving_point_moments(reduction->loaded);
        reduction->pi = pi_model(reduction->moments);
        reduction->elmore = elmore_delays(reduction->loaded).back();
    }
    return net;
}

}  // namespace esker::interconnect
