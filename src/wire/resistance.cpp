// Wire resistance
#include "wire/resistance.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace epoxy::wire {
namespace {

void check_positive(double value, const char* what)
{
    if (value > 0 && std::isfinite(value))
        return;
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    throw std::invalid_argument(std::string("wire ") + what + " must be positive, not " + text);
}

}

double resistance(double resistivity, double length, double width, double thickness)
{
    check_positive(resistivity, "resistivity");
    check_positive(length, "length");
    check_positive(width, "width");
    check_positive(thickness, "thickness");
    return resistivity * length / (width * thickness);
}

double sheet_resistance(double resistivity, double thickness)
{
    check_positive(resistivity, "resistivity");
    check_positive(thickness, "thickness");
    return resistivity / thickness;
}

}
