// Shared parts of the subcommands
#pragma once

#include <filesystem>
#include <optional>

#include <boost/program_options.hpp>
#include <string>
#include <vector>

#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "kit/pending.hpp"
#include "liberty/group.hpp"

namespace epoxy::app {

// options every subcommand shares, and the words left for its own options
struct Context {
    std::vector<std::string> kits;
    std::vector<std::string> corners;
    std::vector<std::string> cells;
    std::filesystem::path build;
    int workers = 0;
    std::optional<std::string> subject;     // the first word after the command: a cell, route or file
    boost::program_options::variables_map values;   // the command's own options too
};

struct Job {
    const kit::Kit* kit;
    kit::Corner corner;
};

// a bench's kit (the one --kit), corner ($SIGNOFF_CORNER, else the one --corner), supply
// ($SIGNOFF_VDD, else the corner's) and the header of the kit's Liberty at that corner
struct BenchCorner {
    const kit::Kit* kit = nullptr;
    kit::Corner corner;
    double vdd = 0;
    kit::Header header;
};
BenchCorner bench_corner(const Context& context, const std::string& command);

// the variable's value, empty when it is not set
std::string environment(const char* name);

// every cell the sign-off configurations list, extracted whether characterised yet or not
extern const std::vector<std::string> mission_cells;

std::vector<std::string> split_list(const std::string& text);
std::string full_name(const kit::Kit& kit, const std::string& cell);
void write_all(const std::filesystem::path& path, const std::string& text);
std::vector<Job> jobs_for(const Context& context);

std::filesystem::path library_path(const Job& job, const std::filesystem::path& build);

// the row of signoff/pending that leaves the job's whole corner out
std::optional<kit::LeftOutCorner> corner_left_out(const Job& job);

struct Written {
    const Job* job;
    liberty::Group library;
    kit::Header header;
};

// the written libraries of the jobs, less the corners that signoff/pending leaves out
std::vector<Written> written_libraries(const std::vector<Job>& jobs, const std::filesystem::path& build);

// extract the cells of one kit with Magic
void extract_cells(const kit::Kit& kit, const std::vector<std::string>& cells, const std::filesystem::path& build);

// assemble one library from the cell groups that characterisation wrote; returns the cells left out
int write_library(const Job& job, const std::vector<std::string>& cells, const std::filesystem::path& build);

// own options of the subcommands that have them
boost::program_options::options_description spef_options();
boost::program_options::options_description solve_options();
boost::program_options::options_description bench_linear_options();
boost::program_options::options_description bench_drivers_options();
boost::program_options::options_description check_spef_options();
boost::program_options::options_description bench_ladder_options();
boost::program_options::options_description drivers_options();
boost::program_options::options_description boundary_options();
boost::program_options::options_description bench_boundary_options();

// subcommands
int run_command(const Context& context);
int characterise_command(const Context& context);
int extract_command(const Context& context);
int library_command(const Context& context);
int check_capacitance_command(const Context& context);
int check_max_capacitance_command(const Context& context);
int header_command(const Context& context);
int twin_command(const Context& context);
int spef_command(const Context& context);
int solve_command(const Context& context);
int bench_linear_command(const Context& context);
int bench_drivers_command(const Context& context);
int check_spef_command(const Context& context);
int check_lod_command(const Context& context);
int check_drivers_command(const Context& context);
int compare_kit_drivers_command(const Context& context);
int bench_ladder_command(const Context& context);
int drivers_command(const Context& context);
int boundary_command(const Context& context);
int bench_boundary_command(const Context& context);
int check_boundary_command(const Context& context);

}
