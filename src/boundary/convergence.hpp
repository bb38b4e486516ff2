// Convergence of a reference deck's time step
#pragma once

#include <string>
#include <vector>

#include "boundary/reference.hpp"

namespace epoxy::boundary {

// A reference step is safe when a run at a quarter of it moves no figure by more than a tenth
// of the figure's bound.
inline constexpr double convergence_limit = 0.1;
inline constexpr double convergence_refinement = 4;

// the largest change of a figure between two readings of the same cases, over its bound
struct Convergence {
    double worst_share = 0;
    std::string worst;   // case, net and figure
    int figures = 0;
};

// the deck with the step of every "tran STEP STOP" line multiplied by `factor`; throws when the
// deck has no tran line or a step that is not a number
std::string scale_steps(const std::string& deck, double factor);

// compares every figure of the cases as read from the deck (`coarse`) and from a finer run
// (`fine`), both in the cases' order: delay and slew of a switching net, glitch height, width
// and final level of a quiet one, each against the bound of the bench rows (5% or 2 ps, 5% or
// 1% of VDD) of the fine value. Throws naming the case and figure when the readings do not
// match in shape or a figure is missing from one of them.
Convergence compare_readings(const std::vector<std::vector<ReferenceNet>>& coarse,
                             const std::vector<std::vector<ReferenceNet>>& fine,
                             const std::vector<ReferenceCase>& cases, double vdd);

bool converged(const Convergence& convergence);

}
