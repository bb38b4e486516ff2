// Grid refinement tests
#include <gtest/gtest.h>

#include <cmath>

#include "characterise/grid.hpp"

using namespace epoxy::characterise;

namespace {

// samples of a bilinear plane on the grid and its probes, with one probe moved by `error`
Samples plane_samples(const std::vector<double>& index1, const std::vector<double>& index2, Point moved,
                      double error)
{
    Samples samples;
    auto value = [](double x, double y) { return 0.1 + 0.2 * x + 3 * y + 0.5 * x * y; };
    for (double x : index1)
        for (double y : index2)
            samples[{x, y}] = value(x, y);
    for (const Point& point : probe_points(index1, index2))
        samples[point] = value(point.first, point.second);
    samples[moved] += error;
    return samples;
}

const std::vector<double> slews{0.01, 0.1, 1.0};
const std::vector<double> loads{0.001, 0.01, 0.1};

}

TEST(Grid, ProbeCountCoversEdgesAndCentres)
{
    EXPECT_EQ(probe_points(slews, loads).size(), 2u * 3 + 3 * 2 + 2 * 2);
}

TEST(Grid, MissJustPastTheBoundAddsAnIndex)
{
    Point probe{0.55, 0.01};
    Samples base = plane_samples(slews, loads, probe, 0.0);
    Tolerance tolerance;

    // the bound is relative to the simulated value, which includes the miss
    double bound = tolerance.fraction * base[probe] / (1 - tolerance.fraction);
    Samples samples = plane_samples(slews, loads, probe, bound * 1.01);
    Split split = refine(slews, loads, {samples}, tolerance, 14);
    EXPECT_EQ(split.index1.size(), 4u);
    EXPECT_DOUBLE_EQ(split.index1[2], 0.55);
    EXPECT_EQ(split.index2.size(), 3u);
    EXPECT_GT(split.worst, 1.0);
}

TEST(Grid, MissJustInsideTheBoundAddsNothing)
{
    Point probe{0.55, 0.01};
    Samples base = plane_samples(slews, loads, probe, 0.0);
    Tolerance tolerance;
    double bound = tolerance.fraction * base[probe] / (1 - tolerance.fraction);
    Samples samples = plane_samples(slews, loads, probe, bound * 0.99);
    Split split = refine(slews, loads, {samples}, tolerance, 14);
    EXPECT_EQ(split.index1.size(), 3u);
    EXPECT_EQ(split.index2.size(), 3u);
    EXPECT_LT(split.worst, 1.0);
    EXPECT_GT(split.worst, 0.98);
}

TEST(Grid, LimitReachedKeepsTheMissInWorst)
{
    Point probe{0.55, 0.01};
    Samples samples = plane_samples(slews, loads, probe, 0.05);
    Split split = refine(slews, loads, {samples}, Tolerance{}, 3);
    EXPECT_EQ(split.index1.size(), 3u);
    EXPECT_GT(split.worst, 1.0);
}

TEST(Grid, AbsoluteBoundRulesSmallValues)
{
    Tolerance tolerance;
    EXPECT_DOUBLE_EQ(tolerance.allowed(0.01), 0.001);
    EXPECT_DOUBLE_EQ(tolerance.allowed(0.2), 0.005);
}

TEST(Grid, MissedCentreSplitsBothAxes)
{
    Point centre{0.055, 0.0055};
    Samples base = plane_samples(slews, loads, centre, 0.0);
    Tolerance tolerance;
    Samples samples = plane_samples(slews, loads, centre, 2 * tolerance.allowed(base[centre]));
    Split split = refine(slews, loads, {samples}, tolerance, 14);
    EXPECT_EQ(split.index1.size(), 4u);
    EXPECT_EQ(split.index2.size(), 4u);
}

TEST(Grid, LimitKeepsTheWorstInterval)
{
    Point small{0.055, 0.01}, large{0.55, 0.01};
    Samples samples = plane_samples(slews, loads, small, 0.01);
    samples[large] += 0.05;
    Split split = refine(slews, loads, {samples}, Tolerance{}, 4);
    ASSERT_EQ(split.index1.size(), 4u);
    EXPECT_DOUBLE_EQ(split.index1[2], 0.55);

    // the same misses in the other order
    samples = plane_samples(slews, loads, small, 0.05);
    samples[large] += 0.01;
    split = refine(slews, loads, {samples}, Tolerance{}, 4);
    ASSERT_EQ(split.index1.size(), 4u);
    EXPECT_DOUBLE_EQ(split.index1[1], 0.055);
}

TEST(Grid, MissingProbeFails)
{
    Samples samples = plane_samples(slews, loads, {0.55, 0.01}, 0.0);
    samples.erase({0.55, 0.01});
    EXPECT_THROW(refine(slews, loads, {samples}, Tolerance{}, 14), std::runtime_error);
}

namespace {

const double lower_left_centre = 0.1 + 0.2 * 0.055 + 3 * 0.0055 + 0.5 * 0.055 * 0.0055;

// the plane with one edge midpoint along each axis of the lower-left cell moved by `error`
// (both belong to that cell alone), so that its centre is predicted to miss by -error
Samples two_edges_moved(double error)
{
    Samples samples = plane_samples(slews, loads, {0.055, 0.001}, error);
    samples[{0.01, 0.0055}] += error;
    return samples;
}

// the move that predicts `share` of the relative tolerance at the lower-left centre
double edge_move_for(double share)
{
    double fraction = Tolerance{}.fraction;
    return fraction * share * lower_left_centre / (1 - fraction * share);
}

double predicted_share(const Samples& samples)
{
    double miss = predicted_centre_miss(slews, loads, samples, 0, 0);
    return std::fabs(miss) / Tolerance{}.allowed(lower_left_centre - miss);
}

}

TEST(Grid, PredictedCentreMissMatchesHandOnAQuadratic)
{
    // f = x^2 + 2 y^2 misses at an x-edge midpoint by hx^2/4 and at a y-edge midpoint by 2 hy^2/4
    std::vector<double> xs{1.0, 3.0}, ys{0.5, 1.5};
    Samples samples;
    auto value = [](double x, double y) { return x * x + 2 * y * y; };
    for (double x : {1.0, 2.0, 3.0})
        for (double y : {0.5, 1.0, 1.5})
            samples[{x, y}] = value(x, y);
    EXPECT_DOUBLE_EQ(predicted_centre_miss(xs, ys, samples, 0, 0), 4.0 / 4 + 2 * 1.0 / 4);

    // the centre itself misses by the same for a quadratic
    Table grid = table_from(xs, ys, samples);
    EXPECT_DOUBLE_EQ(grid.interpolate(2.0, 1.0) - value(2.0, 1.0), 1.5);
}

TEST(Grid, CentrePredictedJustPastItsShareIsSimulated)
{
    Tolerance tolerance;
    Samples past = two_edges_moved(edge_move_for(0.51));
    EXPECT_NEAR(predicted_share(past), 0.51, 1e-9);
    auto centres = centres_to_simulate(slews, loads, {past}, tolerance);
    ASSERT_EQ(centres.size(), 1u);
    EXPECT_DOUBLE_EQ(centres[0].first, 0.055);
    EXPECT_DOUBLE_EQ(centres[0].second, 0.0055);

    Samples inside = two_edges_moved(edge_move_for(0.49));
    EXPECT_NEAR(predicted_share(inside), 0.49, 1e-9);
    EXPECT_TRUE(centres_to_simulate(slews, loads, {inside}, tolerance).empty());
}

TEST(Grid, AnyQuantityPastItsShareSimulatesTheCentre)
{
    Tolerance tolerance;
    Samples past = two_edges_moved(edge_move_for(0.6));
    Samples flat = plane_samples(slews, loads, {0.055, 0.001}, 0.0);
    EXPECT_EQ(centres_to_simulate(slews, loads, {past, flat}, tolerance).size(), 1u);
    EXPECT_EQ(centres_to_simulate(slews, loads, {flat, past}, tolerance).size(), 1u);
    EXPECT_TRUE(centres_to_simulate(slews, loads, {flat, flat}, tolerance).empty());
}

TEST(Grid, CentreLeftOutMustBeClearedByItsPrediction)
{
    Tolerance tolerance;
    Point centre{0.055, 0.0055};

    // a left-out centre whose edges clear it counts as passing
    Samples cleared = two_edges_moved(edge_move_for(0.49));
    cleared.erase(centre);
    Split split = refine(slews, loads, {cleared}, tolerance, 14);
    EXPECT_EQ(split.index1.size(), 3u);
    EXPECT_EQ(split.index2.size(), 3u);

    // one that its edges do not clear fails refinement
    Samples uncleared = two_edges_moved(edge_move_for(0.51));
    uncleared.erase(centre);
    EXPECT_THROW(refine(slews, loads, {uncleared}, tolerance, 14), std::runtime_error);
}

TEST(Grid, CentrePredictionWithoutAnEdgeFails)
{
    Samples samples = plane_samples(slews, loads, {0.055, 0.001}, 0.0);
    samples.erase({0.01, 0.0055});
    EXPECT_THROW(predicted_centre_miss(slews, loads, samples, 0, 0), std::runtime_error);
    EXPECT_THROW(centres_to_simulate(slews, loads, {samples}, Tolerance{}), std::runtime_error);
}

TEST(Grid, CentreWhoseNeighboursPickedAnotherStateIsSimulated)
{
    // every grid point and edge midpoint picked state 0, except one corner of the upper-right cell
    std::map<Point, int> labels;
    for (double x : slews)
        for (double y : loads)
            labels[{x, y}] = 0;
    for (const Point& point : edge_points(slews, loads))
        labels[point] = 0;
    EXPECT_TRUE(centres_with_mixed_labels(slews, loads, labels).empty());

    labels[{1.0, 0.1}] = 1;
    auto centres = centres_with_mixed_labels(slews, loads, labels);
    ASSERT_EQ(centres.size(), 1u);
    EXPECT_DOUBLE_EQ(centres[0].first, 0.55);
    EXPECT_DOUBLE_EQ(centres[0].second, 0.055);

    // an edge midpoint shared by two cells marks both
    labels[{1.0, 0.1}] = 0;
    labels[{0.1, 0.0055}] = 2;
    EXPECT_EQ(centres_with_mixed_labels(slews, loads, labels).size(), 2u);
}

TEST(Grid, MixedLabelsWithoutAPointFail)
{
    std::map<Point, int> labels;
    for (double x : slews)
        for (double y : loads)
            labels[{x, y}] = 0;
    EXPECT_THROW(centres_with_mixed_labels(slews, loads, labels), std::runtime_error);
}
