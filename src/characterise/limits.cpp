// Written limits against the tables
#include "characterise/limits.hpp"

#include <cmath>
#include <stdexcept>

namespace epoxy::characterise {

namespace {

bool same(double a, double b)
{
    return std::abs(a - b) <= 1e-4 * std::max(std::abs(a), std::abs(b));
}

std::runtime_error wrong(const liberty::Group& cell, const std::string& what)
{
    return std::runtime_error("cell " + (cell.names.empty() ? std::string("?") : cell.names.front()) + ": " + what);
}

// value at the fastest input slew and the largest load of a table
double at_max_capacitance(const liberty::Group& cell, const liberty::Group& table, const std::string& label,
                          double default_max_transition, double max_capacitance)
{
    const liberty::Attribute* index1 = table.attribute("index_1");
    const liberty::Attribute* index2 = table.attribute("index_2");
    const liberty::Attribute* values = table.attribute("values");
    if (!index1 || !index2 || !values || index1->values.empty() || index2->values.empty())
        throw wrong(cell, label + " lacks index_1, index_2 or values (line " + std::to_string(table.line) + ")");

    std::vector<double> slews = liberty::numbers(index1->values.front());
    std::vector<double> loads = liberty::numbers(index2->values.front());
    if (slews.empty() || loads.empty() || values->values.size() != slews.size())
        throw wrong(cell, label + " has " + std::to_string(values->values.size()) + " rows for " +
                              std::to_string(slews.size()) + " slews (line " + std::to_string(table.line) + ")");
    if (!same(slews.back(), default_max_transition))
        throw wrong(cell, label + " ends its slew axis at " + std::to_string(slews.back()) +
                              ", not at default_max_transition " + std::to_string(default_max_transition));
    if (!same(loads.back(), max_capacitance))
        throw wrong(cell, label + " ends its load axis at " + std::to_string(loads.back()) +
                              ", not at max_capacitance " + std::to_string(max_capacitance));

    std::vector<double> row = liberty::numbers(values->values.front());
    if (row.size() != loads.size())
        throw wrong(cell, label + " has a first row of " + std::to_string(row.size()) + " values for " +
                              std::to_string(loads.size()) + " loads");
    return row.back();
}

}

std::vector<MaxCapacitanceCheck> check_max_capacitance(const liberty::Group& cell, double default_max_transition,
                                                       double tolerance)
{
    if (!(default_max_transition > 0))
        throw wrong(cell, "default_max_transition must be positive");

    std::vector<MaxCapacitanceCheck> checks;
    for (const liberty::Group* pin : cell.children("pin")) {
        if (pin->text("direction") != "output")
            continue;
        MaxCapacitanceCheck check;
        check.pin = pin->names.at(0);
        if (!pin->attribute("max_capacitance"))
            throw wrong(cell, "output " + check.pin + " has no max_capacitance");
        check.written = pin->number("max_capacitance");
        if (!(check.written > 0))
            throw wrong(cell, "output " + check.pin + " has a max_capacitance that is not positive");

        // take the slowest transition over every arc and edge
        int tables = 0;
        for (const liberty::Group* timing : pin->children("timing")) {
            std::string related = timing->attribute("related_pin") ? timing->text("related_pin") : "?";
            for (const char* kind : {"rise_transition", "fall_transition"})
                for (const liberty::Group* table : timing->children(kind)) {
                    std::string label = related + " " + kind;
                    double slew = at_max_capacitance(cell, *table, label, default_max_transition, check.written);
                    if (tables == 0 || slew > check.worst_slew) {
                        check.worst_slew = slew;
                        check.worst_table = label;
                    }
                    ++tables;
                }
        }
        if (tables == 0)
            throw wrong(cell, "output " + check.pin + " has no transition table");

        check.ratio = check.worst_slew / default_max_transition;
        check.pass = std::abs(check.ratio - 1) <= tolerance;
        checks.push_back(check);
    }
    if (checks.empty())
        throw wrong(cell, "no output pin");
    return checks;
}

}
