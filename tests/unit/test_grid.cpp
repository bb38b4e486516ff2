// Grid refinement tests
#include <gtest/gtest.h>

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
