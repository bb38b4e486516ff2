// Kits and corners
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

namespace epoxy::kit {

struct UnknownKit : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Corner {
    std::string name;      // tt_025C_1v80
    std::string process;   // tt, ss, ff
    double temperature;    // C
    double voltage;        // V
};

struct Kit {
    std::string name;          // sky130_fd_sc_hd
    std::string signoff_name;  // sky130hd
    std::string twin;          // the other kit's name

    std::filesystem::path liberty(const Corner& corner) const;  // shipped library of that corner
    std::filesystem::path gds() const;
    std::filesystem::path lef() const;
    std::filesystem::path schematic() const;                     // SPICE or CDL with the kit's port order
};

const std::vector<Corner>& corners();
const Corner& corner(std::string_view name);   // throws std::invalid_argument

// any corner named PROCESS_TEMP_VOLTAGE, as the kits name their libraries: ss_n40C_1v60 is process
// ss at -40 C and 1.60 V; throws std::invalid_argument on any other name
Corner parse_corner(std::string_view name);
const std::vector<Kit>& kits();
const Kit& kit(std::string_view name);         // throws UnknownKit

std::filesystem::path pdk_root();              // $PDK_ROOT, else /opt/pdk
std::filesystem::path device_models();         // libs.tech/combined/sky130.lib.spice

}
