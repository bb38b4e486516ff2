// Route case reader
#include "wire/route.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace epoxy::wire {
namespace {

constexpr double shortest_um = 100;
constexpr double longest_um = 1000;

std::string number_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

class Reader {
public:
    explicit Reader(std::filesystem::path path) : path_(std::move(path)) {}

    Route read();

private:
    [[noreturn]] void fail(const toml::node* node, const std::string& key, const std::string& message) const
    {
        std::string where = path_.string();
        if (node)
            where += ":" + std::to_string(node->source().begin.line);
        throw std::runtime_error(where + ": " + key + " " + message);
    }

    const toml::node& require(const toml::table& table, const std::string& key, const std::string& name) const
    {
        const toml::node* node = table.get(key);
        if (!node)
            fail(&table, name, "is missing");
        return *node;
    }

    std::string text(const toml::table& table, const std::string& key, const std::string& name) const
    {
        const toml::node& node = require(table, key, name);
        const std::optional<std::string> value = node.value_exact<std::string>();
        if (!value || value->empty())
            fail(&node, name, "must be a non-empty string");
        return *value;
    }

    double number(const toml::node& node, const std::string& name) const
    {
        if (!node.is_number())
            fail(&node, name, "must be a number");
        const double value = *node.value<double>();
        if (!std::isfinite(value))
            fail(&node, name, "must be finite");
        return value;
    }

    double positive(const toml::table& table, const std::string& key, const std::string& name) const
    {
        const toml::node& node = require(table, key, name);
        const double value = number(node, name);
        if (value <= 0)
            fail(&node, name, "must be positive, not " + number_text(value));
        return value;
    }

    void only_keys(const toml::table& table, std::initializer_list<const char*> keys, const std::string& name) const
    {
        for (const auto& [key, node] : table) {
            const std::string word(key.str());
            if (std::none_of(keys.begin(), keys.end(), [&](const char* allowed) { return word == allowed; }))
                fail(&node, name.empty() ? word : name + "." + word, "is not a key of a route case");
        }
    }

    const toml::array& tables(const toml::table& table, const std::string& key) const
    {
        const toml::node& node = require(table, key, key);
        const toml::array* array = node.as_array();
        if (!array || !array->is_array_of_tables())
            fail(&node, key, "must be an array of tables ([[" + key + "]])");
        return *array;
    }

    Line read_line(const toml::table& table, const std::string& name) const;
    Coupling read_coupling(const toml::table& table, const std::string& name, const Route& route) const;

    std::filesystem::path path_;
};

Line Reader::read_line(const toml::table& table, const std::string& name) const
{
    only_keys(table, {"name", "layer", "length_um", "ohms_per_um", "ground_ff_per_um"}, name);
    Line line;
    line.name = text(table, "name", name + ".name");
    const bool word = std::all_of(line.name.begin(), line.name.end(), [](char letter) {
        return std::isalnum(static_cast<unsigned char>(letter)) || letter == '_';
    });
    if (!word || std::isdigit(static_cast<unsigned char>(line.name[0])))
        fail(table.get("name"), name + ".name", "'" + line.name + "' must be a word of letters, digits and _");
    line.layer = text(table, "layer", name + ".layer");
    if (line.layer != "met1" && line.layer != "met2" && line.layer != "met3" && line.layer != "met4")
        fail(table.get("layer"), name + ".layer", "'" + line.layer + "' is not met1, met2, met3 or met4");
    line.length_um = positive(table, "length_um", name + ".length_um");
    if (line.length_um < shortest_um || line.length_um > longest_um)
        fail(table.get("length_um"), name + ".length_um",
             number_text(line.length_um) + " is outside " + number_text(shortest_um) + " to " +
                 number_text(longest_um) + " um");
    line.ohms_per_um = positive(table, "ohms_per_um", name + ".ohms_per_um");
    line.ground_farads_per_um = positive(table, "ground_ff_per_um", name + ".ground_ff_per_um") * 1e-15;
    return line;
}

Coupling Reader::read_coupling(const toml::table& table, const std::string& name, const Route& route) const
{
    only_keys(table, {"lines", "ff_per_um", "span_um"}, name);
    Coupling coupling;

    // name two lines of the route
    const toml::node& lines = require(table, "lines", name + ".lines");
    const toml::array* pair = lines.as_array();
    if (!pair || pair->size() != 2 || !(*pair)[0].is_string() || !(*pair)[1].is_string())
        fail(&lines, name + ".lines", "must be two line names");
    coupling.first = *(*pair)[0].value<std::string>();
    coupling.second = *(*pair)[1].value<std::string>();
    for (const std::string& line : {coupling.first, coupling.second})
        if (std::none_of(route.lines.begin(), route.lines.end(), [&](const Line& known) { return known.name == line; }))
            fail(&lines, name + ".lines", "names '" + line + "', which is not a line of the route");
    if (coupling.first == coupling.second)
        fail(&lines, name + ".lines", "names line '" + coupling.first + "' twice");

    coupling.farads_per_um = positive(table, "ff_per_um", name + ".ff_per_um") * 1e-15;

    // read the span along both lines
    const toml::node& span = require(table, "span_um", name + ".span_um");
    const toml::array* ends = span.as_array();
    if (!ends || ends->size() != 2)
        fail(&span, name + ".span_um", "must be [start, end]");
    coupling.start_um = number((*ends)[0], name + ".span_um");
    coupling.end_um = number((*ends)[1], name + ".span_um");
    if (coupling.start_um >= coupling.end_um)
        fail(&span, name + ".span_um",
             "starts at " + number_text(coupling.start_um) + " um, not before its end at " +
                 number_text(coupling.end_um) + " um");
    for (const std::string& line : {coupling.first, coupling.second}) {
        const double length = route.line(line).length_um;
        if (coupling.start_um < 0 || coupling.end_um > length)
            fail(&span, name + ".span_um",
                 "[" + number_text(coupling.start_um) + ", " + number_text(coupling.end_um) + "] lies outside line " +
                     line + ", which is " + number_text(length) + " um long");
    }
    return coupling;
}

Route Reader::read()
{
    if (!std::filesystem::is_regular_file(path_))
        throw std::runtime_error(path_.string() + ": route case does not exist");
    toml::table document;
    try {
        document = toml::parse_file(path_.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path_.string() + ":" + std::to_string(error.source().begin.line) +
                                 ": not TOML: " + std::string(error.description()));
    }

    Route route;
    route.name = path_.stem().string();
    only_keys(document, {"extracted_by", "line", "coupling"}, "");
    route.extracted_by = text(document, "extracted_by", "extracted_by");

    // read the lines
    const toml::array& lines = tables(document, "line");
    if (lines.size() < 2 || lines.size() > 3)
        fail(&lines, "line", "has " + std::to_string(lines.size()) + " entries, a route has 2 or 3 lines");
    for (std::size_t i = 0; i < lines.size(); ++i) {
        Line line = read_line(*lines[i].as_table(), "line[" + std::to_string(i + 1) + "]");
        for (const Line& earlier : route.lines)
            if (earlier.name == line.name)
                fail(&lines[i], "line[" + std::to_string(i + 1) + "].name", "'" + line.name + "' is used twice");
        route.lines.push_back(line);
    }

    // read the couplings
    const toml::array& couplings = tables(document, "coupling");
    std::set<std::pair<std::string, std::string>> pairs;
    for (std::size_t i = 0; i < couplings.size(); ++i) {
        const std::string name = "coupling[" + std::to_string(i + 1) + "]";
        Coupling coupling = read_coupling(*couplings[i].as_table(), name, route);
        const auto pair = std::minmax(coupling.first, coupling.second);
        if (!pairs.insert({pair.first, pair.second}).second)
            fail(&couplings[i], name + ".lines", "couples " + pair.first + " and " + pair.second + " a second time");
        route.couplings.push_back(coupling);
    }
    return route;
}

}

const Line& Route::line(const std::string& name) const
{
    for (const Line& line : lines)
        if (line.name == name)
            return line;
    throw std::out_of_range("route " + this->name + " has no line " + name);
}

Route read_route(const std::filesystem::path& path)
{
    return Reader(path).read();
}

std::vector<std::filesystem::path> route_cases(const std::filesystem::path& folder)
{
    if (!std::filesystem::is_directory(folder))
        throw std::runtime_error("cannot read route cases: no folder " + folder.string());
    std::vector<std::filesystem::path> cases;
    for (const std::filesystem::directory_entry& entry : std::filesystem::directory_iterator(folder))
        if (entry.is_regular_file() && entry.path().extension() == ".toml")
            cases.push_back(entry.path());
    std::sort(cases.begin(), cases.end());
    if (cases.empty())
        throw std::runtime_error("no route cases (*.toml) in " + folder.string());
    return cases;
}

}
