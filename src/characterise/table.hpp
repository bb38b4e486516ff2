// Two-axis tables
#pragma once

#include <vector>

#include "liberty/table.hpp"

namespace epoxy::characterise {

using liberty::Table;
using liberty::interval;

std::vector<double> geometric(double first, double last, int count);

}
