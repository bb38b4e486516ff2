// ngspice reference with table drivers
#pragma once

#include <map>
#include <string>
#include <vector>

#include "boundary/reference.hpp"
#include "solver/solver.hpp"

namespace epoxy::boundary {

// a network as ngspice element lines, with the node that each net's driver drives and the node
// of its one receiver
struct DeckNetwork {
    std::string elements;                           // R and C lines, ground "0"
    std::vector<std::string> nets;                  // in a fixed order
    std::map<std::string, std::string> driver;      // net -> ngspice node
    std::map<std::string, std::string> receiver;    // net -> ngspice node
};

// the network that tcl/spef_to_spice.tcl wrote from a SPEF file
DeckNetwork deck_network(const SpiceNetwork& network);

// one deck for cases that share their table drivers (the same stage on the same nets) and
// loads; every case's stimulus has table drives only (no ideal drives). Each case sets its
// input ramps and Miller capacitors, runs one transient and measures every net at its
// receiver, and checks that every driver node stayed inside its table.
std::string render_table_deck(const DeckNetwork& network, const std::vector<ReferenceCase>& cases,
                              const solver::Thresholds& thresholds, const std::string& title);

// the measurements of every case and net, in the order of the cases and of network.nets;
// throws spice::RunFailed naming the case, the net and the missing or unreadable measurement,
// and driver::OutsideTable when a driver node left its table
std::vector<std::vector<ReferenceNet>> read_table_reference(const std::string& log, const DeckNetwork& network,
                                                            const std::vector<ReferenceCase>& cases);

}
