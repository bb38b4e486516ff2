// drivers subcommand
#include <chrono>
#include <future>
#include <iostream>
#include <mutex>
#include <sstream>
#include <stdexcept>

#include "app/common.hpp"
#include "kit/pending.hpp"
#include "characterise/arc.hpp"
#include "characterise/bench.hpp"
#include "driver/measure.hpp"
#include "liberty/ccsn.hpp"
#include "liberty/writer.hpp"
#include "kit/models.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"

namespace fs = std::filesystem;
namespace options = boost::program_options;

namespace epoxy::app {

namespace {

std::mutex print_lock;

void say(const std::string& text)
{
    std::lock_guard<std::mutex> guard(print_lock);
    std::cout << text << std::endl;
}

// the kit's plain library of the corner, else its CCS noise library, for the header and cells
fs::path shipped_library(const kit::Kit& kit, const kit::Corner& corner)
{
    fs::path plain = kit.liberty(corner);
    if (fs::exists(plain))
        return plain;
    fs::path noise = plain.parent_path() / (kit.name + "__" + corner.name + "_ccsnoise.lib");
    if (fs::exists(noise))
        return noise;
    throw std::runtime_error(kit.name + " ships no library for " + corner.name + ": neither " + plain.string() +
                             " nor " + noise.string() + " exists");
}

std::string femtofarads(double farads)
{
    return spice::short_number(farads * 1e15) + " fF";
}

// a cell group with the output pins' timing groups, each holding its stage
std::string cell_group(const kit::Cell& cell, const std::vector<characterise::Arc>& arcs,
                       const std::vector<liberty::Stage>& stages, const kit::Header& header)
{
    std::ostringstream out;
    out << "    cell (\"" << cell.name << "\") {\n";
    for (const kit::Pin& pin : cell.pins) {
        if (pin.direction != "output")
            continue;
        out << liberty::output_pin_opening(pin);
        for (std::size_t k = 0; k < arcs.size(); ++k) {
            if (arcs[k].output_pin != pin.name)
                continue;
            out << liberty::timing_group(arcs[k].related_pin, arcs[k].timing_sense,
                                         liberty::write_stage(stages[k], header, 16), 12, 16);
        }
        out << "        }\n";
    }
    out << "    }\n";
    return out.str();
}

bool measure_cell(spice::Pool& pool, const kit::Kit& kit, const kit::Corner& corner, const liberty::Group& library,
                  const kit::Header& header, const std::string& name, const fs::path& build, double ramp)
{
    std::string prefix = kit.name + " " + corner.name + " " + name + ": ";
    try {
        characterise::Setup setup;
        setup.kit = &kit;
        setup.corner = corner;
        setup.header = header;
        setup.cell = kit::read_cell(library, name);
        setup.netlist = build / "extracted" / kit.name / (name + ".spice");
        if (!fs::exists(setup.netlist))
            throw std::runtime_error("no extracted netlist " + setup.netlist.string() + "; run extract first");
        setup.models = kit::cell_models(build / "models", corner.process, setup.netlist);
        setup.ports = characterise::subckt_ports(setup.netlist, name);
        std::vector<characterise::Arc> arcs = characterise::combinational_arcs(setup.cell);
        if (arcs.empty())
            throw std::runtime_error("no combinational arc");

        auto started = std::chrono::steady_clock::now();
        auto measured =
            driver::measure_stages(pool, setup, arcs, build / "runs" / "drivers" / kit.name / corner.name / name, ramp);
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

        // keep the arcs that have a stage; a failed one counts unless signoff/pending lists it
        const auto listed = kit::left_out_stages(spice::project_root() / "signoff" / "pending");
        std::vector<characterise::Arc> kept;
        std::vector<liberty::Stage> stages;
        std::size_t unlisted = 0;
        for (std::size_t k = 0; k < arcs.size(); ++k) {
            if (!measured[k].stage) {
                std::string key = kit.name + "/" + corner.name + "/" + name + "/" + arcs[k].related_pin;
                bool known = listed.count(key);
                unlisted += known ? 0 : 1;
                say(prefix + arcs[k].related_pin + " to " + arcs[k].output_pin + ": FAILED" +
                    (known ? " (listed in signoff/pending)" : "") + ": " + measured[k].reason);
                continue;
            }
            const liberty::Stage& stage = *measured[k].stage;
            if (listed.count(kit.name + "/" + corner.name + "/" + name + "/" + arcs[k].related_pin)) {
                ++unlisted;
                say(prefix + arcs[k].related_pin + " to " + arcs[k].output_pin +
                    ": FAILED: measured, yet signoff/pending still lists it (stale row)");
            }
            say(prefix + stage.related_pin + " to " + stage.output_pin + ": miller_cap_rise " +
                femtofarads(stage.miller_rise) + ", miller_cap_fall " + femtofarads(stage.miller_fall) +
                ", output capacitance " + femtofarads(stage.output_cap));
            kept.push_back(arcs[k]);
            stages.push_back(stage);
        }
        say(prefix + "stage deck took " + spice::short_number(seconds) + " s");

        fs::path out = build / "drivers" / kit.name / corner.name / (name + ".lib");
        fs::remove(out);
        write_all(out, cell_group(setup.cell, kept, stages, header));
        say(prefix + "wrote " + out.string() + " with " + std::to_string(stages.size()) + " of " +
            std::to_string(arcs.size()) + " stages");
        return unlisted == 0;
    } catch (const std::exception& error) {
        say(prefix + "FAILED: " + error.what());
        return false;
    }
}

}

options::options_description drivers_options()
{
    options::options_description described("drivers");
    described.add_options()("ramp", options::value<double>()->default_value(driver::capacitance_ramp * 1e12),
                            "ramp of the capacitance transients in ps");
    return described;
}

int drivers_command(const Context& context)
{
    spice::Pool pool(context.workers);
    double ramp = context.values["ramp"].as<double>() * 1e-12;
    if (!(ramp > 0))
        throw std::invalid_argument("--ramp must be above 0 ps");
    int failed = 0;
    for (const std::string& kit_name : context.kits) {
        const kit::Kit& kit = kit::kit(kit_name);
        for (const std::string& corner_name : context.corners) {
            kit::Corner corner = kit::parse_corner(corner_name);
            fs::path shipped = shipped_library(kit, corner);
            liberty::Group library = liberty::read_file(shipped);
            kit::Header header = kit::read_header(library);
            say(kit.name + " " + corner.name + ": stages only, header and cells from " + shipped.string() +
                "; the unseen-point check is skipped, because this command builds no NLDM tables to take its "
                "slew and load from");

            // measure the cells at once; the pool bounds the ngspice runs
            std::vector<std::future<bool>> running;
            for (const std::string& cell : context.cells) {
                std::string name = full_name(kit, cell);
                running.push_back(std::async(std::launch::async, [&, name] {
                    return measure_cell(pool, kit, corner, library, header, name, context.build, ramp);
                }));
            }
            for (auto& future : running)
                failed += future.get() ? 0 : 1;
        }
    }
    std::cout << spice::format_tallies(pool.tallies());
    std::cout << failed << " cell-corners failed" << std::endl;
    return failed == 0 ? 0 : 1;
}

}
