// ngspice reference with table drivers
#pragma once

#include <map>
#include <string>
#include <vector>

#include "boundary/reference.hpp"
#include "solver/solver.hpp"

namespace epoxy::boundary {

// a network as ngspice element lines, with the node that each net's driver drives and the node
// of its one receiver. A net is the set of nodes that its resistors join to its driver node.
struct DeckNetwork {
    std::string elements;                           // "NAME FROM TO VALUE" R and C lines, ground "0"
    std::vector<std::string> nets;                  // in a fixed order
    std::map<std::string, std::string> driver;      // net -> ngspice node
    std::map<std::string, std::string> receiver;    // net -> ngspice node
    std::map<std::string, std::string> spef_nodes;  // SPEF node -> ngspice node, for loads given by SPEF node
};

// the network that tcl/spef_to_spice.tcl wrote from a SPEF file
DeckNetwork deck_network(const SpiceNetwork& network);

// why two cases cannot share one table deck: other table nets or stages, ideal drives, or other
// loads; empty when they can
std::string table_deck_conflict(const solver::Stimulus& first, const solver::Stimulus& other);

// end of a case's transient: the last input ramp's end plus 5 times the largest net's
// (table resistance of its output edge + wire resistance) x (ground + twice its coupling +
// loads + the stage's output and Miller capacitance)
double table_reference_stop(const DeckNetwork& network, const solver::Stimulus& stimulus);

// the step of a case's transient: the benches' step (bench_step), or a fifth of the shortest
// time constant of a switching net where that is finer, since a strong stage on a short route
// makes an output edge far faster than its input ramp
double table_reference_step(const DeckNetwork& network, const solver::Stimulus& stimulus);

// one deck for cases that share their table drivers (the same stage on the same nets) and
// loads; every case's stimulus has table drives only (no ideal drives). Each case alters its
// input ramps and Miller capacitors, runs one transient from the operating point with the
// inputs at their first level (every net is held by its driver, so each starts at its stage's
// rest level), and measures every net at its receiver, and checks that every driver node stayed inside its table. A load's node is a
// SPEF node of spef_nodes or a node of the deck. Throws liberty::OutsideTable when an input
// ramp leaves its stage's input axis.
std::string render_table_deck(const DeckNetwork& network, const std::vector<ReferenceCase>& cases,
                              const solver::Thresholds& thresholds, const std::string& title);

// the measurements of every case and net, in the order of the cases and of network.nets;
// throws spice::RunFailed naming the case, the net and the missing or unreadable measurement,
// and liberty::OutsideTable when a driver node left its table
std::vector<std::vector<ReferenceNet>> read_table_reference(const std::string& log, const DeckNetwork& network,
                                                            const std::vector<ReferenceCase>& cases);

}
