// check-spef subcommand
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <iomanip>
#include <iostream>
#include <map>
#include <stdexcept>

#include "app/common.hpp"
#include "boundary/spef_totals.hpp"
#include "spice/deck.hpp"
#include "wire/ladder.hpp"
#include "wire/route.hpp"
#include "wire/spef.hpp"
#include "wire/verilog.hpp"

namespace fs = std::filesystem;
namespace options = boost::program_options;

namespace epoxy::app {
namespace {

constexpr double bound = 0.01;
constexpr int segments = 50;
const std::vector<std::string> unit_options = {"ff,ohm", "pf,kohm"};

std::string scale_text(double scale)
{
    char text[16];
    std::snprintf(text, sizeof text, "%g", scale);
    return text;
}

// "1 PF, 1 KOHM"
std::string unit_label(const wire::SpefUnits& units)
{
    return scale_text(units.capacitance_scale) + " " + units.capacitance_unit + ", " +
           scale_text(units.resistance_scale) + " " + units.resistance_unit;
}

std::string file_label(std::string option)
{
    std::replace(option.begin(), option.end(), ',', '_');
    return option;
}

std::string femtofarads(double farads)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g fF", farads * 1e15);
    return text;
}

std::string percent(double fraction)
{
    // print a deviation that rounds to zero without its sign
    const double rounded = std::round(fraction * 1e5) / 1e3;
    char text[32];
    std::snprintf(text, sizeof text, "%+.3f%%", rounded == 0 ? 0.0 : rounded);
    return text;
}

struct Tally {
    int pass = 0;
    int fail = 0;
    int errors = 0;
    std::map<std::string, int> failed_by_unit;
};

// compare every line of one route written in one unit
void check_file(const wire::Route& route, const kit::Kit& kit, const fs::path& liberty, const fs::path& verilog,
                const fs::path& spef, const std::string& option, const fs::path& folder, Tally& tally)
{
    const std::string label = unit_label(wire::units_from_option(option));
    const std::string prefix = kit.name + " " + route.name + " " + option;
    try {
        const wire::Spef read = wire::read_spef(spef);
        std::vector<std::string> nets;
        for (const wire::Line& line : route.lines)
            nets.push_back(line.name);
        const std::string output = boundary::run_spef_totals(liberty, verilog, route.name, spef, nets, folder);
        const boundary::StaReport report = boundary::parse_spef_totals(output, (folder / "sta.log").string());

        for (const wire::Line& line : route.lines) {
            const boundary::StaNet& net = report.net(line.name);
            const std::vector<std::string> driver = {wire::driver_instance(line.name) + "/Y"};
            const std::vector<std::string> load = {wire::receiver_instance(line.name) + "/A"};
            if (net.drivers != driver || net.loads != load)
                throw std::runtime_error("OpenSTA connects net " + line.name + " otherwise than the netlist");

            boundary::NetTotals totals;
            totals.net = line.name;
            totals.route = boundary::route_farads(route, line.name);
            const wire::Net& reader_net = read.net(line.name);
            totals.reader = reader_net.ground_farads() + reader_net.coupling_farads();
            totals.sta = net.wire;
            totals.route_ohms = boundary::route_ohms(route, line.name);
            for (const wire::Resistor& resistor : reader_net.resistors)
                totals.reader_ohms += resistor.ohms;
            if (net.resolution > totals.route * bound / 100)
                throw std::runtime_error("OpenSTA prints net " + line.name + " to " + femtofarads(net.resolution) +
                                         ", too coarse for this bound");

            const boundary::NetVerdict verdict = boundary::judge(totals, bound);
            std::string sta = femtofarads(totals.sta.min);
            if (totals.sta.max != totals.sta.min)
                sta += " to " + femtofarads(totals.sta.max);
            std::cout << prefix << " " << line.name << ": route " << femtofarads(totals.route) << ", reader "
                      << femtofarads(totals.reader) << " (" << percent(verdict.reader_deviation) << "), OpenSTA "
                      << sta << " (" << percent(verdict.sta_deviation) << "), reader against OpenSTA "
                      << percent(verdict.reader_sta_deviation) << "; resistance route "
                      << totals.route_ohms << " ohm, reader " << totals.reader_ohms << " ohm ("
                      << percent(verdict.resistance_deviation) << "): " << (verdict.pass ? "pass" : "FAIL")
                      << std::endl;
            if (verdict.pass) {
                ++tally.pass;
            } else {
                ++tally.fail;
                ++tally.failed_by_unit[label];
            }
        }
    } catch (const std::exception& error) {
        std::cout << prefix << ": error: " << error.what() << std::endl;
        ++tally.errors;
    }
}

}

options::options_description check_spef_options()
{
    options::options_description described("check-spef");
    described.add_options()("routes", options::value<std::string>(),
                            "folder of route cases (default: the project's tests/cases/routes); the Liberty is "
                            "the kit's at the first --corner");
    return described;
}

int check_spef_command(const Context& context)
{
    const auto started = std::chrono::steady_clock::now();
    const fs::path folder = context.values.count("routes") ? fs::path(context.values["routes"].as<std::string>())
                                                           : spice::project_root() / "tests" / "cases" / "routes";
    if (context.kits.empty() || context.corners.empty())
        throw std::runtime_error("check-spef needs a kit and a corner");
    const kit::Corner& corner = kit::corner(context.corners.front());
    std::vector<const kit::Kit*> kits;
    for (const std::string& name : context.kits)
        kits.push_back(&kit::kit(name));

    const fs::path output = context.build / "spef" / "check";
    Tally tally;
    int files = 0;
    for (const fs::path& path : wire::route_cases(folder)) {
        // write the route in both units
        wire::Route route;
        std::map<std::string, fs::path> written;
        try {
            route = wire::read_route(path);
            const wire::Spef ladder = wire::build_ladder(route, wire::Segment::L, segments);
            for (const std::string& option : unit_options) {
                written[option] = output / (route.name + "." + file_label(option) + ".spef");
                write_all(written[option], wire::write_spef(ladder, wire::units_from_option(option)));
            }
            std::cout << "check-spef " << route.name << ": " << route.lines.size() << " lines, " << segments
                      << " L segments a line, written in " << unit_options.front() << " and " << unit_options.back()
                      << std::endl;
        } catch (const std::exception& error) {
            std::cout << "check-spef " << path.string() << ": error: " << error.what() << std::endl;
            ++tally.errors;
            continue;
        }

        // read each file with OpenSTA for each kit
        for (const kit::Kit* kit : kits) {
            const fs::path liberty = kit->liberty(corner);
            const fs::path verilog = output / kit->name / (route.name + ".v");
            try {
                if (!fs::is_regular_file(liberty))
                    throw std::runtime_error("cannot read " + liberty.string());
                write_all(verilog, wire::route_verilog(route, kit->name));
            } catch (const std::exception& error) {
                std::cout << kit->name << " " << route.name << ": error: " << error.what() << std::endl;
                ++tally.errors;
                continue;
            }
            for (const std::string& option : unit_options) {
                ++files;
                check_file(route, *kit, liberty, verilog, written[option], option,
                           output / kit->name / (route.name + "." + file_label(option)), tally);
            }
        }
    }

    // summarise
    const double seconds =
        std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::cout << "check-spef: " << files << " files with the Liberty of " << corner.name << ", " << tally.pass
              << " nets pass, " << tally.fail << " FAIL, " << tally.errors << " errors (bound " << bound * 100
              << "%, " << std::fixed << std::setprecision(1) << seconds << " s)" << std::endl;
    for (const auto& [label, count] : tally.failed_by_unit)
        std::cout << "check-spef: SPEF totals disagree in " << label << " (" << count << " nets)" << std::endl;
    return tally.fail == 0 && tally.errors == 0 ? 0 : 1;
}

}
