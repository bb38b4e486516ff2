// check-lod subcommand
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <future>
#include <iostream>
#include <stdexcept>

#include "app/common.hpp"
#include "kit/lod.hpp"
#include "spice/deck.hpp"
#include "spice/shell.hpp"

namespace fs = std::filesystem;

namespace epoxy::app {

namespace {

// walk the diffusion of every listed device in one Magic session
std::string walk_in_magic(const kit::Kit& kit, const std::string& points, const fs::path& folder)
{
    if (!spice::on_path("magic"))
        throw std::runtime_error("magic is not on PATH");
    const fs::path script = spice::project_root() / "tcl" / "lod_hand.tcl";
    const fs::path rcfile = kit::pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc";
    for (const fs::path& input : {script, rcfile, kit.gds()})
        if (!fs::is_regular_file(input))
            throw std::runtime_error("cannot read " + input.string());

    const fs::path where = fs::absolute(folder);
    fs::create_directories(where);
    write_all(where / "points", points);
    const fs::path log = where / "magic.log";
    using spice::shell_quoted;
    const std::string command = "cd " + shell_quoted(where.string()) + " && EPOXY_GDS=" +
                                shell_quoted(kit.gds().string()) + " EPOXY_POINTS_FILE=points magic -dnull " +
                                "-noconsole -rcfile " + shell_quoted(rcfile.string()) + " " +
                                shell_quoted(script.string()) + " </dev/null >magic.log 2>&1";
    const int status = std::system(command.c_str());
    const std::string text = spice::read_text(log);
    if (status != 0 || text.find("lod_hand: done") == std::string::npos)
        throw std::runtime_error("magic failed or stopped early (status " + std::to_string(status) + ", log " +
                                 log.string() + ")");
    return text;
}

}

// every device's sa, sb and sd against the diffusion that Magic walks beside its gate
int check_lod_command(const Context& context)
{
    struct Cell {
        std::string name;
        std::vector<kit::LodRow> rows;
        std::map<std::string, kit::Lod> devices;
    };
    struct KitWalk {
        const kit::Kit* kit;
        std::vector<Cell> cells;
        std::future<std::string> magic;
    };

    // read each cell's report and netlist, and start one Magic walk a kit
    std::vector<KitWalk> walks;
    for (const std::string& kit_name : context.kits) {
        KitWalk walk{&kit::kit(kit_name), {}, {}};
        std::string points;
        for (const std::string& short_name : context.cells) {
            Cell cell;
            cell.name = full_name(*walk.kit, short_name);
            fs::path folder = context.build / "extracted" / walk.kit->name;
            cell.rows = kit::read_lod_report(folder / (cell.name + ".lod"));
            cell.devices = kit::parse_netlist_lod(spice::read_text(folder / (cell.name + ".spice")),
                                                  (folder / (cell.name + ".spice")).string());
            for (const kit::LodRow& row : cell.rows)
                points += cell.name + " " + spice::short_number(row.x) + " " + spice::short_number(row.y) + "\n";
            walk.cells.push_back(std::move(cell));
        }
        std::cout << "check-lod: walking " << walk.kit->name << " in Magic" << std::endl;
        walk.magic = std::async(std::launch::async, walk_in_magic, std::cref(*walk.kit), points,
                                context.build / "lod_hand" / walk.kit->name);
        walks.push_back(std::move(walk));
    }

    // compare every device with Magic's walk
    int checked = 0, failed = 0;
    for (KitWalk& walk : walks) {
        auto measures = kit::parse_magic_measures(walk.magic.get());
        for (const Cell& cell : walk.cells)
            for (const kit::LodRow& row : cell.rows) {
                kit::LodCheck check = kit::check_lod(cell.name, row, measures, cell.devices);
                std::printf("%-26s %-4s at (%.3f, %.3f): %s %s\n", cell.name.c_str(), row.device.c_str(), row.x,
                            row.y, check.detail.c_str(), check.pass ? "pass" : "FAIL");
                ++checked;
                failed += check.pass ? 0 : 1;
            }
    }
    std::cout << checked << " devices checked, " << failed
              << " whose sa, sb or sd differ from Magic's walk by more than 1 nm" << std::endl;
    return checked > 0 && failed == 0 ? 0 : 1;
}

}
