// check-capacitance subcommand
#include <cstdio>
#include <iostream>

#include "app/common.hpp"
#include "characterise/hand.hpp"

namespace epoxy::app {

// pin capacitance of the written libraries against the extracted gate area
int check_capacitance_command(const Context& context)
{
    std::vector<Job> jobs = jobs_for(context);
    int checked = 0, failed = 0;
    for (const Written& written : written_libraries(jobs, context.build)) {
        const Job& job = *written.job;
        for (const liberty::Group* cell : written.library.children("cell")) {
            std::string name = cell->names.at(0);
            auto netlist = context.build / "extracted" / job.kit->name / (name + ".spice");
            for (const liberty::Group* pin : cell->children("pin")) {
                if (pin->text("direction") != "input")
                    continue;
                double measured = pin->number("capacitance") * written.header.farads_per_capacitance_unit;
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

}
