// Shell words and tools on PATH
#pragma once

#include <string>

namespace epoxy::spice {

std::string shell_quoted(const std::string& text);   // in single quotes; throws on a text that holds one
bool on_path(const std::string& tool);                // an executable file of that name in a folder of $PATH

}
