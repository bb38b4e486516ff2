// Shared inverter bench for unit tests
#pragma once

#include <filesystem>
#include <string>

#include <unistd.h>

#include "characterise/bench.hpp"
#include "kit_library.hpp"

namespace epoxy::test {

// a scratch folder of this process alone, since ctest runs the tests of one file side by side
inline std::filesystem::path scratch_folder(const std::string& prefix, const std::string& name)
{
    std::filesystem::path folder =
        std::filesystem::temp_directory_path() / ("epoxy-" + prefix + "-" + name + "-" + std::to_string(getpid()));
    std::filesystem::remove_all(folder);
    return folder;
}

// the extracted hd inv_2, copied into the cases so the tests run before extraction
inline characterise::Setup inverter_setup(const std::string& corner = "tt_025C_1v80")
{
    const liberty::Group& library = kit_library("sky130_fd_sc_hd", corner);
    characterise::Setup setup;
    setup.kit = &kit::kit("sky130_fd_sc_hd");
    setup.corner = kit::corner(corner);
    setup.header = kit::read_header(library);
    setup.cell = kit::read_cell(library, "sky130_fd_sc_hd__inv_2");
    setup.netlist = case_file("driver/sky130_fd_sc_hd__inv_2.spice");
    setup.models = cell_models(setup.corner.process, setup.netlist);
    setup.ports = characterise::subckt_ports(setup.netlist, setup.cell.name);
    return setup;
}

}
