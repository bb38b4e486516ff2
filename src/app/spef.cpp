// spef subcommand
#include <iostream>
#include <stdexcept>

#include "app/common.hpp"
#include "wire/ladder.hpp"
#include "wire/route.hpp"
#include "wire/spef.hpp"

namespace options = boost::program_options;

namespace epoxy::app {

options::options_description spef_options()
{
    options::options_description described("spef ROUTE.toml");
    described.add_options()("segment", options::value<std::string>()->default_value("L"), "segment type: L, pi or T")(
        "segments", options::value<int>()->default_value(50), "segments a line")(
        "units", options::value<std::string>()->default_value("ff,ohm"), "capacitance and resistance units (pf,kohm)")(
        "output,o", options::value<std::string>(), "SPEF file to write (default: build/spef/ROUTE.spef)");
    return described;
}

int spef_command(const Context& context)
{
    if (!context.subject)
        throw std::runtime_error("spef needs a route file");
    wire::Route route = wire::read_route(*context.subject);
    int segments = context.values["segments"].as<int>();
    if (segments < 1)
        throw std::runtime_error("--segments must be at least 1");
    wire::Segment segment = wire::segment_from_name(context.values["segment"].as<std::string>());
    wire::SpefUnits units = wire::units_from_option(context.values["units"].as<std::string>());

    std::filesystem::path output = context.values.count("output")
                                       ? std::filesystem::path(context.values["output"].as<std::string>())
                                       : context.build / "spef" / (route.name + ".spef");
    write_all(output, wire::write_spef(wire::build_ladder(route, segment, segments), units));
    std::cout << "wrote " << output.string() << ": " << route.name << ", " << segments << " "
              << wire::segment_name(segment) << " segments a line, units " << context.values["units"].as<std::string>()
              << std::endl;
    return 0;
}

}
