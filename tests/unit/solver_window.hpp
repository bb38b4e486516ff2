// Fixed-step windows for solver tests
#pragma once

#include <cmath>

#include "solver/solver.hpp"

namespace epoxy::test {

// a window whose every step is `step`, since the error control never rejects one and the
// largest step is the first; for tests that need the same time points in two runs
inline solver::Window fixed_window(double end, double step, double tau)
{
    solver::Window window;
    window.end = end;
    window.tau = tau;
    window.step = window.start = window.least = step;
    window.tolerance = window.euler_tolerance = window.interpolation_tolerance = INFINITY;
    return window;
}

// the same end and tau as `from`, at its first step throughout
inline solver::Window fixed_window(const solver::Window& from)
{
    return fixed_window(from.end, from.start, from.tau);
}

}
