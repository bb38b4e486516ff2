// Shared parts of the subcommands
#include "app/common.hpp"

#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "spice/deck.hpp"

namespace fs = std::filesystem;

namespace epoxy::app {

const std::vector<std::string> mission_cells = {"inv_2", "nand2_4", "a21oi_2", "mux2i_1", "ebufn_2", "dfrtp_1"};

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    return value ? value : "";
}

BenchCorner bench_corner(const Context& context, const std::string& command)
{
    // pick kit, corner and supply
    if (context.kits.size() != 1)
        throw std::runtime_error(command + " needs one --kit");
    std::string corner_name = environment("SIGNOFF_CORNER");
    if (corner_name.empty()) {
        if (context.corners.size() != 1)
            throw std::runtime_error(command + " needs one --corner when SIGNOFF_CORNER is not set");
        corner_name = context.corners.front();
    }
    BenchCorner bench;
    bench.kit = &kit::kit(context.kits.front());
    bench.corner = kit::corner(corner_name);
    bench.vdd = bench.corner.voltage;
    const std::string supply = environment("SIGNOFF_VDD");
    if (!supply.empty()) {
        std::size_t used = 0;
        try {
            bench.vdd = std::stod(supply, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != supply.size() || !(bench.vdd > 0))
            throw std::runtime_error("SIGNOFF_VDD '" + supply + "' is not a supply in volts");
    }

    // read the kit header
    bench.header = kit::read_header(liberty::read_file(bench.kit->liberty(bench.corner)));
    return bench;
}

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

void write_all(const fs::path& path, const std::string& text)
{
    if (path.has_parent_path())
        fs::create_directories(path.parent_path());
    std::ofstream file(path);
    file << text;
    if (!file)
        throw std::runtime_error("cannot write " + path.string());
}

std::vector<Job> jobs_for(const Context& context)
{
    std::vector<Job> jobs;
    for (const std::string& kit_name : context.kits)
        for (const std::string& corner_name : context.corners)
            jobs.push_back({&kit::kit(kit_name), kit::corner(corner_name)});
    return jobs;
}

fs::path library_path(const Job& job, const fs::path& build)
{
    return build / "lib" / job.kit->name / (job.kit->name + "__" + job.corner.name + ".lib");
}

std::optional<kit::LeftOutCorner> corner_left_out(const Job& job)
{
    for (const kit::LeftOutCorner& row : kit::left_out_corners(spice::project_root() / "signoff" / "pending"))
        if ("sky130_fd_sc_" + row.configuration == job.kit->name && row.corner == job.corner.name)
            return row;
    return std::nullopt;
}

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

}
