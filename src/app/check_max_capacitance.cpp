// check-max-capacitance subcommand
#include <cstdio>
#include <iostream>

#include "app/common.hpp"
#include "characterise/limits.hpp"

namespace epoxy::app {

// max_capacitance of the written libraries against their own transition tables
int check_max_capacitance_command(const Context& context)
{
    std::vector<Job> jobs = jobs_for(context);
    int checked = 0, failed = 0;
    for (const Written& written : written_libraries(jobs, context.build)) {
        const Job& job = *written.job;
        for (const liberty::Group* cell : written.library.children("cell"))
            for (const auto& check : characterise::check_max_capacitance(*cell, written.header.default_max_transition)) {
                std::printf("%-26s %-13s %-3s max_capacitance %.5g: %s reaches %.4g against %.4g, ratio %.3f %s\n",
                            cell->names.at(0).c_str(), job.corner.name.c_str(), check.pin.c_str(), check.written,
                            check.worst_table.c_str(), check.worst_slew, written.header.default_max_transition,
                            check.ratio, check.pass ? "pass" : "FAIL");
                ++checked;
                failed += check.pass ? 0 : 1;
            }
    }
    std::cout << checked << " outputs checked, " << failed
              << " whose slowest transition at max_capacitance is more than 5% from default_max_transition"
              << std::endl;
    return checked > 0 && failed == 0 ? 0 : 1;
}

}
