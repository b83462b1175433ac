// Effective capacitance and stage delay
#include "timing/ceff.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
#include <stdexcept>

namespace esker::timing {

using interconnect::FarEnd;
using interconnect::Ladder;
using interconnect::Pi;
using interconnect::Piece;
using interconnect::Waveform;
using interconnect::first_crossing;

DriverTables arc_tables(const Conventions& conventions, const TimingArc& arc, const std::string& edge,
                        double input_slew) {
    if (edge != "rise" && edge != "fall") throw std::runtime_error("driver tables: edge must be rise or fall");
    const auto delay = arc.tables.find("cell_" + edge);
    if (delay == arc.tables.end() || arc.tables.count(edge + "_transition") == 0)
        throw std::runtime_error("arc from " + arc.related_pin + " has no cell_" + edge + " and " + edge +
                                 "_transition tables");
    return [conventions, arc, edge, input_slew](double load) {
        const double slew_ns = input_slew * 1e9;
        const double load_pf = load * 1e12;
        const Lookup time = lookup_arc(conventions, arc, "cell_" + edge, slew_ns, load_pf);
        const Lookup transition = lookup_arc(conventions, arc, edge + "_transition", slew_ns, load_pf);
        DriverPoint point;
        point.delay = time.value * 1e-9;
        point.slew = transition.value * 1e-9;
        point.slope = slope_in_index2(arc.tables.at("cell_" + edge), slew_index(conventions, slew_ns), load_pf) * 1e3;
        point.extrapolated = time.extrapolated || transition.extrapolated;
        return point;
    };
}

Thresholds edge_thresholds(const Conventions& conventions, const std::string& edge) {
    Thresholds thresholds;
    if (edge == "rise") {
        thresholds.delay = conventions.output_threshold_rise / 100.0;
        thresholds.receiver = conventions.input_threshold_rise / 100.0;
        thresholds.low = conventions.slew_lower_rise / 100.0;
        thresholds.high = conventions.slew_upper_rise / 100.0;
    } else if (edge == "fall") {
        thresholds.delay = 1.0 - conventions.output_threshold_fall / 100.0;
        thresholds.receiver = 1.0 - conventions.input_threshold_fall / 100.0;
        thresholds.low = 1.0 - conventions.slew_upper_fall / 100.0;
        thresholds.high = 1.0 - conventions.slew_lower_fall / 100.0;
    } else {
        throw std::runtime_error("thresholds: edge must be rise or fall");
    }
    return thresholds;
}

namespace {

void check_pi(const Pi& pi) {
    if (!(pi.near >= 0.0) || !(pi.far >= 0.0) || !(pi.resistance >= 0.0) || !(pi.near + pi.far > 0.0))
        throw std::runtime_error("effective capacitance needs a pi with capacitance and no negative value");
}

bool lumped(const Pi& pi) { return pi.resistance == 0.0 || pi.far == 0.0; }

std::string femto(double farad) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g fF", farad * 1e15);
    return text;
}

}  // namespace

EffectiveCapacitance effective_capacitance(const Pi& pi, const DriverTables& tables, const Thresholds& thresholds,
                                           int steps) {
    check_pi(pi);
    const double theta = thresholds.delay;
    const double span = thresholds.high - thresholds.low;
    if (!(theta > thresholds.low && theta < thresholds.high) || !(thresholds.low > 0.0 && thresholds.high < 1.0))
        throw std::runtime_error("effective capacitance needs the delay threshold between the slew thresholds");

    // the pi's far capacitor behind its resistor, driven by the near node
    std::optional<FarEnd> far_node;
    if (!lumped(pi)) far_node.emplace(Ladder{{pi.resistance}, {0.0, pi.far}});

    // the driver at a pair of capacitances: the output slew's ramp through the delay crossing,
    // then an exponential tail through the resistance into the delay capacitance
    EffectiveCapacitance result;
    DriverWaveform& waveform = result.waveform;
    auto shape = [&](double delay_capacitance, double slew_capacitance) {
        const DriverPoint at_delay = tables(delay_capacitance);
        const DriverPoint at_slew = tables(slew_capacitance);
        result.delay_capacitance = delay_capacitance;
        result.slew_capacitance = slew_capacitance;
        result.delay = at_delay.delay;
        result.slew = at_slew.slew;
        result.extrapolated = at_delay.extrapolated || at_slew.extrapolated;
        result.resistance = at_delay.slope / std::log(2.0);
        if (!(result.resistance > 0.0))
            throw std::runtime_error("effective capacitance: the delay table does not rise with load at " +
                                     femto(delay_capacitance));
        if (!(result.slew > 0.0)) throw std::runtime_error("effective capacitance: the table's slew is not positive");
        waveform.ramp = result.slew / span;
        waveform.crossing = result.delay;
        waveform.start = waveform.crossing - theta * waveform.ramp;
        waveform.tail_rate = 1.0 / (result.resistance * delay_capacitance);
        waveform.near.pieces = {Piece{waveform.start, 0.0, 1.0 / waveform.ramp, {}},
                                Piece{waveform.crossing, 1.0, 0.0, {{1.0 - theta, waveform.tail_rate}}}};
    };

    // charge into the pi to the delay crossing, and between the slew thresholds
    auto charge = [&](double time) {
        const double near = waveform.near.value(time);
        return pi.near * near + pi.far * (far_node ? far_node->value(waveform.near, time) : near);
    };
    double delay_capacitance = pi.near + pi.far;
    double slew_capacitance = delay_capacitance;
    for (int step = 1;; ++step) {
        shape(delay_capacitance, slew_capacitance);
        const double low = waveform.start + thresholds.low * waveform.ramp;
        const double high =
            waveform.crossing + std::log((1.0 - theta) / (1.0 - thresholds.high)) / waveform.tail_rate;
        const double next_delay = charge(waveform.crossing) / theta;
        const double next_slew = (charge(high) - charge(low)) / span;
        const double change = std::max(std::abs(next_delay - delay_capacitance) / delay_capacitance,
                                       std::abs(next_slew - slew_capacitance) / slew_capacitance);
        delay_capacitance = next_delay;
        slew_capacitance = next_slew;
        result.steps = step;
        if (change < ceff_tolerance) break;
        if (step == steps)
            throw std::runtime_error("effective capacitance still changed by " + std::to_string(100.0 * change) +
                                     "% (to " + femto(next_delay) + " and " + femto(next_slew) + ") after " +
                                     std::to_string(steps) + " steps");
    }
    shape(delay_capacitance, slew_capacitance);

    // the slew's own tail
    const double lead = (theta - thresholds.low) * waveform.ramp;
    const double slew_rate = std::log((1.0 - theta) / (1.0 - thresholds.high)) / (result.slew - lead);
    waveform.slew_shape.pieces = {waveform.near.pieces.front(),
                                  Piece{waveform.crossing, 1.0, 0.0, {{1.0 - theta, slew_rate}}}};
    return result;
}

StageDelay stage_delay(const Ladder& loaded, const Pi& ceff_pi, const DriverTables& tables,
                       const Thresholds& thresholds) {
    StageDelay stage;
    stage.ceff = effective_capacitance(ceff_pi, tables, thresholds);
    const DriverWaveform& waveform = stage.ceff.waveform;

    // the far node, or the driver output itself on a net without resistance
    std::optional<FarEnd> response;
    double settle = waveform.ramp + 1.0 / waveform.tail_rate;
    if (loaded.segments() > 0 && loaded.total_resistance() > 0.0) {
        response.emplace(loaded);
        settle += response->slowest_time_constant();
    }
    auto far = [&](const Waveform& drive) {
        const Waveform* shape = &drive;
        return [&response, shape](double time) { return response ? response->value(*shape, time) : shape->value(time); };
    };
    const double step = settle / 400.0;
    stage.far_crossing = first_crossing(far(waveform.near), thresholds.receiver, waveform.start, step);
    stage.wire_delay = stage.far_crossing - stage.ceff.delay;
    stage.receiver_slew = first_crossing(far(waveform.slew_shape), thresholds.high, waveform.start, step) -
                          first_crossing(far(waveform.slew_shape), thresholds.low, waveform.start, step);
    return stage;
}

}  // namespace esker::timing
