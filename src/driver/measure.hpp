// Driver stage measurement
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/arc.hpp"
#include "characterise/bench.hpp"
#include "driver/stage.hpp"
#include "spice/pool.hpp"

namespace epoxy::driver {

// ramp time of the capacitance transients. Short enough that the DC charge stays within a few
// times the capacitive one, long enough for the cell to follow quasi-statically: 100 ps and
// 200 ps agree within 1% on every mission cell and corner (tests and doc/accuracy.rst).
constexpr double capacitance_ramp = 100e-12;

// the sweep axes of a stage: input 0 to VDD, output -VDD/2 to 1.5 VDD, both in VDD/20 steps
std::vector<double> input_axis(double vdd);
std::vector<double> output_axis(double vdd);

// the first stage of every arc of one cell at one corner from one ngspice deck, so the models
// load once: a nested dc sweep and eight short transients an arc, the side inputs at the arc's
// first sensitising state. Throws spice::RunFailed naming the cell, the arc and what failed.
std::vector<Stage> measure_stages(spice::Pool& pool, const characterise::Setup& setup,
                                  const std::vector<characterise::Arc>& arcs, const std::filesystem::path& folder,
                                  double ramp = capacitance_ramp);

// the deck that measure_stages runs, and the reading of its log and sweep files
std::string stage_deck(const characterise::Setup& setup, const std::vector<characterise::Arc>& arcs, double ramp);
std::vector<Stage> read_stage_run(const characterise::Setup& setup, const std::vector<characterise::Arc>& arcs,
                                  const spice::RunResult& result);

}
