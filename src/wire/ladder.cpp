// Ladder builder
#include "wire/ladder.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>
#include <utility>
#include <vector>

namespace epoxy::wire {
namespace {

// one place on a line where a segment's capacitance goes, with its share
struct Spot {
    std::size_t node;
    double share;
};

struct LineLadder {
    std::vector<std::string> nodes;
    std::vector<double> positions_um;
    std::vector<std::vector<Spot>> segment_spots;   // per segment
    std::vector<std::size_t> capacitive;            // nodes that carry a segment's capacitance
    double segment_um = 0;
};

std::string inner_node(const std::string& line, int index)
{
    return line + ":" + std::to_string(index);
}

// In T segments the two half resistors that meet between segments are merged, so the
// inner nodes are the segment middles and no node is left without capacitance.
LineLadder lay_out(const Line& line, Segment segment, int segments)
{
    LineLadder ladder;
    ladder.segment_um = line.length_um / segments;
    const double step = ladder.segment_um;

    // name nodes from driver to receiver
    ladder.nodes.push_back(driver_node(line.name));
    ladder.positions_um.push_back(0);
    if (segment == Segment::T) {
        for (int k = 1; k <= segments; ++k) {
            ladder.nodes.push_back(inner_node(line.name, k));
            ladder.positions_um.push_back((k - 0.5) * step);
        }
    } else {
        for (int k = 1; k < segments; ++k) {
            ladder.nodes.push_back(inner_node(line.name, k));
            ladder.positions_um.push_back(k * step);
        }
    }
    ladder.nodes.push_back(receiver_node(line.name));
    ladder.positions_um.push_back(line.length_um);

    // place each segment's capacitance
    for (int k = 1; k <= segments; ++k) {
        const std::size_t index = static_cast<std::size_t>(k);
        switch (segment) {
        case Segment::L:
            ladder.segment_spots.push_back({{index, 1.0}});
            break;
        case Segment::Pi:
            ladder.segment_spots.push_back({{index - 1, 0.5}, {index, 0.5}});
            break;
        case Segment::T:
            ladder.segment_spots.push_back({{index, 1.0}});
            break;
        }
    }
    for (const std::vector<Spot>& spots : ladder.segment_spots)
        for (const Spot& spot : spots)
            if (std::find(ladder.capacitive.begin(), ladder.capacitive.end(), spot.node) == ladder.capacitive.end())
                ladder.capacitive.push_back(spot.node);
    return ladder;
}

// the capacitive node nearest a position, the nearer driver on a tie
std::size_t nearest(const LineLadder& ladder, double position_um)
{
    std::size_t best = ladder.capacitive.front();
    for (std::size_t node : ladder.capacitive)
        if (std::abs(ladder.positions_um[node] - position_um) < std::abs(ladder.positions_um[best] - position_um))
            best = node;
    return best;
}

// sums capacitors between the same nodes, in the order they first appear
class CapacitorList {
public:
    void add(const std::string& node, const std::string& other, double farads)
    {
        const auto key = std::make_pair(node, other);
        const auto found = index_.find(key);
        if (found != index_.end()) {
            list_[found->second].farads += farads;
            return;
        }
        index_.emplace(key, list_.size());
        list_.push_back(Capacitor{node, other, farads});
    }
    const std::vector<Capacitor>& list() const { return list_; }

private:
    std::map<std::pair<std::string, std::string>, std::size_t> index_;
    std::vector<Capacitor> list_;
};

}

Segment segment_from_name(const std::string& name)
{
    if (name == "L")
        return Segment::L;
    if (name == "pi")
        return Segment::Pi;
    if (name == "T")
        return Segment::T;
    throw std::invalid_argument("unknown segment type '" + name + "' (L, pi or T)");
}

std::string segment_name(Segment segment)
{
    switch (segment) {
    case Segment::L:
        return "L";
    case Segment::Pi:
        return "pi";
    case Segment::T:
        return "T";
    }
    throw std::invalid_argument("unknown segment type");
}

std::string driver_instance(const std::string& line)
{
    return "d_" + line;
}

std::string receiver_instance(const std::string& line)
{
    return "r_" + line;
}

std::string driver_node(const std::string& line)
{
    return driver_instance(line) + ":Y";
}

std::string receiver_node(const std::string& line)
{
    return receiver_instance(line) + ":A";
}

std::map<std::string, double> node_positions(const Route& route, Segment segment, int segments)
{
    if (segments < 1)
        throw std::invalid_argument("a ladder needs at least one segment, not " + std::to_string(segments));
    std::map<std::string, double> positions;
    for (const Line& line : route.lines) {
        const LineLadder ladder = lay_out(line, segment, segments);
        for (std::size_t i = 0; i < ladder.nodes.size(); ++i)
            positions[ladder.nodes[i]] = ladder.positions_um[i];
    }
    return positions;
}

Spef build_ladder(const Route& route, Segment segment, int segments)
{
    if (segments < 1)
        throw std::invalid_argument("a ladder needs at least one segment, not " + std::to_string(segments));
    if (route.lines.empty())
        throw std::invalid_argument("route " + route.name + " has no lines");

    Spef spef;
    spef.design = route.name;
    std::map<std::string, LineLadder> ladders;
    std::map<std::string, CapacitorList> capacitors;
    std::map<std::string, std::size_t> net_index;

    // build each line's resistors and ground capacitance
    for (const Line& line : route.lines) {
        const auto [placed, fresh] = ladders.emplace(line.name, lay_out(line, segment, segments));
        if (!fresh)
            throw std::invalid_argument("route " + route.name + " has two lines named " + line.name);
        const LineLadder& ladder = placed->second;
        Net net;
        net.name = line.name;
        net.connections.push_back(Connection{driver_node(line.name), false, 'O'});
        net.connections.push_back(Connection{receiver_node(line.name), false, 'I'});

        const double ohms = line.ohms_per_um * line.length_um / segments;
        if (segment == Segment::T) {
            const std::size_t last = ladder.nodes.size() - 1;
            for (std::size_t i = 0; i < last; ++i) {
                const bool end = i == 0 || i + 1 == last;
                net.resistors.push_back(Resistor{ladder.nodes[i], ladder.nodes[i + 1], end ? ohms / 2 : ohms});
            }
        } else {
            for (std::size_t i = 0; i + 1 < ladder.nodes.size(); ++i)
                net.resistors.push_back(Resistor{ladder.nodes[i], ladder.nodes[i + 1], ohms});
        }

        const double farads = line.ground_farads_per_um * ladder.segment_um;
        CapacitorList& list = capacitors[line.name];
        for (const std::vector<Spot>& spots : ladder.segment_spots)
            for (const Spot& spot : spots)
                list.add(ladder.nodes[spot.node], "", farads * spot.share);

        net_index[line.name] = spef.nets.size();
        spef.nets.push_back(net);
        spef.ports.push_back(Port{"in_" + line.name, 'I'});
        spef.ports.push_back(Port{"out_" + line.name, 'O'});
    }

    // place coupling where each segment of the first line puts its ground capacitance
    for (const Coupling& coupling : route.couplings) {
        // name both lines in the error
        route.line(coupling.first);
        route.line(coupling.second);
        const LineLadder& first = ladders.at(coupling.first);
        const LineLadder& second = ladders.at(coupling.second);
        for (int k = 0; k < segments; ++k) {
            const double begin = k * first.segment_um;
            const double end = (k + 1) * first.segment_um;
            const double overlap = std::min(end, coupling.end_um) - std::max(begin, coupling.start_um);
            if (overlap <= 0)
                continue;
            for (const Spot& spot : first.segment_spots[static_cast<std::size_t>(k)]) {
                const std::string& node = first.nodes[spot.node];
                const std::string& partner = second.nodes[nearest(second, first.positions_um[spot.node])];
                const double farads = coupling.farads_per_um * overlap * spot.share;
                capacitors[coupling.first].add(node, partner, farads);
                capacitors[coupling.second].add(partner, node, farads);
            }
        }
    }

    // total each net
    for (const auto& [name, list] : capacitors) {
        Net& net = spef.nets[net_index.at(name)];
        net.capacitors = list.list();
        net.total_farads = 0;
        for (const Capacitor& capacitor : net.capacitors)
            net.total_farads += capacitor.farads;
    }
    return spef;
}

}
