// Length of diffusion of extracted transistors
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace epoxy::kit {

// one row of klayout/lod.py's report, in um
struct LodRow {
    std::string device;
    std::string model;
    double x = 0;
    double y = 0;
    char axis = 'x';   // the channel's direction
    double sa = 0;
    double sb = 0;
    double sd = 0;
};

struct Lod {
    double sa = 0;
    double sb = 0;
    double sd = 0;
};

// throw naming the file and line on anything unreadable; a report with no row throws too
std::vector<LodRow> parse_lod_report(const std::string& text, const std::string& source);
std::vector<LodRow> read_lod_report(const std::filesystem::path& path);

// sa, sb and sd of every X line; a device line without all three throws
std::map<std::string, Lod> parse_netlist_lod(const std::string& text, const std::string& source);

// what tcl/lod_hand.tcl measured at one device's position, in um
struct MagicMeasure {
    std::string cell;
    double x = 0;
    double y = 0;
    bool found = false;   // a gate at the position
    bool done = false;    // every row walked
    double gate_left = 0, gate_bottom = 0, gate_right = 0, gate_top = 0;
    std::vector<double> low;    // diffusion beyond the gate's lower edge, one a grid row across its width
    std::vector<double> high;   // and beyond its upper edge
    double spacing = 0;         // to the nearest other gate on the middle row, 0 for none
};

// every device of Magic's output; a garbled line, or a row or spacing of no device, throws
std::vector<MagicMeasure> parse_magic_measures(const std::string& text);

struct LodCheck {
    std::string device;
    double hand_sa = 0;
    double hand_sb = 0;
    double hand_sd = 0;
    double sa = 0;
    double sb = 0;
    double sd = 0;
    bool pass = false;
    std::string detail;
};

// BSIM4's sa (or sb) of rows of equal width: 1 / (sa + l/2) is the mean of 1 / (row + l/2)
double effective_lod(const std::vector<double>& rows, double length);

// the report's row against Magic's walk at its position and against the netlist's line
LodCheck check_lod(const std::string& cell, const LodRow& row, const std::vector<MagicMeasure>& measures,
                   const std::map<std::string, Lod>& netlist, double tolerance_um = 0.001);

}
