// Combinational arcs
#include "characterise/arc.hpp"

#include <algorithm>
#include <stdexcept>

#include "characterise/function.hpp"

namespace epoxy::characterise {

std::vector<std::string> input_pins(const kit::Cell& cell)
{
    std::vector<std::string> names;
    for (const kit::Pin& pin : cell.pins)
        if (pin.direction == "input")
            names.push_back(pin.name);
    return names;
}

std::vector<Arc> combinational_arcs(const kit::Cell& cell)
{
    std::vector<std::string> inputs = input_pins(cell);
    std::vector<Arc> arcs;

    for (const kit::Pin& output : cell.pins) {
        if (output.direction != "output" || output.function.empty())
            continue;
        Function function(output.function);
        for (const std::string& name : function.inputs())
            if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
                throw std::runtime_error(cell.name + " pin " + output.name + ": function names " +
                                         name + ", which is not an input");

        for (const std::string& related : inputs) {
            Arc arc{related, output.name, "", {}};
            std::vector<std::string> others;
            for (const std::string& name : inputs)
                if (name != related)
                    others.push_back(name);

            // walk every level of the other inputs
            bool rising = false, falling = false;
            for (unsigned code = 0; code < (1u << others.size()); ++code) {
                std::map<std::string, bool> levels;
                for (std::size_t k = 0; k < others.size(); ++k)
                    levels[others[k]] = (code >> k) & 1u;
                auto with = levels;
                with[related] = false;
                bool low = function.evaluate(with);
                with[related] = true;
                bool high = function.evaluate(with);
                if (low == high)
                    continue;
                arc.states.push_back({levels, low});
                (low ? falling : rising) = true;
            }
            if (arc.states.empty())
                continue;
            arc.timing_sense = rising && falling ? "non_unate" : rising ? "positive_unate" : "negative_unate";
            arcs.push_back(arc);
        }
    }
    return arcs;
}

std::size_t slowest(const std::vector<double>& delays)
{
    if (delays.empty())
        throw std::invalid_argument("no side state to pick from");
    std::size_t pick = 0;
    for (std::size_t k = 1; k < delays.size(); ++k)
        if (delays[k] > delays[pick])
            pick = k;
    return pick;
}

}
