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
    double centre_share = 0.5; // a cell's centre is simulated where its predicted miss exceeds this share
    double allowed(double value) const;
};

using Point = std::pair<double, double>;   // input transition, load
using Samples = std::map<Point, double>;   // simulated values of one quantity

// the midpoints that refinement can simulate: each interval of either axis at each grid
// value of the other (edge_points), and the centre of each grid cell (centre_points)
std::vector<Point> probe_points(const std::vector<double>& index1, const std::vector<double>& index2);
std::vector<Point> edge_points(const std::vector<double>& index1, const std::vector<double>& index2);
std::vector<Point> centre_points(const std::vector<double>& index1, const std::vector<double>& index2);

// The bilinear miss (interpolated less simulated) at the centre of cell (i, j), predicted as the
// mean miss at the midpoints of its two edges along axis 1 plus the mean at the midpoints of its
// two edges along axis 2. For a smooth table the centre misses by hx^2/8 f_xx + hy^2/8 f_yy,
// which those means give to fourth order. Throws when a grid point or edge midpoint is missing.
double predicted_centre_miss(const std::vector<double>& index1, const std::vector<double>& index2,
                             const Samples& samples, std::size_t i, std::size_t j);

// the centres whose predicted miss exceeds the tolerance's centre_share in any quantity
std::vector<Point> centres_to_simulate(const std::vector<double>& index1, const std::vector<double>& index2,
                                       const std::vector<Samples>& quantities, const Tolerance& tolerance);

struct Split {
    std::vector<double> index1;
    std::vector<double> index2;
    double worst = 0;   // the largest probe miss over its tolerance, before any split
};

// The centres of the cells whose corners and edge midpoints do not all carry the same label.
// Refinement labels each point with the side state and input edge that it picked, and the
// picked values jump where that choice changes, which no prediction from a smooth table covers.
// Throws when a label is missing.
std::vector<Point> centres_with_mixed_labels(const std::vector<double>& index1, const std::vector<double>& index2,
                                             const std::map<Point, int>& labels);

// flags intervals whose midpoints bilinear interpolation misses by more than the tolerance,
// and splits the worst of them while each axis has room (at most `limit` points). A centre that
// was not simulated counts as passing only while its predicted miss stays within the centre
// share; otherwise refinement fails for want of it.
Split refine(const std::vector<double>& index1, const std::vector<double>& index2,
             const std::vector<Samples>& quantities, const Tolerance& tolerance, std::size_t limit);

Table table_from(const std::vector<double>& index1, const std::vector<double>& index2,
                 const Samples& samples);   // throws when a grid point is missing

}
