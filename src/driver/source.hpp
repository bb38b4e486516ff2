// Table driver as ngspice lines
#pragma once

#include <string>

#include "liberty/stage.hpp"

namespace epoxy::driver {

// ngspice lines of one table driver: a behavioural current source from ground into `output`
// that finds the input's cell by comparisons of v(input) and interpolates linearly between the
// pwl of v(output) along the cell's two rows, which is bilinear interpolation cell by cell; then
// the Miller capacitor from `input` to `output` for the given output edge and the output
// capacitor. Element names start with `prefix`. ngspice's pwl extrapolates past its ends, so a
// deck that uses these lines must check that its nodes stayed inside the table. Only the rows of
// the cells that reach into the input's range from `lowest` to `highest` are written, and past
// them the end row holds; a deck whose input leaves that range must not use these lines.
std::string table_source(const liberty::Stage& stage, const std::string& prefix, const std::string& input,
                         const std::string& output, bool output_rising, double lowest, double highest);

}
