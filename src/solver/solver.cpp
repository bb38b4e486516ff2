// Transient solver on SPEF networks
#include "solver/solver.hpp"

#include <algorithm>
#include <array>
#include <cstdio>
#include <deque>
#include <limits>
#include <set>

#include <Eigen/Dense>
#include <Eigen/OrderingMethods>
#include <Eigen/SparseCholesky>

#include "solver/network.hpp"
#include "wire/elmore.hpp"
#include "spice/deck.hpp"

namespace epoxy::solver {

namespace {

constexpr long max_steps = 4'000'000;
constexpr int newton_iterations = 50;
constexpr double newton_volts = 1e-8;
constexpr double newton_amperes = 1e-12;
constexpr int levels_per_octave = 2;   // step sizes, each factorised once a run

std::string format_time(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4g ns", seconds * 1e9);
    return text;
}

// the largest and smallest value over the last span of time, from the last sample at or before
// its start, so that a step longer than the span still compares two samples
class SlidingRange {
public:
    explicit SlidingRange(double span) : span(span) {}

    void add(double time, double value)
    {
        while (!highest.empty() && highest.back().second <= value)
            highest.pop_back();
        while (!lowest.empty() && lowest.back().second >= value)
            lowest.pop_back();
        highest.emplace_back(time, value);
        lowest.emplace_back(time, value);
        times.push_back(time);
        while (times.size() >= 2 && times[1] <= time - span)
            times.pop_front();
        while (highest.front().first < times.front())
            highest.pop_front();
        while (lowest.front().first < times.front())
            lowest.pop_front();
    }

    double range() const { return highest.front().second - lowest.front().second; }

private:
    double span;
    std::deque<double> times;
    std::deque<std::pair<double, double>> highest;
    std::deque<std::pair<double, double>> lowest;
};

// the last crossing of one level in the switching direction
struct Crossing {
    double level = 0;
    double last = NAN;
};

// a net's far end, or a receiver's input or output
struct Probe {
    int node = 0;
    std::string where;              // names it in messages
    const Ramp* trigger = nullptr;  // the drive's ramp, null on a floating net
    bool switching = false;
    int direction = 0;              // +1 rising, -1 falling
    double initial = 0;
    double final_level = 0;         // of a driven net
    Crossing lower, middle, upper;
    std::vector<double> values;     // the node at every step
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

void measure_glitch(NetResult& result, const std::vector<double>& values, const std::vector<double>& times,
                    double initial)
{
    std::size_t peak = 0;
    for (std::size_t index = 1; index < values.size(); ++index)
        if (std::fabs(values[index] - initial) > std::fabs(values[peak] - initial))
            peak = index;
    auto [lowest, highest] = std::minmax_element(values.begin(), values.end());
    result.glitch_up = std::max(*highest - initial, 0.0);
    result.glitch_down = std::min(*lowest - initial, 0.0);
    double height = values[peak] - initial;
    result.glitch_height = height;
    result.glitch_time = times[peak];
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
    double rise = crossing_time(times[before], times[before] - times[before - 1], values[before - 1], values[before], half);
    double fall = crossing_time(times[after + 1], times[after + 1] - times[after], values[after], values[after + 1], half);
    result.glitch_width = fall - rise;
}

// Newton on the table currents. Each table stage, a driver or a receiver, injects its current
// at its output node only, so a step's solution is x0 + W c, with x0 the solution without them,
// c the currents and W the columns of the inverse at the output nodes. A driver's current
// depends on its output and a known input ramp, a receiver's on its output and its input node.
// Each iteration is the full network's Newton iteration, solved on those few nodes without
// refactorising.
class TableNewton {
public:
    explicit TableNewton(const Network& network)
    {
        std::map<int, int> slot;
        auto watch = [&](int node) {
            auto [found, added] = slot.emplace(node, static_cast<int>(nodes.size()));
            if (added)
                nodes.push_back(node);
            return found->second;
        };
        for (const NetNodes& entry : network.nets)
            if (entry.table) {
                Device device;
                device.name = "net " + entry.net->name;
                device.stage = entry.table->stage;
                device.ramp = &entry.table->input;
                device.output = entry.driver;
                devices.push_back(device);
            }
        for (const ReceiverNodes& entry : network.receivers) {
            Device device;
            device.name = "receiver " + entry.plan.receiver->name;
            device.stage = entry.plan.receiver->stage;
            device.output = entry.output;
            device.input = entry.input;
            devices.push_back(device);
        }

        // solve outputs first, then receiver inputs
        for (Device& device : devices)
            device.output_slot = watch(device.output);
        for (Device& device : devices)
            if (device.input >= 0)
                device.input_slot = watch(device.input);

        // size the scratch vectors once
        const int count = static_cast<int>(devices.size());
        const int span = static_cast<int>(nodes.size());
        for (Eigen::VectorXd* vector : {&unloaded, &level})
            vector->resize(span);
        for (Eigen::VectorXd* vector : {&current, &injected, &by_output, &moved})
            vector->resize(count);
        by_input = Eigen::VectorXd::Zero(count);
    }

    bool empty() const { return devices.empty(); }

    // columns of the inverse at the output nodes, and their rows at the watched nodes
    struct Columns {
        Eigen::MatrixXd columns;
        Eigen::MatrixXd coupling;
    };

    // the columns of one factorisation; `use` must name them before a solve
    template <typename Solver>
    Columns prepare(const Solver& solver, int size) const
    {
        const int count = static_cast<int>(devices.size());
        Columns prepared;
        prepared.columns.resize(size, count);
        Eigen::VectorXd unit(size);
        for (int which = 0; which < count; ++which) {
            unit.setZero();
            unit[devices[which].output] = 1;
            prepared.columns.col(which) = solver.solve(unit);
        }
        prepared.coupling.resize(nodes.size(), count);
        for (std::size_t row = 0; row < nodes.size(); ++row)
            prepared.coupling.row(row) = prepared.columns.row(nodes[row]);
        return prepared;
    }

    void use(const Columns& prepared)
    {
        columns = &prepared.columns;
        coupling = &prepared.coupling;
    }

    // turns the solution without table currents into the step's solution
    void solve(Eigen::VectorXd& solution, const Eigen::VectorXd& previous, double time)
    {
        const int count = static_cast<int>(devices.size());
        const int span = static_cast<int>(nodes.size());
        iterate = previous;
        for (int row = 0; row < span; ++row) {
            unloaded[row] = solution[nodes[row]];
            level[row] = previous[nodes[row]];
        }
        sample(time);

        // the linearised change of every device's current for a change of the watched nodes
        auto linear = [&](const auto& change) -> const Eigen::VectorXd& {
            for (int which = 0; which < count; ++which) {
                const Device& device = devices[which];
                moved[which] = by_output[which] * change[device.output_slot];
                if (device.input_slot >= 0)
                    moved[which] += by_input[which] * change[device.input_slot];
            }
            return moved;
        };

        double worst_change = NAN, worst_residual = NAN;
        int worst = 0;
        for (int iteration = 1; iteration <= newton_iterations; ++iteration) {
            // solve the linearised currents on the watched nodes
            Eigen::MatrixXd matrix = Eigen::MatrixXd::Identity(span, span);
            for (int which = 0; which < count; ++which) {
                const Device& device = devices[which];
                matrix.col(device.output_slot) -= coupling->col(which) * by_output[which];
                if (device.input_slot >= 0)
                    matrix.col(device.input_slot) -= coupling->col(which) * by_input[which];
            }
            Eigen::VectorXd right = unloaded + *coupling * (current - linear(level));
            Eigen::FullPivLU<Eigen::MatrixXd> decomposition(matrix);
            if (!decomposition.isInvertible())
                throw NewtonFailed(devices.front().name + ": the linearised table currents make the network "
                                   "singular at " + format_time(time));
            Eigen::VectorXd solved = decomposition.solve(right);
            injected = current + linear(solved - level);
            next = solution + *columns * injected;

            // judge the change at every node and the residual of every device
            level = solved;
            sample(time);
            Eigen::VectorXd residual = (injected - current).cwiseAbs();
            worst_change = (next - iterate).cwiseAbs().maxCoeff();
            worst_residual = residual.maxCoeff();
            iterate.swap(next);
            if (worst_change < newton_volts && worst_residual < newton_amperes) {
                solution.swap(iterate);
                return;
            }

            // name the device furthest from converging
            double score = -1;
            for (int which = 0; which < count; ++which) {
                const Device& device = devices[which];
                double own = std::max(std::fabs(iterate[device.output] - next[device.output]) / newton_volts,
                                      residual[which] / newton_amperes);
                if (device.input >= 0)
                    own = std::max(own, std::fabs(iterate[device.input] - next[device.input]) / newton_volts);
                if (own > score) {
                    score = own;
                    worst = which;
                }
            }
        }
        throw NewtonFailed(devices[worst].name + ": Newton did not converge at " + format_time(time) + " within "
                           + std::to_string(newton_iterations) + " iterations (last change "
                           + spice::short_number(worst_change) + " V, last residual "
                           + spice::short_number(worst_residual) + " A, limits " + spice::short_number(newton_volts) + " V and "
                           + spice::short_number(newton_amperes) + " A)");
    }

private:
    struct Device {
        std::string name;                 // "net NAME" or "receiver NAME"
        const liberty::Stage* stage = nullptr;
        const Ramp* ramp = nullptr;       // a driver's known input
        int output = 0;
        int input = -1;                   // a receiver's input node
        int output_slot = 0;              // rows among the watched nodes
        int input_slot = -1;
    };

    void sample(double time)
    {
        for (std::size_t which = 0; which < devices.size(); ++which) {
            const Device& device = devices[which];
            double input = device.ramp ? device.ramp->at(time) : level[device.input_slot];
            double taken = device.ramp ? input : receiver_input(*device.stage, input);
            try {
                liberty::Stage::Sample point = device.stage->at(taken, level[device.output_slot]);
                current[which] = point.current;
                by_output[which] = point.d_output;
                if (!device.ramp)
                    by_input[which] = taken == input ? point.d_input : 0;
            } catch (const liberty::OutsideTable& error) {
                throw liberty::OutsideTable(device.name + " at " + format_time(time) + ": " + error.what());
            }
        }
    }

    std::vector<Device> devices;
    std::vector<int> nodes;             // watched: every output, then every receiver input
    const Eigen::MatrixXd* columns = nullptr;
    const Eigen::MatrixXd* coupling = nullptr;

    // by watched node
    Eigen::VectorXd unloaded, level;
    // by device
    Eigen::VectorXd current, injected, by_output, by_input, moved;
    Eigen::VectorXd iterate, next;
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
    std::vector<ReceiverPlan> receivers = receivers_checked(network, stimulus, drives, tables);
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
        const std::vector<std::string> names = net.nodes();
        const std::set<std::string> own_nodes(names.begin(), names.end());
        std::map<std::string, double> extra;
        for (const auto& [node, farads] : stimulus.loads)
            if (own_nodes.count(node))
                extra[node] += farads;
        // the stage's own capacitance loads its driver node
        if (stage_farads > 0)
            extra[net.driver().node] += stage_farads;
        for (const ReceiverPlan& plan : receivers)
            if (plan.net == &net)
                extra[plan.receiver->node] +=
                    plan.receiver->stage->input_cap + 2 * plan.receiver->stage->miller(plan.rising);

        // A coupling capacitor that only the other net lists still loads this one, with the
        // same Miller factor of 2 as the net's own.
        std::set<std::pair<std::string, std::string>> listed;
        for (const wire::Capacitor& capacitor : net.capacitors)
            if (!capacitor.other.empty())
                listed.insert(std::minmax(capacitor.node, capacitor.other));
        for (const wire::Net& other : network.nets)
            if (&other != &net)
                for (const wire::Capacitor& capacitor : other.capacitors)
                    if (own_nodes.count(capacitor.other) && !listed.count(std::minmax(capacitor.node, capacitor.other)))
                        extra[capacitor.other] += 2 * capacitor.farads;
        tau = std::max(tau, wire::elmore_delay(net, far_end(net).node, resistance, 2, extra));
    }

    // follow the wire by the slowest receiver's own delay; its time constant joins tau, so that the
    // stop rules wait for its output to settle
    double receiving = 0;
    for (const ReceiverPlan& plan : receivers) {
        const liberty::Stage& stage = *plan.receiver->stage;
        double ohms = 0;
        try {
            ohms = liberty::table_resistance(stage, plan.rising);
        } catch (const std::exception& error) {
            throw std::runtime_error("receiver " + plan.receiver->name + ": " + error.what());
        }
        double farads = plan.receiver->load + stage.output_cap + stage.miller(plan.rising);
        receiving = std::max(receiving, std::log(2.0) * ohms * farads);
        tau = std::max(tau, ohms * farads);
    }

    Window window;
    window.tau = tau;
    window.end = last_ramp + 4 * std::log(5.0) * tau + receiving;
    window.step = window.end / 200;
    window.start = window.end / 20000;
    window.least = 1e-15;
    window.tolerance = step_tolerance;
    window.euler_tolerance = euler_step_tolerance;
    window.interpolation_tolerance = interpolation_tolerance;
    return window;
}

StepVerdict judge_step(const StepErrors& errors, double step, int order)
{
    const double truncation_ratio = errors.local, interpolation_ratio = errors.interpolation;
    if (!(truncation_ratio >= 0) || !(interpolation_ratio >= 0) || !(step > 0) || (order != 1 && order != 2))
        throw std::invalid_argument("step control with error ratios " + spice::short_number(truncation_ratio) + " and "
                                    + spice::short_number(interpolation_ratio) + " at a step of "
                                    + spice::short_number(step) + " s, order " + std::to_string(order));
    StepVerdict verdict;
    verdict.accepted = truncation_ratio <= 1 && interpolation_ratio <= 1;

    // aim at 0.8 of what is allowed
    double factor = 2;
    if (truncation_ratio > 0)
        factor = std::min(factor, std::pow(0.8 / truncation_ratio, 1.0 / (order + 1)));
    if (interpolation_ratio > 0)
        factor = std::min(factor, std::sqrt(0.8 / interpolation_ratio));
    verdict.next = step * factor;
    return verdict;
}

const NetResult& Result::net(const std::string& name) const
{
    for (const NetResult& result : nets)
        if (result.net == name)
            return result;
    throw std::out_of_range("the result has no net " + name);
}

const ReceiverResult& Result::receiver(const std::string& name) const
{
    for (const ReceiverResult& result : receivers)
        if (result.name == name)
            return result;
    throw std::out_of_range("the result has no receiver " + name);
}

Result simulate(const wire::Spef& spef, const Stimulus& stimulus, Mode mode, Method method,
                const Thresholds& thresholds, std::optional<Window> chosen)
{
    Network network = assemble(spef, stimulus);
    Window window = chosen ? *chosen : window_for(spef, stimulus);
    if (!(window.end > 0) || !std::isfinite(window.end) || !(window.step > 0) || !(window.start > 0)
        || !(window.start <= window.step) || !(window.least > 0) || !(window.least <= window.start)
        || !(window.tau >= 0) || !(window.tolerance > 0) || !(window.euler_tolerance > 0)
        || !(window.interpolation_tolerance > 0))
        throw std::runtime_error("window ends at " + spice::short_number(window.end) + " s with steps from "
                                 + spice::short_number(window.least) + " s (least) and "
                                 + spice::short_number(window.start) + " s (first) to "
                                 + spice::short_number(window.step) + " s, tau " + spice::short_number(window.tau)
                                 + " s and a tolerance of " + spice::short_number(window.tolerance));
    if (!(thresholds.vdd > 0) || !(thresholds.slew_lower_pct > 0)
        || !(thresholds.slew_lower_pct < thresholds.delay_pct) || !(thresholds.delay_pct < thresholds.slew_upper_pct)
        || !(thresholds.slew_upper_pct < 100) || !(thresholds.slew_derate > 0))
        throw std::runtime_error("thresholds out of order: supply " + spice::short_number(thresholds.vdd) + " V, slew "
                                 + spice::short_number(thresholds.slew_lower_pct) + "% to "
                                 + spice::short_number(thresholds.slew_upper_pct) + "%, delay "
                                 + spice::short_number(thresholds.delay_pct) + "%, derate "
                                 + spice::short_number(thresholds.slew_derate));
    const double vdd = thresholds.vdd;

    // set up probes
    std::vector<Probe> probes;
    probes.reserve(network.nets.size() + 2 * network.receivers.size());
    double last_ramp = 0;
    int switching = 0;
    const double lower = vdd * thresholds.slew_lower_pct / 100;
    const double middle = vdd * thresholds.delay_pct / 100;
    const double upper = vdd * thresholds.slew_upper_pct / 100;
    auto spans = [&](double from, double to) { return std::min(from, to) < lower && std::max(from, to) > upper; };
    auto probe_at = [&](int node, std::string where, double initial) {
        Probe probe;
        probe.node = node;
        probe.where = std::move(where);
        probe.initial = initial;
        probe.values.push_back(initial);
        probe.lower.level = lower;
        probe.middle.level = middle;
        probe.upper.level = upper;
        return probe;
    };
    for (const NetNodes& entry : network.nets) {
        Probe probe = probe_at(entry.far, "net " + entry.net->name + " far end " + entry.far_node, entry.initial);
        const Ramp* ramp = entry.drive ? &entry.drive->ramp : entry.table ? &entry.table->input : nullptr;
        if (ramp) {
            // a table drive's output lags its input by the stage's own delay
            double lag = entry.table ? naming(*entry.table, [&] { return internal_delay(*entry.table); }) : 0;
            last_ramp = std::max(last_ramp, ramp->start + ramp->duration + lag);
            probe.trigger = ramp;
            probe.final_level = entry.final;
            probe.switching = ramp->to != ramp->from;
            probe.direction = entry.final > entry.initial ? 1 : -1;
        }
        if (probe.switching) {
            ++switching;
            if (mode == Mode::Switching && !spans(ramp->from, ramp->to))
                throw std::runtime_error(std::string(entry.table ? "table drive" : "drive") + " of net "
                                         + entry.net->name + " ramps from " + spice::short_number(ramp->from) + " V to "
                                         + spice::short_number(ramp->to) + " V, which does not span the thresholds "
                                         + spice::short_number(lower) + " V to " + spice::short_number(upper) + " V");
            if (mode == Mode::Switching && !spans(entry.initial, entry.final))
                throw std::runtime_error("table drive of net " + entry.net->name + " moves its output from rest at "
                                         + spice::short_number(entry.initial) + " V to rest at "
                                         + spice::short_number(entry.final) + " V, which does not span the thresholds "
                                         + spice::short_number(lower) + " V to " + spice::short_number(upper) + " V");
        }
        probes.push_back(std::move(probe));
    }
    if (mode == Mode::Switching && switching == 0)
        throw std::runtime_error("switching run with no switching net");
    if (mode == Mode::Glitch && switching == static_cast<int>(network.nets.size()))
        throw std::runtime_error("glitch run with no quiet net: every net of the network switches");

    // probe each receiver's input as its net's far end, and its output
    for (const ReceiverNodes& entry : network.receivers) {
        const Probe& carrier = probes[entry.net];
        const std::string name = "receiver " + entry.plan.receiver->name;
        Probe input = probe_at(entry.input, name + " input " + network.names[entry.input], carrier.initial);
        Probe output = probe_at(entry.output, name + " output", entry.plan.initial);
        for (Probe* probe : {&input, &output}) {
            probe->trigger = carrier.trigger;
            probe->switching = carrier.switching;
        }
        input.direction = carrier.direction;
        input.final_level = carrier.final_level;
        output.final_level = entry.plan.final;
        if (output.trigger)
            output.direction = entry.plan.final > entry.plan.initial ? 1 : -1;
        if (mode == Mode::Switching && output.switching && !spans(entry.plan.initial, entry.plan.final))
            throw std::runtime_error(name + " moves its output from rest at " + spice::short_number(entry.plan.initial)
                                     + " V to rest at " + spice::short_number(entry.plan.final)
                                     + " V, which does not span the thresholds " + spice::short_number(lower)
                                     + " V to " + spice::short_number(upper) + " V");
        probes.push_back(std::move(input));
        probes.push_back(std::move(output));
    }

    // the nodes that are measured
    std::vector<bool> measured(network.nodes, false);
    for (const Probe& probe : probes)
        measured[probe.node] = true;

    // Nodes held by an ideal source are known at every time, so only the others are solved. Their
    // matrix, conductance plus scaled capacitance, is then symmetric and positive definite.
    using Matrix = Eigen::SparseMatrix<double>;
    const int size = network.nodes;
    std::vector<int> solved_index(size, 0);
    std::vector<int> held;
    for (const Source& source : network.sources)
        if (source.branch >= 0)
            solved_index[source.node] = -1;
    std::vector<int> solved;
    for (int node = 0; node < size; ++node)
        if (solved_index[node] < 0)
            held.push_back(node);
        else {
            solved_index[node] = static_cast<int>(solved.size());
            solved.push_back(node);
        }
    const int count = static_cast<int>(solved.size());

    // order the solved nodes once for little fill, so no factorisation orders them again
    {
        std::vector<Eigen::Triplet<double>> pattern;
        for (const auto* entries : {&network.conductance, &network.capacitance})
            for (const Eigen::Triplet<double>& entry : *entries)
                if (entry.row() < size && entry.col() < size && solved_index[entry.row()] >= 0
                    && solved_index[entry.col()] >= 0)
                    pattern.emplace_back(solved_index[entry.row()], solved_index[entry.col()], 1.0);
        for (int index = 0; index < count; ++index)
            pattern.emplace_back(index, index, 1.0);
        Eigen::SparseMatrix<double> shape(count, count);
        shape.setFromTriplets(pattern.begin(), pattern.end());
        Eigen::PermutationMatrix<Eigen::Dynamic, Eigen::Dynamic, int> inverse;
        Eigen::AMDOrdering<int>()(shape, inverse);
        const Eigen::PermutationMatrix<Eigen::Dynamic, Eigen::Dynamic, int> order = inverse.inverse();
        std::vector<int> ordered(count);
        for (int index = 0; index < count; ++index)
            ordered[order.indices()[index]] = solved[index];
        solved = ordered;
        for (int index = 0; index < count; ++index)
            solved_index[solved[index]] = index;
    }
    std::vector<Eigen::Triplet<double>> conductance_own, capacitance_own, conductance_held, capacitance_held, all_capacitance;
    auto split = [&](const std::vector<Eigen::Triplet<double>>& entries, std::vector<Eigen::Triplet<double>>& own,
                     std::vector<Eigen::Triplet<double>>& other) {
        for (const Eigen::Triplet<double>& entry : entries) {
            if (entry.row() >= size || entry.col() >= size || solved_index[entry.row()] < 0)
                continue;
            if (solved_index[entry.col()] >= 0)
                own.emplace_back(solved_index[entry.row()], solved_index[entry.col()], entry.value());
            else
                other.emplace_back(solved_index[entry.row()], entry.col(), entry.value());
        }
    };
    split(network.conductance, conductance_own, conductance_held);
    split(network.capacitance, capacitance_own, capacitance_held);
    for (const Eigen::Triplet<double>& entry : network.capacitance)
        if (entry.row() < size && entry.col() < size)
            all_capacitance.push_back(entry);
    auto sparse = [](int rows, int columns, const std::vector<Eigen::Triplet<double>>& entries) {
        Matrix matrix(rows, columns);
        matrix.setFromTriplets(entries.begin(), entries.end());
        matrix.makeCompressed();
        return matrix;
    };
    const Matrix capacitance = sparse(size, size, all_capacitance);
    const Matrix to_held_conductance = sparse(count, size, conductance_held);
    const Matrix to_held_capacitance = sparse(count, size, capacitance_held);
    // conductance and capacitance on one pattern, so a step's matrix is a sum of their values
    std::vector<Eigen::Triplet<double>> pattern_entries;
    for (const auto* entries : {&conductance_own, &capacitance_own})
        for (const Eigen::Triplet<double>& entry : *entries)
            pattern_entries.emplace_back(entry.row(), entry.col(), 0.0);
    auto on_pattern = [&](const std::vector<Eigen::Triplet<double>>& entries) {
        std::vector<Eigen::Triplet<double>> all = pattern_entries;
        all.insert(all.end(), entries.begin(), entries.end());
        return sparse(count, count, all);
    };
    const Matrix conductance_matrix = on_pattern(conductance_own);
    const Matrix capacitance_matrix = on_pattern(capacitance_own);
    Matrix combined = conductance_matrix;
    Eigen::SimplicialLLT<Matrix, Eigen::Lower, Eigen::NaturalOrdering<int>> cholesky;
    cholesky.analyzePattern(combined);

    // factorise each step size once
    struct Factored {
        Matrix lower;             // the Cholesky factor, diagonal first in each column
        Matrix to_held;
        TableNewton::Columns columns;
        mutable Eigen::VectorXd scratch;

        // the solved nodes for a right-hand side at every node; the held nodes keep their values
        void solve(Eigen::VectorXd& result, const Eigen::VectorXd& right, const std::vector<int>& solved) const
        {
            const int count = static_cast<int>(solved.size());
            Eigen::VectorXd& own = scratch;
            own.resize(count);
            for (int index = 0; index < count; ++index)
                own[index] = right[solved[index]];
            own.noalias() -= to_held * result;

            // forward and back substitution on the factor's columns
            const int* starts = lower.outerIndexPtr();
            const int* rows = lower.innerIndexPtr();
            const double* values = lower.valuePtr();
            double* x = own.data();
            for (int column = 0; column < count; ++column) {
                const double value = x[column] /= values[starts[column]];
                for (int at = starts[column] + 1; at < starts[column + 1]; ++at)
                    x[rows[at]] -= values[at] * value;
            }
            for (int column = count - 1; column >= 0; --column) {
                double sum = x[column];
                for (int at = starts[column] + 1; at < starts[column + 1]; ++at)
                    sum -= values[at] * x[rows[at]];
                x[column] = sum / values[starts[column]];
            }
            for (int index = 0; index < count; ++index)
                result[solved[index]] = own[index];
        }
    };
    TableNewton newton(network);
    std::map<double, std::unique_ptr<Factored>> factored;
    auto factor = [&](double scale) -> Factored& {
        std::unique_ptr<Factored>& slot = factored[scale];
        if (!slot) {
            slot = std::make_unique<Factored>();
            const double* conductances = conductance_matrix.valuePtr();
            const double* capacitances = capacitance_matrix.valuePtr();
            double* values = combined.valuePtr();
            for (Eigen::Index at = 0; at < combined.nonZeros(); ++at)
                values[at] = conductances[at] + scale * capacitances[at];
            cholesky.factorize(combined);
            if (cholesky.info() != Eigen::Success)
                throw std::runtime_error("network matrix is singular: some node has no path to ground");
            slot->lower = cholesky.matrixL();
            slot->lower.makeCompressed();
            slot->to_held = to_held_conductance + scale * to_held_capacitance;

            // the response to a unit current at each table stage's output, with the held nodes at 0
            struct Unit {
                const Factored& factored;
                const std::vector<int>& solved;
                Eigen::VectorXd solve(const Eigen::VectorXd& right) const
                {
                    Eigen::VectorXd result = Eigen::VectorXd::Zero(right.size());
                    factored.solve(result, right, solved);
                    return result;
                }
            };
            if (!newton.empty())
                slot->columns = newton.prepare(Unit{*slot, solved}, size);
        }
        return *slot;
    };

    // start from the DC state
    Eigen::VectorXd state = Eigen::VectorXd::Zero(size);
    for (const NetNodes& entry : network.nets) {
        for (int node : entry.nodes)
            state[node] = entry.initial;
        if (entry.table)
            state[entry.input] = entry.table->input.from;
    }
    for (const ReceiverNodes& entry : network.receivers)
        state[entry.output] = entry.plan.initial;
    Eigen::VectorXd current = Eigen::VectorXd::Zero(size);   // capacitor current into each node
    Eigen::VectorXd right(size), next(size), change(size), next_current(size);
    Eigen::VectorXd charge = capacitance * state;

    // collect breakpoints: every ramp's corners and the end
    std::vector<double> breakpoints = {window.end};
    for (const Source& source : network.sources)
        for (double corner : {source.ramp->start, source.ramp->start + source.ramp->duration})
            if (corner > 0 && corner < window.end)
                breakpoints.push_back(corner);
    for (const NetNodes& entry : network.nets)
        if (entry.table)
            for (double corner : {entry.table->input.start, entry.table->input.start + entry.table->input.duration})
                if (corner > 0 && corner < window.end)
                    breakpoints.push_back(corner);
    std::sort(breakpoints.begin(), breakpoints.end());
    breakpoints.erase(std::unique(breakpoints.begin(), breakpoints.end()), breakpoints.end());

    // the times at which a table drive's input crosses a row of its table, where the stage's
    // current bends; a step lands on them, without starting again
    std::vector<double> kinks = {window.end};
    for (const NetNodes& entry : network.nets) {
        if (!entry.table || entry.table->input.from == entry.table->input.to)
            continue;
        const Ramp& input = entry.table->input;
        for (double row : entry.table->stage->input_voltage) {
            const double share = (row - input.from) / (input.to - input.from);
            const double at = input.start + share * input.duration;
            if (share > 1e-6 && share < 1 - 1e-6 && at < window.end)
                kinks.push_back(at);
        }
    }
    std::sort(kinks.begin(), kinks.end());
    std::size_t next_kink = 0;

    // steps come in half octaves below the largest, so their factorisations are reused
    auto level_of = [&](double step) {
        return std::max(0, static_cast<int>(std::ceil(levels_per_octave * std::log2(window.step / step) - 1e-9)));
    };
    auto step_of = [&](int level) { return window.step * std::exp2(-level / double(levels_per_octave)); };
    const int start_level = level_of(window.start);

    // prepare the stop rules
    std::vector<SlidingRange> movement(probes.size(), SlidingRange(window.tau));
    for (std::size_t index = 0; index < probes.size(); ++index)
        movement[index].add(0, probes[index].values[0]);
    std::vector<double> times = {0};
    double last_crossing = NAN;
    double ready_since = NAN;
    bool stopped = false;
    long taken = 0;
    long rejected = 0;
    double time = 0;

    // the accepted points since the last breakpoint, for the error estimates
    struct Point {
        double time = 0;
        Eigen::VectorXd values;
    };
    std::array<Point, 3> past;
    for (Point& point : past)
        point.values.resize(size);
    past[0].values = state;
    int kept = 1;
    // Every node's truncation error is held to the trapezoidal tolerance, and a measured node's to
    // the method's own. A fast driver node's transient after a ramp corner dies out within a
    // picosecond, so its error does not build up as backward Euler's does on a slow edge.
    const double allowed = vdd * window.tolerance;
    const double reading_allowed = vdd * window.interpolation_tolerance;
    const double measured_allowed = vdd * (method == Method::BackwardEuler ? window.euler_tolerance : window.tolerance);
    const int order = method == Method::Trapezoidal ? 2 : 1;   // of the method; its local error goes as step^(order + 1)
    int level = start_level;
    bool restart = true;   // a backward Euler step at the start and after every breakpoint
    std::size_t next_break = 0;

    while (time < window.end) {
        if (taken + rejected >= max_steps)
            throw std::runtime_error("window of " + spice::short_number(window.end) + " s took more than "
                                     + std::to_string(max_steps) + " steps, stopped at " + format_time(time));

        // cut the step to land on the next breakpoint
        while (breakpoints[next_break] <= time)
            ++next_break;
        const double breakpoint = breakpoints[next_break];
        while (kinks[next_kink] <= time + window.start / 16)
            ++next_kink;
        double step = step_of(level);
        bool landing = time + step >= breakpoint - 1e-6 * step;
        if (landing)
            step = breakpoint - time;
        const double kink = kinks[next_kink];
        if (!landing && time + step >= kink - 1e-6 * step)
            step = kink - time;
        const double after = landing ? breakpoint : time + step;

        // solve one step
        const bool euler = restart || method == Method::BackwardEuler;
        const double scale = euler ? 1 / step : 2 / step;
        Factored& factors = factor(scale);
        if (!newton.empty())
            newton.use(factors.columns);
        right = scale * charge;
        if (!euler)
            right += current;
        for (const Source& source : network.sources) {
            double level_now = source.ramp->at(after);
            if (source.branch < 0)
                right[source.node] += source.conductance * level_now;
            else
                next[source.node] = level_now;
        }
        factors.solve(next, right, solved);
        if (!newton.empty())
            newton.solve(next, state, after);

        // judge the step by divided differences of the points since the last breakpoint
        double truncation = 0, interpolation = 0;
        int worst_node = -1;
        if (kept >= 2) {
            const Point& newest = past[kept - 1];
            const Point& older = past[kept - 2];
            const double* now = next.data();
            const double* first = newest.values.data();
            const double* second = older.values.data();
            const double* third = kept >= 3 ? past[kept - 3].values.data() : nullptr;
            const double to_first = 1 / (after - newest.time), to_second = 1 / (newest.time - older.time);
            const double bend_scale = 2 / (after - older.time);
            const double earlier_scale = third ? 2 / (newest.time - past[kept - 3].time) : 0;
            const double to_third = third ? 1 / (older.time - past[kept - 3].time) : 0;
            const double third_scale = third ? 3 / (after - past[kept - 3].time) : 0;
            const double bent_weight = step * step / 8 / reading_allowed;
            const double tighter = allowed / measured_allowed;
            const double local_weight = method == Method::BackwardEuler ? step * step / 2 / allowed
                                                                        : step * step * step / 12 / allowed;
            for (int node = 0; node < size; ++node) {
                // second derivative from the last three points, third from the last four
                const double slope = (first[node] - second[node]) * to_second;
                const double bend = ((now[node] - first[node]) * to_first - slope) * bend_scale;
                const double bent = std::fabs(bend) * bent_weight;
                double local = 0;
                if (method == Method::BackwardEuler)
                    local = std::fabs(bend) * local_weight;
                else if (third)
                    local = std::fabs((bend - (slope - (second[node] - third[node]) * to_third) * earlier_scale)
                                      * third_scale) * local_weight;
                if (measured[node])
                    local *= tighter;
                if (measured[node] && bent > interpolation) {
                    interpolation = bent;
                    if (bent >= truncation)
                        worst_node = node;
                }
                if (local > truncation) {
                    truncation = local;
                    if (local >= interpolation)
                        worst_node = node;
                }
            }
            const bool judged = method == Method::BackwardEuler || third;
            StepVerdict verdict = judge_step({truncation, interpolation}, step, order);
            if (!verdict.accepted) {
                ++rejected;
                level = std::max(level_of(verdict.next), level_of(step) + 1);
                if (step_of(level) < window.least) {
                    std::string node = network.names[worst_node];
                    std::string owner;
                    for (const NetNodes& entry : network.nets)
                        if (std::find(entry.nodes.begin(), entry.nodes.end(), worst_node) != entry.nodes.end())
                            owner = " of net " + entry.net->name;
                    for (const ReceiverNodes& entry : network.receivers)
                        if (entry.output == worst_node)
                            owner = " (output of receiver " + entry.plan.receiver->name + ")";
                    throw StepTooSmall("step control at " + format_time(after) + ": node " + node + owner
                                       + " asks for a step below the least of "
                                       + spice::short_number(window.least) + " s (error "
                                       + spice::short_number(std::max(truncation, interpolation))
                                       + " times what is allowed at a step of " + spice::short_number(step)
                                       + " s)");
                }
                continue;
            }
            if (judged)
                level = level_of(verdict.next);
        }

        // accept the step
        change.noalias() = capacitance * next;
        change -= charge;
        charge += change;
        if (euler)
            next_current = scale * change;
        else
            next_current = scale * change - current;
        current.swap(next_current);
        const double before_time = time;
        time = after;
        state.swap(next);
        ++taken;
        restart = false;
        times.push_back(time);
        if (landing) {
            // start again after a corner of a ramp
            kept = 0;
            level = std::max(level, start_level);
            restart = true;
        } else if (kept == 3) {
            std::swap(past[0], past[1]);
            std::swap(past[1], past[2]);
            kept = 2;
        }
        past[kept].time = time;
        past[kept].values = state;
        ++kept;

        // track probes
        const double taken_step = time - before_time;
        for (std::size_t which = 0; which < probes.size(); ++which) {
            Probe& probe = probes[which];
            double before = probe.values.back();
            double now = state[probe.node];
            probe.values.push_back(now);
            movement[which].add(time, now);
            if (!probe.switching)
                continue;
            bool crossed = watch(probe.lower, probe.direction, time, taken_step, before, now);
            crossed = watch(probe.middle, probe.direction, time, taken_step, before, now) || crossed;
            crossed = watch(probe.upper, probe.direction, time, taken_step, before, now) || crossed;
            if (crossed && mode == Mode::Switching)
                last_crossing = std::isnan(last_crossing) ? time : std::max(last_crossing, time);
        }

        // judge the stop rules
        bool ready = true;
        for (std::size_t which = 0; which < probes.size() && ready; ++which) {
            const Probe& probe = probes[which];
            double now = probe.values.back();
            if (probe.trigger)
                ready = std::fabs(now - probe.final_level) <= 0.01 * vdd;
            if (mode == Mode::Switching && probe.switching)
                ready = ready && !std::isnan(probe.lower.last) && !std::isnan(probe.middle.last)
                        && !std::isnan(probe.upper.last);
            if (mode == Mode::Glitch && !probe.switching)
                ready = ready && time >= window.tau && movement[which].range() < 0.01 * vdd;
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
            const std::string& where = probe.where;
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
            if (missing.empty() && probe.trigger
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

    // measure probes
    auto measure = [&](const Probe& probe, const std::string& net, const std::string& node) {
        NetResult result;
        result.net = net;
        result.far_node = node;
        result.switching = probe.switching;
        result.final_level = probe.values.back();
        if (probe.switching) {
            const Ramp& ramp = *probe.trigger;
            double driven = ramp.duration > 0
                                ? ramp.start + ramp.duration * (probe.middle.level - ramp.from) / (ramp.to - ramp.from)
                                : ramp.start;
            result.delay = probe.middle.last - driven;
            result.slew = probe.direction * (probe.upper.last - probe.lower.last) / thresholds.slew_derate;
            const double crossings[] = {probe.lower.last, probe.middle.last, probe.upper.last};
            for (double crossing : crossings)
                if (!std::isnan(crossing))
                    result.last_crossing =
                        std::isnan(result.last_crossing) ? crossing : std::max(result.last_crossing, crossing);
        } else {
            measure_glitch(result, probe.values, times, probe.initial);
        }
        return result;
    };
    Result result;
    result.window = window;
    result.steps = taken;
    result.rejected = rejected;
    result.stopped_at = time;
    result.measured_at = ready_since;
    result.tail_cut = !stopped;
    for (std::size_t which = 0; which < network.nets.size(); ++which) {
        const NetNodes& entry = network.nets[which];
        result.nets.push_back(measure(probes[which], entry.net->name, entry.far_node));
    }
    for (std::size_t which = 0; which < network.receivers.size(); ++which) {
        const ReceiverNodes& entry = network.receivers[which];
        const Probe* pair = &probes[network.nets.size() + 2 * which];
        ReceiverResult receiver;
        receiver.name = entry.plan.receiver->name;
        receiver.net = entry.plan.net->name;
        receiver.input = measure(pair[0], receiver.net, network.names[entry.input]);
        receiver.output = measure(pair[1], receiver.net, network.names[entry.output]);
        result.receivers.push_back(std::move(receiver));
    }
    return result;
}

}
