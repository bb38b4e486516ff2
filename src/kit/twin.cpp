// Twin cell mapping
#include "kit/twin.hpp"

#include <algorithm>
#include <charconv>
#include <cstdlib>
#include <optional>
#include <stdexcept>
#include <system_error>

namespace epoxy::kit {
namespace {

// a cell name split as kit__base_drive
struct CellName {
    std::string kit;
    std::string base;
    std::optional<int> drive;
};

CellName split(const std::string& cell)
{
    const std::size_t separator = cell.find("__");
    if (separator == std::string::npos || separator == 0 || separator + 2 == cell.size())
        throw std::invalid_argument("cell name '" + cell + "' is not of the form kit__cell");

    CellName name{cell.substr(0, separator), cell.substr(separator + 2), std::nullopt};

    // split off the drive suffix
    const std::size_t underscore = name.base.rfind('_');
    if (underscore == std::string::npos || underscore == 0 || underscore + 1 == name.base.size())
        return name;
    const std::string_view digits = std::string_view(name.base).substr(underscore + 1);
    int drive = 0;
    const auto [end, error] = std::from_chars(digits.data(), digits.data() + digits.size(), drive);
    if (error != std::errc() || end != digits.data() + digits.size())
        return name;
    name.drive = drive;
    name.base.resize(underscore);
    return name;
}

}

TwinCell twin_cell(const std::string& cell, const std::string& target_kit,
                   const std::vector<std::string>& target_cells)
{
    const CellName source = split(cell);

    // take the same name when the target has it
    const std::string same = target_kit + "__" + source.base +
                             (source.drive ? "_" + std::to_string(*source.drive) : std::string());
    if (std::find(target_cells.begin(), target_cells.end(), same) != target_cells.end())
        return TwinCell{same, false, cell + " maps to " + same + " at the same drive"};

    if (!source.drive)
        throw std::runtime_error("no twin of " + cell + " in " + target_kit + ": " + same + " is not in its cell list");

    // collect the target's drives of the same base
    std::vector<std::pair<int, std::string>> drives;
    for (const std::string& candidate : target_cells) {
        if (candidate.compare(0, target_kit.size() + 2, target_kit + "__") != 0)
            continue;
        const CellName name = split(candidate);
        if (name.base == source.base && name.drive)
            drives.emplace_back(*name.drive, candidate);
    }
    if (drives.empty())
        throw std::runtime_error("no twin of " + cell + " in " + target_kit + ": it has no " + source.base +
                                 " cell at any drive");

    // pick the nearest drive, the smaller one on a tie
    std::sort(drives.begin(), drives.end());
    const int wanted = *source.drive;
    const auto distance = [wanted](const std::pair<int, std::string>& entry) { return std::abs(entry.first - wanted); };
    const auto best = std::min_element(drives.begin(), drives.end(), [&](const auto& left, const auto& right) {
        return distance(left) < distance(right);
    });
    const auto tie = std::find_if(std::next(best), drives.end(),
                                  [&](const auto& entry) { return distance(entry) == distance(*best); });

    std::string note = cell + " has no twin at drive " + std::to_string(wanted) + " in " + target_kit + "; took " +
                       best->second + " (drive " + std::to_string(best->first) + ")";
    if (tie != drives.end())
        note += ", the smaller of drives " + std::to_string(best->first) + " and " + std::to_string(tie->first) +
                " which are equally near";
    else
        note += ", the nearest drive";
    return TwinCell{best->second, true, note};
}

}
