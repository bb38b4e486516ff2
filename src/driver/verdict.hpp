// Driver stage verdicts
#pragma once

#include <cmath>
#include <string>

namespace epoxy::driver {

// one arc's stage after its unseen-point check
struct Verdict {
    std::string related_pin;
    std::string output_pin;
    std::string status;        // pass, miss or failed; empty when never measured
    double share = std::nan("");   // worst |table - transistor| / max(5% of transistor, 2 ps)
    std::string detail;        // the point and the worst figure, or the failure

    bool passed() const { return status == "pass"; }
};

// one line of the cell's .drivers report, tab separated:
// RELATED OUTPUT pass|miss|failed SHARE DETAIL, SHARE being nan for a failed stage
std::string report_line(const Verdict& verdict);

}
