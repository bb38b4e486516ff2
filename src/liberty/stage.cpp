// CCS noise stage tables
#include "liberty/stage.hpp"

#include <algorithm>
#include <cmath>
#include <regex>

#include <cstdio>

namespace epoxy::liberty {

namespace {

std::string short_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// the cell [k, k+1] that holds x; x on an inner grid line takes the cell above it
std::size_t locate(const std::vector<double>& axis, double x, const Stage& stage, const char* what)
{
    if (!(x >= axis.front() && x <= axis.back()))
        throw OutsideTable(stage.name() + ": " + what + " of " + short_number(x) + " V lies outside the table's "
                           + short_number(axis.front()) + " V to " + short_number(axis.back()) + " V");
    auto upper = std::upper_bound(axis.begin(), axis.end(), x);
    std::size_t k = static_cast<std::size_t>(upper - axis.begin());
    k = k == 0 ? 0 : k - 1;
    return std::min(k, axis.size() - 2);
}

void check_axis(const std::vector<double>& axis, const Stage& stage, const char* what)
{
    if (axis.size() < 2)
        throw std::runtime_error(stage.name() + ": " + what + " has " + std::to_string(axis.size())
                                 + " points; a table needs at least 2");
    for (std::size_t k = 0; k < axis.size(); ++k) {
        if (!std::isfinite(axis[k]))
            throw std::runtime_error(stage.name() + ": " + what + " point " + std::to_string(k + 1) + " is not a number");
        if (k > 0 && !(axis[k] > axis[k - 1]))
            throw std::runtime_error(stage.name() + ": " + what + " is not ascending at point " + std::to_string(k + 1)
                                     + " (" + short_number(axis[k - 1]) + ", " + short_number(axis[k]) + ")");
    }
}

}

std::string Stage::name() const
{
    return cell + " " + related_pin + " to " + output_pin;
}

void Stage::check() const
{
    check_axis(input_voltage, *this, "input_voltage");
    check_axis(output_voltage, *this, "output_voltage");
    if (current.size() != input_voltage.size() * output_voltage.size())
        throw std::runtime_error(name() + ": dc_current has " + std::to_string(current.size()) + " values for "
                                 + std::to_string(input_voltage.size()) + " x " + std::to_string(output_voltage.size())
                                 + " points");
    for (std::size_t k = 0; k < current.size(); ++k)
        if (!std::isfinite(current[k]))
            throw std::runtime_error(name() + ": dc_current value " + std::to_string(k + 1) + " is not a number");
    for (auto [value, what] : {std::pair{miller_rise, "miller_cap_rise"}, std::pair{miller_fall, "miller_cap_fall"},
                               std::pair{output_cap, "output capacitance"}, std::pair{input_cap, "input capacitance"}})
        if (!(value >= 0) || !std::isfinite(value))
            throw std::runtime_error(name() + ": " + what + " of " + short_number(value) + " F");
    if (!(vdd > 0))
        throw std::runtime_error(name() + ": supply of " + short_number(vdd) + " V");
}

Stage::Sample Stage::at(double input, double output) const
{
    std::size_t i = locate(input_voltage, input, *this, "input voltage");
    std::size_t j = locate(output_voltage, output, *this, "output voltage");
    double x0 = input_voltage[i], x1 = input_voltage[i + 1];
    double y0 = output_voltage[j], y1 = output_voltage[j + 1];
    double u = (input - x0) / (x1 - x0);
    double v = (output - y0) / (y1 - y0);
    double f00 = value(i, j), f01 = value(i, j + 1), f10 = value(i + 1, j), f11 = value(i + 1, j + 1);

    Sample sample;
    sample.current = (1 - u) * (1 - v) * f00 + (1 - u) * v * f01 + u * (1 - v) * f10 + u * v * f11;
    sample.d_input = ((1 - v) * (f10 - f00) + v * (f11 - f01)) / (x1 - x0);
    sample.d_output = ((1 - u) * (f01 - f00) + u * (f11 - f10)) / (y1 - y0);
    return sample;
}

double Stage::rest_level(double input) const
{
    // bracket the zero on the grid, then bisect
    double low = output_voltage.front(), high = output_voltage.back();
    double at_low = at(input, low).current, at_high = at(input, high).current;
    if (at_low == 0)
        return low;
    if (at_high == 0)
        return high;
    if ((at_low > 0) == (at_high > 0))
        throw std::runtime_error(name() + ": with the input at " + short_number(input)
                                 + " V the current never changes sign between " + short_number(low) + " V and "
                                 + short_number(high) + " V, so the output has no rest level");
    for (int round = 0; round < 200 && high - low > 1e-12; ++round) {
        double middle = 0.5 * (low + high);
        double at_middle = at(input, middle).current;
        if ((at_middle > 0) == (at_low > 0)) {
            low = middle;
            at_low = at_middle;
        } else {
            high = middle;
        }
    }
    return 0.5 * (low + high);
}

double table_resistance(const Stage& stage, bool output_rising)
{
    // input at the rail that makes this output edge
    bool input_high = output_rising != stage.inverting;
    double input = input_high ? stage.vdd : 0.0;
    double current = std::fabs(stage.at(input, stage.vdd / 2).current);
    if (!(current > 0))
        throw std::runtime_error(stage.name() + ": no current at the output's midpoint with the input at "
                                 + short_number(input) + " V, so the stage cannot pull the output");
    return stage.vdd / 2 / current;
}

double amperes_per_current_unit(const std::string& unit)
{
    static const std::regex pattern(R"(^\s*([0-9.]+)?\s*(A|mA|uA|nA|pA)\s*$)");
    std::smatch match;
    if (!std::regex_match(unit, match, pattern))
        throw std::invalid_argument("unknown current unit '" + unit + "'");
    double scale = match[1].matched ? std::stod(match[1].str()) : 1;
    static const std::map<std::string, double> prefix{{"A", 1}, {"mA", 1e-3}, {"uA", 1e-6}, {"nA", 1e-9}, {"pA", 1e-12}};
    return scale * prefix.at(match[2].str());
}

}
