// Cell sizes from LEF
#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace epoxy::kit {

struct MacroSize {
    double width = 0;   // um
    double height = 0;
    double area() const { return width * height; }
};

std::map<std::string, MacroSize> read_lef_sizes(const std::filesystem::path& lef);

}
