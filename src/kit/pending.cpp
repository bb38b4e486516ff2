// Pending list
#include "kit/pending.hpp"

#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace epoxy::kit {

namespace {

// every row's key and reason
std::vector<std::pair<std::string, std::string>> rows(const std::filesystem::path& pending)
{
    std::ifstream file(pending);
    if (!file)
        throw std::runtime_error("cannot read " + pending.string());
    std::vector<std::pair<std::string, std::string>> found;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key[0] == '#')
            continue;
        std::string reason;
        std::getline(words >> std::ws, reason);
        if (reason.empty())
            throw std::runtime_error(pending.string() + ":" + std::to_string(number) + ": row " + key +
                                     " has no reason");
        found.push_back({key, reason});
    }
    return found;
}

}

bool listed_row(const std::filesystem::path& pending, const std::string& key)
{
    for (const auto& [row, reason] : rows(pending))
        if (row == key)
            return true;
    return false;
}

LeftOut left_out_cells(const std::filesystem::path& pending)
{
    static const std::regex present(R"(^[A-Za-z0-9_*-]+:liberty:([A-Za-z0-9_]+)/([A-Za-z0-9_]+)/present$)");
    LeftOut cells;
    for (const auto& [key, reason] : rows(pending)) {
        std::smatch match;
        if (std::regex_match(key, match, present))
            cells[{match[1], match[2]}] = reason;
    }
    return cells;
}

std::vector<LeftOutCorner> left_out_corners(const std::filesystem::path& pending)
{
    static const std::regex present(R"(^([A-Za-z0-9_-]+):liberty:([A-Za-z0-9_]+)/present$)");
    static const std::regex own(R"(^epoxy:corner:([A-Za-z0-9_-]+)/([A-Za-z0-9_]+)$)");
    std::vector<LeftOutCorner> corners;
    for (const auto& [key, reason] : rows(pending)) {
        std::smatch match;
        if (std::regex_match(key, match, present) || std::regex_match(key, match, own))
            corners.push_back({match[1], match[2], reason});
    }
    return corners;
}

std::map<std::string, std::string> left_out_stages(const std::filesystem::path& pending)
{
    static const std::string prefix = "epoxy:driver:";
    static const std::regex item(R"(^[A-Za-z0-9_]+/[A-Za-z0-9_]+/[A-Za-z0-9_]+/[A-Za-z0-9_]+$)");
    std::map<std::string, std::string> stages;
    for (const auto& [key, reason] : rows(pending)) {
        if (key.rfind(prefix, 0) != 0)
            continue;
        // rows of the whole area, such as epoxy:driver:select_and_enable, name no stage
        std::string name = key.substr(prefix.size());
        if (name.find('/') == std::string::npos)
            continue;
        if (!std::regex_match(name, item))
            throw std::runtime_error(pending.string() + ": row " + key + " is not epoxy:driver:KIT/CORNER/CELL/RELATED");
        if (!stages.emplace(name, reason).second)
            throw std::runtime_error(pending.string() + ": row " + key + " stands twice");
    }
    return stages;
}

}
