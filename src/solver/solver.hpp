// Transient solver on SPEF networks
#pragma once

#include <cmath>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/stage.hpp"
#include "kit/header.hpp"
#include "wire/spef.hpp"

namespace epoxy::solver {

// a crossing or settling that is still missing at the end of the window
struct WindowExceeded : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Method { BackwardEuler, Trapezoidal };
Method method_from_name(const std::string& name);   // "be", "trap"
std::string method_name(Method method);

// thresholds in percent of VDD and the slew derate, as the kit header gives them
struct Thresholds {
    double vdd = 0;
    double delay_pct = 50;
    double slew_lower_pct = 20;
    double slew_upper_pct = 80;
    double slew_derate = 1;
};
Thresholds thresholds_from_header(const kit::Header& header, double vdd);

// full-swing time of a straight ramp whose library slew is `slew` (seconds)
double ramp_duration(double slew, const Thresholds& thresholds);

// straight ramp from `from` to `to` volts, starting at `start`, taking `duration` seconds
struct Ramp {
    double from = 0;
    double to = 0;
    double start = 0;
    double duration = 0;
    double at(double time) const;
};

// an ideal ramp through a series resistance into the net's driver node
struct Drive {
    std::string net;
    double resistance = 0;
    Ramp ramp;
};

// a Newton solve at one step that did not converge within its iteration limit
struct NewtonFailed : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// a driver stage's table between the ramp on its input pin and the net's driver node. The
// input pin is an ideal source; the Miller capacitor joins it to the driver node, the output
// capacitor joins the driver node to ground, and the table current flows into the driver
// node. The net starts at the stage's rest level with the input at input.from and, when the
// input switches, settles at the rest level with the input at input.to.
struct TableDrive {
    std::string net;
    const liberty::Stage* stage = nullptr;
    Ramp input;
};

// the output edge whose Miller capacitance and table resistance a table drive takes: the
// output's edge when the input switches, else the edge that ends at the held output's rest
// level (rise when it rests above VDD/2)
bool output_rising(const TableDrive& table);

// ln 2 times the table resistance times the output and Miller capacitance of that edge, the
// delay of the stage loading itself
double internal_delay(const TableDrive& table);

// a table stage whose input pin is a node of the network (a net's sink) and which drives a
// load of its own. Its Miller capacitor joins that node to the stage's output node, its input
// capacitor joins that node to ground, its output capacitor and the load join the output node
// to ground, and the table current flows into the output node. The output starts at the
// stage's rest level with the input at its net's initial level. Its Miller capacitor takes the
// output's edge when the net switches, else the edge that ends at the output's rest level, as
// output_rising does for a table drive.
struct Receiver {
    std::string name;                        // names it in messages and results
    std::string node;                        // SPEF node of its input pin
    const liberty::Stage* stage = nullptr;
    double load = 0;                         // farads, output to ground
};

// nets without a drive float from their initial level (volts)
struct Stimulus {
    std::vector<Drive> drives;
    std::vector<TableDrive> tables;
    std::vector<Receiver> receivers;
    std::map<std::string, double> initial;
    std::map<std::string, double> loads;   // extra capacitance to ground at a node, farads
};

// a switching run measures every switching net's far end; a glitch run measures the quiet nets
enum class Mode { Switching, Glitch };

struct Window {
    double end = 0;          // seconds
    double step = 0;         // the largest step
    double tau = 0;          // the estimated time constant that the stop rules use
    double start = 0;        // the first step, and the step after every breakpoint
    double least = 0;        // a step that the error control would cut below this fails the run
    double tolerance = 0;         // truncation error allowed in a step, as a fraction of VDD
    double euler_tolerance = 0;   // the same for backward Euler at a measured node
    double interpolation_tolerance = 0;   // reading a measured node between two time points
};

// the error control's verdict on one step, from the ratios of its estimated errors to what is
// allowed: the local truncation error and the error of reading the waveform by straight lines
// between time points. A step is accepted when neither ratio exceeds 1. The next step is the
// one at which the larger ratio would be 0.8, from the power of the step that each error goes
// as (the truncation error of a method of order `order` as order + 1, the interpolation error as
// 2), and at most twice this step.
struct StepErrors {
    double local = 0;           // the step's truncation error at any node, over the tolerance
    double interpolation = 0;   // a straight-line reading between two points at a measured node
};
struct StepVerdict {
    bool accepted = false;
    double next = 0;
};
StepVerdict judge_step(const StepErrors& errors, double step, int order);

// an error control that would cut the step below the window's least; names the node
struct StepTooSmall : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// the architecture's rule: last ramp end plus 4 times the Elmore estimate of the far-end 80%
// crossing (series resistance as driver resistance, Miller factor 2 on coupling). A table
// drive's ramp ends internal_delay later, and its table resistance stands for the series
// resistance, with the stage's output and Miller capacitance on its driver node. A receiver
// loads its input node with its input capacitance and twice the Miller capacitance of its
// output edge, as a coupling capacitor counts, and the end moves later by the slowest
// receiver's own delay, ln 2 times the table resistance of that edge times its load, output and
// Miller capacitance. Tau, which the stop rules use, is the larger of the wire's estimate and
// the slowest receiver's own time constant (table resistance times that capacitance), so a
// receiver slower than its wire still settles inside the window. The largest step is end / 200,
// the first end / 20000, the least 1 fs, and the tolerances below.
Window window_for(const wire::Spef& network, const Stimulus& stimulus);

// the errors allowed in one step, as fractions of VDD: the truncation error of the integration
// at every node, and the error of reading a measured node by a straight line between two time
// points. Errors on a slow edge build up over many steps, so the truncation tolerance is the
// tighter. Backward Euler is first order, so its error there builds up with the step where the
// trapezoidal rule's goes with its square, and its truncation error at a measured node is held
// to a much tighter tolerance still.
inline constexpr double step_tolerance = 5e-5;
inline constexpr double interpolation_tolerance = 2e-4;
inline constexpr double euler_step_tolerance = 4e-7;

struct NetResult {
    std::string net;
    std::string far_node;
    bool switching = false;
    // switching: 50% of the drive's ramp (a table drive's input ramp) to the far end's last
    // crossing, and the last lower-to-upper (or upper-to-lower) crossings divided by the slew derate
    double delay = NAN;
    double slew = NAN;
    // glitch: largest excursion from the initial level (volts, signed), its time, and its full
    // width at half height (NAN when the node does not come back across half height)
    double glitch_height = NAN;
    double glitch_time = NAN;
    double glitch_width = NAN;
    double glitch_up = NAN;       // glitch: largest excursion above the initial level, 0 when none
    double glitch_down = NAN;     // and below it, 0 or negative
    double final_level = NAN;
    double last_crossing = NAN;   // switching: the far end's last threshold crossing
};

// a receiver's input node and output node, each measured as a net's far end: switching
// figures from the trigger of the net that the input node belongs to, else glitch figures
struct ReceiverResult {
    std::string name;
    std::string net;
    NetResult input;
    NetResult output;
};

struct Result {
    std::vector<NetResult> nets;
    std::vector<ReceiverResult> receivers;
    double stopped_at = 0;
    double measured_at = NAN;     // since then every crossing and settling has been in
    bool tail_cut = false;        // the window ended before the 5-tau tail of a switching run
    long steps = 0;               // accepted
    long rejected = 0;            // taken again at a smaller step
    Window window;

    const NetResult& net(const std::string& name) const;
    const ReceiverResult& receiver(const std::string& name) const;
};

// runs the network as written, from the DC state, with a step that the error control picks
// between the window's least and largest. A step never passes a corner of an input ramp, where
// the run starts again with one backward Euler step at the window's first step, nor the time at
// which a table drive's input crosses a row of its table. Table currents are solved by Newton at
// every step until every node moves less than 10 nV (well below the step control's tolerance, so
// the divided differences do not read Newton's own noise) and every table stage's current
// balance is within 1 pA, in at most 50 iterations. Throws WindowExceeded, StepTooSmall,
// NewtonFailed or liberty::OutsideTable naming the net or receiver and the time, or
// std::runtime_error on a bad stimulus.
Result simulate(const wire::Spef& network, const Stimulus& stimulus, Mode mode, Method method,
                const Thresholds& thresholds, std::optional<Window> window = std::nullopt);

}
