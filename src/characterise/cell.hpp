// Cell characterisation
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterise/arc.hpp"
#include "characterise/bench.hpp"
#include "characterise/grid.hpp"
#include "characterise/table.hpp"
#include "liberty/stage.hpp"
#include "liberty/writer.hpp"

namespace epoxy::characterise {

struct ArcTables {
    Arc arc;
    bool ok = false;
    std::string reason;
    Table cell_rise, rise_transition, cell_fall, fall_transition;
    int simulated = 0;                     // transient runs spent on this arc
    int trials = 0;                        // of those, runs at points that the final table left out
    double residual_miss = 0;              // largest probe miss over the refinement tolerance at the end;
                                           // above 1 only where an axis reached its point limit
    // the driver stage, present only when it passed its unseen-point check; otherwise the
    // reason, with the measured error, that keeps it out of the library
    std::optional<liberty::Stage> stage;
    std::string stage_reason;
};

using liberty::PinCapacitance;

struct CellResult {
    std::string cell;
    bool ok = false;
    std::vector<std::string> failures;     // reasons that keep the cell out of the library
    std::vector<PinCapacitance> capacitances;
    std::map<std::string, double> max_capacitance;
    std::vector<ArcTables> arcs;
};

struct Options {
    int axis_points = 8;
    std::size_t axis_limit = 14;
    double first_slew = 0.005;             // ns
    double first_load = 0.0005;            // pF
    Tolerance tolerance;
};

// the NLDM tables, pin capacitance and max_capacitance of every arc; the driver stages are
// measured apart (driver::add_stages)
CellResult characterise_cell(spice::Pool& pool, const Setup& setup, const Options& options,
                             const std::filesystem::path& folder);

// the cell as the Liberty writer takes it; throws for a cell that failed
liberty::CellTables cell_tables(const CellResult& result);

// the load at which the slew sweep first reaches `limit`, by log-log interpolation; throws
// when no pair of simulated loads brackets it
double load_at_slew(const std::vector<double>& loads, const std::vector<double>& slews, double limit);

}
