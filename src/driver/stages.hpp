// Driver stages of a characterised cell
#pragma once

#include <filesystem>
#include <vector>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "driver/report.hpp"
#include "spice/pool.hpp"

namespace epoxy::driver {

// measures every arc's stage in one deck and checks it in another. A stage that passes is set
// on its arc; one that cannot be measured or misses its check gets its reason and stays out of
// the library, and the cell does not fail for it. Returns the .drivers report line of every
// arc, in the arcs' order.
std::vector<ReportRow> add_stages(spice::Pool& pool, const characterise::Setup& setup,
                                  std::vector<characterise::ArcTables>& arcs, const std::filesystem::path& folder);

}
