// Transient solver on SPEF networks
#include "solver/solver.hpp"

#include <algorithm>
#include <cstdio>
#include <deque>
#include <limits>

#include <Eigen/Dense>
#include <Eigen/SparseLU>

#include "solver/network.hpp"
#include "wire/elmore.hpp"
#include "spice/deck.hpp"

namespace epoxy::solver {

namespace {

constexpr long max_steps = 4'000'000;
constexpr int newton_iterations = 50;
constexpr double newton_volts = 1e-6;
constexpr double newton_amperes = 1e-12;

std::string format_time(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4g ns", seconds * 1e9);
    return text;
}

// the largest and smallest value over the last few samples
class SlidingRange {
public:
    explicit SlidingRange(long span) : span(span) {}

    void add(long index, double value)
    {
        while (!highest.empty() && highest.back().second <= value)
            highest.pop_back();
        while (!lowest.empty() && lowest.back().second >= value)
            lowest.pop_back();
        highest.emplace_back(index, value);
        lowest.emplace_back(index, value);
        while (highest.front().first < index - span)
            highest.pop_front();
        while (lowest.front().first < index - span)
            lowest.pop_front();
    }

    double range() const { return highest.front().second - lowest.front().second; }

private:
    long span;
    std::deque<std::pair<long, double>> highest;
    std::deque<std::pair<long, double>> lowest;
};

// the last crossing of one level in the switching direction
struct Crossing {
    double level = 0;
    double last = NAN;
};

struct Probe {
    const NetNodes* net = nullptr;
    bool switching = false;
    int direction = 0;              // +1 rising, -1 falling
    double final_level = 0;         // of a driven net
    Crossing lower, middle, upper;
    std::vector<double> values;     // the far end at every step
};

double crossing_time(double time, double step, double before, double after, double level)
{
    return time - step + step * (level - before) / (after - before);
}

// records a crossing in the probe's direction; returns whether any crossing happened
bool watch(Crossing& crossing, int direction, double time, double step, double before, double after)
{
    bool was_above = before >= crossing.level;
    bool is_above = after >= crossing.level;
    if (was_above == is_above)
        return false;
    if (is_above == (direction > 0))
        crossing.last = crossing_time(time, step, before, after, crossing.level);
    return true;
}

void measure_glitch(NetResult& result, const std::vector<double>& values, double initial, double step)
{
    std::size_t peak = 0;
    for (std::size_t index = 1; index < values.size(); ++index)
        if (std::fabs(values[index] - initial) > std::fabs(values[peak] - initial))
            peak = index;
    double height = values[peak] - initial;
    result.glitch_height = height;
    result.glitch_time = peak * step;
    if (height == 0)
        return;

    // find half height either side
    double half = initial + height / 2;
    auto beyond = [&](std::size_t index) { return (values[index] - half) * height > 0; };
    std::size_t before = peak;
    while (before > 0 && beyond(before - 1))
        --before;
    std::size_t after = peak;
    while (after + 1 < values.size() && beyond(after + 1))
        ++after;
    if (before == 0 || after + 1 == values.size())
        return;
    double rise = crossing_time(before * step, step, values[before - 1], values[before], half);
    double fall = crossing_time((after + 1) * step, step, values[after], values[after + 1], half);
    result.glitch_width = fall - rise;
}

// Newton on the table currents. The table currents enter the linear network only at the
// driver nodes, so a step's solution is x0 + W c, with x0 the solution without them, c the
// currents and W the columns of the inverse at the driver nodes. Each iteration is then the
// full network's Newton iteration, solved on the few driver nodes without refactorising.
class TableNewton {
public:
    explicit TableNewton(const Network& network)
    {
        for (const NetNodes& entry : network.nets)
            if (entry.table)
                tables.push_back(&entry);
    }

    bool empty() const { return tables.empty(); }

    // columns of the inverse at the driver nodes, after every factorisation
    template <typename Solver>
    void prepare(const Solver& solver, int size)
    {
        const int count = static_cast<int>(tables.size());
        columns.resize(size, count);
        Eigen::VectorXd unit(size);
        for (int which = 0; which < count; ++which) {
            unit.setZero();
            unit[tables[which]->driver] = 1;
            columns.col(which) = solver.solve(unit);
        }
        coupling.resize(count, count);
        for (int row = 0; row < count; ++row)
            coupling.row(row) = columns.row(tables[row]->driver);
    }

    // turns the solution without table currents into the step's solution
    void solve(Eigen::VectorXd& solution, const Eigen::VectorXd& previous, double time) const
    {
        const int count = static_cast<int>(tables.size());
        Eigen::VectorXd unloaded(count), level(count), current(count), slope(count), injected(count);
        Eigen::VectorXd iterate = previous, next;
        for (int which = 0; which < count; ++which) {
            unloaded[which] = solution[tables[which]->driver];
            level[which] = previous[tables[which]->driver];
        }
        sample(level, time, current, slope);

        double worst_change = NAN, worst_residual = NAN;
        int worst = 0;
        for (int iteration = 1; iteration <= newton_iterations; ++iteration) {
            // solve the linearised currents on the driver nodes
            Eigen::MatrixXd matrix = Eigen::MatrixXd::Identity(count, count) - coupling * slope.asDiagonal();
            Eigen::VectorXd right = unloaded + coupling * (current - slope.cwiseProduct(level));
            Eigen::FullPivLU<Eigen::MatrixXd> decomposition(matrix);
            if (!decomposition.isInvertible())
                throw NewtonFailed("net " + tables.front()->net->name + ": the linearised table currents make the "
                                   "network singular at " + format_time(time));
            Eigen::VectorXd solved = decomposition.solve(right);
            injected = current + slope.cwiseProduct(solved - level);
            next = solution + columns * injected;

            // judge the change at every node and the residual at every driver node
            level = solved;
            sample(level, time, current, slope);
            Eigen::VectorXd residual = (injected - current).cwiseAbs();
            worst_change = (next - iterate).cwiseAbs().maxCoeff();
            worst_residual = residual.maxCoeff();
            iterate.swap(next);
            if (worst_change < newton_volts && worst_residual < newton_amperes) {
                solution.swap(iterate);
                return;
            }

            // name the table furthest from converging
            double score = -1;
            for (int which = 0; which < count; ++which) {
                int driver = tables[which]->driver;
                double own = std::max(std::fabs(iterate[driver] - next[driver]) / newton_volts,
                                      residual[which] / newton_amperes);
                if (own > score) {
                    score = own;
                    worst = which;
                }
            }
        }
        throw NewtonFailed("net " + tables[worst]->net->name + ": Newton did not converge at " + format_time(time)
                           + " within " + std::to_string(newton_iterations) + " iterations (last change "
                           + spice::short_number(worst_change) + " V, last residual "
                           + spice::short_number(worst_residual) + " A, limits 1e-06 V and 1e-12 A)");
    }

private:
    void sample(const Eigen::VectorXd& level, double time, Eigen::VectorXd& current, Eigen::VectorXd& slope) const
    {
        for (std::size_t which = 0; which < tables.size(); ++which) {
            const TableDrive& table = *tables[which]->table;
            double input = table.input.at(time);
            try {
                liberty::Stage::Sample point = table.stage->at(input, level[which]);
                current[which] = point.current;
                slope[which] = point.d_output;
            } catch (const liberty::OutsideTable& error) {
                throw liberty::OutsideTable("net " + tables[which]->net->name + " at " + format_time(time) + ": "
                                           + error.what());
            }
        }
    }

    std::vector<const NetNodes*> tables;
    Eigen::MatrixXd columns;
    Eigen::MatrixXd coupling;
};

// a table drive's stage error with the net's name
template <typename Call>
auto naming(const TableDrive& table, Call call)
{
    try {
        return call();
    } catch (const liberty::OutsideTable& error) {
        throw liberty::OutsideTable("table drive of net " + table.net + ": " + error.what());
    } catch (const std::exception& error) {
        throw std::runtime_error("table drive of net " + table.net + ": " + error.what());
    }
}

}

Method method_from_name(const std::string& name)
{
    if (name == "be")
        return Method::BackwardEuler;
    if (name == "trap")
        return Method::Trapezoidal;
    throw std::invalid_argument("unknown integration method '" + name + "' (be or trap)");
}

std::string method_name(Method method)
{
    return method == Method::BackwardEuler ? "be" : "trap";
}

Thresholds thresholds_from_header(const kit::Header& header, double vdd)
{
    auto same = [&](double rise, double fall, const char* name) {
        if (rise != fall)
            throw std::runtime_error(std::string("library ") + header.library_name + " has " + name + " rise "
                                     + spice::short_number(rise) + " but fall " + spice::short_number(fall)
                                     + "; the solver takes one value for both edges");
    };
    same(header.input_threshold_rise, header.input_threshold_fall, "input_threshold_pct");
    same(header.output_threshold_rise, header.output_threshold_fall, "output_threshold_pct");
    same(header.slew_lower_rise, header.slew_lower_fall, "slew_lower_threshold_pct");
    same(header.slew_upper_rise, header.slew_upper_fall, "slew_upper_threshold_pct");
    if (header.input_threshold_rise != header.output_threshold_rise)
        throw std::runtime_error("library " + header.library_name + " has input threshold "
                                 + spice::short_number(header.input_threshold_rise) + "% but output threshold "
                                 + spice::short_number(header.output_threshold_rise) + "%");

    Thresholds thresholds;
    thresholds.vdd = vdd;
    thresholds.delay_pct = header.output_threshold_rise;
    thresholds.slew_lower_pct = header.slew_lower_rise;
    thresholds.slew_upper_pct = header.slew_upper_rise;
    thresholds.slew_derate = header.slew_derate;
    if (!(vdd > 0))
        throw std::runtime_error("supply of " + spice::short_number(vdd) + " V for library " + header.library_name);
    if (!(thresholds.slew_lower_pct > 0 && thresholds.slew_lower_pct < thresholds.delay_pct
          && thresholds.delay_pct < thresholds.slew_upper_pct && thresholds.slew_upper_pct < 100))
        throw std::runtime_error("library " + header.library_name + " has thresholds out of order: slew "
                                 + spice::short_number(thresholds.slew_lower_pct) + "% to "
                                 + spice::short_number(thresholds.slew_upper_pct) + "%, delay "
                                 + spice::short_number(thresholds.delay_pct) + "%");
    if (!(thresholds.slew_derate > 0 && thresholds.slew_derate <= 1))
        throw std::runtime_error("library " + header.library_name + " has slew_derate_from_library "
                                 + spice::short_number(thresholds.slew_derate));
    return thresholds;
}

double ramp_duration(double slew, const Thresholds& thresholds)
{
    double span = (thresholds.slew_upper_pct - thresholds.slew_lower_pct) / 100;
    if (!(span > 0) || !(thresholds.slew_derate > 0))
        throw std::invalid_argument("thresholds give no slew span");
    if (!(slew >= 0) || !std::isfinite(slew))
        throw std::invalid_argument("slew of " + spice::short_number(slew) + " s");
    return slew * thresholds.slew_derate / span;
}

double Ramp::at(double time) const
{
    if (time <= start)
        return from;
    if (time >= start + duration)
        return to;
    return from + (to - from) * (time - start) / duration;
}

bool output_rising(const TableDrive& table)
{
    const Ramp& input = table.input;
    if (input.to != input.from)
        return (input.to > input.from) != table.stage->inverting;
    return table.stage->rest_level(input.from) > table.stage->vdd / 2;
}

double internal_delay(const TableDrive& table)
{
    bool rising = output_rising(table);
    const liberty::Stage& stage = *table.stage;
    return std::log(2.0) * liberty::table_resistance(stage, rising) * (stage.output_cap + stage.miller(rising));
}

Window window_for(const wire::Spef& network, const Stimulus& stimulus)
{
    std::map<std::string, const Drive*> drives = drives_by_net(network, stimulus);
    std::map<std::string, const TableDrive*> tables = tables_by_net(network, stimulus);
    if (drives.empty() && tables.empty())
        throw std::runtime_error("no net is driven, so there is no window to estimate");

    double last_ramp = 0;
    double tau = 0;
    for (const wire::Net& net : network.nets) {
        auto drive = drives.find(net.name);
        auto table = tables.find(net.name);
        double resistance = 0;
        double stage_farads = 0;
        if (drive != drives.end()) {
            last_ramp = std::max(last_ramp, drive->second->ramp.start + drive->second->ramp.duration);
            resistance = drive->second->resistance;
        } else if (table != tables.end()) {
            const TableDrive& found = *table->second;
            double delay = naming(found, [&] { return internal_delay(found); });
            last_ramp = std::max(last_ramp, found.input.start + found.input.duration + delay);
            resistance = naming(found, [&] { return liberty::table_resistance(*found.stage, output_rising(found)); });
            stage_farads = found.stage->output_cap + found.stage->miller(naming(found, [&] { return output_rising(found); }));
        } else {
            continue;
        }

        // keep loads on this net's nodes
        std::map<std::string, double> extra;
        for (const auto& [node, farads] : stimulus.loads) {
            bool own = false;
            for (const wire::Capacitor& capacitor : net.capacitors)
                own = own || capacitor.node == node;
            for (const wire::Connection& connection : net.connections)
                own = own || connection.node == node;
            for (const wire::Resistor& resistor : net.resistors)
                own = own || resistor.from == node || resistor.to == node;
            if (own)
                extra[node] += farads;
        }
        // the stage's own capacitance loads its driver node
        if (stage_farads > 0)
            extra[net.driver().node] += stage_farads;
        tau = std::max(tau, wire::elmore_delay(net, far_end(net).node, resistance, 2, extra));
    }

    Window window;
    window.tau = tau;
    window.end = last_ramp + 4 * std::log(5.0) * tau;
    window.step = std::max(0.25e-12, window.end / 200000);
    return window;
}

const NetResult& Result::net(const std::string& name) const
{
    for (const NetResult& result : nets)
        if (result.net == name)
            return result;
    throw std::out_of_range("the result has no net " + name);
}

Result simulate(const wire::Spef& spef, const Stimulus& stimulus, Mode mode, Method method,
                const Thresholds& thresholds, std::optional<Window> chosen)
{
    Network network = assemble(spef, stimulus);
    Window window = chosen ? *chosen : window_for(spef, stimulus);
    if (!(window.step > 0) || !(window.end >= window.step) || !(window.tau >= 0) || !std::isfinite(window.end))
        throw std::runtime_error("window ends at " + spice::short_number(window.end) + " s with a step of "
                                 + spice::short_number(window.step) + " s and tau " + spice::short_number(window.tau) + " s");
    long steps = static_cast<long>(std::floor(window.end / window.step * (1 + 1e-12)));
    if (steps > max_steps)
        throw std::runtime_error("window of " + spice::short_number(window.end) + " s at a step of "
                                 + spice::short_number(window.step) + " s takes " + std::to_string(steps)
                                 + " steps, more than " + std::to_string(max_steps));
    if (!(thresholds.vdd > 0) || !(thresholds.slew_lower_pct > 0)
        || !(thresholds.slew_lower_pct < thresholds.delay_pct) || !(thresholds.delay_pct < thresholds.slew_upper_pct)
        || !(thresholds.slew_upper_pct < 100) || !(thresholds.slew_derate > 0))
        throw std::runtime_error("thresholds out of order: supply " + spice::short_number(thresholds.vdd) + " V, slew "
                                 + spice::short_number(thresholds.slew_lower_pct) + "% to "
                                 + spice::short_number(thresholds.slew_upper_pct) + "%, delay "
                                 + spice::short_number(thresholds.delay_pct) + "%, derate "
                                 + spice::short_number(thresholds.slew_derate));
    const double vdd = thresholds.vdd;
    const double step = window.step;

    // set up probes
    std::vector<Probe> probes;
    double last_ramp = 0;
    int switching = 0;
    for (const NetNodes& entry : network.nets) {
        Probe probe;
        probe.net = &entry;
        probe.values.reserve(steps + 1);
        probe.values.push_back(entry.initial);
        const Ramp* ramp = entry.drive ? &entry.drive->ramp : entry.table ? &entry.table->input : nullptr;
        if (ramp) {
            // a table drive's output lags its input by the stage's own delay
            double lag = entry.table ? naming(*entry.table, [&] { return internal_delay(*entry.table); }) : 0;
            last_ramp = std::max(last_ramp, ramp->start + ramp->duration + lag);
            probe.final_level = entry.final;
            probe.switching = ramp->to != ramp->from;
            probe.direction = entry.final > entry.initial ? 1 : -1;
        }
        probe.lower.level = vdd * thresholds.slew_lower_pct / 100;
        probe.middle.level = vdd * thresholds.delay_pct / 100;
        probe.upper.level = vdd * thresholds.slew_upper_pct / 100;
        auto spans = [&](double from, double to) {
            return std::min(from, to) < probe.lower.level && std::max(from, to) > probe.upper.level;
        };
        if (probe.switching) {
            ++switching;
            if (mode == Mode::Switching && !spans(ramp->from, ramp->to))
                throw std::runtime_error(std::string(entry.table ? "table drive" : "drive") + " of net "
                                         + entry.net->name + " ramps from " + spice::short_number(ramp->from) + " V to "
                                         + spice::short_number(ramp->to) + " V, which does not span the thresholds "
                                         + spice::short_number(probe.lower.level) + " V to "
                                         + spice::short_number(probe.upper.level) + " V");
            if (mode == Mode::Switching && !spans(entry.initial, entry.final))
                throw std::runtime_error("table drive of net " + entry.net->name + " moves its output from rest at "
                                         + spice::short_number(entry.initial) + " V to rest at "
                                         + spice::short_number(entry.final) + " V, which does not span the thresholds "
                                         + spice::short_number(probe.lower.level) + " V to "
                                         + spice::short_number(probe.upper.level) + " V");
        }
        probes.push_back(std::move(probe));
    }
    if (mode == Mode::Switching && switching == 0)
        throw std::runtime_error("switching run with no switching net");
    if (mode == Mode::Glitch && switching == static_cast<int>(probes.size()))
        throw std::runtime_error("glitch run with no quiet net: every net of the network switches");

    // build both matrices on one pattern
    using Matrix = Eigen::SparseMatrix<double>;
    const int size = network.unknowns;
    auto combine = [&](double scale) {
        std::vector<Eigen::Triplet<double>> entries = network.conductance;
        for (const Eigen::Triplet<double>& entry : network.capacitance)
            entries.emplace_back(entry.row(), entry.col(), entry.value() * scale);
        Matrix matrix(size, size);
        matrix.setFromTriplets(entries.begin(), entries.end());
        matrix.makeCompressed();
        return matrix;
    };
    Matrix capacitance(size, size);
    capacitance.setFromTriplets(network.capacitance.begin(), network.capacitance.end());
    capacitance.makeCompressed();

    Eigen::SparseLU<Matrix, Eigen::COLAMDOrdering<int>> solver;
    Matrix euler = combine(1 / step);
    solver.analyzePattern(euler);
    solver.factorize(euler);
    if (solver.info() != Eigen::Success)
        throw std::runtime_error("network matrix is singular: " + solver.lastErrorMessage());
    TableNewton newton(network);
    if (!newton.empty())
        newton.prepare(solver, size);

    // start from the DC state
    Eigen::VectorXd state = Eigen::VectorXd::Zero(size);
    for (const NetNodes& entry : network.nets) {
        for (int node : entry.nodes)
            state[node] = entry.initial;
        if (entry.table)
            state[entry.input] = entry.table->input.from;
    }
    Eigen::VectorXd current = Eigen::VectorXd::Zero(size);   // capacitor current into each node
    Eigen::VectorXd right(size), next(size), change(size);
    Eigen::VectorXd charge = capacitance * state;

    // prepare the stop rules
    const long tau_steps = static_cast<long>(std::ceil(window.tau / step));
    std::vector<SlidingRange> movement(probes.size(), SlidingRange(tau_steps));
    for (std::size_t index = 0; index < probes.size(); ++index)
        movement[index].add(0, probes[index].values[0]);
    double last_crossing = NAN;
    double ready_since = NAN;
    bool stopped = false;
    bool trapezoidal = false;
    long taken = 0;
    double time = 0;

    for (long index = 1; index <= steps; ++index) {
        time = index * step;

        // switch to trapezoidal after one Euler step
        if (index == 2 && method == Method::Trapezoidal) {
            solver.factorize(combine(2 / step));
            if (solver.info() != Eigen::Success)
                throw std::runtime_error("network matrix is singular: " + solver.lastErrorMessage());
            if (!newton.empty())
                newton.prepare(solver, size);
            trapezoidal = true;
        }

        // solve one step
        double scale = trapezoidal ? 2 / step : 1 / step;
        right = scale * charge;
        if (trapezoidal)
            right += current;
        for (const Source& source : network.sources) {
            double level = source.ramp->at(time);
            if (source.branch < 0)
                right[source.node] += source.conductance * level;
            else
                right[source.branch] = level;
        }
        next = solver.solve(right);
        if (!newton.empty())
            newton.solve(next, state, time);
        change.noalias() = capacitance * next;
        change -= charge;
        charge += change;
        if (trapezoidal)
            current = scale * change - current;
        else
            current = scale * change;
        state.swap(next);
        taken = index;

        // track far ends
        for (std::size_t which = 0; which < probes.size(); ++which) {
            Probe& probe = probes[which];
            double before = probe.values.back();
            double after = state[probe.net->far];
            probe.values.push_back(after);
            movement[which].add(index, after);
            if (!probe.switching)
                continue;
            bool crossed = watch(probe.lower, probe.direction, time, step, before, after);
            crossed = watch(probe.middle, probe.direction, time, step, before, after) || crossed;
            crossed = watch(probe.upper, probe.direction, time, step, before, after) || crossed;
            if (crossed && mode == Mode::Switching)
                last_crossing = std::isnan(last_crossing) ? time : std::max(last_crossing, time);
        }

        // judge the stop rules
        bool ready = true;
        for (std::size_t which = 0; which < probes.size() && ready; ++which) {
            const Probe& probe = probes[which];
            double level = probe.values.back();
            if (probe.net->drive || probe.net->table)
                ready = std::fabs(level - probe.final_level) <= 0.01 * vdd;
            if (mode == Mode::Switching && probe.switching)
                ready = ready && !std::isnan(probe.lower.last) && !std::isnan(probe.middle.last)
                        && !std::isnan(probe.upper.last);
            if (mode == Mode::Glitch && !probe.switching)
                ready = ready && index >= tau_steps && movement[which].range() < 0.01 * vdd;
        }
        // Hold a glitch run 5 tau past the last ramp. A held victim sits on a plateau that moves
        // less than 1% of VDD during a slow ramp, and it must be seen falling back so that its width
        // is measured rather than cut; 5 tau still lies inside the window's 4 ln 5 tau.
        if (mode == Mode::Glitch)
            ready = ready && time >= last_ramp + 5 * window.tau;
        if (!ready) {
            ready_since = NAN;
            continue;
        }
        if (std::isnan(ready_since))
            ready_since = time;
        if (mode == Mode::Glitch || time >= last_crossing + 5 * window.tau) {
            stopped = true;
            break;
        }
    }

    // name what is missing at the end
    if (std::isnan(ready_since)) {
        std::string missing;
        for (const Probe& probe : probes) {
            const std::string where = "net " + probe.net->net->name + " far end " + probe.net->far_node;
            const char* sense = probe.direction > 0 ? "rising" : "falling";
            double level = probe.values.back();
            if (mode == Mode::Switching && probe.switching) {
                const Crossing* order[] = {&probe.lower, &probe.middle, &probe.upper};
                if (probe.direction < 0)
                    std::swap(order[0], order[2]);
                for (const Crossing* crossing : order)
                    if (std::isnan(crossing->last)) {
                        missing = where + " has not crossed " + spice::short_number(crossing->level) + " V " + sense;
                        break;
                    }
            }
            if (missing.empty() && (probe.net->drive || probe.net->table)
                && std::fabs(level - probe.final_level) > 0.01 * vdd)
                missing = where + " has not settled within 1% of VDD of " + spice::short_number(probe.final_level)
                          + " V (at " + spice::short_number(level) + " V)";
            if (missing.empty() && mode == Mode::Glitch && !probe.switching)
                missing = where + " still moves (" + spice::short_number(movement[&probe - probes.data()].range() * 1e3)
                          + " mV over the last " + format_time(window.tau) + ")";
            if (!missing.empty())
                break;
        }
        if (missing.empty())
            missing = "the last ramp and 5 tau after it end at " + format_time(last_ramp + 5 * window.tau);
        throw WindowExceeded("window exceeded: " + missing + " by " + format_time(time));
    }

    // measure far ends
    Result result;
    result.window = window;
    result.steps = taken;
    result.stopped_at = time;
    result.measured_at = ready_since;
    result.tail_cut = !stopped;
    for (const Probe& probe : probes) {
        NetResult net;
        net.net = probe.net->net->name;
        net.far_node = probe.net->far_node;
        net.switching = probe.switching;
        net.final_level = probe.values.back();
        if (probe.switching) {
            const Ramp& ramp = probe.net->drive ? probe.net->drive->ramp : probe.net->table->input;
            double driven = ramp.duration > 0
                                ? ramp.start + ramp.duration * (probe.middle.level - ramp.from) / (ramp.to - ramp.from)
                                : ramp.start;
            net.delay = probe.middle.last - driven;
            net.slew = probe.direction * (probe.upper.last - probe.lower.last) / thresholds.slew_derate;
            const double crossings[] = {probe.lower.last, probe.middle.last, probe.upper.last};
            for (double crossing : crossings)
                if (!std::isnan(crossing))
                    net.last_crossing = std::isnan(net.last_crossing) ? crossing : std::max(net.last_crossing, crossing);
        } else {
            measure_glitch(net, probe.values, probe.net->initial, step);
        }
        result.nets.push_back(std::move(net));
    }
    return result;
}

}
