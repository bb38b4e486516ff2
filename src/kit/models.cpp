// Device models of one process section
#include "kit/models.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <vector>

#include <unistd.h>

#include "kit/kit.hpp"

namespace fs = std::filesystem;

namespace epoxy::kit {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string unquote(const std::string& word)
{
    if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
        return word.substr(1, word.size() - 2);
    return word;
}

struct PathLine {
    std::string keyword;   // lower case
    fs::path file;         // absolute
    std::string rest;      // what follows the path
};

// a .include, .inc or .lib line with a file, its path made absolute
PathLine path_line(const std::string& line, const fs::path& folder, const fs::path& source, int number)
{
    std::istringstream words(line);
    PathLine parsed;
    std::string path;
    words >> parsed.keyword >> path;
    std::getline(words, parsed.rest);
    parsed.keyword = lower(parsed.keyword);
    if (path.empty())
        throw std::runtime_error(source.string() + " line " + std::to_string(number) + ": " + parsed.keyword +
                                 " names no file");
    parsed.file = unquote(path);
    if (parsed.file.is_relative())
        parsed.file = folder / parsed.file;
    parsed.file = parsed.file.lexically_normal();
    return parsed;
}

bool is_path_keyword(const std::string& keyword)
{
    return keyword == ".include" || keyword == ".inc" || keyword == ".lib";
}

// the section's lines, each with its parsed path where it has one
struct SectionLine {
    std::string text;
    bool has_path = false;
    PathLine path;
};

std::vector<SectionLine> section_lines(const fs::path& library, const std::string& section)
{
    std::ifstream file(library);
    if (!file)
        throw std::runtime_error("cannot read device models " + library.string());
    fs::path folder = fs::absolute(library).parent_path();
    std::string wanted = lower(section);

    std::vector<SectionLine> lines;
    std::string line;
    bool inside = false, closed = false;
    for (int number = 1; std::getline(file, line); ++number) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        keyword = lower(keyword);

        // find the section
        if (!inside) {
            if (keyword == ".lib" && lower(name) == wanted) {
                inside = true;
                lines.push_back({line});
            }
            continue;
        }

        // keep it, with paths made absolute
        if (keyword == ".endl") {
            lines.push_back({line});
            closed = true;
            break;
        }
        SectionLine kept{line};
        if (is_path_keyword(keyword)) {
            kept.has_path = true;
            kept.path = path_line(line, folder, library, number);
            kept.text = kept.path.keyword + " \"" + kept.path.file.string() + "\"" + kept.path.rest;
        }
        lines.push_back(kept);
    }
    if (!inside)
        throw std::runtime_error(library.string() + " has no section " + section);
    if (!closed)
        throw std::runtime_error(library.string() + " section " + section + " has no .endl");
    return lines;
}

// every .subckt and .model name that a file and the files it includes define, in lower case;
// a binned model name.N also defines name
void collect_devices(const fs::path& path, std::set<std::string>& devices, std::set<fs::path>& seen)
{
    if (!seen.insert(path).second)
        return;
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read device model file " + path.string());
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        keyword = lower(keyword);
        if (keyword == ".subckt" || keyword == ".model") {
            name = lower(name);
            devices.insert(name);
            std::size_t dot = name.rfind('.');
            if (dot != std::string::npos && dot + 1 < name.size() &&
                std::all_of(name.begin() + dot + 1, name.end(), [](unsigned char c) { return std::isdigit(c); }))
                devices.insert(name.substr(0, dot));
        } else if (keyword == ".include" || keyword == ".inc") {
            collect_devices(path_line(line, path.parent_path(), path, number).file, devices, seen);
        }
    }
}

std::string join(const std::vector<SectionLine>& lines)
{
    std::string text;
    for (const SectionLine& line : lines)
        text += line.text + "\n";
    return text;
}

}

std::string section_text(const fs::path& library, const std::string& section)
{
    return join(section_lines(library, section));
}

std::string section_text(const fs::path& library, const std::string& section, const std::set<std::string>& devices)
{
    std::vector<SectionLine> kept;
    std::set<std::string> found;
    for (const SectionLine& line : section_lines(library, section)) {
        if (!line.has_path || line.path.keyword == ".lib") {
            kept.push_back(line);
            continue;
        }

        // keep files of parameters and options, and files that define a wanted device
        std::set<std::string> defined;
        std::set<fs::path> seen;
        collect_devices(line.path.file, defined, seen);
        bool wanted = defined.empty();
        for (const std::string& device : devices)
            if (defined.count(device)) {
                wanted = true;
                found.insert(device);
            }
        if (wanted)
            kept.push_back(line);
    }
    for (const std::string& device : devices)
        if (!found.count(device))
            throw std::runtime_error("no file of section " + section + " of " + library.string() + " defines " +
                                     device);
    return join(kept);
}

std::set<std::string> netlist_devices(const fs::path& netlist)
{
    std::ifstream file(netlist);
    if (!file)
        throw std::runtime_error("cannot read netlist " + netlist.string());

    // join continuation lines
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(file, line)) {
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back() += " " + line.substr(1);
        else
            lines.push_back(line);
    }

    std::set<std::string> used, defined;
    for (const std::string& text : lines) {
        std::istringstream stream(text);
        std::vector<std::string> words;
        for (std::string word; stream >> word && word.find('=') == std::string::npos;)
            words.push_back(word);
        if (words.empty())
            continue;
        char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
        if (lower(words[0]) == ".subckt" && words.size() > 1)
            defined.insert(lower(words[1]));
        else if (kind == 'x' && words.size() > 1)
            used.insert(lower(words.back()));
        else if (kind == 'm' && words.size() > 5)
            used.insert(lower(words[5]));
    }
    for (const std::string& name : defined)
        used.erase(name);
    return used;
}

fs::path cell_models(const fs::path& library, const fs::path& folder, const std::string& section,
                     const fs::path& netlist)
{
    return cell_models(library, folder, section, std::vector<fs::path>{netlist});
}

fs::path cell_models(const fs::path& library, const fs::path& folder, const std::string& section,
                     const std::vector<fs::path>& netlists)
{
    std::set<std::string> devices;
    for (const fs::path& netlist : netlists) {
        std::set<std::string> own = netlist_devices(netlist);
        if (own.empty())
            throw std::runtime_error(netlist.string() + " names no device");
        devices.insert(own.begin(), own.end());
    }
    if (devices.empty())
        throw std::runtime_error("no netlist is given to take devices from");

    // name the file by section and devices
    std::string name = section, listed;
    for (const std::string& device : devices) {
        std::string shown = device.rfind("sky130_fd_pr__", 0) == 0 ? device.substr(14) : device;
        name += "__" + shown;
        listed += " " + device;
    }

    static std::mutex lock;
    static std::map<std::string, fs::path> written;
    std::lock_guard<std::mutex> guard(lock);
    std::string key = fs::absolute(library).string() + "\n" + fs::absolute(folder).string() + "\n" + name;
    auto found = written.find(key);
    if (found != written.end())
        return found->second;

    // write by rename, so that another process never reads half a file
    fs::create_directories(folder);
    fs::path path = fs::absolute(folder / (name + ".lib"));
    fs::path part = path;
    part += ".part" + std::to_string(::getpid());
    {
        std::ofstream file(part);
        file << "* generated by epoxy-seam from " << fs::absolute(library).string() << ", section " << section
             << ", for" << listed << "; do not edit\n"
             << section_text(library, section, devices);
        if (!file)
            throw std::runtime_error("cannot write " + part.string());
    }
    fs::rename(part, path);
    written[key] = path;
    return path;
}

fs::path cell_models(const fs::path& folder, const std::string& section, const fs::path& netlist)
{
    return cell_models(device_models(), folder, section, netlist);
}

fs::path cell_models(const fs::path& folder, const std::string& section, const std::vector<fs::path>& netlists)
{
    return cell_models(device_models(), folder, section, netlists);
}

std::string models_line(const fs::path& file, const std::string& section)
{
    return ".lib \"" + file.string() + "\" " + section;
}

}
