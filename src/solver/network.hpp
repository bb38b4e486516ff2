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

// a receiver checked against its net: the levels its input starts and ends at, its output's
// rest levels at those inputs, and the output edge whose Miller capacitance it takes
struct ReceiverPlan {
    const Receiver* receiver = nullptr;
    const wire::Net* net = nullptr;
    bool switching = false;         // its net's drive ramps
    double input_initial = 0;
    double input_final = 0;
    double initial = 0;             // output levels
    double final = 0;
    bool rising = false;
};

struct ReceiverNodes {
    ReceiverPlan plan;
    int net = 0;                    // index into Network::nets
    int input = 0;
    int output = 0;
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
    std::vector<ReceiverNodes> receivers;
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

// a receiver's input level, taken onto the stage's input axis when it lies no more than 1 uV
// past an end; a level further out is returned as it is
double receiver_input(const liberty::Stage& stage, double level);

// every receiver in stimulus order, checked; throws naming the receiver on a missing name, two
// receivers of one name, a node that no net of the network names, a missing or garbled stage, a
// load that is negative or not a number, no capacitance at the output, or an input level without
// a rest level (OutsideTable when its net's initial or final level leaves the input axis)
std::vector<ReceiverPlan> receivers_checked(const wire::Spef& spef, const Stimulus& stimulus,
                                            const std::map<std::string, const Drive*>& drives,
                                            const std::map<std::string, const TableDrive*>& tables);

}
