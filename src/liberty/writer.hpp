// Liberty writer
#pragma once

#include <string>
#include <vector>

#include "characterise/cell.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"

namespace epoxy::liberty {

// the cell group of a characterised cell
std::string write_cell(const kit::Cell& cell, double area, const characterise::CellResult& result,
                       const kit::Header& header);

// the library: the kit header's units, thresholds and derate, table templates, then the cell groups
std::string write_library(const kit::Header& header, const kit::Corner& corner,
                          const std::vector<std::string>& cell_groups);

std::string format_number(double value);

}
