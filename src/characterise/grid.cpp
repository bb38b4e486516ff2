// Grid refinement
#include "characterise/grid.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace epoxy::characterise {

double Tolerance::allowed(double value) const
{
    return std::max(fraction * std::fabs(value), absolute);
}

namespace {

double midpoint(const std::vector<double>& axis, std::size_t k)
{
    return 0.5 * (axis[k] + axis[k + 1]);
}

double sample(const Samples& samples, double x, double y)
{
    auto found = samples.find({x, y});
    if (found == samples.end())
        throw std::runtime_error("refinement lacks a simulated point");
    return found->second;
}

// split the highest-scoring intervals that fit under the limit
std::vector<double> split_axis(const std::vector<double>& axis, const std::vector<double>& scores,
                               std::size_t limit)
{
    std::vector<std::size_t> order;
    for (std::size_t k = 0; k < scores.size(); ++k)
        if (scores[k] > 1.0)
            order.push_back(k);
    std::stable_sort(order.begin(), order.end(),
                     [&](std::size_t a, std::size_t b) { return scores[a] > scores[b]; });
    std::size_t room = limit > axis.size() ? limit - axis.size() : 0;
    if (order.size() > room)
        order.resize(room);

    std::vector<double> result = axis;
    for (std::size_t k : order)
        result.push_back(midpoint(axis, k));
    std::sort(result.begin(), result.end());
    return result;
}

}

std::vector<Point> edge_points(const std::vector<double>& index1, const std::vector<double>& index2)
{
    std::vector<Point> points;
    for (std::size_t i = 0; i + 1 < index1.size(); ++i)
        for (double y : index2)
            points.push_back({midpoint(index1, i), y});
    for (double x : index1)
        for (std::size_t j = 0; j + 1 < index2.size(); ++j)
            points.push_back({x, midpoint(index2, j)});
    return points;
}

std::vector<Point> centre_points(const std::vector<double>& index1, const std::vector<double>& index2)
{
    std::vector<Point> points;
    for (std::size_t i = 0; i + 1 < index1.size(); ++i)
        for (std::size_t j = 0; j + 1 < index2.size(); ++j)
            points.push_back({midpoint(index1, i), midpoint(index2, j)});
    return points;
}

std::vector<Point> probe_points(const std::vector<double>& index1, const std::vector<double>& index2)
{
    std::vector<Point> points = edge_points(index1, index2);
    for (const Point& point : centre_points(index1, index2))
        points.push_back(point);
    return points;
}

namespace {

double centre_miss_on(const Table& grid, const Samples& samples, std::size_t i, std::size_t j)
{
    auto miss = [&](double x, double y) { return grid.interpolate(x, y) - sample(samples, x, y); };
    double x = midpoint(grid.index1, i), y = midpoint(grid.index2, j);
    double along1 = 0.5 * (miss(x, grid.index2[j]) + miss(x, grid.index2[j + 1]));
    double along2 = 0.5 * (miss(grid.index1[i], y) + miss(grid.index1[i + 1], y));
    return along1 + along2;
}

// the predicted centre miss over its tolerance, taken at the value the prediction implies
double predicted_share(const std::vector<double>& index1, const std::vector<double>& index2, const Samples& samples,
                       const Tolerance& tolerance, std::size_t i, std::size_t j)
{
    Table grid = table_from(index1, index2, samples);
    double miss = centre_miss_on(grid, samples, i, j);
    double value = grid.interpolate(midpoint(index1, i), midpoint(index2, j)) - miss;
    return std::fabs(miss) / tolerance.allowed(value);
}

}

double predicted_centre_miss(const std::vector<double>& index1, const std::vector<double>& index2,
                             const Samples& samples, std::size_t i, std::size_t j)
{
    return centre_miss_on(table_from(index1, index2, samples), samples, i, j);
}

std::vector<Point> centres_to_simulate(const std::vector<double>& index1, const std::vector<double>& index2,
                                       const std::vector<Samples>& quantities, const Tolerance& tolerance)
{
    std::vector<Point> points;
    for (std::size_t i = 0; i + 1 < index1.size(); ++i)
        for (std::size_t j = 0; j + 1 < index2.size(); ++j) {
            bool wanted = false;
            for (const Samples& samples : quantities)
                wanted = wanted || predicted_share(index1, index2, samples, tolerance, i, j) > tolerance.centre_share;
            if (wanted)
                points.push_back({midpoint(index1, i), midpoint(index2, j)});
        }
    return points;
}

std::vector<Point> centres_with_mixed_labels(const std::vector<double>& index1, const std::vector<double>& index2,
                                             const std::map<Point, int>& labels)
{
    auto label = [&](double x, double y) {
        auto found = labels.find({x, y});
        if (found == labels.end())
            throw std::runtime_error("refinement lacks the picked state of a simulated point");
        return found->second;
    };
    std::vector<Point> points;
    for (std::size_t i = 0; i + 1 < index1.size(); ++i)
        for (std::size_t j = 0; j + 1 < index2.size(); ++j) {
            double x = midpoint(index1, i), y = midpoint(index2, j);
            int first = label(index1[i], index2[j]);
            bool mixed = false;
            for (Point around : {Point{index1[i + 1], index2[j]}, Point{index1[i], index2[j + 1]},
                                 Point{index1[i + 1], index2[j + 1]}, Point{x, index2[j]}, Point{x, index2[j + 1]},
                                 Point{index1[i], y}, Point{index1[i + 1], y}})
                mixed = mixed || label(around.first, around.second) != first;
            if (mixed)
                points.push_back({x, y});
        }
    return points;
}

Split refine(const std::vector<double>& index1, const std::vector<double>& index2,
             const std::vector<Samples>& quantities, const Tolerance& tolerance, std::size_t limit)
{
    std::vector<double> score1(index1.size() - 1, 0.0), score2(index2.size() - 1, 0.0);
    std::vector<std::pair<std::size_t, std::size_t>> centres;
    double worst = 0;

    for (const Samples& samples : quantities) {
        Table grid = table_from(index1, index2, samples);

        // score axis 1 intervals at every grid load
        for (std::size_t i = 0; i + 1 < index1.size(); ++i)
            for (double y : index2) {
                double x = midpoint(index1, i);
                double simulated = sample(samples, x, y);
                double miss = std::fabs(grid.interpolate(x, y) - simulated) / tolerance.allowed(simulated);
                score1[i] = std::max(score1[i], miss);
            }

        // score axis 2 intervals at every grid transition
        for (double x : index1)
            for (std::size_t j = 0; j + 1 < index2.size(); ++j) {
                double y = midpoint(index2, j);
                double simulated = sample(samples, x, y);
                double miss = std::fabs(grid.interpolate(x, y) - simulated) / tolerance.allowed(simulated);
                score2[j] = std::max(score2[j], miss);
            }

        // note missed centres; one left out must be predicted to pass
        for (std::size_t i = 0; i + 1 < index1.size(); ++i)
            for (std::size_t j = 0; j + 1 < index2.size(); ++j) {
                double x = midpoint(index1, i), y = midpoint(index2, j);
                if (!samples.count({x, y})) {
                    if (predicted_share(index1, index2, samples, tolerance, i, j) > tolerance.centre_share)
                        throw std::runtime_error("refinement lacks a centre that its prediction does not clear");
                    continue;
                }
                double simulated = sample(samples, x, y);
                double miss = std::fabs(grid.interpolate(x, y) - simulated) / tolerance.allowed(simulated);
                worst = std::max(worst, miss);
                if (miss > 1.0)
                    centres.push_back({i, j});
            }
    }

    for (double score : score1)
        worst = std::max(worst, score);
    for (double score : score2)
        worst = std::max(worst, score);

    // a centre that misses while both its edges pass splits both axes
    for (auto [i, j] : centres)
        if (score1[i] <= 1.0 && score2[j] <= 1.0) {
            score1[i] = std::nextafter(1.0, 2.0);
            score2[j] = std::nextafter(1.0, 2.0);
        }

    return {split_axis(index1, score1, limit), split_axis(index2, score2, limit), worst};
}

Table table_from(const std::vector<double>& index1, const std::vector<double>& index2,
                 const Samples& samples)
{
    Table table{index1, index2, {}};
    for (double x : index1)
        for (double y : index2)
            table.values.push_back(sample(samples, x, y));
    return table;
}

}
