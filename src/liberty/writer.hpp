// Liberty writer
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "liberty/stage.hpp"
#include "liberty/table.hpp"

namespace epoxy::liberty {

// an input pin's capacitance in the header's units
struct PinCapacitance {
    std::string pin;
    double rise = 0, fall = 0;
};

// one combinational timing group; its tables in the header's units
struct TimingArc {
    std::string related_pin;
    std::string output_pin;
    std::string timing_sense;
    bool several_states = false;         // the stage's side inputs are written as its when
    Table cell_rise, rise_transition, cell_fall, fall_transition;
    std::optional<Stage> stage;
};

struct CellTables {
    std::vector<PinCapacitance> capacitances;
    std::map<std::string, double> max_capacitance;
    std::vector<TimingArc> arcs;
};

// the cell group of a characterised cell
std::string write_cell(const kit::Cell& cell, double area, const CellTables& tables, const kit::Header& header);

// the library: the kit header's units, thresholds and derate, table templates, then the cell groups
std::string write_library(const kit::Header& header, const kit::Corner& corner,
                          const std::vector<std::string>& cell_groups);

std::string format_number(double value);

// the first lines of an output pin group in a cell: its name, direction and function
std::string output_pin_opening(const kit::Pin& pin);

// a combinational timing group around `body`, which is written as given; the group opens and
// closes at `indent` spaces and its own attributes stand at `attribute_indent`
std::string timing_group(const std::string& related_pin, const std::string& timing_sense, const std::string& body,
                         int indent, int attribute_indent);

// a library-level lu_table_template named STEM_RxC whose indices only count, since every
// table gives its own
std::string table_template(const std::string& stem, const std::string& variable_1, const std::string& variable_2,
                           int rows, int columns);

}
