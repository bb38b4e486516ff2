// Deck templates
#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace epoxy::spice {

// fills {{name}} fields; an unknown field or an unused value throws
std::string render(const std::string& text, const std::map<std::string, std::string>& values);
std::filesystem::path project_root();                  // $EPOXY_ROOT, else above the executable
std::string read_template(const std::string& name);   // decks/NAME.sp
std::string number(double value);                      // %.6e, as ngspice reads it
std::string short_number(double value);                // %.6g, for messages
std::string read_text(const std::filesystem::path& path);   // throws naming the path

}
