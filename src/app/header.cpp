// header subcommand
#include <iostream>

#include "app/common.hpp"

namespace epoxy::app {

int header_command(const Context& context)
{
    for (const Job& job : jobs_for(context)) {
        kit::Header header = kit::read_header(liberty::read_file(job.kit->liberty(job.corner)));
        std::cout << job.kit->name << " " << job.corner.name << ": time_unit " << header.time_unit
                  << ", slew_derate_from_library " << header.slew_derate << ", slew thresholds "
                  << header.slew_lower_rise << "/" << header.slew_upper_rise << ", delay thresholds "
                  << header.input_threshold_rise << "/" << header.output_threshold_rise
                  << ", default_max_transition " << header.default_max_transition << "\n";
    }
    return 0;
}

}
