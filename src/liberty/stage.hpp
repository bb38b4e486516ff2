// CCS noise stage tables
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace epoxy::liberty {

// a bias point outside the swept table; the solver and the reference never extrapolate
struct OutsideTable : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// one ccsn_first_stage or ccsn_last_stage of an arc, in SI units. The current is Liberty's
// dc_current: positive out of the output pin into the net, negative into the cell.
struct Stage {
    std::string cell;
    std::string related_pin;
    std::string output_pin;
    std::string group = "ccsn_first_stage";    // or ccsn_last_stage
    std::map<std::string, bool> side;          // other inputs at the sensitising state (the group's when)
    bool inverting = true;
    double vdd = 0;
    std::vector<double> input_voltage;         // volts, ascending
    std::vector<double> output_voltage;        // volts, ascending
    std::vector<double> current;               // amperes, input_voltage outer
    double miller_rise = 0;                    // farads, output rising
    double miller_fall = 0;                    // farads, output falling
    double output_cap = 0;                     // farads, output to ground with the input held
    double input_cap = 0;                      // farads, input to ground with the output held

    std::string name() const;                  // "sky130_fd_sc_hd__nand2_4 A to Y"
    double value(std::size_t input, std::size_t output) const { return current[input * output_voltage.size() + output]; }

    // sizes, order and finite values; throws std::runtime_error naming the stage and the fault
    void check() const;

    // bilinear interpolation and its exact derivatives in the cell that holds the point; a
    // point on an inner grid line takes the cell above it. Throws OutsideTable.
    struct Sample {
        double current = 0;
        double d_input = 0;     // amperes a volt
        double d_output = 0;
    };
    Sample at(double input, double output) const;

    // the output level at which no current flows with the input held at `input`, by bisection
    // on the interpolated table; throws when the row has no zero crossing
    double rest_level(double input) const;

    // Miller capacitance for an output edge: rise when the output rises
    double miller(bool output_rising) const { return output_rising ? miller_rise : miller_fall; }
};

// the stage's pull resistance for an output edge: VDD/2 over the current at the output's
// midpoint with the input at its final rail
double table_resistance(const Stage& stage, bool output_rising);

// "1mA" -> 1e-3; an unknown unit throws std::invalid_argument
double amperes_per_current_unit(const std::string& unit);

}
