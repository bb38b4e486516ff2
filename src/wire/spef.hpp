// SPEF networks
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace epoxy::wire {

// a file that can't be read; the message starts with FILE:LINE
struct SpefError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// units of a written file; each scale is one of 1, 10 or 100 as IEEE 1481 allows
struct SpefUnits {
    double time_scale = 1;
    std::string time_unit = "PS";          // NS PS
    double capacitance_scale = 1;
    std::string capacitance_unit = "FF";   // PF FF
    double resistance_scale = 1;
    std::string resistance_unit = "OHM";   // OHM KOHM
    double inductance_scale = 1;
    std::string inductance_unit = "HENRY"; // HENRY MH UH

    double seconds() const;                // size of one time unit
    double farads() const;
    double ohms() const;
    double henries() const;
};

// a node is named as SPEF names it after the name map is undone: NET:INDEX for an
// inner node, INSTANCE:PIN for a cell pin, PORT for a top-level port
struct Connection {
    std::string node;
    bool port = false;        // *P, else *I
    char direction = 'I';     // I, O or B
};

// `other` is empty for a capacitor to ground, else the node of another net
struct Capacitor {
    std::string node;
    std::string other;
    double farads = 0;
};

struct Resistor {
    std::string from;
    std::string to;
    double ohms = 0;
};

struct Net {
    std::string name;
    double total_farads = 0;  // as the *D_NET line gives it
    std::vector<Connection> connections;
    std::vector<Capacitor> capacitors;
    std::vector<Resistor> resistors;

    // the driving connection (an instance output or an input port) and the loads
    const Connection& driver() const;      // throws when there is not exactly one
    std::vector<const Connection*> loads() const;
    std::vector<std::string> nodes() const;  // every node its own sections name, in first-seen order
    double ground_farads() const;          // sum of the *CAP entries to ground
    double coupling_farads() const;        // sum of the *CAP entries to other nets
};

struct Port {
    std::string name;
    char direction = 'I';
};

struct Spef {
    std::string design;
    std::vector<Port> ports;
    std::vector<Net> nets;

    const Net& net(const std::string& name) const;   // throws std::out_of_range naming it
};

// names are mapped (*NAME_MAP) and values written in the units given
std::string write_spef(const Spef& spef, const SpefUnits& units = {});

// every value is returned in SI units; throws SpefError with the file and line
Spef parse_spef(const std::string& text, const std::string& source);
Spef read_spef(const std::filesystem::path& path);

// "1 FF", "10 PF", "1 KOHM" as an option string: "pf,kohm" or "ff,ohm"
SpefUnits units_from_option(const std::string& option);

}
