// Nets, cells and cases of one boundary pin
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "boundary/case.hpp"
#include "boundary/linear.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "liberty/group.hpp"
#include "liberty/stage.hpp"
#include "solver/solver.hpp"
#include "wire/spef.hpp"

namespace epoxy::boundary {

// a net of the pin with its driving point and sinks, SPEF nodes as the reader names them
struct PinNet {
    std::string name;
    bool victim = false;
    std::string driver;
    std::vector<std::string> sinks;     // in the file's order
};

// the victim and the nets that share a coupling capacitor with it, victim first; a
// capacitor from one of them to a net outside the pin is kept as a capacitor to ground
struct PinNetwork {
    wire::Spef spef;
    std::vector<PinNet> nets;
    int grounded = 0;                   // couplings to nets outside the pin

    const PinNet& victim() const { return nets.front(); }
};

// Throws std::runtime_error as "SOURCE: net NET: cause" for a victim that is no *D_NET, a net
// with no driving point (a *CONN entry of direction O or an input port) or with two, a net with
// no sink (an instance input or an output port), a bidirectional connection, a *P entry whose
// direction differs from its *PORTS line, and a coupling capacitor whose other node belongs to
// no *D_NET of the file.
PinNetwork pin_network(const wire::Spef& spef, const std::string& victim, const std::string& source);

// the couplings between the pin's nets, each capacitor once however many nets list it, farads
double pin_coupling(const PinNetwork& network);

// each net's coupling to the other nets of the pin, each capacitor once and counted on both of
// its nets, whichever net lists it, farads
std::map<std::string, double> net_coupling(const PinNetwork& network);

// one cell of the pin and the arc from its named input to its output
struct PinCell {
    std::string role;                   // "victim driver", "aggressor receiver"
    std::string name;                   // sky130_fd_sc_hd__nand2_4
    std::string short_name;             // nand2_4
    kit::Cell cell;
    std::string input;
    std::string output;
    std::map<std::string, bool> side;   // every other input, at the arc's first sensitising state
    bool inverting = true;
    std::filesystem::path netlist;      // extracted
    std::vector<std::string> ports;     // the netlist's subckt order
    std::optional<liberty::Stage> stage;
    std::string no_stage;               // why there is none
    std::string left_out;               // the kit error when the written library leaves the cell out
};

// the kit's Liberty of a corner, its header and cell names, read once
struct KitCorner {
    const kit::Kit* kit = nullptr;
    kit::Corner corner;
    liberty::Group library;
    kit::Header header;
    solver::Thresholds thresholds;
};
KitCorner read_kit_corner(const std::string& kit, const kit::Corner& corner);

// the cell's arc from the named pin (its first input when none is named) to its one output,
// the extracted netlist under BUILD/extracted, the stage of the characterised cell group under
// BUILD/char, and the reason of the signoff/pending row that leaves it out of the written
// library. Throws std::runtime_error naming the cell and kit for an unknown cell, a pin that is
// no input of it, a cell without one output, or a missing netlist; a missing cell group or
// stage only leaves `no_stage` set.
PinCell pin_cell(const KitCorner& kit, const CellPin& named, const std::string& role, const std::filesystem::path& build,
                 const std::filesystem::path& pending);

// the four cells of a pin
struct PinCells {
    PinCell victim_driver, victim_receiver, aggressor_driver, aggressor_receiver;

    // the cells that the model view needs a stage of, each once
    std::vector<const PinCell*> all() const;
};
PinCells pin_cells(const KitCorner& kit, const PinCase& pin, const std::filesystem::path& build,
                   const std::filesystem::path& pending);

// the eight cases of a pin: quiet, same and opposite for both victim edges at the receiver
// input, and glitch_low and glitch_high (victim held low or high, aggressors switching towards
// the other rail)
struct BoundaryCase {
    std::string name;                   // quiet_rise, glitch_low
    Switching switching = Switching::Quiet;
    Edge edge = Edge::Rise;             // the victim's edge; for a glitch, the aggressors'
};
const std::vector<BoundaryCase>& boundary_cases();
const BoundaryCase& boundary_case(const std::string& name);   // throws std::invalid_argument

// the input ramp of a net's driver in a case: every ramp starts at 0 and lasts the slew's
// full swing; a held input sits at the level that holds its net where the case wants it, and
// an aggressor in the quiet case at 0
solver::Ramp input_ramp(const BoundaryCase& entry, bool victim, const PinCell& driver, double slew,
                        const solver::Thresholds& thresholds);

// whether a net switches in a case, and whether it ends high
bool net_switches(const BoundaryCase& entry, bool victim);

}
