// Transient solver on SPEF networks
#include "solver/solver.hpp"

#include <algorithm>
#include <cstdio>
#include <deque>
#include <limits>
#include <set>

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

void measure_glitch(NetResult& result, const std::vector<double>& values, double initial, double step)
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

    // columns of the inverse at the output nodes, after every factorisation
    template <typename Solver>
    void prepare(const Solver& solver, int size)
    {
        const int count = static_cast<int>(devices.size());
        columns.resize(size, count);
        Eigen::VectorXd unit(size);
        for (int which = 0; which < count; ++which) {
            unit.setZero();
            unit[devices[which].output] = 1;
            columns.col(which) = solver.solve(unit);
        }
        coupling.resize(nodes.size(), count);
        for (std::size_t row = 0; row < nodes.size(); ++row)
            coupling.row(row) = columns.row(nodes[row]);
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
                matrix.col(device.output_slot) -= coupling.col(which) * by_output[which];
                if (device.input_slot >= 0)
                    matrix.col(device.input_slot) -= coupling.col(which) * by_input[which];
            }
            Eigen::VectorXd right = unloaded + coupling * (current - linear(level));
            Eigen::FullPivLU<Eigen::MatrixXd> decomposition(matrix);
            if (!decomposition.isInvertible())
                throw NewtonFailed(devices.front().name + ": the linearised table currents make the network "
                                   "singular at " + format_time(time));
            Eigen::VectorXd solved = decomposition.solve(right);
            injected = current + linear(solved - level);
            next = solution + columns * injected;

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
                           + spice::short_number(worst_residual) + " A, limits 1e-06 V and 1e-12 A)");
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
    Eigen::MatrixXd columns;
    Eigen::MatrixXd coupling;           // rows of the columns at the watched nodes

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
        probe.values.reserve(steps + 1);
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
    for (const ReceiverNodes& entry : network.receivers)
        state[entry.output] = entry.plan.initial;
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

        // track probes
        for (std::size_t which = 0; which < probes.size(); ++which) {
            Probe& probe = probes[which];
            double before = probe.values.back();
            double after = state[probe.node];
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
            if (probe.trigger)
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
            measure_glitch(result, probe.values, probe.initial, step);
        }
        return result;
    };
    Result result;
    result.window = window;
    result.steps = taken;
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
