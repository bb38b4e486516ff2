// NLDM tables
#include "liberty/table.hpp"

#include <stdexcept>

namespace epoxy::liberty {

std::size_t interval(const std::vector<double>& axis, double x)
{
    if (axis.size() < 2)
        throw std::invalid_argument("an axis needs at least two points");
    std::size_t k = 0;
    while (k + 2 < axis.size() && x > axis[k + 1])
        ++k;
    return k;
}

double Table::interpolate(double x, double y) const
{
    if (values.size() != index1.size() * index2.size())
        throw std::invalid_argument("table size does not match its indices");
    std::size_t i = interval(index1, x);
    std::size_t j = interval(index2, y);
    double u = (x - index1[i]) / (index1[i + 1] - index1[i]);
    double v = (y - index2[j]) / (index2[j + 1] - index2[j]);
    return (1 - u) * (1 - v) * at(i, j) + u * (1 - v) * at(i + 1, j) +
           (1 - u) * v * at(i, j + 1) + u * v * at(i + 1, j + 1);
}

}
