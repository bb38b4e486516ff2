// NLDM tables
#pragma once

#include <cstddef>
#include <vector>

namespace epoxy::liberty {

struct Table {
    std::vector<double> index1;   // input_net_transition
    std::vector<double> index2;   // total_output_net_capacitance
    std::vector<double> values;   // row-major, index1 outer

    double& at(std::size_t i, std::size_t j) { return values[i * index2.size() + j]; }
    double at(std::size_t i, std::size_t j) const { return values[i * index2.size() + j]; }

    // bilinear, extrapolating linearly past either end as OpenSTA does
    double interpolate(double x, double y) const;
};

// locate x: the interval [k, k+1] used for interpolation, clamped to the ends
std::size_t interval(const std::vector<double>& axis, double x);

}
