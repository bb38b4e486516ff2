// library subcommand
#include <iostream>

#include "app/common.hpp"
#include "liberty/writer.hpp"
#include "spice/deck.hpp"

namespace fs = std::filesystem;

namespace epoxy::app {

int write_library(const Job& job, const std::vector<std::string>& cells, const fs::path& build)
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
            groups.push_back(spice::read_text(in / (name + ".lib")));
        } else {
            ++left_out;
            std::string reason = fs::exists(in / (name + ".failed")) ? spice::read_text(in / (name + ".failed"))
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

int library_command(const Context& context)
{
    for (const Job& job : jobs_for(context))
        write_library(job, context.cells, context.build);
    return 0;
}

}
