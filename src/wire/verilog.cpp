// Route netlist in Verilog
#include "wire/verilog.hpp"

#include <cctype>
#include <sstream>
#include <stdexcept>

#include "wire/ladder.hpp"

namespace epoxy::wire {
namespace {

bool simple_identifier(const std::string& name)
{
    if (name.empty() || std::isdigit(static_cast<unsigned char>(name.front())) || name.front() == '$')
        return false;
    for (char letter : name)
        if (!std::isalnum(static_cast<unsigned char>(letter)) && letter != '_' && letter != '$')
            return false;
    return true;
}

void require_identifier(const std::string& name, const std::string& what, const Route& route)
{
    if (!simple_identifier(name))
        throw std::runtime_error("route " + route.name + ": " + what + " '" + name +
                                 "' is not a plain Verilog identifier");
}

}

std::string input_port(const std::string& line)
{
    return "in_" + line;
}

std::string output_port(const std::string& line)
{
    return "out_" + line;
}

std::string route_verilog(const Route& route, const std::string& kit)
{
    require_identifier(route.name, "module name", route);
    require_identifier(kit, "kit", route);
    if (route.lines.empty())
        throw std::runtime_error("route " + route.name + " has no lines");
    for (const Line& line : route.lines)
        require_identifier(line.name, "line", route);

    // list the ports
    std::ostringstream text;
    text << "module " << route.name << " (";
    for (std::size_t index = 0; index < route.lines.size(); ++index) {
        const std::string& line = route.lines[index].name;
        text << (index ? ", " : "") << input_port(line) << ", " << output_port(line);
    }
    text << ");\n";

    // declare ports and nets
    for (const Line& line : route.lines)
        text << "  input " << input_port(line.name) << ";\n";
    for (const Line& line : route.lines)
        text << "  output " << output_port(line.name) << ";\n";
    for (const Line& line : route.lines)
        text << "  wire " << line.name << ";\n";

    // place driver and receiver of each line
    const std::string inverter = kit + "__inv_2";
    for (const Line& line : route.lines) {
        text << "  " << inverter << " " << driver_instance(line.name) << " (.A(" << input_port(line.name)
             << "), .Y(" << line.name << "));\n";
        text << "  " << inverter << " " << receiver_instance(line.name) << " (.A(" << line.name << "), .Y("
             << output_port(line.name) << "));\n";
    }
    text << "endmodule\n";
    return text.str();
}

}
