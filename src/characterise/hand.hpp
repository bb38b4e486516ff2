// Hand calculation of pin capacitance
#pragma once

#include <filesystem>
#include <string>

namespace epoxy::characterise {

// gate oxide of the kit's 1.8 V devices (toxe of sky130_fd_pr__nfet_01v8 and pfet_01v8_hvt), in metres
constexpr double gate_oxide = 4.148e-9;
constexpr double oxide_permittivity = 3.9 * 8.854e-12;

// summed W times L, in square micrometres, of the transistors whose gate is `pin`
double gate_area(const std::filesystem::path& netlist, const std::string& pin);

struct HandCheck {
    double measured = 0;   // farads
    double estimate = 0;   // farads, oxide capacitance of the gate area
    double ratio = 0;
    bool pass = false;
};

// the measured capacitance must lie between low and high times the gate-area estimate
HandCheck compare_with_gate_area(double measured, double area, double low = 0.75, double high = 1.5);

}
