// Kits and corners
#include "kit/kit.hpp"

#include <cstdlib>
#include <regex>

namespace epoxy::kit {
namespace {

// where a kit keeps its views, relative to the PDK root
struct Layout {
    std::string_view kit;
    std::string_view root;
    std::string_view liberty_folder;
    std::string_view liberty_suffix;
    std::string_view lef;
    std::string_view schematic;
};

constexpr Layout layouts[] = {
    {"sky130_fd_sc_hd", "sky130A/libs.ref/sky130_fd_sc_hd", "lib", ".lib", "lef/sky130_fd_sc_hd.lef",
     "spice/sky130_fd_sc_hd.spice"},
    {"sky130_fd_sc_hdll", "sky130_fd_sc_hdll", "nldm", ".lib.gz", "lef/sky130_fd_sc_hdll_merged.lef",
     "cdl/sky130_fd_sc_hdll.cdl"},
};

template <typename Items, typename Name>
std::string known(const Items& items, Name name)
{
    std::string out;
    for (const auto& item : items) {
        if (!out.empty())
            out += ", ";
        out += name(item);
    }
    return out;
}

std::string kit_list()
{
    return known(kits(), [](const Kit& kit) { return kit.name; });
}

const Layout& layout(const std::string& kit)
{
    for (const Layout& entry : layouts)
        if (entry.kit == kit)
            return entry;
    throw UnknownKit("unknown kit '" + kit + "'; known kits: " + kit_list());
}

std::filesystem::path base(const Layout& entry)
{
    return pdk_root() / std::string(entry.root);
}

}

std::filesystem::path Kit::liberty(const Corner& corner) const
{
    const Layout& entry = layout(name);
    return base(entry) / std::string(entry.liberty_folder) /
           (name + "__" + corner.name + std::string(entry.liberty_suffix));
}

std::filesystem::path Kit::gds() const
{
    return base(layout(name)) / "gds" / (name + ".gds");
}

std::filesystem::path Kit::lef() const
{
    const Layout& entry = layout(name);
    return base(entry) / std::string(entry.lef);
}

std::filesystem::path Kit::schematic() const
{
    const Layout& entry = layout(name);
    return base(entry) / std::string(entry.schematic);
}

const std::vector<Corner>& corners()
{
    static const std::vector<Corner> table = {
        {"tt_025C_1v80", "tt", 25.0, 1.80},
        {"ss_n40C_1v44", "ss", -40.0, 1.44},
        {"ff_100C_1v95", "ff", 100.0, 1.95},
    };
    return table;
}

const Corner& corner(std::string_view name)
{
    for (const Corner& entry : corners())
        if (entry.name == name)
            return entry;
    throw std::invalid_argument("unknown corner '" + std::string(name) + "'; known corners: " +
                                known(corners(), [](const Corner& entry) { return entry.name; }));
}

Corner parse_corner(std::string_view name)
{
    static const std::regex pattern(R"(^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$)");
    std::string text(name);
    std::smatch match;
    if (!std::regex_match(text, match, pattern))
        throw std::invalid_argument("corner '" + text + "' is not named PROCESS_TEMP_VOLTAGE, as in ss_n40C_1v60");
    double temperature = std::stod(match[3].str()) * (match[2].matched && match[2].length() > 0 ? -1 : 1);
    double voltage = std::stod(match[4].str() + "." + match[5].str());
    return {text, match[1].str(), temperature, voltage};
}

const std::vector<Kit>& kits()
{
    static const std::vector<Kit> table = {
        {"sky130_fd_sc_hd", "sky130hd", "sky130_fd_sc_hdll"},
        {"sky130_fd_sc_hdll", "sky130hdll", "sky130_fd_sc_hd"},
    };
    return table;
}

const Kit& kit(std::string_view name)
{
    for (const Kit& entry : kits())
        if (entry.name == name)
            return entry;
    throw UnknownKit("unknown kit '" + std::string(name) + "'; known kits: " + kit_list());
}

std::filesystem::path pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    if (root && *root)
        return root;
    return "/opt/pdk";
}

std::filesystem::path device_models()
{
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice";
}

}
