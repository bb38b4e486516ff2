// Device models of one process section
#pragma once

#include <filesystem>
#include <string>

namespace epoxy::kit {

// The lines from ".lib SECTION" to ".endl SECTION" of a combined model library, with every
// .include and .lib path made absolute against the library's folder. Throws naming the
// library when the section is missing or unterminated, or when an .include names no file.
// ngspice took about 6 s a deck to load one section of the kit's combined library here, and
// well under a second to load this text alone.
std::string section_text(const std::filesystem::path& library, const std::string& section);

// writes section_text of the kit's combined library to FOLDER/SECTION.lib, once a process
// and section, and returns its path
std::filesystem::path section_models(const std::filesystem::path& folder, const std::string& section);
std::filesystem::path section_models(const std::filesystem::path& library, const std::filesystem::path& folder,
                                     const std::string& section);

// the .lib line that loads a section file
std::string models_line(const std::filesystem::path& file, const std::string& section);

}
