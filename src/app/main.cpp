// epoxy-seam command
#include <functional>
#include <iostream>
#include <map>
#include <string>

#include <boost/program_options.hpp>

#include "app/common.hpp"

namespace options = boost::program_options;
using namespace epoxy;

namespace {

struct Command {
    std::function<int(const app::Context&)> run;
    std::function<options::options_description()> own;
    std::string help;
};

const std::map<std::string, Command>& commands()
{
    static const std::map<std::string, Command> table = {
        {"run", {app::run_command, {}, "extract, characterise and write every library (default: inv_2 and nand2_4,\n"
                                       "both kits, all three corners)"}},
        {"extract", {app::extract_command, {}, "extract cells from a kit's GDS with Magic"}},
        {"characterise", {app::characterise_command, {}, "characterise cells of a kit at corners"}},
        {"library", {app::library_command, {}, "write build/lib/KIT/KIT__CORNER.lib from characterised cells"}},
        {"check-capacitance", {app::check_capacitance_command, {}, "compare written pin capacitance with the extracted "
                                                                   "gate area"}},
        {"check-max-capacitance", {app::check_max_capacitance_command, {}, "compare written max_capacitance with the "
                                                                           "transition tables"}},
        {"drivers", {app::drivers_command, app::drivers_options, "measure driver stages only, at any corner named\n"
                                                                 "PROCESS_TEMP_VOLTAGE, into build/drivers/KIT/CORNER/CELL.lib"}},
        {"header", {app::header_command, {}, "print the kit header of a corner"}},
        {"twin", {app::twin_command, {}, "map a cell to its twin kit"}},
        {"spef", {app::spef_command, app::spef_options, "write a route's ladder as SPEF"}},
        {"solve", {app::solve_command, app::solve_options, "run the solver on a SPEF with ideal ramp drivers"}},
        {"bench-linear", {app::bench_linear_command, app::bench_linear_options, "the solver against ngspice on every "
                                                                                "route case"}},
        {"bench-drivers", {app::bench_drivers_command, app::bench_drivers_options, "the solver with table drivers "
                                                                                  "against ngspice on every route "
                                                                                  "case"}},
        {"check-spef", {app::check_spef_command, app::check_spef_options, "SPEF totals of every route case against "
                                                                          "OpenSTA's reading"}},
        {"check-drivers", {app::check_drivers_command, {}, "driver stage reports against signoff/pending and the "
                                                           "written libraries"}},
        {"check-lod", {app::check_lod_command, {}, "sa, sb and sd of the extracted devices against a walk of "
                                                   "their diffusion in Magic"}},
        {"compare-kit-drivers", {app::compare_kit_drivers_command, {}, "our dc_current at sky130_fd_sc_hd "
                                                                       "ss_n40C_1v60 against the kit's CCS noise"}},
        {"boundary", {app::boundary_command, app::boundary_options, "the model and reference views of boundary pins, from\n"
                                                                    "options or a case file, into build/report/RUN.md and .csv"}},
        {"bench-boundary", {app::bench_boundary_command, app::bench_boundary_options, "every pin of a kit's boundary "
                                                                                      "case file, model against "
                                                                                      "reference"}},
        {"check-boundary", {app::check_boundary_command, {}, "each receiver stage against the transistor receiver, and\n"
                                                             "one pin's reference cases against decks of their own"}},
        {"bench-ladder", {app::bench_ladder_command, app::bench_ladder_options, "each route's 50-segment ladder "
                                                                                "against a 400-section line"}},
    };
    return table;
}

options::options_description shared_options()
{
    options::options_description described("shared options");
    described.add_options()("help,h", "this text")(
        "kit", options::value<std::string>()->default_value("sky130_fd_sc_hd,sky130_fd_sc_hdll"), "kits")(
        "corner", options::value<std::string>()->default_value("tt_025C_1v80,ss_n40C_1v44,ff_100C_1v95"), "corners")(
        "cells", options::value<std::string>(), "cells (default inv_2,nand2_4)")(
        "jobs,j", options::value<int>()->default_value(0), "ngspice workers (default: all cores)")(
        "build", options::value<std::string>()->default_value("build"), "build folder");
    return described;
}

void usage()
{
    std::cout << "usage: epoxy-seam COMMAND [SUBJECT] [options]\n\n";
    for (const auto& [name, command] : commands())
        std::cout << "  " << name << std::string(name.size() < 22 ? 22 - name.size() : 1, ' ') << command.help << "\n";
    std::cout << "\n" << shared_options() << "\nepoxy-seam COMMAND --help lists a command's own options\n";
}

}

int main(int argc, char** argv)
{
    try {
        if (argc < 2) {
            usage();
            return 2;
        }
        std::string name = argv[1];
        if (name == "help" || name == "--help" || name == "-h") {
            usage();
            return 0;
        }
        auto command = commands().find(name);
        if (command == commands().end()) {
            std::cerr << "epoxy-seam: unknown command " << name << "\n";
            usage();
            return 2;
        }

        // parse the shared options and the command's own
        options::options_description described = shared_options();
        if (command->second.own)
            described.add(command->second.own());
        options::options_description hidden;
        hidden.add_options()("subject", options::value<std::string>(), "");
        options::options_description all;
        all.add(described).add(hidden);
        options::positional_options_description positional;
        positional.add("subject", 1);

        app::Context context;
        options::store(options::command_line_parser(argc - 1, argv + 1).options(all).positional(positional).run(),
                       context.values);
        options::notify(context.values);
        if (context.values.count("help")) {
            std::cout << "usage: epoxy-seam " << name << " [SUBJECT] [options]\n" << command->second.help << "\n\n"
                      << described;
            return 0;
        }

        context.kits = app::split_list(context.values["kit"].as<std::string>());
        context.corners = app::split_list(context.values["corner"].as<std::string>());
        context.cells = context.values.count("cells") ? app::split_list(context.values["cells"].as<std::string>())
                                                      : std::vector<std::string>{"inv_2", "nand2_4"};
        context.build = context.values["build"].as<std::string>();
        context.workers = context.values["jobs"].as<int>();
        if (context.values.count("subject"))
            context.subject = context.values["subject"].as<std::string>();
        return command->second.run(context);
    } catch (const std::exception& error) {
        std::cerr << "epoxy-seam: " << error.what() << std::endl;
        return 1;
    }
}
