// epoxy-seam command
#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <future>
#include <iostream>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include <boost/program_options.hpp>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "characterise/hand.hpp"
#include "characterise/limits.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "kit/lef.hpp"
#include "kit/pending.hpp"
#include "kit/twin.hpp"
#include "liberty/group.hpp"
#include "liberty/writer.hpp"
#include "spice/deck.hpp"
#include "spice/pool.hpp"

namespace options = boost::program_options;
namespace fs = std::filesystem;
using namespace epoxy;

namespace {

const std::vector<std::string> default_cells = {"inv_2", "nand2_4"};

// every cell the sign-off configurations list, extracted whether characterised yet or not
const std::vector<std::string> mission_cells = {"inv_2", "nand2_4", "a21oi_2", "mux2i_1", "ebufn_2", "dfrtp_1"};

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        if (!item.empty())
            items.push_back(item);
    return items;
}

std::string full_name(const kit::Kit& kit, const std::string& cell)
{
    return cell.rfind(kit.name + "__", 0) == 0 ? cell : kit.name + "__" + cell;
}

std::string read_all(const fs::path& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path.string());
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_all(const fs::path& path, const std::string& text)
{
    fs::create_directories(path.parent_path());
    std::ofstream file(path);
    file << text;
    if (!file)
        throw std::runtime_error("cannot write " + path.string());
}

struct Job {
    const kit::Kit* kit;
    kit::Corner corner;
};

std::vector<Job> jobs_for(const std::vector<std::string>& kits, const std::vector<std::string>& corners)
{
    std::vector<Job> jobs;
    for (const std::string& kit_name : kits)
        for (const std::string& corner_name : corners)
            jobs.push_back({&kit::kit(kit_name), kit::corner(corner_name)});
    return jobs;
}

// extract the cells of one kit with Magic
void extract(const kit::Kit& kit, const std::vector<std::string>& cells, const fs::path& build)
{
    fs::path out = build / "extracted" / kit.name;
    std::string command = "'" + (spice::project_root() / "tcl" / "extract.sh").string() + "' " + kit.name + " '" +
                          out.string() + "'";
    for (const std::string& cell : cells)
        command += " " + full_name(kit, cell);
    std::cout << "extract " << kit.name << ": " << command << std::endl;
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("extraction of " + kit.name + " failed");
}

// characterise one kit at one corner, writing a cell group or a failure file a cell
bool characterise(spice::Pool& pool, const Job& job, const std::vector<std::string>& cells, const fs::path& build)
{
    liberty::Group library = liberty::read_file(job.kit->liberty(job.corner));
    kit::Header header = kit::read_header(library);
    auto sizes = kit::read_lef_sizes(job.kit->lef());
    fs::path out = build / "char" / job.kit->name / job.corner.name;
    fs::create_directories(out);

    std::vector<std::future<bool>> running;
    for (const std::string& short_name : cells) {
        std::string name = full_name(*job.kit, short_name);
        running.push_back(std::async(std::launch::async, [&, name] {
            characterise::Setup setup;
            setup.kit = job.kit;
            setup.corner = job.corner;
            setup.header = header;
            setup.cell = kit::read_cell(library, name);
            setup.netlist = build / "extracted" / job.kit->name / (name + ".spice");
            setup.ports = characterise::subckt_ports(setup.netlist, name);
            fs::remove(out / (name + ".lib"));
            fs::remove(out / (name + ".failed"));

            characterise::CellResult result =
                characterise::characterise_cell(pool, setup, {}, build / "runs" / job.kit->name / job.corner.name / name);
            if (!result.ok) {
                std::string reasons;
                for (const std::string& reason : result.failures)
                    reasons += reason + "\n";
                write_all(out / (name + ".failed"), reasons);
                std::cout << job.kit->name << " " << job.corner.name << " " << name << ": FAILED\n" << reasons;
                return false;
            }
            auto size = sizes.find(name);
            if (size == sizes.end())
                throw std::runtime_error(name + " is not in " + job.kit->lef().string());
            write_all(out / (name + ".lib"), liberty::write_cell(setup.cell, size->second.area(), result, header));
            return true;
        }));
    }
    bool all = true;
    for (auto& future : running)
        all = future.get() && all;
    return all;
}

fs::path library_path(const Job& job, const fs::path& build)
{
    return build / "lib" / job.kit->name / (job.kit->name + "__" + job.corner.name + ".lib");
}

// the row of signoff/pending that leaves the job's whole corner out
std::optional<kit::LeftOutCorner> corner_left_out(const Job& job)
{
    for (const kit::LeftOutCorner& row : kit::left_out_corners(spice::project_root() / "signoff" / "pending"))
        if ("sky130_fd_sc_" + row.configuration == job.kit->name && row.corner == job.corner.name)
            return row;
    return std::nullopt;
}

struct Written {
    const Job* job;
    liberty::Group library;
    kit::Header header;
};

// the written libraries of the jobs, less the corners that signoff/pending leaves out
std::vector<Written> written_libraries(const std::vector<Job>& jobs, const fs::path& build)
{
    std::vector<Written> written;
    for (const Job& job : jobs) {
        if (corner_left_out(job)) {
            std::cout << job.kit->name << " " << job.corner.name << ": no library, left out by signoff/pending"
                      << std::endl;
            continue;
        }
        liberty::Group library = liberty::read_file(library_path(job, build));
        kit::Header header = kit::read_header(library);
        written.push_back({&job, std::move(library), header});
    }
    return written;
}

// assemble the library from the cell groups that characterisation wrote
int library(const Job& job, const std::vector<std::string>& cells, const fs::path& build)
{
    liberty::Group shipped = liberty::read_file(job.kit->liberty(job.corner));
    kit::Header header = kit::read_header(shipped);
    fs::path in = build / "char" / job.kit->name / job.corner.name;
    fs::path path = library_path(job, build);
    if (auto row = corner_left_out(job)) {
        fs::remove(path);
        std::cout << "left out " << job.kit->name << " at " << job.corner.name
                  << " by signoff/pending, with no library: " << row->reason << std::endl;
        return static_cast<int>(cells.size());
    }
    kit::LeftOut listed = kit::left_out_cells(spice::project_root() / "signoff" / "pending");
    std::vector<std::string> groups;
    int left_out = 0;
    for (const std::string& short_name : cells) {
        std::string name = full_name(*job.kit, short_name);
        auto row = listed.find({name, job.corner.name});
        if (row != listed.end()) {
            ++left_out;
            std::cout << "left out " << name << " at " << job.corner.name << " by signoff/pending: " << row->second
                      << std::endl;
        } else if (fs::exists(in / (name + ".lib"))) {
            groups.push_back(read_all(in / (name + ".lib")));
        } else {
            ++left_out;
            std::string reason = fs::exists(in / (name + ".failed")) ? read_all(in / (name + ".failed"))
                                                                        : "not characterised\n";
            std::cout << "left out " << name << " at " << job.corner.name << ": " << reason;
        }
    }
    std::string text = liberty::write_library(header, job.corner, groups);
    liberty::parse(text, "written library");
    write_all(path, text);
    std::cout << "wrote " << path.string() << " with " << groups.size() << " cells" << std::endl;
    return left_out;
}

int run_jobs(const std::vector<Job>& jobs, const std::vector<std::string>& cells, const fs::path& build,
             int workers, bool extract_first)
{
    using clock = std::chrono::steady_clock;
    auto seconds_since = [](clock::time_point start) {
        return std::chrono::duration_cast<std::chrono::seconds>(clock::now() - start).count();
    };

    if (extract_first) {
        auto started = clock::now();
        std::vector<std::string> done;
        for (const Job& job : jobs)
            if (std::find(done.begin(), done.end(), job.kit->name) == done.end()) {
                std::vector<std::string> wanted = mission_cells;
                for (const std::string& cell : cells)
                    if (std::find(wanted.begin(), wanted.end(), cell) == wanted.end())
                        wanted.push_back(cell);
                extract(*job.kit, wanted, build);
                done.push_back(job.kit->name);
            }
        std::cout << "extraction took " << seconds_since(started) << " s" << std::endl;
    }

    spice::Pool pool(workers);
    std::cout << "characterise with " << pool.workers() << " ngspice workers" << std::endl;
    auto started = clock::now();
    std::vector<std::future<bool>> running;
    for (const Job& job : jobs)
        running.push_back(std::async(std::launch::async, [&, job] { return characterise(pool, job, cells, build); }));
    int failed = 0;
    for (auto& future : running)
        failed += future.get() ? 0 : 1;
    std::cout << "characterisation took " << seconds_since(started) << " s for " << pool.points()
              << " transient runs in " << pool.decks() << " decks" << std::endl;

    int left_out = 0;
    for (const Job& job : jobs)
        left_out += library(job, cells, build);
    std::cout << left_out << " cell-corners left out" << std::endl;
    return failed == 0 ? 0 : 1;
}

// pin capacitance of the written libraries against the extracted gate area
int check_capacitance(const std::vector<Job>& jobs, const fs::path& build)
{
    int checked = 0, failed = 0;
    for (const Written& written : written_libraries(jobs, build)) {
        const Job& job = *written.job;
        const liberty::Group& library = written.library;
        const kit::Header& header = written.header;
        for (const liberty::Group* cell : library.children("cell")) {
            std::string name = cell->names.at(0);
            fs::path netlist = build / "extracted" / job.kit->name / (name + ".spice");
            for (const liberty::Group* pin : cell->children("pin")) {
                if (pin->text("direction") != "input")
                    continue;
                double measured = pin->number("capacitance") * header.farads_per_capacitance_unit;
                double area = characterise::gate_area(netlist, pin->names.at(0));
                auto check = characterise::compare_with_gate_area(measured, area);
                std::printf("%-26s %-13s %-3s %7.3f fF against %7.3f fF from %.4f um2 of gate: ratio %.2f %s\n",
                            name.c_str(), job.corner.name.c_str(), pin->names.at(0).c_str(), measured * 1e15,
                            check.estimate * 1e15, area, check.ratio, check.pass ? "pass" : "FAIL");
                ++checked;
                failed += check.pass ? 0 : 1;
            }
        }
    }
    std::cout << checked << " pins checked, " << failed << " outside 0.75 to 1.5 times the gate-area estimate"
              << std::endl;
    return checked > 0 && failed == 0 ? 0 : 1;
}

// max_capacitance of the written libraries against their own transition tables
int check_max_capacitance(const std::vector<Job>& jobs, const fs::path& build)
{
    int checked = 0, failed = 0;
    for (const Written& written : written_libraries(jobs, build)) {
        const Job& job = *written.job;
        const liberty::Group& library = written.library;
        const kit::Header& header = written.header;
        for (const liberty::Group* cell : library.children("cell"))
            for (const auto& check : characterise::check_max_capacitance(*cell, header.default_max_transition)) {
                std::printf("%-26s %-13s %-3s max_capacitance %.5g: %s reaches %.4g against %.4g, ratio %.3f %s\n",
                            cell->names.at(0).c_str(), job.corner.name.c_str(), check.pin.c_str(), check.written,
                            check.worst_table.c_str(), check.worst_slew, header.default_max_transition, check.ratio,
                            check.pass ? "pass" : "FAIL");
                ++checked;
                failed += check.pass ? 0 : 1;
            }
    }
    std::cout << checked << " outputs checked, " << failed
              << " whose slowest transition at max_capacitance is more than 5% from default_max_transition"
              << std::endl;
    return checked > 0 && failed == 0 ? 0 : 1;
}

void usage()
{
    std::cout << "usage: epoxy-seam COMMAND [options]\n\n"
                 "  run           extract, characterise and write every library (default: inv_2 and nand2_4,\n"
                 "                both kits, all three corners)\n"
                 "  extract       extract cells from a kit's GDS with Magic\n"
                 "  characterise  characterise cells of a kit at corners\n"
                 "  library       write build/lib/KIT/KIT__CORNER.lib from characterised cells\n"
                 "  check-capacitance  compare written pin capacitance with the extracted gate area\n"
                 "  check-max-capacitance  compare written max_capacitance with the transition tables\n"
                 "  header        print the kit header of a corner\n"
                 "  twin          map a cell to its twin kit\n\n"
                 "options: --kit K[,K] --corner C[,C] --cells A[,B] -j N --build DIR\n";
}

}

int main(int argc, char** argv)
{
    try {
        options::options_description described("options");
        described.add_options()("help,h", "")("command", options::value<std::string>(), "")(
            "kit", options::value<std::string>()->default_value("sky130_fd_sc_hd,sky130_fd_sc_hdll"), "")(
            "corner", options::value<std::string>()->default_value("tt_025C_1v80,ss_n40C_1v44,ff_100C_1v95"), "")(
            "cells", options::value<std::string>(), "")("cell", options::value<std::string>(), "")(
            "jobs,j", options::value<int>()->default_value(0), "")(
            "build", options::value<std::string>()->default_value("build"), "");
        options::positional_options_description positional;
        positional.add("command", 1).add("cell", 1);
        options::variables_map values;
        options::store(options::command_line_parser(argc, argv).options(described).positional(positional).run(), values);
        options::notify(values);
        if (values.count("help") || !values.count("command")) {
            usage();
            return values.count("help") ? 0 : 2;
        }
        std::string command = values["command"].as<std::string>();
        if (command == "help") {
            usage();
            return 0;
        }

        std::vector<std::string> kits = split_list(values["kit"].as<std::string>());
        std::vector<std::string> corners = split_list(values["corner"].as<std::string>());
        std::vector<std::string> cells = values.count("cells") ? split_list(values["cells"].as<std::string>()) : default_cells;
        fs::path build = values["build"].as<std::string>();
        int workers = values["jobs"].as<int>();
        auto jobs = jobs_for(kits, corners);

        if (command == "run")
            return run_jobs(jobs, cells, build, workers, true);
        if (command == "characterise")
            return run_jobs(jobs, cells, build, workers, false);
        if (command == "extract") {
            for (const std::string& kit_name : kits)
                extract(kit::kit(kit_name), cells, build);
            return 0;
        }
        if (command == "library") {
            for (const Job& job : jobs)
                library(job, cells, build);
            return 0;
        }
        if (command == "check-capacitance")
            return check_capacitance(jobs, build);
        if (command == "check-max-capacitance")
            return check_max_capacitance(jobs, build);
        if (command == "header") {
            for (const Job& job : jobs) {
                kit::Header header = kit::read_header(liberty::read_file(job.kit->liberty(job.corner)));
                std::cout << job.kit->name << " " << job.corner.name << ": time_unit " << header.time_unit
                          << ", slew_derate_from_library " << header.slew_derate << ", slew thresholds "
                          << header.slew_lower_rise << "/" << header.slew_upper_rise << ", delay thresholds "
                          << header.input_threshold_rise << "/" << header.output_threshold_rise
                          << ", default_max_transition " << header.default_max_transition << "\n";
            }
            return 0;
        }
        if (command == "twin") {
            if (!values.count("cell"))
                throw std::runtime_error("twin needs a cell name");
            std::string cell = values["cell"].as<std::string>();
            for (const kit::Kit& source : kit::kits())
                if (cell.rfind(source.name + "__", 0) == 0) {
                    const kit::Kit& target = kit::kit(source.twin);
                    auto names = kit::cell_names(liberty::read_file(target.liberty(kit::corners().front())));
                    kit::TwinCell twin = kit::twin_cell(cell, target.name, names);
                    std::cout << cell << " -> " << twin.cell << (twin.fallback ? " (fallback: " + twin.note + ")" : "")
                              << "\n";
                    return 0;
                }
            throw kit::UnknownKit("cell " + cell + " names no known kit");
        }
        usage();
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "epoxy-seam: " << error.what() << std::endl;
        return 1;
    }
}
