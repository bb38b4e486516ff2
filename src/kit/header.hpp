// Liberty header and cell views
#pragma once

#include <map>
#include <string>
#include <string_view>
#include <vector>

#include "liberty/group.hpp"

namespace epoxy::kit {

struct Header {
    std::string library_name;
    std::string time_unit;                 // "1ns"
    std::string voltage_unit;
    std::string current_unit;
    std::string pulling_resistance_unit;
    std::string leakage_power_unit;
    double capacitance_scale = 0;          // capacitive_load_unit(1, "pf")
    std::string capacitance_unit;          // "pf"
    double seconds_per_time_unit = 0;      // 1e-9 for "1ns"
    double farads_per_capacitance_unit = 0;// 1e-12 for (1, "pf")

    double input_threshold_rise = 0, input_threshold_fall = 0;     // percent
    double output_threshold_rise = 0, output_threshold_fall = 0;
    double slew_lower_rise = 0, slew_lower_fall = 0;
    double slew_upper_rise = 0, slew_upper_fall = 0;
    double slew_derate = 0;                // slew_derate_from_library
    double nom_voltage = 0, nom_temperature = 0, nom_process = 0;
    double default_max_transition = 0;     // time units
    std::string operating_conditions;      // default_operating_conditions
    std::vector<std::pair<std::string, double>> voltage_map;
};

struct Pin {
    std::string name;
    std::string direction;                 // input, output, inout, internal
    std::string function;                  // empty for inputs
    std::string three_state;
};

struct PgPin {
    std::string name;
    std::string pg_type;                   // primary_power, primary_ground, nwell, pwell
};

struct Cell {
    std::string name;
    std::vector<PgPin> pg_pins;
    std::vector<Pin> pins;
};

// throws std::runtime_error naming the attribute and file when one is missing or garbled
Header read_header(const liberty::Group& library);
Cell read_cell(const liberty::Group& library, const std::string& cell);
std::vector<std::string> cell_names(const liberty::Group& library);

// "1ns" -> 1e-9 and (1, "pf") -> 1e-12; an unknown unit throws std::invalid_argument
double seconds_per_time_unit(std::string_view time_unit);
double farads_per_capacitance_unit(double scale, std::string_view unit);
double volts_per_voltage_unit(std::string_view voltage_unit);   // "1V" -> 1, "1mV" -> 1e-3

}
