// Table driver as ngspice lines
#include "driver/source.hpp"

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
    std::ostringstream out;
    out << "* " << stage.group << " of " << stage.name() << "\n";
    out << "b" << prefix << " 0 " << output << " i = 0";
    for (std::size_t i = 0; i < rows.size(); ++i) {
        // skip a row whose hat lies wholly outside the input's range
        if ((i + 1 < rows.size() && rows[i + 1] <= lowest) || (i > 0 && rows[i - 1] >= highest))
            continue;

        // hat of row i: 1 at its own input voltage, 0 at its neighbours' and flat past the
        // table's ends, since pwl extrapolates its end segments
        double before = rows.front() - 1, after = rows.back() + 1;
        out << "\n+ + pwl(v(" << input << "), " << spice::number(before) << ", " << (i == 0 ? 1 : 0);
        if (i > 0)
            out << ", " << spice::number(rows[i - 1]) << ", 0";
        out << ", " << spice::number(rows[i]) << ", 1";
        if (i + 1 < rows.size())
            out << ", " << spice::number(rows[i + 1]) << ", 0";
        out << ", " << spice::number(after) << ", " << (i + 1 == rows.size() ? 1 : 0);
        out << ")\n+ * pwl(v(" << output << ")";
        for (std::size_t j = 0; j < columns.size(); ++j)
            out << (j % 4 == 0 ? "\n+ " : " ") << ", " << spice::number(columns[j]) << ", "
                << spice::number(stage.value(i, j));
        out << ")";
    }
    out << "\n";
    out << "c" << prefix << "_miller " << input << " " << output << " " << spice::number(stage.miller(output_rising)) << "\n";
    out << "c" << prefix << "_out " << output << " 0 " << spice::number(stage.output_cap) << "\n";
    return out.str();
}

}
