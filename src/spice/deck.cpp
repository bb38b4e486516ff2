// Deck templates
#include "spice/deck.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace epoxy::spice {

std::string render(const std::string& text, const std::map<std::string, std::string>& values)
{
    std::string out;
    std::set<std::string> used;
    std::size_t position = 0;
    while (true) {
        std::size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            out.append(text, position);
            break;
        }
        std::size_t close = text.find("}}", open);
        if (close == std::string::npos)
            throw std::invalid_argument("deck template has an unclosed field");
        out.append(text, position, open - position);
        std::string name = text.substr(open + 2, close - open - 2);
        auto found = values.find(name);
        if (found == values.end())
            throw std::invalid_argument("deck template field {{" + name + "}} has no value");
        out += found->second;
        used.insert(name);
        position = close + 2;
    }
    for (const auto& [name, value] : values)
        if (!used.count(name))
            throw std::invalid_argument("deck template has no field {{" + name + "}}");
    return out;
}

std::filesystem::path project_root()
{
    if (const char* root = std::getenv("EPOXY_ROOT"))
        return root;

    // walk up from the executable to the folder that holds decks/
    std::filesystem::path folder = std::filesystem::read_symlink("/proc/self/exe").parent_path();
    for (; !folder.empty() && folder != folder.root_path(); folder = folder.parent_path())
        if (std::filesystem::exists(folder / "decks" / "arc.sp"))
            return folder;
    throw std::runtime_error("cannot find the project's decks/ above the executable; set EPOXY_ROOT");
}

std::string read_template(const std::string& name)
{
    std::filesystem::path path = project_root() / "decks" / (name + ".sp");
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read deck template " + path.string());
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string short_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string read_text(const std::filesystem::path& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path.string());
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6e", value);
    return text;
}

}
