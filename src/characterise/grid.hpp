// Grid refinement
#pragma once

#include <map>
#include <utility>
#include <vector>

#include "characterise/table.hpp"

namespace epoxy::characterise {

struct Tolerance {
    double fraction = 0.025;   // half the arc bound
    double absolute = 1e-3;    // 1 ps in nanoseconds
    double allowed(double value) const;
};

using Point = std::pair<double, double>;   // input transition, load
using Samples = std::map<Point, double>;   // simulated values of one quantity

// the midpoints that refinement simulates: each interval of either axis at each grid
// value of the other, and the centre of each grid cell
std::vector<Point> probe_points(const std::vector<double>& index1, const std::vector<double>& index2);

struct Split {
    std::vector<double> index1;
    std::vector<double> index2;
    double worst = 0;   // the largest probe miss over its tolerance, before any split
};

// flags intervals whose midpoints bilinear interpolation misses by more than the tolerance,
// and splits the worst of them while each axis has room (at most `limit` points)
Split refine(const std::vector<double>& index1, const std::vector<double>& index2,
             const std::vector<Samples>& quantities, const Tolerance& tolerance, std::size_t limit);

Table table_from(const std::vector<double>& index1, const std::vector<double>& index2,
                 const Samples& samples);   // throws when a grid point is missing

}
