// Cell characterisation
#include "characterise/cell.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <future>
#include <iostream>
#include <mutex>
#include <set>
#include <stdexcept>

#include "characterise/grid.hpp"
#include "spice/deck.hpp"

namespace epoxy::characterise {

namespace {

std::mutex print_lock;

void report(const Setup& setup, const std::string& text)
{
    std::lock_guard<std::mutex> guard(print_lock);
    std::cout << setup.kit->name << " " << setup.corner.name << " " << setup.cell.name << ": " << text << std::endl;
}

std::string lower_name(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// output slews of a load sweep with the fastest input, both edges, every state
struct Sweep {
    std::vector<double> loads;
    std::vector<double> worst_slew;   // NaN where a run failed
};

double log_interpolate(double x0, double y0, double x1, double y1, double y)
{
    double t = (std::log(y) - std::log(y0)) / (std::log(y1) - std::log(y0));
    return std::exp(std::log(x0) + t * (std::log(x1) - std::log(x0)));
}

Sweep sweep_loads(spice::Pool& pool, const Setup& setup, const Arc& arc, const Options& options,
                  const std::filesystem::path& folder)
{
    double dmt = setup.header.default_max_transition;
    double stop = ramp_seconds(setup.header, options.first_slew, true) + 10e-12 +
                  10 * dmt * setup.header.seconds_per_time_unit;

    Sweep sweep;
    sweep.loads = geometric(0.001e-12 / setup.header.farads_per_capacitance_unit,
                            10e-12 / setup.header.farads_per_capacitance_unit, 25);
    std::vector<Run> runs;
    for (double load : sweep.loads)
        for (std::size_t state = 0; state < arc.states.size(); ++state)
            for (bool rising : {true, false})
                runs.push_back({state, rising, options.first_slew, load, stop});
    auto outcomes = run_arc(pool, setup, arc, runs, folder);

    std::size_t per_load = arc.states.size() * 2;
    for (std::size_t k = 0; k < sweep.loads.size(); ++k) {
        double worst = 0;
        for (std::size_t m = 0; m < per_load; ++m) {
            const Outcome& outcome = outcomes[k * per_load + m];
            worst = outcome.ok ? std::max(worst, outcome.slew) : std::nan("");
            if (!outcome.ok)
                break;
        }
        sweep.worst_slew.push_back(worst);
    }
    return sweep;
}

double estimated_slew(const Sweep& sweep, double load)
{
    for (std::size_t k = 0; k + 1 < sweep.loads.size(); ++k) {
        if (load > sweep.loads[k + 1])
            continue;
        double y0 = sweep.worst_slew[k], y1 = sweep.worst_slew[k + 1];
        if (std::isnan(y0) || std::isnan(y1))
            break;
        if (load <= sweep.loads[k])
            return y0;
        double t = (std::log(load) - std::log(sweep.loads[k])) / (std::log(sweep.loads[k + 1]) - std::log(sweep.loads[k]));
        return std::exp(std::log(y0) + t * (std::log(y1) - std::log(y0)));
    }
    throw std::runtime_error("load " + std::to_string(load) + " lies past the simulated sweep");
}

// window: the ramp, then six estimated output slews to settle
double stop_seconds(const Setup& setup, const Sweep& sweep, double slew, double load)
{
    double ramp = std::max(ramp_seconds(setup.header, slew, true), ramp_seconds(setup.header, slew, false));
    return 10e-12 + ramp + 6 * estimated_slew(sweep, load) * setup.header.seconds_per_time_unit + 50e-12;
}

struct Combination {
    std::size_t state;
    bool input_rising;
};

// every state and input edge that gives each output edge
std::vector<Combination> combinations(const Arc& arc, bool output_rising)
{
    std::vector<Combination> list;
    for (std::size_t state = 0; state < arc.states.size(); ++state)
        for (bool rising : {true, false})
            if ((rising != arc.states[state].inverting) == output_rising)
                list.push_back({state, rising});
    return list;
}

struct Results {
    std::map<std::tuple<double, double, std::size_t, bool>, Outcome> outcomes;
};

// per point, the slowest combination's delay and slew, and which combination it was
void pick(const Arc& arc, const Results& results, const std::set<Point>& points, bool output_rising,
          Samples& delay, Samples& slew, std::map<Point, int>& picked)
{
    auto list = combinations(arc, output_rising);
    for (const Point& point : points) {
        std::vector<double> delays;
        std::vector<const Outcome*> chosen;
        for (const Combination& combination : list) {
            const Outcome& outcome =
                results.outcomes.at({point.first, point.second, combination.state, combination.input_rising});
            delays.push_back(outcome.delay);
            chosen.push_back(&outcome);
        }
        std::size_t slowest_index = slowest(delays);
        delay[point] = chosen[slowest_index]->delay;
        slew[point] = chosen[slowest_index]->slew;
        picked[point] = static_cast<int>(slowest_index);
    }
}

ArcTables characterise_arc(spice::Pool& pool, const Setup& setup, const Arc& arc, const Options& options,
                           double max_capacitance, const Sweep& sweep, const std::filesystem::path& folder)
{
    ArcTables tables;
    tables.arc = arc;
    std::vector<double> index1 = geometric(options.first_slew, setup.header.default_max_transition, options.axis_points);
    std::vector<double> index2 = geometric(options.first_load, max_capacitance, options.axis_points);
    Results results;
    std::set<Point> known;

    // simulate the points not yet known in one deck; false when a run failed
    auto simulate = [&](const std::vector<Point>& wanted, const std::string& name) {
        std::vector<Run> runs;
        for (const Point& point : wanted) {
            if (known.count(point))
                continue;
            known.insert(point);
            for (std::size_t state = 0; state < arc.states.size(); ++state)
                for (bool rising : {true, false})
                    runs.push_back({state, rising, point.first, point.second,
                                    stop_seconds(setup, sweep, point.first, point.second)});
        }
        if (runs.empty())
            return true;
        auto outcomes = run_arc(pool, setup, arc, runs, folder / name);
        tables.simulated += static_cast<int>(runs.size());
        for (std::size_t k = 0; k < runs.size(); ++k) {
            if (!outcomes[k].ok) {
                tables.reason = arc.related_pin + " to " + arc.output_pin + ": " + outcomes[k].reason;
                return false;
            }
            results.outcomes[{runs[k].slew, runs[k].load, runs[k].state, runs[k].input_rising}] = outcomes[k];
        }
        return true;
    };

    Samples rise_delay, rise_slew, fall_delay, fall_slew;
    std::map<Point, int> rise_picked, fall_picked;
    auto quantities = [&] {
        rise_delay.clear(), rise_slew.clear(), fall_delay.clear(), fall_slew.clear();
        rise_picked.clear(), fall_picked.clear();
        pick(arc, results, known, true, rise_delay, rise_slew, rise_picked);
        pick(arc, results, known, false, fall_delay, fall_slew, fall_picked);
        std::vector<Samples> list;
        for (Samples* samples : {&rise_delay, &rise_slew, &fall_delay, &fall_slew})
            if (!samples->empty())
                list.push_back(*samples);
        return list;
    };

    for (int round = 0;; ++round) {
        // simulate grid points and edge midpoints
        std::vector<Point> wanted;
        for (double x : index1)
            for (double y : index2)
                wanted.push_back({x, y});
        for (const Point& point : edge_points(index1, index2))
            wanted.push_back(point);
        std::size_t before = known.size();
        if (!simulate(wanted, "round" + std::to_string(round)))
            return tables;
        if (known.size() == before)
            throw std::logic_error("refinement split an interval but found no new point");

        // simulate the centres that their edges do not clear, and those where the picked state changes
        std::vector<Point> centres = centres_to_simulate(index1, index2, quantities(), options.tolerance);
        for (const std::map<Point, int>* picked : {&rise_picked, &fall_picked})
            if (!picked->empty())
                for (const Point& point : centres_with_mixed_labels(index1, index2, *picked))
                    centres.push_back(point);
        if (!simulate(centres, "round" + std::to_string(round) + "_centres"))
            return tables;

        // refine against every table
        std::vector<Samples> measured = quantities();
        Split split = refine(index1, index2, measured, options.tolerance, options.axis_limit);
        if (split.index1.size() == index1.size() && split.index2.size() == index2.size()) {
            if (!rise_delay.empty()) {
                tables.cell_rise = table_from(index1, index2, rise_delay);
                tables.rise_transition = table_from(index1, index2, rise_slew);
            }
            if (!fall_delay.empty()) {
                tables.cell_fall = table_from(index1, index2, fall_delay);
                tables.fall_transition = table_from(index1, index2, fall_slew);
            }
            tables.residual_miss = split.worst;
            tables.trials = tables.simulated - static_cast<int>(index1.size() * index2.size() * arc.states.size() * 2);
            tables.ok = true;
            return tables;
        }
        index1 = split.index1;
        index2 = split.index2;
    }
}


}

double load_at_slew(const std::vector<double>& loads, const std::vector<double>& slews, double limit)
{
    if (loads.size() != slews.size())
        throw std::invalid_argument("sweep loads and slews differ in length");
    for (std::size_t k = 0; k + 1 < loads.size(); ++k) {
        if (std::isnan(slews[k]) || std::isnan(slews[k + 1]))
            break;
        if (slews[k] <= limit && slews[k + 1] >= limit)
            return log_interpolate(loads[k], slews[k], loads[k + 1], slews[k + 1], limit);
    }
    throw std::runtime_error("no simulated pair of loads brackets the slew limit");
}

CellResult characterise_cell(spice::Pool& pool, const Setup& setup, const Options& options,
                             const std::filesystem::path& folder)
{
    CellResult result;
    result.cell = setup.cell.name;
    std::vector<Arc> arcs = combinational_arcs(setup.cell);
    if (arcs.empty()) {
        result.failures.push_back("no combinational arc");
        return result;
    }

    // sweep loads for each arc at once
    std::vector<std::future<Sweep>> pending;
    for (const Arc& arc : arcs) {
        std::string name = "sweep_" + lower_name(arc.related_pin) + "_" + lower_name(arc.output_pin);
        pending.push_back(std::async(std::launch::async, [&, name] {
            return sweep_loads(pool, setup, arc, options, folder / name);
        }));
    }
    std::vector<Sweep> sweeps;
    for (auto& future : pending)
        sweeps.push_back(future.get());

    // take max_capacitance per output at default_max_transition
    for (std::size_t k = 0; k < arcs.size(); ++k) {
        try {
            double load = load_at_slew(sweeps[k].loads, sweeps[k].worst_slew, setup.header.default_max_transition);
            auto found = result.max_capacitance.find(arcs[k].output_pin);
            if (found == result.max_capacitance.end() || load < found->second)
                result.max_capacitance[arcs[k].output_pin] = load;
        } catch (const std::exception& error) {
            result.failures.push_back("max_capacitance of " + arcs[k].output_pin + " from " + arcs[k].related_pin +
                                      ": " + error.what());
        }
    }
    if (!result.failures.empty())
        return result;
    report(setup, "max_capacitance found");

    // characterise arcs at once
    std::vector<std::future<ArcTables>> running;
    for (std::size_t k = 0; k < arcs.size(); ++k) {
        std::string name = "arc_" + lower_name(arcs[k].related_pin) + "_" + lower_name(arcs[k].output_pin);
        running.push_back(std::async(std::launch::async, [&, k, name] {
            return characterise_arc(pool, setup, arcs[k], options, result.max_capacitance.at(arcs[k].output_pin),
                                    sweeps[k], folder / name);
        }));
    }
    for (std::size_t k = 0; k < arcs.size(); ++k) {
        ArcTables tables = running[k].get();
        if (!tables.ok)
            result.failures.push_back(tables.reason);
        else
            report(setup, arcs[k].related_pin + " to " + arcs[k].output_pin + ": " +
                              std::to_string(tables.cell_rise.index1.size()) + " x " +
                              std::to_string(tables.cell_rise.index2.size()) + " points, " +
                              std::to_string(tables.simulated) + " runs, " + std::to_string(tables.trials) +
                              " of them at points left out, largest midpoint miss " +
                              spice::short_number(tables.residual_miss) + " of the refinement tolerance" +
                              (tables.residual_miss > 1 ? " (axis limit reached)" : ""));
        result.arcs.push_back(std::move(tables));
    }

    // measure pin capacitance with each input's first sensitising state
    double slew = std::sqrt(options.first_slew * setup.header.default_max_transition);
    for (const std::string& pin : input_pins(setup.cell)) {
        std::map<std::string, bool> levels;
        std::size_t arc_index = arcs.size();
        for (std::size_t k = 0; k < arcs.size(); ++k)
            if (arcs[k].related_pin == pin) {
                levels = arcs[k].states.front().levels;
                arc_index = k;
                break;
            }
        if (arc_index == arcs.size())
            for (const std::string& other : input_pins(setup.cell))
                if (other != pin)
                    levels[other] = false;
        const Sweep& sweep = sweeps[arc_index == arcs.size() ? 0 : arc_index];
        double stop = stop_seconds(setup, sweep, slew, options.first_load);
        try {
            auto values = run_capacitance(pool, setup, options.first_load,
                                          {{pin, levels, true, slew, stop}, {pin, levels, false, slew, stop}},
                                          folder / ("capacitance_" + lower_name(pin)));
            result.capacitances.push_back({pin, values[0], values[1]});
        } catch (const std::exception& error) {
            result.failures.push_back("capacitance of " + pin + ": " + error.what());
        }
    }

    result.ok = result.failures.empty();
    return result;
}

liberty::CellTables cell_tables(const CellResult& result)
{
    if (!result.ok)
        throw std::invalid_argument(result.cell + " failed characterisation and cannot be written");
    liberty::CellTables tables;
    tables.capacitances = result.capacitances;
    tables.max_capacitance = result.max_capacitance;
    for (const ArcTables& arc : result.arcs) {
        liberty::TimingArc timing;
        timing.related_pin = arc.arc.related_pin;
        timing.output_pin = arc.arc.output_pin;
        timing.timing_sense = arc.arc.timing_sense;
        timing.several_states = arc.arc.states.size() > 1;
        timing.cell_rise = arc.cell_rise;
        timing.rise_transition = arc.rise_transition;
        timing.cell_fall = arc.cell_fall;
        timing.fall_transition = arc.fall_transition;
        timing.stage = arc.stage;
        tables.arcs.push_back(std::move(timing));
    }
    return tables;
}

}
