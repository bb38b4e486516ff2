// SPEF writer and reader
#include "wire/spef.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <system_error>
#include <tuple>

namespace epoxy::wire {
namespace {

std::string upper(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::toupper(static_cast<unsigned char>(letter)));
    return text;
}

std::optional<double> parse_number(const std::string& text)
{
    double value = 0;
    const char* begin = text.data();
    const char* end = text.data() + text.size();
    if (begin != end && *begin == '+')
        ++begin;
    const auto [stop, error] = std::from_chars(begin, end, value);
    if (error != std::errc() || stop != end || !std::isfinite(value))
        return std::nullopt;
    return value;
}

bool valid_scale(double scale)
{
    return scale == 1 || scale == 10 || scale == 100;
}

// size of one unit in SI, or nothing for a name the standard does not allow
std::optional<double> time_size(const std::string& unit)
{
    const std::string name = upper(unit);
    if (name == "NS")
        return 1e-9;
    if (name == "PS")
        return 1e-12;
    return std::nullopt;
}

std::optional<double> capacitance_size(const std::string& unit)
{
    const std::string name = upper(unit);
    if (name == "PF")
        return 1e-12;
    if (name == "FF")
        return 1e-15;
    return std::nullopt;
}

std::optional<double> resistance_size(const std::string& unit)
{
    const std::string name = upper(unit);
    if (name == "OHM")
        return 1;
    if (name == "KOHM")
        return 1e3;
    return std::nullopt;
}

std::optional<double> inductance_size(const std::string& unit)
{
    const std::string name = upper(unit);
    if (name == "HENRY")
        return 1;
    if (name == "MH")
        return 1e-3;
    if (name == "UH")
        return 1e-6;
    return std::nullopt;
}

double unit_size(double scale, const std::string& unit, std::optional<double> (*size)(const std::string&),
                 const char* what)
{
    const std::optional<double> base = size(unit);
    if (!base)
        throw std::invalid_argument(std::string("SPEF ") + what + " unit '" + unit + "' is not one IEEE 1481 allows");
    if (!valid_scale(scale))
        throw std::invalid_argument(std::string("SPEF ") + what + " scale " + std::to_string(scale) +
                                    " is not 1, 10 or 100");
    return scale * *base;
}

bool is_driver(const Connection& connection)
{
    return connection.port ? connection.direction == 'I' : connection.direction == 'O';
}

// writer

std::string format_number(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.12g", value);
    return buffer;
}

void check_name(const std::string& name, const char* what)
{
    if (name.empty())
        throw std::invalid_argument(std::string("SPEF ") + what + " has an empty name");
    for (char letter : name)
        if (std::isspace(static_cast<unsigned char>(letter)) || letter == ':' || letter == '*' || letter == '"' ||
            letter == '\\')
            throw std::invalid_argument(std::string("SPEF ") + what + " name '" + name +
                                        "' has a character that SPEF would need escaped");
}

std::pair<std::string, std::string> split_node(const std::string& node)
{
    const std::size_t colon = node.find(':');
    if (colon == std::string::npos)
        return {node, ""};
    return {node.substr(0, colon), node.substr(colon + 1)};
}

struct NameMap {
    std::map<std::string, int> index;
    std::vector<std::string> order;

    void add(const std::string& name)
    {
        if (index.emplace(name, static_cast<int>(order.size()) + 1).second)
            order.push_back(name);
    }
    std::string mapped(const std::string& name) const
    {
        const auto found = index.find(name);
        if (found == index.end())
            throw std::invalid_argument("SPEF name '" + name + "' is neither a net, an instance nor a port");
        return "*" + std::to_string(found->second);
    }
    std::string node(const std::string& node) const
    {
        const auto [head, tail] = split_node(node);
        if (tail.empty())
            return mapped(head);
        return mapped(head) + ":" + tail;
    }
};

// every coupling capacitor must appear in the other net's section too
void check_mirrored(const Spef& spef)
{
    std::map<std::string, std::string> owner;
    for (const Net& net : spef.nets) {
        for (const Connection& connection : net.connections)
            owner[connection.node] = net.name;
        for (const Capacitor& capacitor : net.capacitors)
            owner[capacitor.node] = net.name;
        for (const Resistor& resistor : net.resistors) {
            owner[resistor.from] = net.name;
            owner[resistor.to] = net.name;
        }
    }
    std::multiset<std::tuple<std::string, std::string, double>> entries;
    for (const Net& net : spef.nets)
        for (const Capacitor& capacitor : net.capacitors)
            if (!capacitor.other.empty())
                entries.emplace(capacitor.node, capacitor.other, capacitor.farads);
    for (const Net& net : spef.nets)
        for (const Capacitor& capacitor : net.capacitors) {
            if (capacitor.other.empty())
                continue;
            const auto other = owner.find(capacitor.other);
            if (other == owner.end())
                throw std::invalid_argument("SPEF net " + net.name + " couples to node " + capacitor.other +
                                            ", which belongs to no net");
            if (other->second == net.name)
                throw std::invalid_argument("SPEF net " + net.name + " couples to its own node " + capacitor.other);
            const auto key = std::make_tuple(capacitor.node, capacitor.other, capacitor.farads);
            const auto mirror = std::make_tuple(capacitor.other, capacitor.node, capacitor.farads);
            if (entries.count(key) != entries.count(mirror))
                throw std::invalid_argument("SPEF coupling capacitor " + capacitor.node + " " + capacitor.other +
                                            " of net " + net.name + " is not listed in net " + other->second);
        }
}

// reader

struct TextLine {
    int number = 0;
    std::vector<std::string> words;
};

std::vector<TextLine> split_lines(const std::string& text)
{
    std::vector<TextLine> lines;
    std::istringstream input(text);
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        TextLine entry{number, {}};
        std::string word;
        bool quoted = false;
        bool started = false;
        for (std::size_t i = 0; i < line.size(); ++i) {
            const char letter = line[i];
            if (!quoted && letter == '/' && i + 1 < line.size() && line[i + 1] == '/')
                break;
            if (letter == '"') {
                quoted = !quoted;
                started = true;
                continue;
            }
            if (!quoted && std::isspace(static_cast<unsigned char>(letter))) {
                if (started)
                    entry.words.push_back(word);
                word.clear();
                started = false;
                continue;
            }
            if (letter == '\\' && i + 1 < line.size()) {
                word += line[++i];
                started = true;
                continue;
            }
            word += letter;
            started = true;
        }
        if (started)
            entry.words.push_back(word);
        if (!entry.words.empty())
            lines.push_back(entry);
    }
    return lines;
}

class Reader {
public:
    Reader(std::string source) : source_(std::move(source)) {}

    Spef read(const std::string& text);

private:
    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw SpefError(source_ + ":" + std::to_string(line) + ": " + message);
    }

    double number(const TextLine& line, const std::string& word, const char* what) const
    {
        // a triplet best:typical:worst gives its typical value
        std::string text = word;
        const std::size_t first = word.find(':');
        if (first != std::string::npos) {
            const std::size_t second = word.find(':', first + 1);
            if (second == std::string::npos || word.find(':', second + 1) != std::string::npos ||
                !parse_number(word.substr(0, first)) || !parse_number(word.substr(second + 1)))
                fail(line.number, std::string(what) + " '" + word + "' is not a number");
            text = word.substr(first + 1, second - first - 1);
        }
        const std::optional<double> value = parse_number(text);
        if (!value)
            fail(line.number, std::string(what) + " '" + word + "' is not a number");
        if (*value < 0)
            fail(line.number, std::string(what) + " '" + word + "' is negative");
        return *value;
    }

    std::string name(const TextLine& line, const std::string& word) const
    {
        const auto digit = [](char letter) { return std::isdigit(static_cast<unsigned char>(letter)) != 0; };
        if (word.size() > 1 && word[0] == '*' && std::all_of(word.begin() + 1, word.end(), digit)) {
            const auto found = name_map_.find(word);
            if (found == name_map_.end())
                fail(line.number, "name map index " + word + " is not in *NAME_MAP");
            return found->second;
        }
        return word;
    }

    std::string node(const TextLine& line, const std::string& word) const
    {
        const std::size_t split = word.find(delimiter_);
        if (split == std::string::npos)
            return name(line, word);
        if (split == 0 || split + 1 == word.size())
            fail(line.number, "node '" + word + "' is not of the form NAME" + delimiter_ + "PIN");
        return name(line, word.substr(0, split)) + ":" + word.substr(split + 1);
    }

    char direction(const TextLine& line, const std::string& word) const
    {
        if (word != "I" && word != "O" && word != "B")
            fail(line.number, "direction '" + word + "' is not I, O or B");
        return word[0];
    }

    void read_unit(const TextLine& line, SpefUnits& units);
    void check_units(int line) const;
    void read_cap(const TextLine& line, Net& net, std::size_t net_index);
    void read_res(const TextLine& line, Net& net);
    void read_connection(const TextLine& line, Net& net);

    std::string source_;
    std::string delimiter_ = ":";
    std::map<std::string, std::string> name_map_;
    std::set<std::string> units_seen_;
    SpefUnits units_;

    struct Coupling {
        std::size_t net;
        std::size_t capacitor;
        int line;
        std::string id;
    };
    std::vector<Coupling> couplings_;
};

void Reader::read_unit(const TextLine& line, SpefUnits& units)
{
    const std::string& keyword = line.words[0];
    if (line.words.size() != 3)
        fail(line.number, keyword + " must give a scale and a unit");
    if (!units_seen_.insert(keyword).second)
        fail(line.number, keyword + " is given twice");
    const std::optional<double> scale = parse_number(line.words[1]);
    if (!scale || !valid_scale(*scale))
        fail(line.number, keyword + " scale '" + line.words[1] + "' is not 1, 10 or 100");
    const std::string unit = upper(line.words[2]);
    if (keyword == "*T_UNIT") {
        if (!time_size(unit))
            fail(line.number, "unknown unit '" + line.words[2] + "' in *T_UNIT (NS or PS)");
        units.time_scale = *scale;
        units.time_unit = unit;
    } else if (keyword == "*C_UNIT") {
        if (!capacitance_size(unit))
            fail(line.number, "unknown unit '" + line.words[2] + "' in *C_UNIT (PF or FF)");
        units.capacitance_scale = *scale;
        units.capacitance_unit = unit;
    } else if (keyword == "*R_UNIT") {
        if (!resistance_size(unit))
            fail(line.number, "unknown unit '" + line.words[2] + "' in *R_UNIT (OHM or KOHM)");
        units.resistance_scale = *scale;
        units.resistance_unit = unit;
    } else {
        if (!inductance_size(unit))
            fail(line.number, "unknown unit '" + line.words[2] + "' in *L_UNIT (HENRY, MH or UH)");
        units.inductance_scale = *scale;
        units.inductance_unit = unit;
    }
}

void Reader::check_units(int line) const
{
    for (const char* keyword : {"*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"})
        if (!units_seen_.count(keyword))
            fail(line, std::string("missing ") + keyword + " in the header");
}

void Reader::read_cap(const TextLine& line, Net& net, std::size_t net_index)
{
    const std::size_t count = line.words.size();
    if (count != 3 && count != 4)
        fail(line.number, "*CAP entry of net " + net.name + " must be 'ID NODE VALUE' or 'ID NODE NODE VALUE'");
    if (!parse_number(line.words[0]))
        fail(line.number, "*CAP entry of net " + net.name + " has '" + line.words[0] + "' where an index belongs");
    Capacitor capacitor;
    capacitor.node = node(line, line.words[1]);
    if (count == 4)
        capacitor.other = node(line, line.words[2]);
    capacitor.farads = number(line, line.words[count - 1], "capacitance") * units_.farads();
    net.capacitors.push_back(capacitor);
    if (count == 4)
        couplings_.push_back(Coupling{net_index, net.capacitors.size() - 1, line.number, line.words[0]});
}

void Reader::read_res(const TextLine& line, Net& net)
{
    if (line.words.size() != 4)
        fail(line.number, "*RES entry of net " + net.name + " must be 'ID NODE NODE VALUE'");
    if (!parse_number(line.words[0]))
        fail(line.number, "*RES entry of net " + net.name + " has '" + line.words[0] + "' where an index belongs");
    Resistor resistor;
    resistor.from = node(line, line.words[1]);
    resistor.to = node(line, line.words[2]);
    resistor.ohms = number(line, line.words[3], "resistance") * units_.ohms();
    net.resistors.push_back(resistor);
}

void Reader::read_connection(const TextLine& line, Net& net)
{
    const std::string& keyword = line.words[0];
    if (keyword != "*P" && keyword != "*I")
        fail(line.number, "*CONN entry of net " + net.name + " must start with *P or *I, not '" + keyword + "'");
    if (line.words.size() < 3)
        fail(line.number, keyword + " entry of net " + net.name + " must give a name and a direction");
    Connection connection;
    connection.port = keyword == "*P";
    connection.node = node(line, line.words[1]);
    if (!connection.port && connection.node.find(':') == std::string::npos)
        fail(line.number, "*I entry '" + line.words[1] + "' is not of the form INSTANCE" + delimiter_ + "PIN");
    connection.direction = direction(line, line.words[2]);

    // skip coordinates, load and driver cell
    for (std::size_t i = 3; i < line.words.size(); ++i) {
        const std::string& attribute = line.words[i];
        std::size_t values = 0;
        if (attribute == "*C")
            values = 2;
        else if (attribute == "*L")
            values = 1;
        else if (attribute == "*D")
            values = 1;
        else if (attribute == "*S")
            values = 2;
        else
            fail(line.number, "unknown attribute '" + attribute + "' in the *CONN entry of net " + net.name);
        if (i + values >= line.words.size())
            fail(line.number, attribute + " in the *CONN entry of net " + net.name + " lacks its values");
        i += values;
    }
    net.connections.push_back(connection);
}

Spef Reader::read(const std::string& text)
{
    enum class Section { Header, NameMap, Ports, PowerNets, Net, Conn, Cap, Res, Induc, Between };
    Section section = Section::Header;
    Spef spef;
    bool seen_spef = false;
    bool units_checked = false;
    int last = 0;
    std::size_t net_index = 0;
    std::map<std::string, int> net_lines;

    for (const TextLine& line : split_lines(text)) {
        last = line.number;
        const std::string& keyword = line.words[0];
        const bool is_keyword =
            keyword.size() > 1 && keyword[0] == '*' && !std::isdigit(static_cast<unsigned char>(keyword[1]));

        // read the header
        if (section == Section::Header && is_keyword) {
            if (keyword == "*SPEF") {
                seen_spef = true;
                continue;
            }
            if (keyword == "*DESIGN") {
                if (line.words.size() != 2)
                    fail(line.number, "*DESIGN must give one name");
                spef.design = line.words[1];
                continue;
            }
            if (keyword == "*DATE" || keyword == "*VENDOR" || keyword == "*PROGRAM" || keyword == "*VERSION" ||
                keyword == "*DESIGN_FLOW" || keyword == "*DIVIDER" || keyword == "*BUS_DELIMITER")
                continue;
            if (keyword == "*DELIMITER") {
                if (line.words.size() != 2 || line.words[1].size() != 1)
                    fail(line.number, "*DELIMITER must give one character");
                delimiter_ = line.words[1];
                continue;
            }
            if (keyword == "*T_UNIT" || keyword == "*C_UNIT" || keyword == "*R_UNIT" || keyword == "*L_UNIT") {
                read_unit(line, units_);
                continue;
            }
        }
        if (!seen_spef)
            fail(line.number, "the file does not start with *SPEF");
        if (!units_checked) {
            check_units(line.number);
            units_checked = true;
        }

        // switch sections
        if (is_keyword) {
            if (keyword == "*NAME_MAP" && section == Section::Header) {
                section = Section::NameMap;
                continue;
            }
            if (keyword == "*POWER_NETS" || keyword == "*GROUND_NETS") {
                section = Section::PowerNets;
                continue;
            }
            if (keyword == "*PORTS") {
                section = Section::Ports;
                continue;
            }
            if (keyword == "*D_NET") {
                if (section == Section::Net || section == Section::Conn || section == Section::Cap ||
                    section == Section::Res || section == Section::Induc)
                    fail(line.number, "*D_NET starts before the *END of net " + spef.nets.back().name);
                if (line.words.size() < 3)
                    fail(line.number, "*D_NET must give a net and its total capacitance");
                Net net;
                net.name = name(line, line.words[1]);
                if (net.name.find(':') != std::string::npos)
                    fail(line.number, "*D_NET names a node '" + line.words[1] + "', not a net");
                if (!net_lines.emplace(net.name, line.number).second)
                    fail(line.number, "net " + net.name + " has a second *D_NET");
                net.total_farads = number(line, line.words[2], "total capacitance") * units_.farads();
                spef.nets.push_back(net);
                net_index = spef.nets.size() - 1;
                section = Section::Net;
                continue;
            }
            const bool in_net = section == Section::Net || section == Section::Conn || section == Section::Cap ||
                                section == Section::Res || section == Section::Induc;
            if (in_net && keyword == "*CONN") {
                section = Section::Conn;
                continue;
            }
            if (in_net && keyword == "*CAP") {
                section = Section::Cap;
                continue;
            }
            if (in_net && keyword == "*RES") {
                section = Section::Res;
                continue;
            }
            if (in_net && keyword == "*INDUC") {
                section = Section::Induc;
                continue;
            }
            if (in_net && keyword == "*END") {
                section = Section::Between;
                continue;
            }
            if (section == Section::Conn && (keyword == "*P" || keyword == "*I")) {
                read_connection(line, spef.nets[net_index]);
                continue;
            }
            // skip an inner node's coordinates
            if (section == Section::Conn && keyword == "*N") {
                if (line.words.size() != 2 && !(line.words.size() == 5 && line.words[2] == "*C"))
                    fail(line.number, "*N entry of net " + spef.nets[net_index].name + " must be '*N NODE [*C X Y]'");
                if (line.words.size() == 5)
                    for (std::size_t i = 3; i < 5; ++i)
                        number(line, line.words[i], "coordinate");
                continue;
            }
            if (keyword == "*R_NET" || keyword == "*D_PNET" || keyword == "*R_PNET")
                fail(line.number, keyword + " is not supported, only *D_NET");
            fail(line.number, "unexpected keyword '" + keyword + "'");
        }

        // read one entry
        switch (section) {
        case Section::NameMap: {
            if (line.words.size() != 2 || line.words[0].size() < 2 || line.words[0][0] != '*')
                fail(line.number, "*NAME_MAP entry must be '*INDEX NAME'");
            if (!name_map_.emplace(line.words[0], line.words[1]).second)
                fail(line.number, "name map index " + line.words[0] + " is given twice");
            break;
        }
        case Section::Ports: {
            if (line.words.size() < 2)
                fail(line.number, "*PORTS entry must give a name and a direction");
            spef.ports.push_back(Port{name(line, line.words[0]), direction(line, line.words[1])});
            break;
        }
        case Section::PowerNets:
        case Section::Induc:
            break;
        case Section::Cap:
            read_cap(line, spef.nets[net_index], net_index);
            break;
        case Section::Res:
            read_res(line, spef.nets[net_index]);
            break;
        case Section::Conn:
            fail(line.number, "*CONN entry of net " + spef.nets[net_index].name + " must start with *P or *I");
        default:
            fail(line.number, "unexpected line '" + keyword + "'");
        }
    }

    if (!seen_spef)
        fail(std::max(last, 1), "the file does not start with *SPEF");
    if (!units_checked)
        check_units(last);
    if (section != Section::Between && !spef.nets.empty())
        fail(last, "net " + spef.nets.back().name + " has no *END");

    // check that every coupling names a net of this file
    std::map<std::string, std::string> owner;
    for (const Net& net : spef.nets)
        for (const Connection& connection : net.connections)
            owner[connection.node] = net.name;
    for (const Coupling& coupling : couplings_) {
        const Net& net = spef.nets[coupling.net];
        const std::string& other = net.capacitors[coupling.capacitor].other;
        const auto [head, tail] = split_node(other);
        const bool internal = net_lines.count(head) > 0;
        if (!internal && !owner.count(other))
            fail(coupling.line, "coupling capacitor " + coupling.id + " of net " + net.name + " names node " + other +
                                    ", whose net has no *D_NET in this file");
    }
    return spef;
}

}

double SpefUnits::seconds() const
{
    return unit_size(time_scale, time_unit, time_size, "time");
}

double SpefUnits::farads() const
{
    return unit_size(capacitance_scale, capacitance_unit, capacitance_size, "capacitance");
}

double SpefUnits::ohms() const
{
    return unit_size(resistance_scale, resistance_unit, resistance_size, "resistance");
}

double SpefUnits::henries() const
{
    return unit_size(inductance_scale, inductance_unit, inductance_size, "inductance");
}

const Connection& Net::driver() const
{
    const Connection* found = nullptr;
    int count = 0;
    for (const Connection& connection : connections)
        if (is_driver(connection)) {
            found = &connection;
            ++count;
        }
    if (count != 1)
        throw std::runtime_error("net " + name + " has " + std::to_string(count) + " drivers, not one");
    return *found;
}

std::vector<std::string> Net::nodes() const
{
    std::vector<std::string> found;
    std::set<std::string> seen;
    auto add = [&](const std::string& node) {
        if (seen.insert(node).second)
            found.push_back(node);
    };
    for (const Connection& connection : connections)
        add(connection.node);
    for (const Capacitor& capacitor : capacitors)
        add(capacitor.node);
    for (const Resistor& resistor : resistors) {
        add(resistor.from);
        add(resistor.to);
    }
    return found;
}

std::vector<const Connection*> Net::loads() const
{
    std::vector<const Connection*> out;
    for (const Connection& connection : connections)
        if (!is_driver(connection))
            out.push_back(&connection);
    return out;
}

double Net::ground_farads() const
{
    double sum = 0;
    for (const Capacitor& capacitor : capacitors)
        if (capacitor.other.empty())
            sum += capacitor.farads;
    return sum;
}

double Net::coupling_farads() const
{
    double sum = 0;
    for (const Capacitor& capacitor : capacitors)
        if (!capacitor.other.empty())
            sum += capacitor.farads;
    return sum;
}

const Net& Spef::net(const std::string& name) const
{
    for (const Net& net : nets)
        if (net.name == name)
            return net;
    throw std::out_of_range("SPEF of design " + design + " has no net " + name);
}

std::string write_spef(const Spef& spef, const SpefUnits& units)
{
    // check every unit
    units.seconds();
    units.henries();
    const double farads = units.farads();
    const double ohms = units.ohms();
    if (spef.design.empty() || spef.design.find('"') != std::string::npos)
        throw std::invalid_argument("SPEF design name '" + spef.design + "' is empty or quoted");
    check_mirrored(spef);

    // map nets, instances and ports
    NameMap map;
    for (const Net& net : spef.nets) {
        check_name(net.name, "net");
        map.add(net.name);
    }
    for (const Net& net : spef.nets)
        for (const Connection& connection : net.connections) {
            if (connection.port)
                continue;
            const auto [instance, pin] = split_node(connection.node);
            if (pin.empty())
                throw std::invalid_argument("SPEF net " + net.name + " has an instance pin '" + connection.node +
                                            "' without a pin name");
            check_name(instance, "instance");
            map.add(instance);
        }
    for (const Port& port : spef.ports) {
        check_name(port.name, "port");
        map.add(port.name);
    }

    std::ostringstream out;
    out << "*SPEF \"IEEE 1481-1998\"\n"
        << "*DESIGN \"" << spef.design << "\"\n"
        << "*DATE \"\"\n"
        << "*VENDOR \"epoxy-seam\"\n"
        << "*PROGRAM \"epoxy-seam\"\n"
        << "*VERSION \"1\"\n"
        << "*DESIGN_FLOW \"PIN_CAP NONE\"\n"
        << "*DIVIDER /\n"
        << "*DELIMITER :\n"
        << "*BUS_DELIMITER [ ]\n"
        << "*T_UNIT " << format_number(units.time_scale) << " " << upper(units.time_unit) << "\n"
        << "*C_UNIT " << format_number(units.capacitance_scale) << " " << upper(units.capacitance_unit) << "\n"
        << "*R_UNIT " << format_number(units.resistance_scale) << " " << upper(units.resistance_unit) << "\n"
        << "*L_UNIT " << format_number(units.inductance_scale) << " " << upper(units.inductance_unit) << "\n";

    // write the name map
    out << "\n*NAME_MAP\n";
    for (std::size_t i = 0; i < map.order.size(); ++i)
        out << "*" << i + 1 << " " << map.order[i] << "\n";

    // write the ports
    if (!spef.ports.empty()) {
        out << "\n*PORTS\n";
        for (const Port& port : spef.ports)
            out << map.mapped(port.name) << " " << port.direction << "\n";
    }

    // write each net
    for (const Net& net : spef.nets) {
        double total = 0;
        for (const Capacitor& capacitor : net.capacitors)
            total += capacitor.farads;
        out << "\n*D_NET " << map.mapped(net.name) << " " << format_number(total / farads) << "\n";
        out << "*CONN\n";
        for (const Connection& connection : net.connections)
            out << (connection.port ? "*P " : "*I ") << map.node(connection.node) << " " << connection.direction
                << "\n";
        out << "*CAP\n";
        int index = 0;
        for (const Capacitor& capacitor : net.capacitors) {
            out << ++index << " " << map.node(capacitor.node);
            if (!capacitor.other.empty())
                out << " " << map.node(capacitor.other);
            out << " " << format_number(capacitor.farads / farads) << "\n";
        }
        out << "*RES\n";
        index = 0;
        for (const Resistor& resistor : net.resistors)
            out << ++index << " " << map.node(resistor.from) << " " << map.node(resistor.to) << " "
                << format_number(resistor.ohms / ohms) << "\n";
        out << "*END\n";
    }
    return out.str();
}

Spef parse_spef(const std::string& text, const std::string& source)
{
    return Reader(source).read(text);
}

Spef read_spef(const std::filesystem::path& path)
{
    std::ifstream input(path);
    if (!input)
        throw SpefError(path.string() + ":0: cannot open the file");
    std::ostringstream text;
    text << input.rdbuf();
    return parse_spef(text.str(), path.string());
}

SpefUnits units_from_option(const std::string& option)
{
    SpefUnits units;
    std::set<std::string> kinds;
    std::istringstream split(option);
    std::string word;
    int count = 0;
    while (std::getline(split, word, ',')) {
        ++count;
        word.erase(0, word.find_first_not_of(" \t"));
        word.erase(word.find_last_not_of(" \t") + 1);

        // split an optional scale from the unit
        std::size_t digits = 0;
        while (digits < word.size() && std::isdigit(static_cast<unsigned char>(word[digits])))
            ++digits;
        double scale = 1;
        if (digits > 0) {
            scale = std::stod(word.substr(0, digits));
            if (!valid_scale(scale))
                throw std::invalid_argument("SPEF unit option '" + word + "' has a scale other than 1, 10 or 100");
        }
        const std::string unit = upper(word.substr(digits));
        std::string kind;
        if (time_size(unit)) {
            kind = "time";
            units.time_scale = scale;
            units.time_unit = unit;
        } else if (capacitance_size(unit)) {
            kind = "capacitance";
            units.capacitance_scale = scale;
            units.capacitance_unit = unit;
        } else if (resistance_size(unit)) {
            kind = "resistance";
            units.resistance_scale = scale;
            units.resistance_unit = unit;
        } else if (inductance_size(unit)) {
            kind = "inductance";
            units.inductance_scale = scale;
            units.inductance_unit = unit;
        } else {
            throw std::invalid_argument("SPEF unit option '" + option + "' has an unknown unit '" + word + "'");
        }
        if (!kinds.insert(kind).second)
            throw std::invalid_argument("SPEF unit option '" + option + "' gives the " + kind + " unit twice");
    }
    if (count == 0)
        throw std::invalid_argument("SPEF unit option is empty");
    return units;
}

}
