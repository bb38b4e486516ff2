// extract subcommand
#include <cstdlib>
#include <iostream>
#include <stdexcept>

#include "app/common.hpp"
#include "spice/deck.hpp"

namespace fs = std::filesystem;

namespace epoxy::app {

void extract_cells(const kit::Kit& kit, const std::vector<std::string>& cells, const fs::path& build)
{
    fs::path out = build / "extracted" / kit.name;
    std::string command = "'" + (spice::project_root() / "tcl" / "extract.sh").string() + "' " + kit.name + " '" +
                          out.string() + "'";
    for (const std::string& cell : cells)
        command += " " + full_name(kit, cell);
    std::cout << "extract " << kit.name << ": " << command << std::endl;
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("extraction of " + kit.name + " failed");
}

int extract_command(const Context& context)
{
    for (const std::string& kit_name : context.kits)
        extract_cells(kit::kit(kit_name), context.cells, context.build);
    return 0;
}

}
