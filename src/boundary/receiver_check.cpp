// Own checks of the boundary views
#include "boundary/receiver_check.hpp"

#include <algorithm>
#include <sstream>
#include <stdexcept>

#include "boundary/deck_text.hpp"
#include "liberty/group.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"
#include "wire/spef.hpp"

namespace fs = std::filesystem;

namespace epoxy::boundary {

namespace {

// a port's node: supplies by pg_type, then the arc's pins, then the side inputs
std::string port_node(const PinCell& cell, const std::string& port, const std::string& input, const std::string& output)
{
    for (const kit::PgPin& pg : cell.cell.pg_pins)
        if (pg.name == port)
            return pg.pg_type == "primary_power" || pg.pg_type == "nwell" ? "vpwr" : "0";
    if (port == cell.input)
        return input;
    if (port == cell.output)
        return output;
    auto side = cell.side.find(port);
    if (side == cell.side.end())
        throw std::runtime_error(cell.name + " port " + port + " has no level");
    return side->second ? "vpwr" : "0";
}

std::string cell_line(const std::string& name, const PinCell& cell, const std::string& input, const std::string& output)
{
    std::string line = name;
    for (const std::string& port : cell.ports)
        line += " " + port_node(cell, port, input, output);
    return line + " " + cell.name + "\n";
}

std::string pwl(const solver::Ramp& ramp)
{
    std::string text = "pwl(0 " + spice::number(ramp.from);
    if (ramp.start > 0)
        text += " " + spice::number(ramp.start) + " " + spice::number(ramp.from);
    return text + " " + spice::number(ramp.start + ramp.duration) + " " + spice::number(ramp.to) + ")";
}

// delay from the trigger's threshold crossing to the target's last one, and the target's slew
std::string measures(const std::string& prefix, const std::string& trigger, bool trigger_rises,
                     const std::string& target, bool target_rises, const solver::Thresholds& thresholds)
{
    const double vdd = thresholds.vdd;
    const std::string middle = spice::number(vdd * thresholds.delay_pct / 100);
    const std::string lower = spice::number(vdd * thresholds.slew_lower_pct / 100);
    const std::string upper = spice::number(vdd * thresholds.slew_upper_pct / 100);
    const std::string sense = target_rises ? "rise" : "fall";
    std::string text = "meas tran " + prefix + "delay trig " + trigger + " val=" + middle + " "
                       + (trigger_rises ? "rise" : "fall") + "=1 targ " + target + " val=" + middle + " " + sense
                       + "=last\n";
    text += "meas tran " + prefix + "span trig " + target + " val=" + (target_rises ? lower : upper) + " " + sense
            + "=last targ " + target + " val=" + (target_rises ? upper : lower) + " " + sense + "=last\n";
    text += "let " + prefix + "slew = " + prefix + "span / " + spice::number(thresholds.slew_derate) + "\n";
    text += "echo \"" + prefix + "slew = $&" + prefix + "slew\"\n";
    return text;
}

std::vector<double> axis_of(const liberty::Group& table, const char* name, const std::string& where)
{
    const liberty::Attribute* attribute = table.attribute(name);
    if (!attribute || attribute->values.size() != 1)
        throw std::runtime_error(where + ": the table has no " + name);
    return liberty::numbers(attribute->values.front());
}

}

double stage_share(const CheckFigure& figure)
{
    return std::fabs(figure.ours - figure.other) / std::max(0.05 * std::fabs(figure.other), 2e-12);
}

std::size_t worst_check(const std::vector<CheckFigure>& figures, double (*share)(const CheckFigure&))
{
    if (figures.empty())
        throw std::invalid_argument("no figure to judge");
    std::size_t worst = 0;
    for (std::size_t k = 1; k < figures.size(); ++k)
        if (share(figures[k]) > share(figures[worst]) || std::isnan(share(figures[k])))
            worst = k;
    return worst;
}

ReceiverPoint receiver_point(const fs::path& cell_group, const std::string& related, const std::string& output,
                             const kit::Header& header, double near_load)
{
    const liberty::Group library = liberty::read_file(cell_group);
    const std::string where = cell_group.string() + " " + related + " to " + output;
    const liberty::Group* table = nullptr;
    for (const liberty::Group* pin : library.children("pin"))
        if (!pin->names.empty() && pin->names.front() == output)
            for (const liberty::Group* timing : pin->children("timing"))
                if (timing->attribute("related_pin") && timing->text("related_pin") == related)
                    table = timing->children("cell_rise").empty() ? nullptr : timing->children("cell_rise").front();
    if (!table)
        throw std::runtime_error(where + ": no cell_rise table");
    std::vector<double> slews = axis_of(*table, "index_1", where), loads = axis_of(*table, "index_2", where);
    if (slews.size() < 2 || loads.size() < 2)
        throw std::runtime_error(where + ": a table axis has fewer than two points");

    ReceiverPoint point;
    const std::size_t middle = (slews.size() - 2) / 2;
    point.slew = std::sqrt(slews[middle] * slews[middle + 1]) * header.seconds_per_time_unit;
    std::size_t k = (loads.size() - 2) / 2;
    if (near_load > 0) {
        const double load = near_load / header.farads_per_capacitance_unit;
        k = 0;
        while (k + 2 < loads.size() && loads[k + 1] < load)
            ++k;
    }
    point.load = std::sqrt(loads[k] * loads[k + 1]) * header.farads_per_capacitance_unit;
    return point;
}

ReceiverCheck check_receiver(const KitCorner& kit, const PinCell& receiver, const ReceiverPoint& point,
                             const fs::path& spef, spice::Pool& pool, const fs::path& folder, const std::string& models)
{
    ReceiverCheck check;
    check.label = kit.kit->name + " " + kit.corner.name + " " + receiver.short_name + " " + receiver.input;
    check.point = point;
    try {
        if (!receiver.stage)
            throw std::runtime_error(receiver.short_name + " " + receiver.input + " has no stage: " + receiver.no_stage);
        const wire::Spef network = wire::read_spef(spef);
        if (network.nets.size() != 1)
            throw std::runtime_error(spef.string() + " holds " + std::to_string(network.nets.size())
                                     + " nets; the check takes one line");
        const wire::Net& net = network.nets.front();
        const std::string driver = net.driver().node;
        if (net.loads().size() != 1)
            throw std::runtime_error(spef.string() + ": the line needs one sink");
        const std::string sink = net.loads().front()->node;
        const solver::Thresholds& thresholds = kit.thresholds;
        const double vdd = thresholds.vdd;
        const double duration = solver::ramp_duration(point.slew, thresholds);

        // the stage in the solver, both edges
        std::vector<CheckFigure> ours;
        for (bool rising : {true, false}) {
            solver::Stimulus stimulus;
            solver::Drive drive;
            drive.net = net.name;
            drive.ramp = {rising ? 0.0 : vdd, rising ? vdd : 0.0, 0, duration};
            stimulus.drives.push_back(drive);
            stimulus.receivers.push_back({"receiver", sink, &*receiver.stage, point.load});
            solver::Result result = solver::simulate(network, stimulus, solver::Mode::Switching,
                                                     solver::Method::Trapezoidal, thresholds);
            const solver::ReceiverResult& measured = result.receiver("receiver");
            const std::string edge = rising ? "rising input, " : "falling input, ";
            ours.push_back({edge + "delay to the output", measured.output.delay, NAN});
            ours.push_back({edge + "output slew", measured.output.slew, NAN});
        }

        // the transistor receiver in ngspice
        fs::remove_all(folder);
        SpiceNetwork converted = convert_spef(spef, folder / "network");
        const double stop = 3 * duration + 2e-9;
        const double step = std::min(stop / 2500, duration / 50);
        std::ostringstream deck;
        deck << "* epoxy-seam receiver stage check " << check.label << "\n"
             << models << "\n.include \"" << fs::absolute(receiver.netlist).string() << "\"\n\n"
             << "vsupply vpwr 0 " << spice::number(vdd) << "\n"
             << trimmed(converted.elements) << "\n"
             << "vdrive " << converted.spice_node(driver) << " 0 " << pwl({0, vdd, 0, duration}) << "\n"
             << cell_line("xreceiver", receiver, converted.spice_node(sink), "out") << "cload out 0 "
             << spice::number(point.load) << "\n\n.control\nset num_threads=1\noption noinit\n";
        const std::string in = "v(" + converted.spice_node(driver) + ")";
        for (bool rising : {true, false}) {
            const std::string prefix = rising ? "rise" : "fall";
            if (!rising)
                deck << "alter @vdrive[pwl] = [ 0 " << spice::number(vdd) << " " << spice::number(duration) << " 0 ]\n";
            deck << "tran " << spice::number(step) << " " << spice::number(stop) << "\n"
                 << measures(prefix, in, rising, "v(out)", rising != receiver.inverting, thresholds) << "destroy all\n";
        }
        deck << ".endc\n.end\n";
        spice::Work work;
        work.kind = "receiver check";
        work.analyses = 2;
        spice::RunResult run = pool.run(folder / "deck", deck.str(), work);
        if (run.exit_code != 0)
            throw spice::RunFailed("ngspice exited with " + std::to_string(run.exit_code) + " in " + run.folder.string()
                                   + spice::first_error(run.output));
        check_clean_run(run.output);
        const std::map<std::string, double> values = spice::measurements(run.output);
        const char* names[] = {"risedelay", "riseslew", "falldelay", "fallslew"};
        for (std::size_t k = 0; k < ours.size(); ++k)
            ours[k].other = spice::require(values, names[k], run.output);
        check.figures = ours;
    } catch (const std::exception& error) {
        check.failure = error.what();
    }
    return check;
}

std::string single_case_deck(const PinSetup& setup, const SpiceNetwork& network, const BoundaryCase& entry,
                             const std::string& models, const std::string& netlists)
{
    const solver::Thresholds& thresholds = setup.kit->thresholds;
    const double stop = reference_stop(setup);
    const double ramp = solver::ramp_duration(setup.pin.slew, thresholds);
    std::ostringstream deck;
    deck << "* epoxy-seam single boundary case " << setup.pin.name << " " << entry.name << "\n"
         << models << "\n" << netlists << "\n"
         << "vsupply vpwr 0 " << spice::number(thresholds.vdd) << "\n" << trimmed(network.elements) << "\n";

    // every net's driver, input and receivers
    std::string probes;
    for (std::size_t index = 0; index < setup.network.nets.size(); ++index) {
        const PinNet& net = setup.network.nets[index];
        const PinCell& driver = net.victim ? setup.cells.victim_driver : setup.cells.aggressor_driver;
        const PinCell& receiver = net.victim ? setup.cells.victim_receiver : setup.cells.aggressor_receiver;
        const std::string input = "a" + std::to_string(index);
        deck << "vsource" << index << " " << input << " 0 "
             << pwl(input_ramp(entry, net.victim, driver, setup.pin.slew, thresholds)) << "\n"
             << cell_line("xd" + std::to_string(index), driver, input, network.spice_node(net.driver));
        for (std::size_t sink = 0; sink < net.sinks.size(); ++sink) {
            const std::string out = "y" + std::to_string(index) + "_" + std::to_string(sink);
            deck << cell_line("xr" + std::to_string(index) + "_" + std::to_string(sink), receiver,
                              network.spice_node(net.sinks[sink]), out)
                 << "cl" << index << "_" << sink << " " << out << " 0 " << spice::number(setup.pin.load) << "\n";
        }
    }

    // the victim's first sink at its receiver output
    const solver::Ramp victim = input_ramp(entry, true, setup.cells.victim_driver, setup.pin.slew, thresholds);
    const bool rises = entry.edge == Edge::Rise;
    deck << "\n.control\nset num_threads=1\noption noinit\n"
         << "tran " << spice::number(time_step(stop, ramp)) << " " << spice::number(stop) << "\n"
         << measures("single", "v(a0)", victim.to > victim.from, "v(y0_0)", rises != setup.cells.victim_receiver.inverting,
                     thresholds)
         << ".endc\n.end\n";
    return deck.str();
}

}
