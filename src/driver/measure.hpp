// Driver stage measurement
#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "characterise/arc.hpp"
#include "characterise/bench.hpp"
#include "liberty/stage.hpp"
#include "spice/pool.hpp"

namespace epoxy::driver {

// ramp time of the capacitance transients. Short, so the DC charge stays within a few times the
// capacitive one, yet long enough for the cell to follow quasi-statically. Every deck runs the
// transients again at twice the ramp and fails an arc whose values move by more than 1%.
constexpr double capacitance_ramp = 100e-12;
constexpr double ramp_agreement = 0.01;

// the sweep axes of a stage: input -VDD to 2 VDD in VDD/40 steps between the rails and VDD/20
// outside them (81 points), output -VDD to 2 VDD in VDD/20 steps; the dc sweep runs the input at
// VDD/40 over its whole range
std::vector<double> input_axis(double vdd);
std::vector<double> swept_input_axis(double vdd);
std::vector<double> output_axis(double vdd);

// one arc's stage, or why it has none
struct Measured {
    std::optional<liberty::Stage> stage;
    std::string reason;        // names the cell, the arc and what failed
};

// the first stage of every arc of one cell at one corner from one ngspice deck, so the models
// load once: a nested dc sweep and sixteen short transients an arc (eight at the ramp, eight at
// twice it), the side inputs at the arc's first sensitising state. A failed or garbled run, a
// capacitance below zero or one that moves with the ramp leaves the arc without a stage.
std::vector<Measured> measure_stages(spice::Pool& pool, const characterise::Setup& setup,
                                     const std::vector<characterise::Arc>& arcs,
                                     const std::filesystem::path& folder, double ramp = capacitance_ramp);

// the deck that measure_stages runs, and the reading of its log and sweep files
std::string stage_deck(const characterise::Setup& setup, const std::vector<characterise::Arc>& arcs, double ramp);
std::vector<Measured> read_stage_run(const characterise::Setup& setup, const std::vector<characterise::Arc>& arcs,
                                     const spice::RunResult& result, double ramp);

// the stage of arc k of one run; throws spice::RunFailed naming the cell, the arc and what failed
liberty::Stage read_stage(const characterise::Setup& setup, const std::vector<characterise::Arc>& arcs, std::size_t k,
                 const spice::RunResult& result, double ramp);

}
