// Device models of one process section
#pragma once

#include <filesystem>
#include <set>
#include <string>
#include <vector>

namespace epoxy::kit {

// The lines from ".lib SECTION" to ".endl SECTION" of a combined model library, with every
// .include and .lib path made absolute against the library's folder. Throws naming the
// library when the section is missing or unterminated, or when an .include names no file.
// ngspice took about 6 s a deck to load one section of the kit's combined library here, and
// well under a second to load this text alone.
std::string section_text(const std::filesystem::path& library, const std::string& section);

// The same lines, keeping an .include only when its file, with the files it includes in turn,
// defines one of `devices` (a .subckt or .model name, in lower case) or defines no device at
// all. Throws naming a device that no file of the section defines, and naming a file that
// cannot be read.
std::string section_text(const std::filesystem::path& library, const std::string& section,
                         const std::set<std::string>& devices);

// the subcircuits and models that the netlist's transistors and subcircuit calls name, in lower
// case, less the subcircuits that the netlist defines itself
std::set<std::string> netlist_devices(const std::filesystem::path& netlist);

// writes section_text of the kit's combined library for the devices of a cell netlist to
// FOLDER/SECTION__DEVICES.lib, once a process, and returns its path
std::filesystem::path cell_models(const std::filesystem::path& folder, const std::string& section,
                                  const std::filesystem::path& netlist);
std::filesystem::path cell_models(const std::filesystem::path& library, const std::filesystem::path& folder,
                                  const std::string& section, const std::filesystem::path& netlist);

// the same for the devices of several netlists, such as the cells of one boundary deck
std::filesystem::path cell_models(const std::filesystem::path& folder, const std::string& section,
                                  const std::vector<std::filesystem::path>& netlists);
std::filesystem::path cell_models(const std::filesystem::path& library, const std::filesystem::path& folder,
                                  const std::string& section, const std::vector<std::filesystem::path>& netlists);

// the .lib line that loads a section file
std::string models_line(const std::filesystem::path& file, const std::string& section);

}
