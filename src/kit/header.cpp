// Liberty header and cells
#include "kit/header.hpp"

#include <cctype>
#include <charconv>
#include <stdexcept>
#include <system_error>

namespace epoxy::kit {
namespace {

std::string where(const liberty::Group& library)
{
    std::string out = "library";
    if (!library.names.empty())
        out += " '" + library.names.front() + "'";
    if (!library.source.empty())
        out += " in " + library.source;
    return out;
}

[[noreturn]] void fail(const liberty::Group& library, const std::string& message)
{
    throw std::runtime_error(where(library) + ": " + message);
}

std::string lower(std::string_view text)
{
    std::string out(text);
    for (char& c : out)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return out;
}

std::string_view trim(std::string_view text)
{
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.front())))
        text.remove_prefix(1);
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.back())))
        text.remove_suffix(1);
    return text;
}

bool parse_double(std::string_view text, double& value)
{
    text = trim(text);
    if (!text.empty() && text.front() == '+')
        text.remove_prefix(1);
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    return !text.empty() && error == std::errc() && end == text.data() + text.size();
}

std::string required_text(const liberty::Group& library, std::string_view name)
{
    const std::string value = library.text(name);
    if (trim(value).empty())
        fail(library, "attribute '" + std::string(name) + "' is empty");
    return value;
}

void read_capacitance(const liberty::Group& library, Header& header)
{
    const liberty::Attribute* unit = library.attribute("capacitive_load_unit");
    if (!unit)
        fail(library, "missing attribute 'capacitive_load_unit'");
    if (unit->values.size() != 2 || !parse_double(unit->values[0], header.capacitance_scale))
        fail(library, "attribute 'capacitive_load_unit' is garbled, expected (scale, unit)");
    header.capacitance_unit = unit->values[1];

    try {
        header.farads_per_capacitance_unit = farads_per_capacitance_unit(header.capacitance_scale, unit->values[1]);
    } catch (const std::invalid_argument& error) {
        fail(library, "attribute 'capacitive_load_unit': " + std::string(error.what()));
    }
}

void read_voltage_map(const liberty::Group& library, Header& header)
{
    for (const liberty::Attribute& attribute : library.attributes) {
        if (attribute.name != "voltage_map")
            continue;
        double voltage = 0;
        if (attribute.values.size() != 2 || !parse_double(attribute.values[1], voltage))
            fail(library, "attribute 'voltage_map' is garbled, expected (supply, voltage)");
        header.voltage_map.emplace_back(attribute.values[0], voltage);
    }
    if (header.voltage_map.empty())
        fail(library, "missing attribute 'voltage_map'");
}

void add_pin(const liberty::Group& group, const liberty::Group* bus, Cell& cell)
{
    // take the direction from the bus when a bit leaves it out
    Pin pin;
    const liberty::Group& owner = group.attribute("direction") || !bus ? group : *bus;
    pin.direction = owner.text("direction");
    if (group.attribute("function"))
        pin.function = group.text("function");
    if (group.attribute("three_state"))
        pin.three_state = group.text("three_state");

    // one pin group may name several pins
    for (const std::string& name : group.names) {
        pin.name = name;
        cell.pins.push_back(pin);
    }
}

}

double seconds_per_time_unit(std::string_view time_unit)
{
    const std::string_view text = trim(time_unit);
    double count = 0;
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), count);
    if (error != std::errc() || count <= 0)
        throw std::invalid_argument("time unit '" + std::string(time_unit) + "' does not start with a positive number");

    const std::string unit = lower(trim(text.substr(static_cast<std::size_t>(end - text.data()))));
    static const std::pair<std::string_view, double> scales[] = {
        {"s", 1.0}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15},
    };
    for (const auto& [name, scale] : scales)
        if (unit == name)
            return count * scale;
    throw std::invalid_argument("unknown time unit '" + std::string(time_unit) + "'");
}

double volts_per_voltage_unit(std::string_view voltage_unit)
{
    const std::string_view text = trim(voltage_unit);
    double count = 0;
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), count);
    if (error != std::errc() || count <= 0)
        throw std::invalid_argument("voltage unit '" + std::string(voltage_unit) + "' does not start with a positive number");

    const std::string unit = lower(trim(text.substr(static_cast<std::size_t>(end - text.data()))));
    if (unit == "v")
        return count;
    if (unit == "mv")
        return count * 1e-3;
    throw std::invalid_argument("unknown voltage unit '" + std::string(voltage_unit) + "'");
}

double farads_per_capacitance_unit(double scale, std::string_view unit)
{
    if (!(scale > 0))
        throw std::invalid_argument("capacitance scale " + std::to_string(scale) + " is not positive");
    const std::string name = lower(trim(unit));
    if (name == "pf")
        return scale * 1e-12;
    if (name == "ff")
        return scale * 1e-15;
    throw std::invalid_argument("unknown capacitance unit '" + std::string(unit) + "'");
}

Header read_header(const liberty::Group& library)
{
    if (library.type != "library" || library.names.empty())
        fail(library, "expected a named library group, found '" + library.type + "'");

    Header header;
    header.library_name = library.names.front();

    // read the units
    header.time_unit = required_text(library, "time_unit");
    header.voltage_unit = required_text(library, "voltage_unit");
    header.current_unit = required_text(library, "current_unit");
    header.pulling_resistance_unit = required_text(library, "pulling_resistance_unit");
    header.leakage_power_unit = required_text(library, "leakage_power_unit");
    try {
        header.seconds_per_time_unit = seconds_per_time_unit(header.time_unit);
    } catch (const std::invalid_argument& error) {
        fail(library, "attribute 'time_unit': " + std::string(error.what()));
    }
    read_capacitance(library, header);

    // read the thresholds
    header.input_threshold_rise = library.number("input_threshold_pct_rise");
    header.input_threshold_fall = library.number("input_threshold_pct_fall");
    header.output_threshold_rise = library.number("output_threshold_pct_rise");
    header.output_threshold_fall = library.number("output_threshold_pct_fall");
    header.slew_lower_rise = library.number("slew_lower_threshold_pct_rise");
    header.slew_lower_fall = library.number("slew_lower_threshold_pct_fall");
    header.slew_upper_rise = library.number("slew_upper_threshold_pct_rise");
    header.slew_upper_fall = library.number("slew_upper_threshold_pct_fall");
    header.slew_derate = library.number("slew_derate_from_library");

    // read the nominal conditions
    header.nom_voltage = library.number("nom_voltage");
    header.nom_temperature = library.number("nom_temperature");
    header.nom_process = library.number("nom_process");
    header.default_max_transition = library.number("default_max_transition");
    header.operating_conditions = required_text(library, "default_operating_conditions");
    read_voltage_map(library, header);
    return header;
}

Cell read_cell(const liberty::Group& library, const std::string& name)
{
    const liberty::Group* group = library.child("cell", name);
    if (!group)
        fail(library, "no cell '" + name + "'");

    Cell cell;
    cell.name = name;
    try {
        for (const liberty::Group* pg_pin : group->children("pg_pin"))
            for (const std::string& pin_name : pg_pin->names)
                cell.pg_pins.push_back(PgPin{pin_name, pg_pin->text("pg_type")});

        // list pins and buses in file order, with the bits inside a bus after it
        for (const liberty::Group& child : group->groups) {
            if (child.type == "pin") {
                add_pin(child, nullptr, cell);
            } else if (child.type == "bus" || child.type == "bundle") {
                if (child.attribute("direction"))
                    add_pin(child, nullptr, cell);
                for (const liberty::Group* bit : child.children("pin"))
                    add_pin(*bit, &child, cell);
            }
        }
    } catch (const std::runtime_error& error) {
        fail(library, "cell '" + name + "': " + error.what());
    }
    return cell;
}

std::vector<std::string> cell_names(const liberty::Group& library)
{
    std::vector<std::string> names;
    for (const liberty::Group* cell : library.children("cell")) {
        if (cell->names.empty())
            fail(library, "cell group at line " + std::to_string(cell->line) + " has no name");
        names.push_back(cell->names.front());
    }
    return names;
}

}
