// Boundary report and bench figures
#pragma once

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include "boundary/case.hpp"
#include "boundary/views.hpp"

namespace epoxy::boundary {

// one pin at one corner and what its views gave
struct PinRun {
    PinCase pin;
    std::string kit;
    std::string corner;
    double vdd = 0;
    std::vector<std::string> marks;     // cells that the written library leaves out, with their kit error
    std::string failure;                // the pin could not be set up
    std::vector<ViewResult> views;

    const ViewResult* view(const std::string& name) const;
};

// one line of RUN.csv: a pin, view, case, sink and figure. Times in ps, levels in V.
struct ReportRow {
    std::string pin, kit, corner, view, case_name, sink, figure;
    double value = NAN;
    std::string unit;
    std::string note;
};

// every figure of every view, with the delta delay of same and opposite against quiet at both
// ends, and a row with the failure where a view or case has none
std::vector<ReportRow> report_rows(const std::vector<PinRun>& runs);
std::string report_csv(const std::vector<ReportRow>& rows);

// a table a pin: each case's figures in each view, and the model's error against the reference
std::string report_markdown(const std::string& run, const std::vector<PinRun>& runs);

// the worst share of one bound over every pin, case and sink, and where it falls; the first
// wins a tie
struct Worst {
    double share = NAN;
    std::string where;
};

// |model - reference| / reference over 10% of the receiver output's delay in the quiet cases
// and in the same and opposite cases, and |model - reference| over 3% of VDD of the glitch peak
// at the receiver input. A pin, view or case that failed is a failure, never a figure.
struct BenchFigures {
    Worst quiet, switching, glitch;
    std::vector<std::string> failures;
    int compared = 0;                   // pin, case and sink triples compared
};
BenchFigures bench_figures(const std::vector<PinRun>& runs);

// the figures as "name = number" lines, or the failures
void print_bench_figures(const BenchFigures& figures, std::ostream& out);

// bounds of the three rows
constexpr double quiet_bound = 0.10;
constexpr double switching_bound = 0.10;
constexpr double glitch_bound = 0.03;   // of VDD

}
