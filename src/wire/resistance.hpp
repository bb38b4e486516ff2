// Wire resistance
#pragma once

namespace epoxy::wire {

// R = rho l / (w t), in ohms from ohm metres and metres
double resistance(double resistivity, double length, double width, double thickness);

// Rs = rho / t, in ohms a square
double sheet_resistance(double resistivity, double thickness);

}
