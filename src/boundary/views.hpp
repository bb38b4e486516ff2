// Model and reference views of a boundary pin
#pragma once

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include "boundary/case.hpp"
#include "boundary/pin.hpp"
#include "boundary/reference.hpp"
#include "solver/solver.hpp"
#include "spice/pool.hpp"

namespace epoxy::boundary {

// the figures at one sink of the victim in one case: switching cases give delays from the
// victim driver's input threshold crossing and slews (divided by the slew derate), glitch cases
// the signed peak at the receiver input, its width at half height (NaN when it does not come
// back) and the receiver output's largest excursion in the direction that the input glitch
// drives it (output_excursion). Seconds and volts.
struct SinkFigures {
    std::string sink;                  // SPEF node
    double delay_in = NAN;
    double slew_in = NAN;
    double delay_out = NAN;
    double slew_out = NAN;
    double peak = NAN;
    double width = NAN;
    double output_peak = NAN;
};

struct CaseResult {
    std::string name;                  // quiet_rise
    std::vector<SinkFigures> sinks;    // the victim's sinks in the file's order
    std::string failure;               // why the case has no figures
};

struct ViewResult {
    std::string view;                  // model, reference
    std::vector<CaseResult> cases;     // in the order of boundary_cases()
    std::string failure;               // why the whole view has no figures
    double seconds = 0;
    long steps = 0;                    // solver steps over every case
};

// everything a pin's views need
struct PinSetup {
    PinCase pin;
    const KitCorner* kit = nullptr;
    PinNetwork network;
    PinCells cells;
};

// the solver's stimulus of one case: every net driven by its driver's table stage and every
// sink loaded by its receiver's table stage with the pin's load. Throws std::runtime_error
// naming the cell whose stage is missing.
solver::Stimulus model_stimulus(const PinSetup& setup, const BoundaryCase& entry);

// the receiver output's excursion in the direction that an input glitch of `input_peak` drives
// it, from its largest excursions above (`up`, not negative) and below (`down`, not positive)
// its start; NaN for no input glitch
double output_excursion(double input_peak, bool inverting, double up, double down);

// the receiver of sink `index` of net `net` in the stimulus
std::string receiver_name(const std::string& net, const std::string& sink);

// the solver on the SPEF's network for all eight cases (trapezoidal); a case that fails keeps
// its reason, and a missing stage fails the whole view by name
ViewResult model_view(const PinSetup& setup);

// the reference deck of a pin: the extracted cells, the network as tcl/spef_to_spice.tcl
// converted it, and all eight cases, each a transient with its own input ramps. `models` holds
// the lines that load the device models and the temperature, `netlists` the lines that
// include the cells.
std::string reference_deck(const PinSetup& setup, const SpiceNetwork& network, const std::string& models,
                           const std::string& netlists);

// the figures that the deck printed; a case whose measurement is missing fails by name
ViewResult read_reference_view(const PinSetup& setup, const spice::RunResult& run);

// the lines that load the cut device models of the pin's cells at its corner, and include the
// cells' netlists, written under BUILD/models
std::string own_models(const PinSetup& setup, const std::filesystem::path& build);
std::string own_netlists(const PinSetup& setup);

// end of every reference transient: the ramp, then 6 times the slowest net's (driver + wire
// resistance) x (ground + twice its coupling, each capacitor counted on both its nets whichever
// lists it, + its receivers' input) and the slowest
// receiver's resistance x (load + its output and Miller capacitance); a cell without a stage
// counts 20 kohm and 10 fF
double reference_stop(const PinSetup& setup);

// converts the SPEF in FOLDER, renders the deck and runs it
ViewResult reference_view(const PinSetup& setup, spice::Pool& pool, const std::filesystem::path& folder,
                          const std::string& models, const std::string& netlists);

}
