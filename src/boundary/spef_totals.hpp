// SPEF totals against OpenSTA
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "wire/route.hpp"

namespace epoxy::boundary {

// OpenSTA's output that can't be used: a warning or error line, a line not understood, a
// missing section; the message starts with SOURCE:LINE where a line is to blame
struct StaReportError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// a value that report_net prints as "MIN-MAX", or once when both are equal; farads
struct CapacitanceRange {
    double min = 0;
    double max = 0;
};

// one net of `report_net -digits 6`; pin capacitance is the load pins' Liberty
// capacitance, wire capacitance the parasitic network's ground and coupling capacitance
// (coupling grounded with OpenSTA's factor), and total their sum
struct StaNet {
    std::string name;
    CapacitanceRange pin;
    CapacitanceRange wire;
    CapacitanceRange total;
    std::vector<std::string> drivers;   // INSTANCE/PIN
    std::vector<std::string> loads;
    double resolution = 0;              // farads of the last printed digit
};

struct StaReport {
    double farads_per_unit = 0;         // report_units capacitance
    std::vector<StaNet> nets;

    const StaNet& net(const std::string& name) const;   // throws StaReportError naming it
};

// reads the output of tcl/spef_totals.tcl; every line must be understood
StaReport parse_spef_totals(const std::string& text, const std::string& source);

// ground capacitance of the line plus every coupling that names it, farads
double route_farads(const wire::Route& route, const std::string& line);

// the line's own resistance, ohms
double route_ohms(const wire::Route& route, const std::string& line);

// (value - reference) / reference
double deviation(double value, double reference);

// within the fraction of the reference; a deviation exactly at the fraction passes
bool within(double value, double reference, double fraction);

// the end of a range that lies farther from the reference
double farther(const CapacitanceRange& range, double reference);

// run tcl/spef_totals.tcl under OpenSTA in the folder and return its output (also left in
// FOLDER/sta.log); throws when sta is not on PATH or exits with an error
std::string run_spef_totals(const std::filesystem::path& liberty, const std::filesystem::path& verilog,
                            const std::string& design, const std::filesystem::path& spef,
                            const std::vector<std::string>& nets, const std::filesystem::path& folder);

// the three totals of one net in one written file
struct NetTotals {
    std::string net;
    double route = 0;                   // farads, from the route case
    double reader = 0;                  // the project's SPEF reader
    CapacitanceRange sta;               // OpenSTA's wire capacitance
    double route_ohms = 0;              // the line's resistance from the route case
    double reader_ohms = 0;             // the sum of the net's *RES entries as the reader gives them
};

struct NetVerdict {
    double reader_deviation = 0;        // reader against route
    double sta_deviation = 0;           // OpenSTA's farther end against route
    double reader_sta_deviation = 0;    // reader against OpenSTA's farther end from it
    double resistance_deviation = 0;    // reader's resistance against the route's
    bool pass = false;
};

// every pair within the fraction, and the resistance too, since report_net prints no resistance
NetVerdict judge(const NetTotals& totals, double fraction);

}
