// Table driver as ngspice lines
#include "driver/source.hpp"

#include <functional>
#include <sstream>

#include "spice/deck.hpp"

namespace epoxy::driver {

std::string table_source(const liberty::Stage& stage, const std::string& prefix, const std::string& input,
                         const std::string& output, bool output_rising, double lowest, double highest)
{
    stage.check();
    if (!(lowest <= highest))
        throw std::invalid_argument(stage.name() + ": input range from " + spice::short_number(lowest) + " V to "
                                    + spice::short_number(highest) + " V");
    const std::vector<double>& rows = stage.input_voltage;
    const std::vector<double>& columns = stage.output_voltage;

    // keep the rows whose cells reach into the input's range
    std::size_t first = 0, last = rows.size() - 1;
    while (first + 1 < rows.size() && rows[first + 1] <= lowest)
        ++first;
    while (last > first && rows[last - 1] >= highest)
        --last;

    // the pwl of one row along the output axis
    auto row = [&](std::size_t i) {
        std::ostringstream text;
        text << "pwl(v(" << output << ")";
        for (std::size_t j = 0; j < columns.size(); ++j)
            text << (j % 4 == 0 ? "\n+ " : " ") << ", " << spice::number(columns[j]) << ", "
                 << spice::number(stage.value(i, j));
        text << ")";
        return text.str();
    };

    // Pick the input's cell by a tree of comparisons and interpolate between its two rows, so
    // that ngspice evaluates two rows at a time rather than every row's product with its hat.
    // Past the kept rows the end row holds, as the table's edge does.
    const std::string in = "v(" + input + ")";
    std::function<std::string(std::size_t, std::size_t)> cells = [&](std::size_t low, std::size_t high) {
        if (high == low + 1) {
            const std::string below = spice::number(rows[low]), above = spice::number(rows[high]);
            return "((" + above + " - " + in + ") * " + row(low) + "\n+ + (" + in + " - " + below + ") * " + row(high)
                   + ") / (" + above + " - " + below + ")";
        }
        std::size_t middle = (low + high) / 2;
        return "(" + in + " < " + spice::number(rows[middle]) + "\n+ ? " + cells(low, middle) + "\n+ : "
               + cells(middle, high) + ")";
    };
    std::ostringstream out;
    out << "* " << stage.group << " of " << stage.name() << "\n";
    out << "b" << prefix << " 0 " << output << " i = ";
    if (first == last)
        out << row(first);
    else
        out << "(" << in << " < " << spice::number(rows[first]) << "\n+ ? " << row(first) << "\n+ : (" << in
            << " >= " << spice::number(rows[last]) << "\n+ ? " << row(last) << "\n+ : " << cells(first, last) << "))";
    out << "\n";
    out << "c" << prefix << "_miller " << input << " " << output << " " << spice::number(stage.miller(output_rising)) << "\n";
    out << "c" << prefix << "_out " << output << " 0 " << spice::number(stage.output_cap) << "\n";
    return out.str();
}

}
