// Nodal network of a SPEF and its stimulus
#pragma once

#include <map>
#include <string>
#include <vector>

#include <Eigen/Sparse>

#include "solver/solver.hpp"

namespace epoxy::solver {

// the resistive part of a drive becomes a conductance and a current; an ideal drive adds a
// branch current as one more unknown
struct Source {
    int node = 0;
    int branch = -1;          // unknown of the branch current, -1 for a drive through a resistance
    double conductance = 0;
    const Ramp* ramp = nullptr;
};

struct NetNodes {
    const wire::Net* net = nullptr;
    const Drive* drive = nullptr;   // null for a floating or table-driven net
    const TableDrive* table = nullptr;
    int input = -1;                 // the table's input pin, an ideal-source node
    int driver = 0;
    int far = 0;
    std::string far_node;
    double initial = 0;             // DC level of every node of the net
    double final = 0;               // level a driven net settles to
    std::vector<int> nodes;
};

struct Network {
    std::vector<std::string> names;    // node names by index
    std::map<std::string, int> index;
    int nodes = 0;
    int unknowns = 0;                  // nodes and branch currents
    std::vector<Eigen::Triplet<double>> conductance;
    std::vector<Eigen::Triplet<double>> capacitance;
    std::vector<Source> sources;
    std::vector<NetNodes> nets;
};

// checks the stimulus against the network and stamps every element once; throws
// std::runtime_error naming the net, node or drive that is wrong
Network assemble(const wire::Spef& spef, const Stimulus& stimulus);

// the load of a net where the solver measures: the one load, or of several the one with the
// greatest Elmore delay from the driver over the wire alone (coupling counted once), the first
// in file order on a tie; throws when there is none
const wire::Connection& far_end(const wire::Net& net);

// the drive of each named net; throws on a drive of an unknown net or two drives of one net
std::map<std::string, const Drive*> drives_by_net(const wire::Spef& spef, const Stimulus& stimulus);

// the table drive of each named net, its stage checked and its rest levels found; throws
// naming the net on an unknown net, two table drives, a net with a drive as well, a missing or
// garbled stage, a garbled ramp, or an input level without a rest level (OutsideTable when the
// input ramp leaves the table)
std::map<std::string, const TableDrive*> tables_by_net(const wire::Spef& spef, const Stimulus& stimulus);

}
