// Unseen-point check of driver stages
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "liberty/stage.hpp"
#include "driver/report.hpp"
#include "spice/pool.hpp"

namespace epoxy::driver {

// an input slew and a lumped load that the NLDM grid never simulated: the geometric means of
// the middle interval of each axis (time and capacitance units, as the axes)
struct UnseenPoint {
    double slew = 0;
    double load = 0;
};
UnseenPoint unseen_point(const std::vector<double>& index1, const std::vector<double>& index2);

// |table - transistor| / max(5% of |transistor|, 2 ps), both in seconds
double error_share(double table, double transistor);

// one compared figure in seconds
struct Figure {
    std::string name;       // "rising output's delay"
    double table = 0;
    double transistor = 0;
};

// index of the figure with the greatest share; the first wins a tie. Throws on an empty list.
std::size_t worst_figure(const std::vector<Figure>& figures);

// every arc's stage against the transistor-level cell at the arc's unseen point, both output
// edges, in one deck: the cell and each table source share the input ramp and have loads of
// the same value. stages[k] belongs to arcs[k], whose NLDM tables give the grid. A stage
// passes when the worst share over delay and slew of both edges is at most 1.
std::vector<ReportRow> check_stages(spice::Pool& pool, const characterise::Setup& setup,
                                  const std::vector<characterise::ArcTables>& arcs, const std::vector<liberty::Stage>& stages,
                                  const std::filesystem::path& folder);

// the deck that check_stages runs, and the reading of its log
std::string check_deck(const characterise::Setup& setup, const std::vector<characterise::ArcTables>& arcs,
                       const std::vector<liberty::Stage>& stages);
std::vector<ReportRow> read_check_run(const characterise::Setup& setup,
                                    const std::vector<characterise::ArcTables>& arcs,
                                    const std::vector<liberty::Stage>& stages, const spice::RunResult& result);

}
