// Shell words and tools on PATH
#include "spice/shell.hpp"

#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace epoxy::spice {

std::string shell_quoted(const std::string& text)
{
    if (text.find('\'') != std::string::npos)
        throw std::runtime_error("cannot quote " + text + " for the shell");
    return "'" + text + "'";
}

bool on_path(const std::string& tool)
{
    const char* path = std::getenv("PATH");
    if (!path)
        return false;
    std::istringstream folders(path);
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        std::error_code error;
        const fs::path candidate = fs::path(folder.empty() ? "." : folder) / tool;
        if (fs::is_regular_file(candidate, error) &&
            (fs::status(candidate, error).permissions() & fs::perms::others_exec) != fs::perms::none)
            return true;
    }
    return false;
}

}
