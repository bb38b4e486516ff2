// solve subcommand
#include <cmath>
#include <cstdio>
#include <iostream>
#include <stdexcept>

#include "app/common.hpp"
#include "boundary/linear.hpp"
#include "solver/solver.hpp"
#include "wire/spef.hpp"

namespace options = boost::program_options;

namespace epoxy::app {

options::options_description solve_options()
{
    options::options_description described("solve FILE.spef");
    described.add_options()("victim", options::value<std::string>()->default_value("victim"), "victim net")(
        "method", options::value<std::string>()->default_value("trap"), "integration: be or trap")(
        "victim-resistance", options::value<double>()->default_value(1000), "victim source resistance, ohm")(
        "victim-slew", options::value<double>()->default_value(100e-12), "victim library slew, s")(
        "aggressor-resistance", options::value<double>()->default_value(500), "aggressor source resistance, ohm")(
        "aggressor-slew", options::value<double>()->default_value(100e-12), "aggressor library slew, s")(
        "vdd", options::value<double>(), "supply, V (default: the corner's)");
    return described;
}

int solve_command(const Context& context)
{
    if (!context.subject)
        throw std::runtime_error("solve needs a SPEF file");
    if (context.kits.size() != 1 || context.corners.size() != 1)
        throw std::runtime_error("solve needs one --kit and one --corner, for the header's thresholds");
    const Job job = jobs_for(context).front();
    kit::Header header = kit::read_header(liberty::read_file(job.kit->liberty(job.corner)));
    double vdd = context.values.count("vdd") ? context.values["vdd"].as<double>() : job.corner.voltage;
    solver::Thresholds thresholds = solver::thresholds_from_header(header, vdd);

    wire::Spef network = wire::read_spef(*context.subject);
    std::string victim = context.values["victim"].as<std::string>();
    solver::Method method = solver::method_from_name(context.values["method"].as<std::string>());
    boundary::Sources sources;
    sources.victim_resistance = context.values["victim-resistance"].as<double>();
    sources.victim_slew = context.values["victim-slew"].as<double>();
    sources.aggressor_resistance = context.values["aggressor-resistance"].as<double>();
    sources.aggressor_slew = context.values["aggressor-slew"].as<double>();

    std::printf("%s at %s, vdd %.3f V, %s, victim %s\n", job.kit->name.c_str(), job.corner.name.c_str(), vdd,
                solver::method_name(method).c_str(), victim.c_str());
    std::printf("%-9s %-4s %-12s %10s %10s %10s %10s %8s\n", "case", "edge", "net", "delay_ps", "slew_ps",
                "glitch_mV", "width_ps", "steps");
    for (boundary::Switching switching : boundary::switchings())
        for (boundary::Edge edge : {boundary::Edge::Rise, boundary::Edge::Fall}) {
            solver::Stimulus stimulus = boundary::stimulus_for(network, victim, switching, edge, sources, thresholds);
            solver::Result result =
                solver::simulate(network, stimulus, boundary::mode_for(switching), method, thresholds);
            for (const solver::NetResult& net : result.nets)
                std::printf("%-9s %-4s %-12s %10.3f %10.3f %10.2f %10.3f %8ld\n",
                            boundary::switching_name(switching).c_str(), boundary::edge_name(edge).c_str(),
                            net.net.c_str(), net.delay * 1e12, net.slew * 1e12, net.glitch_height * 1e3,
                            net.glitch_width * 1e12, result.steps);
        }
    return 0;
}

}
