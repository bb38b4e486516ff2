// Synthetic driver stages for tests
#pragma once

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "driver/measure.hpp"
#include "liberty/stage.hpp"

namespace epoxy::test {

// the project's grid, as the stage measurement sweeps it, or another input axis
inline liberty::Stage gridded_stage(const std::string& cell, double vdd, const std::vector<double>& input = {})
{
    liberty::Stage stage;
    stage.cell = cell;
    stage.related_pin = "A";
    stage.output_pin = "Y";
    stage.vdd = vdd;
    stage.input_voltage = input.empty() ? driver::input_axis(vdd) : input;
    stage.output_voltage = driver::output_axis(vdd);
    return stage;
}

// an input axis from -VDD/2 to 3 VDD/2 in the grid's steps, for a receiver whose input rings
// past the rails on a coupled net
inline std::vector<double> wide_input_axis(double vdd)
{
    std::vector<double> grid = driver::input_axis(vdd), axis;
    double step = grid[1] - grid[0];
    int points = static_cast<int>(std::lround(2 * vdd / step));
    for (int k = 0; k <= points; ++k)
        axis.push_back(-vdd / 2 + k * step);
    return axis;
}

// an inverter that is a linear resistor to the level VDD - input, which bilinear interpolation
// holds exactly, so a deck with it is a linear network that a hand calculation can follow
inline liberty::Stage linear_stage(double vdd, double ohms, double miller_rise, double miller_fall,
                                  double output_cap, const std::vector<double>& input = {})
{
    liberty::Stage stage = gridded_stage("linear", vdd, input);
    for (double input : stage.input_voltage)
        for (double output : stage.output_voltage)
            stage.current.push_back((vdd - input - output) / ohms);
    stage.miller_rise = miller_rise;
    stage.miller_fall = miller_fall;
    stage.output_cap = output_cap;
    return stage;
}

// an inverter of two alpha-power transistors whose drain current saturates smoothly, with
// pull-up and pull-down saturation currents at full gate drive (amperes)
inline liberty::Stage transistor_like_stage(const std::string& cell, double vdd, double pull_up, double pull_down,
                                           double miller_rise, double miller_fall, double output_cap,
                                           const std::vector<double>& input = {})
{
    liberty::Stage stage = gridded_stage(cell, vdd, input);
    const double threshold = 0.4;
    const double saturation = 0.3 * vdd;
    auto drive = [&](double gate) {
        double over = std::max(gate - threshold, 0.0) / (vdd - threshold);
        return std::pow(over, 1.3);
    };
    for (double input : stage.input_voltage)
        for (double output : stage.output_voltage) {
            double up = pull_up * drive(vdd - input) * std::tanh((vdd - output) / saturation);
            double down = pull_down * drive(input) * std::tanh(output / saturation);
            // a little leakage keeps every row's rest level unique
            stage.current.push_back(up - down + 1e-9 * (vdd - input - output));
        }
    stage.miller_rise = miller_rise;
    stage.miller_fall = miller_fall;
    stage.output_cap = output_cap;
    return stage;
}

}
