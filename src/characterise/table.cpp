// Two-axis tables
#include "characterise/table.hpp"

#include <cmath>
#include <stdexcept>

namespace epoxy::characterise {

std::vector<double> geometric(double first, double last, int count)
{
    if (count < 2 || first <= 0 || last <= first)
        throw std::invalid_argument("a geometric axis needs 0 < first < last and two points");
    std::vector<double> axis(count);
    double ratio = std::pow(last / first, 1.0 / (count - 1));
    for (int k = 0; k < count; ++k)
        axis[k] = first * std::pow(ratio, k);
    axis.back() = last;
    return axis;
}

}
