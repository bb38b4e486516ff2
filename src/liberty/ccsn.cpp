// CCS noise stage groups
#include "liberty/ccsn.hpp"

#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include "liberty/writer.hpp"

namespace epoxy::liberty {

namespace {

std::string quoted_list(const std::vector<double>& values, std::size_t from, std::size_t count, double scale)
{
    std::string text = "\"";
    for (std::size_t k = 0; k < count; ++k)
        text += (k ? ", " : "") + format_number(values[from + k] / scale);
    return text + "\"";
}

std::string when_text(const std::map<std::string, bool>& side)
{
    std::string text;
    for (const auto& [pin, level] : side)
        text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
    return text;
}

// "A&!B" -> {A: 1, B: 0}; only a conjunction of pins and negated pins
std::map<std::string, bool> parse_when(const std::string& text)
{
    static const std::regex term(R"(^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$)");
    std::map<std::string, bool> side;
    std::size_t at = 0;
    while (true) {
        std::size_t end = text.find_first_of("&*", at);
        std::string part = text.substr(at, end == std::string::npos ? std::string::npos : end - at);
        std::smatch match;
        if (!std::regex_match(part, match, term))
            throw std::invalid_argument("when \"" + text + "\" is not a conjunction of pins such as \"A&!B\"");
        if (!side.emplace(match[2].str(), match[1].str().empty()).second)
            throw std::invalid_argument("when \"" + text + "\" names pin " + match[2].str() + " twice");
        if (end == std::string::npos)
            return side;
        at = end + 1;
    }
}

// where a message points: the file and the groups around the one at fault
struct Place {
    std::string source;
    std::string what;    // "ccsn_first_stage of sky130_fd_sc_hd__inv_2 A to Y"

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw std::runtime_error(source + ":" + std::to_string(line) + ": " + what + ": " + message);
    }
};

// a simple attribute's one value, or nullptr when it is absent
const std::string* simple(const Group& group, const std::string& name, const Place& place)
{
    const Attribute* found = group.attribute(name);
    if (!found)
        return nullptr;
    if (found->complex || found->values.size() != 1)
        place.fail(found->line, name + " must be a simple attribute with one value");
    return &found->values.front();
}

double number(const Group& group, const std::string& name, const Place& place)
{
    const std::string* text = simple(group, name, place);
    if (!text)
        place.fail(group.line, "missing " + name);
    const Attribute* found = group.attribute(name);
    try {
        std::vector<double> values = numbers(*text);
        if (values.size() != 1)
            place.fail(found->line, name + " \"" + *text + "\" is not one number");
        return values.front();
    } catch (const ParseError&) {
        place.fail(found->line, name + " \"" + *text + "\" is not a number");
    }
}

// the numbers of a complex attribute such as index_1("0, 0.1, 0.2")
std::vector<double> list(const Attribute& attribute, const Place& place)
{
    if (!attribute.complex)
        place.fail(attribute.line, attribute.name + " must be a list in parentheses");
    std::string joined;
    for (const std::string& value : attribute.values)
        joined += (joined.empty() ? "" : ", ") + value;
    try {
        return numbers(joined);
    } catch (const ParseError& error) {
        place.fail(attribute.line, attribute.name + ": " + error.what());
    }
}

// the first entry of a list that is not one number, quoted
std::string first_garbled(const std::string& list)
{
    std::istringstream entries(list);
    std::string entry;
    for (int column = 1; std::getline(entries, entry, ','); ++column) {
        try {
            if (numbers(entry).size() == 1)
                continue;
        } catch (const ParseError&) {
        }
        return "entry " + std::to_string(column) + " '" + entry + "' is not a number";
    }
    return "an empty entry";
}

const Attribute& required(const Group& group, const std::string& name, const Place& place)
{
    const Attribute* found = group.attribute(name);
    if (!found)
        place.fail(group.line, "missing " + name);
    return *found;
}

void read_table(const Group& table, Stage& stage, double volts, double amperes, const Place& outer)
{
    const Place place{outer.source, "dc_current of " + outer.what};
    std::vector<double> inputs = list(required(table, "index_1", place), place);
    std::vector<double> outputs = list(required(table, "index_2", place), place);

    // the kit's template carries no index; ours names its size
    if (table.names.size() != 1)
        place.fail(table.line, "expected one template name, found " + std::to_string(table.names.size()));
    const std::string& name = table.names.front();
    std::string sized = "ccsn_dc_" + std::to_string(inputs.size()) + "x" + std::to_string(outputs.size());
    if (name != "ccsn_dc" && name != sized)
        place.fail(table.line, "unknown template \"" + name + "\"; expected \"ccsn_dc\" or \"" + sized +
                                   "\" for " + std::to_string(inputs.size()) + " x " +
                                   std::to_string(outputs.size()) + " points");

    // read the rows, input voltage outer
    const Attribute& values = required(table, "values", place);
    if (!values.complex)
        place.fail(values.line, "values must be a list of rows in parentheses");
    if (values.values.size() != inputs.size())
        place.fail(values.line, "values has " + std::to_string(values.values.size()) + " rows for " +
                                    std::to_string(inputs.size()) + " index_1 points");
    stage.current.clear();
    for (std::size_t row = 0; row < values.values.size(); ++row) {
        std::vector<double> numbers_of_row;
        try {
            numbers_of_row = numbers(values.values[row]);
        } catch (const ParseError&) {
            place.fail(values.line, "values row " + std::to_string(row + 1) + ": " + first_garbled(values.values[row]));
        }
        if (numbers_of_row.size() != outputs.size())
            place.fail(values.line, "values row " + std::to_string(row + 1) + " has " +
                                        std::to_string(numbers_of_row.size()) + " numbers for " +
                                        std::to_string(outputs.size()) + " index_2 points");
        for (double value : numbers_of_row)
            stage.current.push_back(value * amperes);
    }
    for (double& input : inputs)
        input *= volts;
    for (double& output : outputs)
        output *= volts;
    stage.input_voltage = std::move(inputs);
    stage.output_voltage = std::move(outputs);
}

Stage read_stage(const Group& group, const std::string& cell, const std::string& pin,
                         const std::string& related, const kit::Header& header, double vdd,
                         const StageReading& reading, const std::string& source)
{
    Stage stage;
    stage.cell = cell;
    stage.related_pin = related;
    stage.output_pin = pin;
    stage.group = group.type;
    stage.vdd = vdd;
    const Place place{source, group.type + " of " + stage.name()};

    double volts = kit::volts_per_voltage_unit(header.voltage_unit);
    double amperes = liberty::amperes_per_current_unit(header.current_unit);
    double farads = header.farads_per_capacitance_unit;
    if (!(farads > 0))
        place.fail(group.line, "the header has no capacitance unit");

    // read the stage's attributes
    const std::string* inverting = simple(group, "is_inverting", place);
    if (!inverting)
        place.fail(group.line, "missing is_inverting");
    if (*inverting != "true" && *inverting != "false")
        place.fail(group.attribute("is_inverting")->line, "is_inverting \"" + *inverting + "\" is neither true nor false");
    stage.inverting = *inverting == "true";
    if (const std::string* type = simple(group, "stage_type", place); type && *type != "both")
        place.fail(group.attribute("stage_type")->line,
                   "stage_type \"" + *type + "\" is not read; only stages that both pull up and down are");
    if (const std::string* when = simple(group, "when", place)) {
        try {
            stage.side = parse_when(*when);
        } catch (const std::invalid_argument& error) {
            place.fail(group.attribute("when")->line, error.what());
        }
    }
    stage.miller_rise = number(group, "miller_cap_rise", place) * farads;
    stage.miller_fall = number(group, "miller_cap_fall", place) * farads;
    if (group.attribute("stage_output_cap") || !reading.own_caps_optional)
        stage.output_cap = number(group, "stage_output_cap", place) * farads;
    if (group.attribute("stage_input_cap") || !reading.own_caps_optional)
        stage.input_cap = number(group, "stage_input_cap", place) * farads;

    // read its one dc_current table
    std::vector<const Group*> tables = group.children("dc_current");
    if (tables.size() != 1)
        place.fail(group.line, "expected one dc_current table, found " + std::to_string(tables.size()));
    read_table(*tables.front(), stage, volts, amperes, place);

    try {
        stage.check();
    } catch (const std::runtime_error& error) {
        place.fail(group.line, error.what());
    }
    return stage;
}

}

std::string write_stage(const Stage& stage, const kit::Header& header, int indent)
{
    stage.check();
    if (stage.group != "ccsn_first_stage" && stage.group != "ccsn_last_stage")
        throw std::invalid_argument(stage.name() + ": unknown stage group '" + stage.group + "'");
    double volts = kit::volts_per_voltage_unit(header.voltage_unit);
    double amperes = liberty::amperes_per_current_unit(header.current_unit);
    double farads = header.farads_per_capacitance_unit;
    if (!(farads > 0))
        throw std::invalid_argument(stage.name() + ": the header has no capacitance unit");

    const std::string outer(static_cast<std::size_t>(indent), ' ');
    const std::string inner = outer + "    ";
    const std::string table = inner + "    ";
    const std::size_t rows = stage.input_voltage.size(), columns = stage.output_voltage.size();
    std::ostringstream out;
    out << outer << stage.group << " () {\n"
        << inner << "is_needed : \"true\";\n"
        << inner << "is_inverting : \"" << (stage.inverting ? "true" : "false") << "\";\n"
        << inner << "stage_type : \"both\";\n";
    if (!stage.side.empty())
        out << inner << "when : \"" << when_text(stage.side) << "\";\n";
    out << inner << "miller_cap_rise : " << format_number(stage.miller_rise / farads) << ";\n"
        << inner << "miller_cap_fall : " << format_number(stage.miller_fall / farads) << ";\n"
        << inner << "stage_output_cap : " << format_number(stage.output_cap / farads) << ";\n"
        << inner << "stage_input_cap : " << format_number(stage.input_cap / farads) << ";\n"
        << inner << "dc_current (\"ccsn_dc_" << rows << "x" << columns << "\") {\n"
        << table << "index_1(" << quoted_list(stage.input_voltage, 0, rows, volts) << ");\n"
        << table << "index_2(" << quoted_list(stage.output_voltage, 0, columns, volts) << ");\n"
        << table << "values(";
    for (std::size_t row = 0; row < rows; ++row)
        out << (row ? ", \\\n" + table + "       " : "") << quoted_list(stage.current, row * columns, columns, amperes);
    out << ");\n"
        << inner << "}\n"
        << outer << "}\n";
    return out.str();
}

std::vector<Stage> read_stages(const Group& cell, const kit::Header& header, double vdd,
                                       const StageReading& reading)
{
    const std::string source = !reading.source.empty() ? reading.source
                               : !cell.source.empty()  ? cell.source
                                                       : "<text>";
    if (cell.type != "cell" || cell.names.size() != 1)
        throw std::runtime_error(source + ":" + std::to_string(cell.line) + ": expected a cell group with one name, found " +
                                 cell.type);
    const std::string& name = cell.names.front();

    std::vector<Stage> stages;
    for (const Group* pin : cell.children("pin")) {
        const Place pin_place{source, "pin of " + name};
        if (pin->names.size() != 1)
            pin_place.fail(pin->line, "expected one pin name");
        if (const std::string* direction = simple(*pin, "direction", pin_place); direction && *direction == "input")
            continue;
        for (const Group* timing : pin->children("timing")) {
            std::vector<const Group*> groups = timing->children("ccsn_first_stage");
            for (const Group* last : timing->children("ccsn_last_stage"))
                groups.push_back(last);
            if (groups.empty())
                continue;
            const Place place{source, "timing group of " + name + " pin " + pin->names.front()};
            const std::string* related = simple(*timing, "related_pin", place);
            if (!related)
                place.fail(timing->line, "missing related_pin");
            if (related->find_first_of(" \t") != std::string::npos)
                place.fail(timing->attribute("related_pin")->line,
                           "related_pin \"" + *related + "\" names several pins; a stage belongs to one");
            for (const Group* group : groups)
                stages.push_back(read_stage(*group, name, pin->names.front(), *related, header, vdd, reading, source));
        }
    }
    return stages;
}

std::string stage_declarations(const std::vector<std::string>& cell_groups)
{
    static const std::regex stage_pattern(R"(\b(ccsn_first_stage|ccsn_last_stage)\s*\()");
    static const std::regex shape_pattern(R"(\bccsn_dc_([0-9]+)x([0-9]+)\b)");
    std::set<std::string> stages;
    std::set<std::pair<int, int>> shapes;
    for (const std::string& group : cell_groups) {
        for (std::sregex_iterator match(group.begin(), group.end(), stage_pattern), end; match != end; ++match)
            stages.insert((*match)[1]);
        for (std::sregex_iterator match(group.begin(), group.end(), shape_pattern), end; match != end; ++match)
            shapes.insert({std::stoi((*match)[1]), std::stoi((*match)[2])});
    }

    // declare the output and input capacitances, which Liberty has no names for
    std::ostringstream out;
    for (const std::string& stage : stages)
        for (const char* attribute : {"stage_output_cap", "stage_input_cap"})
            out << "    define (\"" << attribute << "\", \"" << stage << "\", \"float\");\n";

    // each table gives its own voltages, so the templates only count
    for (auto [rows, columns] : shapes)
        out << table_template("ccsn_dc", "input_voltage", "output_voltage", rows, columns);
    return out.str();
}

}
