// Boundary pins
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace epoxy::boundary {

// a cell named without its library prefix and one of its input pins
struct CellPin {
    std::string cell;           // inv_2
    std::string pin;            // A; empty takes the cell's first input
};

// "nand2_4:A" or "inv_2"; throws std::invalid_argument on an empty cell or pin
CellPin parse_cell_pin(const std::string& text);
std::string cell_pin_text(const CellPin& cell);

// the views a pin can ask for; static is not built yet
const std::vector<std::string>& known_views();

// one boundary pin, as the command's options or a [[pin]] table of a case file give it
struct PinCase {
    std::string name;                       // in the report and the run folders
    std::string kit;                        // sky130_fd_sc_hd
    std::string corner;                     // empty: the command's corners
    std::filesystem::path spef;
    std::string victim;                     // a *D_NET of the SPEF
    CellPin driver;
    CellPin receiver;
    CellPin aggressor_driver;               // the victim's when not given
    CellPin aggressor_receiver;
    double slew = 100e-12;                  // library slew of every input ramp, seconds
    double load = 5e-15;                    // at every receiver output, farads
    std::vector<std::string> views = {"model", "reference"};
    std::string source;                     // the case file and line, or "options", for messages
};

// a case file: one [[pin]] table a pin with the keys name, kit, corner, spef, victim, driver,
// receiver, slew (ps), load (fF), aggressor-driver, aggressor-receiver and views. A spef path
// is taken relative to the case file. Throws std::runtime_error naming the file and line on a
// missing, unreadable or garbled file, an unknown or missing key, a bad value or two pins of
// one name.
std::vector<PinCase> read_cases(const std::filesystem::path& path);

// the checks every pin passes, whether from a file or from options: a known kit and corner,
// a positive slew and load, known views; throws std::runtime_error naming the pin's source
void check_case(const PinCase& pin);

}
