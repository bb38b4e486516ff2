// Unseen-point check of driver stages
#include "driver/unseen.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "driver/source.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"

namespace epoxy::driver {

using characterise::ArcTables;
using characterise::Setup;
using spice::number;

namespace {

std::string prefix(std::size_t arc)
{
    return "tab" + std::to_string(arc);
}

std::string table_node(std::size_t arc)
{
    return "tab" + std::to_string(arc) + "_out";
}

std::string run_name(std::size_t arc, bool output_rising)
{
    return std::to_string(arc) + (output_rising ? "r" : "f");
}

const characterise::Table& grid(const ArcTables& tables)
{
    if (!tables.cell_rise.index1.empty())
        return tables.cell_rise;
    if (!tables.cell_fall.index1.empty())
        return tables.cell_fall;
    throw std::runtime_error(tables.arc.related_pin + " to " + tables.arc.output_pin + " has no NLDM table");
}

// whether a table of the arc holds this output edge
bool has_edge(const ArcTables& tables, bool output_rising)
{
    return !(output_rising ? tables.cell_rise : tables.cell_fall).index1.empty();
}

double window(const Setup& setup, const ArcTables& tables, const liberty::Stage& stage, const UnseenPoint& point,
              bool output_rising, double ramp)
{
    // take the slower of the NLDM figures and ten table time constants
    const characterise::Table& delay = output_rising ? tables.cell_rise : tables.cell_fall;
    const characterise::Table& slew = output_rising ? tables.rise_transition : tables.fall_transition;
    double nldm = (delay.interpolate(point.slew, point.load) + slew.interpolate(point.slew, point.load)) *
                  setup.header.seconds_per_time_unit;
    double load = point.load * setup.header.farads_per_capacitance_unit;
    double tau = liberty::table_resistance(stage, output_rising) * (load + stage.output_cap + stage.miller(output_rising));
    return 10e-12 + ramp + std::max(4 * nldm, 10 * tau) + 50e-12;
}

std::string picoseconds(double seconds)
{
    return spice::short_number(seconds * 1e12) + " ps";
}

}

UnseenPoint unseen_point(const std::vector<double>& index1, const std::vector<double>& index2)
{
    auto middle = [](const std::vector<double>& axis, const char* what) {
        if (axis.size() < 2)
            throw std::invalid_argument(std::string(what) + " has " + std::to_string(axis.size()) +
                                        " points; an unseen point needs two");
        std::size_t k = (axis.size() - 2) / 2;
        if (!(axis[k] > 0) || !(axis[k + 1] > axis[k]))
            throw std::invalid_argument(std::string(what) + " is not positive and ascending at point " +
                                        std::to_string(k + 1));
        return std::sqrt(axis[k] * axis[k + 1]);
    };
    return {middle(index1, "index_1"), middle(index2, "index_2")};
}

double error_share(double table, double transistor)
{
    return std::fabs(table - transistor) / std::max(0.05 * std::fabs(transistor), 2e-12);
}

std::size_t worst_figure(const std::vector<Figure>& figures)
{
    if (figures.empty())
        throw std::invalid_argument("no figure to pick the worst of");
    std::size_t worst = 0;
    for (std::size_t k = 1; k < figures.size(); ++k)
        if (error_share(figures[k].table, figures[k].transistor) >
            error_share(figures[worst].table, figures[worst].transistor))
            worst = k;
    return worst;
}

std::string check_deck(const Setup& setup, const std::vector<ArcTables>& arcs, const std::vector<liberty::Stage>& stages)
{
    if (arcs.size() != stages.size())
        throw std::invalid_argument(setup.cell.name + ": " + std::to_string(arcs.size()) + " arcs but " +
                                    std::to_string(stages.size()) + " stages");
    const kit::Header& header = setup.header;
    double vdd = setup.corner.voltage;

    // supplies, a constant pwl on every input, a load on every output
    std::ostringstream sources, loads, drivers, control;
    for (const std::string& port : setup.ports) {
        const kit::Pin* pin = characterise::find_pin(setup.cell, port);
        if (!pin)
            sources << characterise::supply_source(setup, port);
        else if (pin->direction == "input")
            sources << "vin_" << port << " " << port << " 0 pwl(0 0 1 0)\n";
        else if (pin->direction == "output")
            loads << "cload_" << port << " " << port << " 0 1f\n";
        else
            throw std::runtime_error(setup.cell.name + " pin " + port + " is " + pin->direction +
                                     "; a check deck drives inputs and loads outputs");
    }

    for (std::size_t k = 0; k < arcs.size(); ++k) {
        const ArcTables& tables = arcs[k];
        const characterise::Arc& arc = tables.arc;
        const liberty::Stage& stage = stages[k];
        if (stage.related_pin != arc.related_pin || stage.output_pin != arc.output_pin)
            throw std::invalid_argument(stage.name() + " is checked against the arc " + arc.related_pin + " to " +
                                        arc.output_pin);
        drivers << table_source(stage, prefix(k), arc.related_pin, table_node(k), true, 0, stage.vdd)
               << "c" << prefix(k) << "_load " << table_node(k) << " 0 1f\n";

        // both output edges at the unseen point
        UnseenPoint point = unseen_point(grid(tables).index1, grid(tables).index2);
        double load = point.load * header.farads_per_capacitance_unit;
        for (bool output_rising : {true, false}) {
            if (!has_edge(tables, output_rising))
                continue;
            bool input_rising = output_rising != arc.states.front().inverting;
            double ramp = characterise::ramp_seconds(header, point.slew, input_rising);
            double stop = window(setup, tables, stage, point, output_rising, ramp);
            double start = 10e-12, step = stop / 2000;
            std::string name = run_name(k, output_rising);
            control << "* arc " << k << ": " << arc.related_pin << " to " << arc.output_pin << ", output "
                    << (output_rising ? "rising" : "falling") << "\n";
            for (const auto& [pin, high] : arc.states.front().levels)
                control << "alter @vin_" << pin << "[pwl] = [ 0 " << number(high ? vdd : 0) << " 1 "
                        << number(high ? vdd : 0) << " ]\n";
            double from = input_rising ? 0 : vdd, to = input_rising ? vdd : 0;
            control << "alter @vin_" << arc.related_pin << "[pwl] = [ 0 " << number(from) << " " << number(start)
                    << " " << number(from) << " " << number(start + ramp) << " " << number(to) << " ]\n"
                    << "alter cload_" << arc.output_pin << " = " << number(load) << "\n"
                    << "alter c" << prefix(k) << "_load = " << number(load) << "\n"
                    << "alter c" << prefix(k) << "_miller = " << number(stage.miller(output_rising)) << "\n"
                    << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n"
                    << characterise::edge_measures(header, vdd, arc.related_pin, arc.output_pin, input_rising,
                                                   output_rising, "x" + name)
                    << characterise::edge_measures(header, vdd, arc.related_pin, table_node(k), input_rising,
                                                   output_rising, "t" + name)
                    << "meas tran low_t" << name << " min v(" << table_node(k) << ") from=0 to=" << number(stop)
                    << "\n"
                    << "meas tran high_t" << name << " max v(" << table_node(k) << ") from=0 to=" << number(stop)
                    << "\n"
                    << "destroy all\n";
        }
    }

    auto fields = characterise::deck_fields(setup);
    fields["sources"] = sources.str();
    fields["loads"] = loads.str();
    fields["tables"] = drivers.str();
    fields["runs"] = control.str();
    return spice::render(spice::read_template("driver_check"), fields);
}

std::vector<ReportRow> read_check_run(const Setup& setup, const std::vector<ArcTables>& arcs,
                                    const std::vector<liberty::Stage>& stages, const spice::RunResult& result)
{
    const kit::Header& header = setup.header;
    auto values = spice::measurements(result.output);
    std::vector<ReportRow> verdicts;
    for (std::size_t k = 0; k < arcs.size(); ++k) {
        const characterise::Arc& arc = arcs[k].arc;
        ReportRow verdict;
        verdict.related = arc.related_pin;
        verdict.output = arc.output_pin;
        verdict.outcome = Outcome::failed;
        UnseenPoint point = unseen_point(grid(arcs[k]).index1, grid(arcs[k]).index2);
        std::string where = "input slew " + picoseconds(point.slew * header.seconds_per_time_unit) + ", load " +
                            spice::short_number(point.load * header.farads_per_capacitance_unit * 1e15) + " fF";
        if (result.exit_code != 0) {
            verdict.detail = "check deck: ngspice exited with " + std::to_string(result.exit_code) + " in " +
                             result.folder.string() + spice::first_error(result.output);
            verdicts.push_back(verdict);
            continue;
        }
        try {
            std::vector<Figure> figures;
            for (bool output_rising : {true, false}) {
                if (!has_edge(arcs[k], output_rising))
                    continue;
                std::string name = run_name(k, output_rising);
                std::string edge = output_rising ? "rising output's " : "falling output's ";

                // keep the table's output inside its sweep, since pwl extrapolates past it
                double low = spice::require(values, "low_t" + name, result.output);
                double high = spice::require(values, "high_t" + name, result.output);
                const liberty::Stage& stage = stages[k];
                if (low < stage.output_voltage.front() || high > stage.output_voltage.back())
                    throw spice::RunFailed("the table's output went from " + spice::short_number(low) + " V to " +
                                           spice::short_number(high) + " V with the " + edge +
                                           "edge, outside the table's " +
                                           spice::short_number(stage.output_voltage.front()) + " V to " +
                                           spice::short_number(stage.output_voltage.back()) + " V");

                characterise::Outcome transistor = characterise::read_edge(header, values, "x" + name, result.output);
                characterise::Outcome table = characterise::read_edge(header, values, "t" + name, result.output);
                double unit = header.seconds_per_time_unit;
                figures.push_back({edge + "delay", table.delay * unit, transistor.delay * unit});
                figures.push_back({edge + "slew", table.slew * unit, transistor.slew * unit});
            }
            const Figure& worst = figures.at(worst_figure(figures));
            verdict.share = error_share(worst.table, worst.transistor);
            verdict.outcome = outcome_of(verdict.share);
            verdict.detail = where + "; worst is the " + worst.name + ", table " + picoseconds(worst.table) +
                             " against " + picoseconds(worst.transistor);
        } catch (const spice::RunFailed& failure) {
            verdict.share = std::nan("");
            verdict.detail = where + ": " + failure.what() + " in " + result.folder.string();
        }
        verdicts.push_back(verdict);
    }
    return verdicts;
}

std::vector<ReportRow> check_stages(spice::Pool& pool, const Setup& setup, const std::vector<ArcTables>& arcs,
                                  const std::vector<liberty::Stage>& stages, const std::filesystem::path& folder)
{
    std::string deck = check_deck(setup, arcs, stages);
    std::filesystem::remove_all(folder);
    spice::RunResult result = pool.run(folder, deck, characterise::deck_work(setup, "driver stages", static_cast<long>(arcs.size() * 2)));
    return read_check_run(setup, arcs, stages, result);
}

}
