// Switching cases on a linear network
#include "boundary/linear.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "spice/deck.hpp"

namespace epoxy::boundary {

std::string switching_name(Switching switching)
{
    switch (switching) {
    case Switching::Quiet: return "quiet";
    case Switching::Same: return "same";
    case Switching::Opposite: return "opposite";
    case Switching::Glitch: return "glitch";
    case Switching::Floating: return "floating";
    }
    throw std::logic_error("unknown switching case");
}

const std::vector<Switching>& switchings()
{
    static const std::vector<Switching> all = {Switching::Quiet, Switching::Same, Switching::Opposite,
                                               Switching::Glitch, Switching::Floating};
    return all;
}

std::string edge_name(Edge edge)
{
    return edge == Edge::Rise ? "rise" : "fall";
}

solver::Mode mode_for(Switching switching)
{
    return switching == Switching::Glitch || switching == Switching::Floating ? solver::Mode::Glitch
                                                                               : solver::Mode::Switching;
}

solver::Stimulus stimulus_for(const wire::Spef& network, const std::string& victim, Switching switching, Edge edge,
                              const Sources& sources, const solver::Thresholds& thresholds)
{
    const wire::Net& victim_net = network.net(victim);
    if (!(sources.aggressor_delay >= 0) || !std::isfinite(sources.aggressor_delay))
        throw std::invalid_argument("aggressor delay of " + spice::short_number(sources.aggressor_delay) + " s");
    if (!(sources.victim_load >= 0) || !std::isfinite(sources.victim_load))
        throw std::invalid_argument("victim load of " + spice::short_number(sources.victim_load) + " F");
    const double vdd = thresholds.vdd;
    const double low = edge == Edge::Rise ? 0 : vdd;
    const double high = vdd - low;

    solver::Stimulus stimulus;
    for (const wire::Net& net : network.nets) {
        solver::Drive drive;
        drive.net = net.name;
        drive.ramp.start = sources.start;
        if (net.name == victim) {
            if (switching == Switching::Floating) {
                stimulus.initial[net.name] = low;
                continue;
            }
            drive.resistance = sources.victim_resistance;
            drive.ramp.duration = solver::ramp_duration(sources.victim_slew, thresholds);
            drive.ramp.from = low;
            drive.ramp.to = mode_for(switching) == solver::Mode::Glitch ? low : high;
        } else {
            drive.ramp.start = sources.start + sources.aggressor_delay;
            drive.resistance = sources.aggressor_resistance;
            drive.ramp.duration = solver::ramp_duration(sources.aggressor_slew, thresholds);
            switch (switching) {
            case Switching::Quiet:
                drive.ramp.from = drive.ramp.to = low;
                break;
            case Switching::Same:
            case Switching::Glitch:
            case Switching::Floating:
                drive.ramp.from = low;
                drive.ramp.to = high;
                break;
            case Switching::Opposite:
                drive.ramp.from = high;
                drive.ramp.to = low;
                break;
            }
        }
        stimulus.drives.push_back(drive);
    }

    // load the victim's receiver
    if (sources.victim_load > 0) {
        std::vector<const wire::Connection*> loads = victim_net.loads();
        if (loads.size() != 1)
            throw std::invalid_argument("victim " + victim + " has " + std::to_string(loads.size())
                                        + " load connections, so there is no one node to load");
        stimulus.loads[loads.front()->node] = sources.victim_load;
    }
    return stimulus;
}

}
