// Liberty writer
#include "liberty/writer.hpp"

#include <cstdio>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include "liberty/ccsn.hpp"

namespace epoxy::liberty {

std::string format_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.7g", value);
    return text;
}

std::string table_template(const std::string& stem, const std::string& variable_1, const std::string& variable_2,
                           int rows, int columns)
{
    auto counting = [](int count) {
        std::string text = "\"";
        for (int k = 1; k <= count; ++k)
            text += (k > 1 ? ", " : "") + std::to_string(k);
        return text + "\"";
    };
    std::ostringstream out;
    out << "    lu_table_template (\"" << stem << "_" << rows << "x" << columns << "\") {\n"
        << "        variable_1 : " << variable_1 << ";\n"
        << "        variable_2 : " << variable_2 << ";\n"
        << "        index_1(" << counting(rows) << ");\n"
        << "        index_2(" << counting(columns) << ");\n"
        << "    }\n";
    return out.str();
}

namespace {

std::string quoted_list(const std::vector<double>& values)
{
    std::string text = "\"";
    for (std::size_t k = 0; k < values.size(); ++k)
        text += (k ? ", " : "") + format_number(values[k]);
    return text + "\"";
}

std::string template_name(const Table& table)
{
    return "delay_template_" + std::to_string(table.index1.size()) + "x" + std::to_string(table.index2.size());
}

void write_table(std::ostringstream& out, const std::string& kind, const Table& table)
{
    if (table.values.empty())
        return;
    out << "            " << kind << " (\"" << template_name(table) << "\") {\n"
        << "                index_1(" << quoted_list(table.index1) << ");\n"
        << "                index_2(" << quoted_list(table.index2) << ");\n"
        << "                values(";
    for (std::size_t i = 0; i < table.index1.size(); ++i) {
        std::vector<double> row(table.values.begin() + i * table.index2.size(),
                                table.values.begin() + (i + 1) * table.index2.size());
        out << (i ? ", \\\n                       " : "") << quoted_list(row);
    }
    out << ");\n            }\n";
}

std::string supply_of(const kit::Cell& cell, const std::string& type)
{
    for (const kit::PgPin& pg : cell.pg_pins)
        if (pg.pg_type == type)
            return pg.name;
    throw std::runtime_error(cell.name + " has no " + type + " pg_pin");
}

}

std::string write_cell(const kit::Cell& cell, double area, const CellTables& result, const kit::Header& header)
{
    std::string power = supply_of(cell, "primary_power");
    std::string ground = supply_of(cell, "primary_ground");
    std::ostringstream out;

    out << "    cell (\"" << cell.name << "\") {\n"
        << "        area : " << format_number(area) << ";\n";
    for (const kit::PgPin& pg : cell.pg_pins) {
        out << "        pg_pin (\"" << pg.name << "\") {\n"
            << "            pg_type : \"" << pg.pg_type << "\";\n"
            << "            voltage_name : \"" << pg.name << "\";\n";
        if (pg.pg_type == "nwell" || pg.pg_type == "pwell")
            out << "            physical_connection : \"device_layer\";\n";
        out << "        }\n";
    }

    // write input pins
    for (const kit::Pin& pin : cell.pins) {
        if (pin.direction != "input")
            continue;
        const PinCapacitance* measured = nullptr;
        for (const auto& capacitance : result.capacitances)
            if (capacitance.pin == pin.name)
                measured = &capacitance;
        if (!measured)
            throw std::runtime_error(cell.name + " pin " + pin.name + " has no measured capacitance");
        out << "        pin (\"" << pin.name << "\") {\n"
            << "            direction : \"input\";\n"
            << "            capacitance : " << format_number(0.5 * (measured->rise + measured->fall)) << ";\n"
            << "            rise_capacitance : " << format_number(measured->rise) << ";\n"
            << "            fall_capacitance : " << format_number(measured->fall) << ";\n"
            << "            max_transition : " << format_number(header.default_max_transition) << ";\n"
            << "            related_power_pin : \"" << power << "\";\n"
            << "            related_ground_pin : \"" << ground << "\";\n"
            << "        }\n";
    }

    // write output pins with their arcs
    for (const kit::Pin& pin : cell.pins) {
        if (pin.direction != "output")
            continue;
        out << output_pin_opening(pin);
        auto max_load = result.max_capacitance.find(pin.name);
        if (max_load != result.max_capacitance.end())
            out << "            max_capacitance : " << format_number(max_load->second) << ";\n"
                << "            max_transition : " << format_number(header.default_max_transition) << ";\n";
        out << "            related_power_pin : \"" << power << "\";\n"
            << "            related_ground_pin : \"" << ground << "\";\n";
        for (const auto& arc : result.arcs) {
            if (arc.output_pin != pin.name)
                continue;
            std::ostringstream timing;
            write_table(timing, "cell_rise", arc.cell_rise);
            write_table(timing, "rise_transition", arc.rise_transition);
            write_table(timing, "cell_fall", arc.cell_fall);
            write_table(timing, "fall_transition", arc.fall_transition);
            if (arc.stage) {
                // name the side inputs only where a single state does not follow from the arc
                if (arc.stage->related_pin != arc.related_pin || arc.stage->output_pin != arc.output_pin)
                    throw std::invalid_argument(cell.name + " arc " + arc.related_pin + " to " + arc.output_pin +
                                                " holds the stage of " + arc.stage->name());
                Stage stage = *arc.stage;
                if (!arc.several_states)
                    stage.side.clear();
                timing << write_stage(stage, header, 12);
            }
            out << timing_group(arc.related_pin, arc.timing_sense, timing.str(), 12, 12);
        }
        out << "        }\n";
    }
    out << "    }\n";
    return out.str();
}

std::string output_pin_opening(const kit::Pin& pin)
{
    return "        pin (\"" + pin.name + "\") {\n            direction : \"output\";\n            function : \"" + pin.function
           + "\";\n";
}

std::string timing_group(const std::string& related_pin, const std::string& timing_sense, const std::string& body,
                         int indent, int attribute_indent)
{
    const std::string open(indent, ' '), inside(attribute_indent, ' ');
    return open + "timing () {\n" + inside + "related_pin : \"" + related_pin + "\";\n" + inside + "timing_sense : \""
           + timing_sense + "\";\n" + inside + "timing_type : \"combinational\";\n" + body + open + "}\n";
}

std::string write_library(const kit::Header& header, const kit::Corner& corner,
                          const std::vector<std::string>& cell_groups)
{
    std::ostringstream out;
    out << "/* Generated by epoxy-seam from its own ngspice runs of cells extracted from the kit's GDS.\n"
        << "   Units and thresholds are the kit's own at this corner. Do not edit. */\n"
        << "library (\"" << header.library_name << "\") {\n"
        << "    technology (\"cmos\");\n"
        << "    delay_model : \"table_lookup\";\n"
        << "    time_unit : \"" << header.time_unit << "\";\n"
        << "    voltage_unit : \"" << header.voltage_unit << "\";\n"
        << "    current_unit : \"" << header.current_unit << "\";\n"
        << "    pulling_resistance_unit : \"" << header.pulling_resistance_unit << "\";\n"
        << "    leakage_power_unit : \"" << header.leakage_power_unit << "\";\n"
        << "    capacitive_load_unit (" << format_number(header.capacitance_scale) << ", \""
        << header.capacitance_unit << "\");\n"
        << "    input_threshold_pct_rise : " << format_number(header.input_threshold_rise) << ";\n"
        << "    input_threshold_pct_fall : " << format_number(header.input_threshold_fall) << ";\n"
        << "    output_threshold_pct_rise : " << format_number(header.output_threshold_rise) << ";\n"
        << "    output_threshold_pct_fall : " << format_number(header.output_threshold_fall) << ";\n"
        << "    slew_lower_threshold_pct_rise : " << format_number(header.slew_lower_rise) << ";\n"
        << "    slew_lower_threshold_pct_fall : " << format_number(header.slew_lower_fall) << ";\n"
        << "    slew_upper_threshold_pct_rise : " << format_number(header.slew_upper_rise) << ";\n"
        << "    slew_upper_threshold_pct_fall : " << format_number(header.slew_upper_fall) << ";\n"
        << "    slew_derate_from_library : " << format_number(header.slew_derate) << ";\n"
        << "    nom_process : " << format_number(header.nom_process) << ";\n"
        << "    nom_temperature : " << format_number(header.nom_temperature) << ";\n"
        << "    nom_voltage : " << format_number(header.nom_voltage) << ";\n"
        << "    default_max_transition : " << format_number(header.default_max_transition) << ";\n"
        << "    default_operating_conditions : \"" << header.operating_conditions << "\";\n"
        << "    operating_conditions (\"" << header.operating_conditions << "\") {\n"
        << "        process : " << format_number(header.nom_process) << ";\n"
        << "        temperature : " << format_number(corner.temperature) << ";\n"
        << "        voltage : " << format_number(corner.voltage) << ";\n"
        << "    }\n";
    for (const auto& [name, value] : header.voltage_map)
        out << "    voltage_map (\"" << name << "\", " << format_number(value) << ");\n";

    // declare every table shape the cells use
    std::set<std::pair<int, int>> shapes;
    static const std::regex shape_pattern(R"(delay_template_([0-9]+)x([0-9]+))");
    for (const std::string& group : cell_groups)
        for (std::sregex_iterator match(group.begin(), group.end(), shape_pattern), end; match != end; ++match)
            shapes.insert({std::stoi((*match)[1]), std::stoi((*match)[2])});
    for (auto [rows, columns] : shapes)
        out << table_template("delay_template", "input_net_transition", "total_output_net_capacitance", rows, columns);
    out << stage_declarations(cell_groups);

    for (const std::string& group : cell_groups)
        out << group;
    out << "}\n";
    return out.str();
}

}
