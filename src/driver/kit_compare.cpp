// Driver stages against the kit's CCS noise
#include "driver/kit_compare.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "spice/deck.hpp"

namespace epoxy::driver {

namespace {

// Accept a kit point that lies past our axis end or a rail by rounding alone, and take it as on it.
constexpr double rounding = 1e-9;

bool inside(const std::vector<double>& axis, double& value)
{
    if (value < axis.front() - rounding || value > axis.back() + rounding)
        return false;
    value = std::clamp(value, axis.front(), axis.back());
    return true;
}

struct Point {
    double input, output, ours, kit;
};

GroupError judge(const std::vector<Point>& points, const liberty::Stage& ours, const std::string& group)
{
    if (points.empty())
        throw std::runtime_error(ours.name() + ": no " + group + " point of the kit's table lies inside our sweep");
    GroupError error;
    error.count = static_cast<int>(points.size());
    for (const Point& point : points)
        error.scale = std::max(error.scale, std::fabs(point.kit));
    std::vector<double> sizes;
    for (const Point& point : points) {
        double size = std::fabs(point.ours - point.kit) / error.scale * 100;
        sizes.push_back(size);
        if (sizes.size() == 1 || size > error.worst) {
            error.worst = size;
            error.worst_input = point.input;
            error.worst_output = point.output;
            error.worst_ours = point.ours;
            error.worst_kit = point.kit;
        }
    }
    error.median = median(sizes);
    return error;
}

}

double median(std::vector<double> values)
{
    if (values.empty())
        throw std::invalid_argument("median of no values");
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

KitComparison compare_with_kit(const liberty::Stage& ours, const liberty::Stage& kit)
{
    ours.check();
    kit.check();
    KitComparison comparison;
    comparison.cell = ours.cell;
    comparison.related = ours.related_pin;
    comparison.output = ours.output_pin;
    comparison.miller_rise = ours.miller_rise;
    comparison.miller_fall = ours.miller_fall;
    comparison.kit_miller_rise = kit.miller_rise;
    comparison.kit_miller_fall = kit.miller_fall;

    // check the supplies
    const double vdd = ours.vdd;
    if (std::fabs(kit.vdd - vdd) > rounding)
        throw std::runtime_error(ours.name() + ": our supply of " + spice::short_number(vdd) + " V against the kit's "
                                 + spice::short_number(kit.vdd) + " V");

    // sort the kit's grid points inside our sweep into groups
    std::vector<Point> up, down, outside;
    for (std::size_t i = 0; i < kit.input_voltage.size(); ++i)
        for (std::size_t j = 0; j < kit.output_voltage.size(); ++j) {
            double input = kit.input_voltage[i], output = kit.output_voltage[j];
            if (!inside(ours.input_voltage, input) || !inside(ours.output_voltage, output))
                continue;
            Point point{kit.input_voltage[i], kit.output_voltage[j], ours.at(input, output).current, kit.value(i, j)};
            if (point.output < -rounding || point.output > vdd + rounding)
                outside.push_back(point);
            else if (point.kit > 0)
                up.push_back(point);
            else if (point.kit < 0)
                down.push_back(point);
        }
    comparison.pull_up = judge(up, ours, "pull-up");
    comparison.pull_down = judge(down, ours, "pull-down");
    comparison.outside_rails = judge(outside, ours, "outside-rails");
    return comparison;
}

const liberty::Stage& stage_of(const std::vector<liberty::Stage>& stages, const std::string& related, const std::string& output,
                      const std::string& group, const std::string& where)
{
    for (const liberty::Stage& stage : stages)
        if (stage.related_pin == related && stage.output_pin == output && stage.group == group)
            return stage;
    throw std::runtime_error(where + " has no " + group + " from " + related + " to " + output);
}

}
