// ngspice reference of linear networks
#pragma once

#include <cmath>
#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "solver/solver.hpp"

namespace epoxy::boundary {

// a SPEF network as tcl/spef_to_spice.tcl wrote it: element lines and the node map
struct SpiceNetwork {
    struct Connection {
        std::string net;
        std::string node;        // SPEF node
        bool port = false;       // *P, else *I
        char direction = 'I';
    };
    struct Element {
        char kind = 'R';         // R or C
        std::string from;        // ngspice nodes; "0" is ground
        std::string to;
        double value = 0;        // ohms or farads
    };

    std::string elements;                                    // the converted text
    std::vector<std::string> nets;                           // in the file's order
    std::map<std::string, std::string> spice;                // SPEF node -> ngspice node
    std::map<std::string, std::string> net_of;               // ngspice node -> net
    std::map<std::string, std::vector<std::string>> nodes;   // net -> its ngspice nodes
    std::vector<Connection> connections;
    std::vector<Element> parsed;

    const std::string& spice_node(const std::string& spef_node) const;   // throws naming it
    const std::string& driver(const std::string& net) const;   // SPEF node of the one driving connection
    const std::string& load(const std::string& net) const;     // SPEF node of the one load

    // sums of the net's elements: series resistance, capacitance to ground, to other nets
    double resistance(const std::string& net) const;
    double ground(const std::string& net) const;
    double coupling(const std::string& net) const;
};

// reads the element lines and map that the script wrote; throws std::runtime_error naming
// SOURCE and the line
SpiceNetwork parse_spice_network(const std::string& elements, const std::string& map, const std::string& source);

// runs tclsh tcl/spef_to_spice.tcl on a SPEF file, writing FOLDER/network.sp and network.map;
// throws std::runtime_error with the script's own message when it fails
SpiceNetwork convert_spef(const std::filesystem::path& spef, const std::filesystem::path& folder);

// one transient of a reference deck; every net of the network is measured at its load
struct ReferenceCase {
    std::string name;
    solver::Stimulus stimulus;
};

// a net of one case as ngspice measured it; switching nets give delay and slew (library
// slew, divided by the derate), quiet and floating nets their excursion from the initial level
struct ReferenceNet {
    std::string net;
    bool switching = false;
    double initial = NAN;
    double delay = NAN;
    double slew = NAN;
    double height = NAN;     // signed, volts
    double width = NAN;      // NAN when the net does not come back across half height
    double final_level = NAN;
};

// end of a case's transient from the reference's own estimate: the last ramp's end plus 5
// times the largest net's (drive + wire resistance) x (ground + twice its coupling)
double reference_stop(const SpiceNetwork& network, const solver::Stimulus& stimulus);

// why two cases cannot share one reference deck: other driven nets, other series
// resistances, a ramp start that is zero in one and not in the other, or other loads; empty
// when they can
std::string deck_conflict(const solver::Stimulus& first, const solver::Stimulus& other);

// fills decks/linear.sp; the cases share one set of driven nets, series resistances, ramp
// starts (zero or not) and loads, and differ in levels and ramp times
std::string render_reference_deck(const SpiceNetwork& network, const std::vector<ReferenceCase>& cases,
                                  const solver::Thresholds& thresholds, const std::string& title);

// control lines that measure a switching net at `receiver` (a vector such as "v(n_r_victim_a)"):
// PREFIXdelay from `trigger` crossing the delay threshold to the receiver's last crossing, and
// PREFIXslew between the receiver's last slew-threshold crossings divided by the slew derate
std::string switching_measures(const std::string& prefix, const std::string& trigger, bool trigger_rises,
                               const std::string& receiver, bool receiver_rises, const solver::Thresholds& thresholds);

// control lines that measure a quiet net at `receiver`: PREFIXheight, its largest signed
// excursion from `initial`; PREFIXend, the last value; PREFIXback, 1 when the net comes back
// across half height, and then PREFIXwidth
std::string quiet_measures(const std::string& prefix, const std::string& receiver, double initial);

// the same from a level that a vector expression gives, such as a node's first value
std::string quiet_measures(const std::string& prefix, const std::string& receiver, const std::string& level);

// reads what those lines printed into `net`, by its switching flag; `require` throws on a
// missing measurement, and a garbled PREFIXback throws spice::RunFailed
void read_measures(ReferenceNet& net, const std::string& prefix,
                   const std::function<double(const std::string&)>& require);

// throws spice::RunFailed on an error or on any line that a clean run does not print
void check_clean_run(const std::string& log);

// the measurements of every case and net, in the order of the cases and of network.nets;
// throws spice::RunFailed naming the case and the missing or unreadable measurement
std::vector<std::vector<ReferenceNet>> read_reference(const std::string& log, const SpiceNetwork& network,
                                                      const std::vector<ReferenceCase>& cases);

}
