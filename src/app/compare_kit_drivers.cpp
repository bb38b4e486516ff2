// compare-kit-drivers subcommand
#include <cstdio>
#include <iostream>

#include "app/common.hpp"
#include "spice/deck.hpp"
#include "kit/pending.hpp"
#include "driver/kit_compare.hpp"
#include "liberty/ccsn.hpp"

namespace fs = std::filesystem;

namespace epoxy::app {

namespace {

// the one kit and corner that ship CCS noise and that we also sweep
const std::string kit_name = "sky130_fd_sc_hd";
const std::string corner_name = "ss_n40C_1v60";

void print_group(const std::string& prefix, const char* group, const driver::GroupError& error)
{
    std::printf("%s %s: %d points, median %.2f%%, worst %.2f%% at input %.3g V, output %.3g V (ours %.4g mA, kit "
                "%.4g mA), of %.4g mA\n",
                prefix.c_str(), group, error.count, error.median, error.worst, error.worst_input, error.worst_output,
                error.worst_ours * 1e3, error.worst_kit * 1e3, error.scale * 1e3);
}

}

// our dc_current and Miller capacitance against the kit's ccsnoise library
int compare_kit_drivers_command(const Context& context)
{
    const kit::Kit& kit = kit::kit(kit_name);
    const fs::path shipped = kit.liberty(kit::corners().front()).parent_path() /
                             (kit.name + "__" + corner_name + "_ccsnoise.lib");
    std::cout << "reading " << shipped.string() << std::endl;
    liberty::Group library = liberty::read_file(shipped);
    kit::Header header = kit::read_header(library);
    const double vdd = header.nom_voltage;
    liberty::StageReading kit_reading;
    kit_reading.source = shipped.string();
    kit_reading.own_caps_optional = true;

    std::cout << "Pull-up and pull-down hold the kit's points with the output from 0 to " << vdd
              << " V, split by the sign of the kit's current, and outside rails holds the rest inside our sweep. "
                 "Each group's errors are shares of its own largest kit current."
              << std::endl;

    const auto listed = kit::left_out_stages(spice::project_root() / "signoff" / "pending");
    int compared = 0, failures = 0;
    for (const std::string& short_name : context.cells) {
        const std::string cell = full_name(kit, short_name);
        try {
            const fs::path ours_file = context.build / "drivers" / kit.name / corner_name / (cell + ".lib");
            std::vector<liberty::Stage> ours = liberty::read_stages(liberty::read_file(ours_file), header, vdd);
            const liberty::Group* kit_cell = library.child("cell", cell);
            if (!kit_cell)
                throw std::runtime_error(shipped.string() + " has no cell " + cell);
            std::vector<liberty::Stage> theirs = liberty::read_stages(*kit_cell, header, vdd, kit_reading);
            if (ours.empty())
                throw std::runtime_error(ours_file.string() + " holds no stage");

            // every arc of either side must have its counterpart, unless signoff/pending leaves ours out
            for (const liberty::Stage& stage : theirs) {
                auto row = listed.find(kit.name + "/" + corner_name + "/" + cell + "/" + stage.related_pin);
                if (row != listed.end()) {
                    std::cout << cell << " " << stage.related_pin << " to " << stage.output_pin
                              << ": not compared, left out by signoff/pending: " << row->second << std::endl;
                    continue;
                }
                driver::stage_of(ours, stage.related_pin, stage.output_pin, stage.group, ours_file.string());
            }
            for (const liberty::Stage& stage : ours) {
                const liberty::Stage& match =
                    driver::stage_of(theirs, stage.related_pin, stage.output_pin, stage.group, "the kit's " + cell);
                driver::KitComparison comparison = driver::compare_with_kit(stage, match);
                std::string prefix = cell + " " + stage.related_pin + " to " + stage.output_pin;
                if (stage.group != "ccsn_first_stage")
                    prefix += " (" + stage.group + ")";
                print_group(prefix, "pull-up", comparison.pull_up);
                print_group(prefix, "pull-down", comparison.pull_down);
                print_group(prefix, "outside rails", comparison.outside_rails);
                std::printf("%s Miller: rise %.4g fF (kit %.4g fF), fall %.4g fF (kit %.4g fF)\n", prefix.c_str(),
                            comparison.miller_rise * 1e15, comparison.kit_miller_rise * 1e15,
                            comparison.miller_fall * 1e15, comparison.kit_miller_fall * 1e15);
                ++compared;
            }
        } catch (const std::exception& error) {
            std::cout << cell << ": FAIL: " << error.what() << std::endl;
            ++failures;
        }
    }
    std::cout << "compare-kit-drivers: " << compared << " arcs compared with the kit's " << corner_name
              << " CCS noise, " << failures << " cells failed" << std::endl;
    return failures == 0 && compared > 0 ? 0 : 1;
}

}
