// Driver check reports
#pragma once

#include <cmath>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/group.hpp"

namespace epoxy::driver {

// a stage's unseen-point check: within the limit, past it, or no figure at all
enum class Outcome { pass, miss, failed };

// one arc of build/char/KIT/CORNER/CELL.drivers, a line of tab-separated fields:
// RELATED OUTPUT pass|miss|failed SHARE DETAIL
struct ReportRow {
    std::string related;
    std::string output;
    Outcome outcome = Outcome::failed;
    double share = NAN;     // worst |table - transistor| / max(5% of transistor, 2 ps); NaN when failed
    std::string detail;     // the point and the worst figure, or the failure
    int line = 0;
};

// a share of at most 1 passes and one past it misses; NaN is a failed check
Outcome outcome_of(double share);
std::string outcome_name(Outcome outcome);

// the report text; throws std::invalid_argument on a row whose outcome disagrees with its share or
// whose fields hold a tab or a line break
std::string format_report(const std::vector<ReportRow>& rows);

// throws std::runtime_error naming SOURCE:LINE for a line not understood, an outcome that
// disagrees with its share, an arc twice, or a report with no row
std::vector<ReportRow> parse_report(const std::string& text, const std::string& source);
std::vector<ReportRow> read_report(const std::filesystem::path& path);

// related and output pin of every timing group of the cell group's output pins, true where the
// group holds a ccsn_first_stage or ccsn_last_stage
using TimingStages = std::map<std::pair<std::string, std::string>, bool>;
TimingStages timing_stages(const liberty::Group& cell);

// what is known of one characterised cell at one corner
struct CellEvidence {
    std::string key;                              // KIT/CORNER/CELL, as the pending rows name it
    std::vector<ReportRow> rows;                  // its report
    TimingStages arcs;                            // timing groups of its characterised cell group
    std::map<std::string, std::string> pending;   // reason of each epoxy:driver:KEY/RELATED row, by related pin
    std::optional<TimingStages> library;          // timing groups of the written library, when one is judged
};

struct ArcVerdict {
    std::string related;
    std::string output;
    Outcome outcome = Outcome::failed;
    double share = NAN;
    std::string detail;
    bool listed = false;                          // signoff/pending leaves its stage out
    std::optional<bool> in_library;               // the written library's timing group holds a stage
    std::vector<std::string> problems;            // empty when the arc is in order

    bool ok() const { return problems.empty(); }
};

// each arc of the report against the pending list and the written library, then each pending
// row and each timing group that no report row accounts for
std::vector<ArcVerdict> judge_cell(const CellEvidence& evidence);

}
