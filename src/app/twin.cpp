// twin subcommand
#include <iostream>
#include <stdexcept>

#include "app/common.hpp"
#include "kit/twin.hpp"

namespace epoxy::app {

int twin_command(const Context& context)
{
    if (!context.subject)
        throw std::runtime_error("twin needs a cell name");
    const std::string& cell = *context.subject;
    for (const kit::Kit& source : kit::kits())
        if (cell.rfind(source.name + "__", 0) == 0) {
            const kit::Kit& target = kit::kit(source.twin);
            auto names = kit::cell_names(liberty::read_file(target.liberty(kit::corners().front())));
            kit::TwinCell twin = kit::twin_cell(cell, target.name, names);
            std::cout << cell << " -> " << twin.cell << (twin.fallback ? " (fallback: " + twin.note + ")" : "") << "\n";
            return 0;
        }
    throw kit::UnknownKit("cell " + cell + " names no known kit");
}

}
