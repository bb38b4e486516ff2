// Solver tests with receiver stages
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "bench_fixtures.hpp"
#include "liberty/stage.hpp"
#include "spice/deck.hpp"
#include "solver/solver.hpp"
#include "synthetic_stage.hpp"
#include "wire/elmore.hpp"
#include "wire/ladder.hpp"
#include "wire/route.hpp"
#include "solver_window.hpp"

using namespace epoxy;
using namespace epoxy::solver;

namespace {

using test::failure;
using test::plain;

constexpr double vdd = 1.8;

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// one resistor from the driver pin to the sink, with a capacitor to ground at the sink
wire::Spef single_rc(double ohms, double farads)
{
    wire::Net net;
    net.name = "a";
    net.connections = {{"d_a:Y", false, 'O'}, {"r_a:A", false, 'I'}};
    net.resistors = {{"d_a:Y", "r_a:A", ohms}};
    net.capacitors = {{"r_a:A", "", farads}};
    wire::Spef spef;
    spef.design = "receiver_rc";
    spef.nets.push_back(net);
    return spef;
}

wire::Spef two_lines(double ohms, double ground_farads, double coupling_farads, int segments)
{
    return test::two_lines("receiver_pair", ohms, ground_farads, coupling_farads, segments);
}

// every coupling capacitor removed, and `factor` times its value put to ground at its own node
// in each net that lists it
wire::Spef decoupled(const wire::Spef& spef, double factor)
{
    wire::Spef result = spef;
    for (wire::Net& net : result.nets)
        for (wire::Capacitor& capacitor : net.capacitors)
            if (!capacitor.other.empty()) {
                capacitor.other.clear();
                capacitor.farads *= factor;
            }
    return result;
}

// The hand circuit: a ramp drives the sink through R, the sink has Cg and the receiver's input
// capacitance to ground and its Miller capacitor to the output, and the output has the output
// capacitance and the load to ground and takes the linear stage's current (VDD - in - out) / Rs.
// With x = (in, out) this is C x' = -G x + b(t), piecewise linear in t, so each piece is a
// straight particular solution plus exp(A t) of the start's offset.
struct Circuit {
    double ohms = 0;
    double ground = 0;
    double input_cap = 0;
    double miller = 0;
    double output_cap = 0;
    double load = 0;
    double stage_ohms = 0;
};

class Exact {
public:
    Exact(const Circuit& circuit, double from, double to, double duration) : duration(duration)
    {
        Eigen::Matrix2d capacitance;
        capacitance << circuit.ground + circuit.input_cap + circuit.miller, -circuit.miller, -circuit.miller,
            circuit.miller + circuit.output_cap + circuit.load;
        Eigen::Matrix2d conductance;
        conductance << 1 / circuit.ohms, 0, 1 / circuit.stage_ohms, 1 / circuit.stage_ohms;
        inverse = capacitance.inverse();
        system = -inverse * conductance;
        ramp_offset = inverse * Eigen::Vector2d(from / circuit.ohms, vdd / circuit.stage_ohms);
        ramp_slope = inverse * Eigen::Vector2d((to - from) / duration / circuit.ohms, 0);
        held_offset = inverse * Eigen::Vector2d(to / circuit.ohms, vdd / circuit.stage_ohms);
        start = Eigen::Vector2d(from, vdd - from);
        ramp_end = evolve(start, ramp_offset, ramp_slope, duration);
    }

    Eigen::Vector2d at(double time) const
    {
        if (time <= duration)
            return evolve(start, ramp_offset, ramp_slope, time);
        return evolve(ramp_end, held_offset, Eigen::Vector2d::Zero(), time - duration);
    }

    // the last crossing of `level` by node `which` (0 input, 1 output) in `direction`
    double last_crossing(int which, double level, int direction, double until) const
    {
        const double scan = 0.02e-12;
        double found = NAN;
        double before = at(0)[which];
        for (double time = scan; time <= until; time += scan) {
            double after = at(time)[which];
            if ((before - level) * direction < 0 && (after - level) * direction >= 0)
                found = time;
            before = after;
        }
        if (std::isnan(found))
            return NAN;
        double low = found - scan, high = found;
        for (int round = 0; round < 60; ++round) {
            double middle = (low + high) / 2;
            if ((at(middle)[which] - level) * direction < 0)
                low = middle;
            else
                high = middle;
        }
        return (low + high) / 2;
    }

private:
    Eigen::Matrix2d exponential(double time) const
    {
        double shift = system.trace() / 2;
        std::complex<double> root = std::sqrt(std::complex<double>(shift * shift - system.determinant()));
        std::complex<double> even = std::cosh(root * time);
        std::complex<double> odd = std::abs(root) > 0 ? std::sinh(root * time) / root : time;
        Eigen::Matrix2d traceless = system - shift * Eigen::Matrix2d::Identity();
        return std::exp(shift * time) * (even.real() * Eigen::Matrix2d::Identity() + odd.real() * traceless);
    }

    Eigen::Vector2d evolve(const Eigen::Vector2d& from, const Eigen::Vector2d& offset, const Eigen::Vector2d& slope,
                           double time) const
    {
        Eigen::Vector2d rate = -system.inverse() * slope;
        Eigen::Vector2d base = system.inverse() * (rate - offset);
        return base + rate * time + exponential(time) * (from - base);
    }

    double duration;
    Eigen::Matrix2d inverse, system;
    Eigen::Vector2d ramp_offset, ramp_slope, held_offset, start, ramp_end;
};

struct Figures {
    double input_delay, output_delay, output_slew;
};

Figures hand_figures(const Circuit& circuit, bool net_rising, double duration)
{
    double from = net_rising ? 0 : vdd, to = vdd - from;
    Exact exact(circuit, from, to, duration);
    int input = net_rising ? 1 : -1, output = -input;
    const double until = duration + 40 * circuit.stage_ohms * (circuit.miller + circuit.output_cap + circuit.load)
                         + 40 * circuit.ohms * (circuit.ground + circuit.input_cap + circuit.miller);
    double input_middle = exact.last_crossing(0, vdd / 2, input, until);
    double output_middle = exact.last_crossing(1, vdd / 2, output, until);
    double output_lower = exact.last_crossing(1, 0.2 * vdd, output, until);
    double output_upper = exact.last_crossing(1, 0.8 * vdd, output, until);
    return {input_middle - duration / 2, output_middle - duration / 2, std::fabs(output_upper - output_lower)};
}

}

TEST(SolverReceiver, LinearReceiverMatchesTheExactWaveform)
{
    std::cout << "ramp through 2 kohm into a sink with a 3 kohm linear receiver, against the exact waveform"
              << std::endl;
    const double duration = 50e-12;
    Circuit circuit{2000, 5e-15, 4e-15, 0, 5e-15, 8e-15, 3000};
    liberty::Stage stage = test::linear_stage(vdd, circuit.stage_ohms, 3e-15, 6e-15, circuit.output_cap);
    stage.input_cap = circuit.input_cap;
    wire::Spef spef = single_rc(circuit.ohms, circuit.ground);

    for (bool net_rising : {true, false}) {
        Circuit right = circuit;
        right.miller = stage.miller(!net_rising);
        Figures expected = hand_figures(right, net_rising, duration);
        std::cout << "  net " << (net_rising ? "rising" : "falling") << ": exact input delay "
                  << expected.input_delay * 1e12 << " ps, output delay " << expected.output_delay * 1e12
                  << " ps, output slew " << expected.output_slew * 1e12 << " ps" << std::endl;

        // check that a factor of 2 in any capacitor or the other Miller edge moves the figures
        struct Mistake {
            const char* name;
            Circuit circuit;
        };
        std::vector<Mistake> mistakes;
        for (auto [name, field] : {std::pair{"ground", &Circuit::ground}, std::pair{"input", &Circuit::input_cap},
                                   std::pair{"Miller", &Circuit::miller}, std::pair{"output", &Circuit::output_cap},
                                   std::pair{"load", &Circuit::load}})
            for (double factor : {2.0, 0.5}) {
                Mistake mistake{name, right};
                mistake.circuit.*field *= factor;
                mistakes.push_back(mistake);
            }
        Mistake swapped{"other edge", right};
        swapped.circuit.miller = stage.miller(net_rising);
        mistakes.push_back(swapped);
        for (const Mistake& mistake : mistakes) {
            Figures wrong = hand_figures(mistake.circuit, net_rising, duration);
            double moved = std::max({std::fabs(wrong.input_delay / expected.input_delay - 1),
                                     std::fabs(wrong.output_delay / expected.output_delay - 1),
                                     std::fabs(wrong.output_slew / expected.output_slew - 1)});
            std::cout << "    " << mistake.name << " capacitor changed: figures move up to " << 100 * moved << "%"
                      << std::endl;
            EXPECT_GT(moved, 0.02) << mistake.name;
        }

        for (Method method : {Method::BackwardEuler, Method::Trapezoidal}) {
            Stimulus stimulus;
            double from = net_rising ? 0 : vdd;
            stimulus.drives.push_back({"a", 0, Ramp{from, vdd - from, 0, duration}});
            stimulus.receivers.push_back({"sink", "r_a:A", &stage, circuit.load});
            // the receiver's own time constant is longer than the wire's here, so it sets tau
            Result result = simulate(spef, stimulus, Mode::Switching, method, plain());
            const ReceiverResult& receiver = result.receiver("sink");
            std::cout << "  " << method_name(method) << ": input delay " << receiver.input.delay * 1e12
                      << " ps, output delay " << receiver.output.delay * 1e12 << " ps, output slew "
                      << receiver.output.slew * 1e12 << " ps, stopped at " << result.stopped_at * 1e12 << " ps"
                      << std::endl;
            double tolerance = method == Method::Trapezoidal ? 1e-3 : 5e-3;
            EXPECT_EQ(receiver.net, "a");
            EXPECT_EQ(receiver.input.far_node, "r_a:A");
            EXPECT_TRUE(receiver.output.switching);
            EXPECT_NEAR(receiver.input.delay, expected.input_delay, tolerance * expected.input_delay);
            EXPECT_NEAR(receiver.output.delay, expected.output_delay, tolerance * expected.output_delay);
            EXPECT_NEAR(receiver.output.slew, expected.output_slew, tolerance * expected.output_slew);
            EXPECT_NEAR(receiver.output.final_level, net_rising ? 0 : vdd, 0.01 * vdd);

            // the sink is the net's far end, so both read the same node
            EXPECT_DOUBLE_EQ(result.net("a").delay, receiver.input.delay);
        }
    }
}

TEST(SolverReceiver, MillerCapacitorTakesTheOutputEdge)
{
    std::cout << "inverting linear receiver with unequal Miller values in both orders, both net edges"
              << std::endl;
    const double duration = 50e-12;
    Circuit circuit{2000, 5e-15, 4e-15, 0, 5e-15, 8e-15, 3000};
    wire::Spef spef = single_rc(circuit.ohms, circuit.ground);
    for (auto [rise, fall] : {std::pair{2e-15, 9e-15}, std::pair{9e-15, 2e-15}})
        for (bool net_rising : {true, false}) {
            liberty::Stage stage = test::linear_stage(vdd, circuit.stage_ohms, rise, fall, circuit.output_cap);
            stage.input_cap = circuit.input_cap;
            Circuit right = circuit, wrong = circuit;
            right.miller = net_rising ? fall : rise;
            wrong.miller = net_rising ? rise : fall;
            double expected = hand_figures(right, net_rising, duration).output_delay;
            double mistaken = hand_figures(wrong, net_rising, duration).output_delay;

            Stimulus stimulus;
            double from = net_rising ? 0 : vdd;
            stimulus.drives.push_back({"a", 0, Ramp{from, vdd - from, 0, duration}});
            stimulus.receivers.push_back({"sink", "r_a:A", &stage, circuit.load});
            Window window = window_for(spef, stimulus);
            window.end *= 3;
            double delay = simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window)
                               .receiver("sink")
                               .output.delay;
            std::cout << "  Miller rise " << rise * 1e15 << " fF, fall " << fall * 1e15 << " fF, net "
                      << (net_rising ? "rising" : "falling") << ": output delay " << delay * 1e12
                      << " ps, exact with Miller " << (net_rising ? "fall " : "rise ") << expected * 1e12
                      << " ps, with the other " << mistaken * 1e12 << " ps" << std::endl;
            EXPECT_NEAR(delay, expected, 1e-3 * expected);
            EXPECT_GT(std::fabs(delay / mistaken - 1), 0.05);
        }
}

TEST(SolverReceiver, ReceiverInputCapacitanceIsALoadAtItsPin)
{
    std::cout << "a receiver with no Miller capacitor against a plain load of its input capacitance"
              << std::endl;
    wire::Spef spef = two_lines(900, 40e-15, 100e-15, 10);
    liberty::Stage stage = test::linear_stage(vdd, 3000, 0, 0, 4e-15, test::wide_input_axis(vdd));
    stage.input_cap = 7e-15;
    for (Method method : {Method::BackwardEuler, Method::Trapezoidal}) {
        Stimulus plain_load, receiving;
        for (Stimulus* stimulus : {&plain_load, &receiving}) {
            stimulus->drives.push_back({"v", 800, Ramp{0, vdd, 0, 60e-12}});
            stimulus->drives.push_back({"g", 500, Ramp{vdd, 0, 0, 60e-12}});
        }
        plain_load.loads["r_v:A"] = stage.input_cap;
        receiving.receivers.push_back({"rv", "r_v:A", &stage, 2e-15});
        Window window = test::fixed_window(window_for(spef, plain_load));
        Result expected = simulate(spef, plain_load, Mode::Switching, method, plain(), window);
        Result result = simulate(spef, receiving, Mode::Switching, method, plain(), window);
        std::cout << "  " << method_name(method) << ": load " << expected.net("v").delay * 1e12 << " ps, receiver "
                  << result.net("v").delay * 1e12 << " ps at the far end, receiver output delay "
                  << result.receiver("rv").output.delay * 1e12 << " ps" << std::endl;
        for (const char* net : {"v", "g"}) {
            EXPECT_NEAR(result.net(net).delay, expected.net(net).delay, 1e-9 * expected.net(net).delay);
            EXPECT_NEAR(result.net(net).slew, expected.net(net).slew, 1e-9 * expected.net(net).slew);
        }
        EXPECT_GT(result.receiver("rv").output.delay, result.net("v").delay);
    }
}

TEST(SolverReceiver, TwoSinksAreBothMeasuredAndTheSlowerIsTheFarEnd)
{
    std::cout << "a line with a branch off its middle, a receiver on each sink, either sink slower, both orders"
              << std::endl;
    liberty::Stage stage = test::transistor_like_stage("receiver", vdd, 0.8e-3, 1.0e-3, 1.5e-15, 2e-15, 3e-15);
    stage.input_cap = 2e-15;
    for (bool branch_slower : {false, true})
        for (bool branch_first : {false, true}) {
            wire::Route route;
            route.name = "receiver_fork";
            route.lines.push_back({"v", "met2", 1000, 0.9, 0.1e-15});
            wire::Spef spef = wire::build_ladder(route, wire::Segment::Pi, 10);
            wire::Net& net = spef.nets[0];
            net.resistors.push_back({"v:5", "r2_v:A", branch_slower ? 3000.0 : 20.0});
            net.capacitors.push_back({"r2_v:A", "", 10e-15});
            wire::Connection branch{"r2_v:A", false, 'I'};
            if (branch_first)
                net.connections.insert(net.connections.begin() + 1, branch);
            else
                net.connections.push_back(branch);

            Stimulus stimulus;
            stimulus.drives.push_back({"v", 500, Ramp{0, vdd, 0, 50e-12}});
            stimulus.receivers.push_back({"end", "r_v:A", &stage, 5e-15});
            stimulus.receivers.push_back({"branch", "r2_v:A", &stage, 5e-15});
            Result result = simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain());
            const ReceiverResult& end = result.receiver("end");
            const ReceiverResult& side = result.receiver("branch");
            const ReceiverResult& slower = branch_slower ? side : end;
            const ReceiverResult& faster = branch_slower ? end : side;
            std::cout << "  branch " << (branch_first ? "first" : "last") << ": end input " << end.input.delay * 1e12
                      << " ps output " << end.output.delay * 1e12 << " ps, branch input " << side.input.delay * 1e12
                      << " ps output " << side.output.delay * 1e12 << " ps, far end " << result.net("v").far_node
                      << std::endl;
            ASSERT_EQ(result.receivers.size(), 2u);
            EXPECT_EQ(result.net("v").far_node, slower.input.far_node);
            EXPECT_GT(slower.input.delay, faster.input.delay);
            EXPECT_GT(slower.output.delay, faster.output.delay);
            EXPECT_DOUBLE_EQ(result.net("v").delay, slower.input.delay);
            EXPECT_DOUBLE_EQ(result.net("v").slew, slower.input.slew);
            for (const ReceiverResult* receiver : {&end, &side}) {
                EXPECT_GT(receiver->output.delay, receiver->input.delay);
                EXPECT_GT(receiver->output.slew, 0);
                EXPECT_LE(receiver->output.last_crossing, result.measured_at);
            }
        }
}

namespace {

struct Coupled {
    double opposite = 0, same = 0;          // receiver output delay of the victim in the coupled network
    double doubled_ground = 0;              // quiet, couplings removed, twice their value to ground
    double removed = 0;                     // quiet, couplings removed
    double single_ground = 0, four_ground = 0;
};

// the victim's receiver output delay in the coupled network and the quiet references
Coupled coupled_delays(const liberty::Stage& driver, const liberty::Stage& receiver, bool victim_rising,
                       Method method)
{
    wire::Spef spef = two_lines(900, 40e-15, 100e-15, 10);
    const double duration = 80e-12;
    double low = victim_rising ? vdd : 0;      // the driver input's start
    auto run = [&](const wire::Spef& network, double aggressor_from, double aggressor_to) {
        Stimulus stimulus;
        stimulus.tables.push_back({"v", &driver, Ramp{low, vdd - low, 0, duration}});
        stimulus.tables.push_back({"g", &driver, Ramp{aggressor_from, aggressor_to, 0, duration}});
        stimulus.receivers.push_back({"rv", "r_v:A", &receiver, 5e-15});
        stimulus.receivers.push_back({"rg", "r_g:A", &receiver, 5e-15});
        Result result = simulate(network, stimulus, Mode::Switching, method, plain());
        return result.receiver("rv").output.delay;
    };
    Coupled delays;
    delays.opposite = run(spef, vdd - low, low);
    delays.same = run(spef, low, vdd - low);
    delays.doubled_ground = run(decoupled(spef, 2), 0, 0);
    delays.removed = run(decoupled(spef, 0), 0, 0);
    delays.single_ground = run(decoupled(spef, 1), 0, 0);
    delays.four_ground = run(decoupled(spef, 4), 0, 0);
    return delays;
}

bool missed = false;

// whether signoff/pending lists the key as a known miss
bool listed_miss(const std::string& key)
{
    std::ifstream file(spice::project_root() / "signoff" / "pending");
    std::string line;
    while (std::getline(file, line))
        if (line.rfind(key + " ", 0) == 0)
            return true;
    return false;
}

// prints the comparisons and checks them against `opposite_tolerance` and `same_tolerance`; an
// opposite-switching miss that signoff/pending lists under `miss_key` is reported and does not
// fail, and a listed miss that no longer misses fails
void check_coupled(const Coupled& delays, double opposite_tolerance, double same_tolerance,
                   const std::string& miss_key = "")
{
    auto share = [](double value, double reference) { return value / reference - 1; };
    std::cout << "    opposite " << delays.opposite * 1e12 << " ps against twice the coupling to ground "
              << delays.doubled_ground * 1e12 << " ps (" << 100 * share(delays.opposite, delays.doubled_ground)
              << "%), same " << delays.same * 1e12 << " ps against no coupling " << delays.removed * 1e12 << " ps ("
              << 100 * share(delays.same, delays.removed) << "%)" << std::endl;
    std::cout << "    opposite against once " << 100 * share(delays.opposite, delays.single_ground)
              << "%, four times " << 100 * share(delays.opposite, delays.four_ground)
              << "%, no coupling " << 100 * share(delays.opposite, delays.removed) << "%; same against twice "
              << 100 * share(delays.same, delays.doubled_ground) << "%" << std::endl;
    const double opposite = std::fabs(share(delays.opposite, delays.doubled_ground));
    if (!miss_key.empty() && listed_miss(miss_key)) {
        if (opposite >= opposite_tolerance)
            std::cout << "    listed miss " << miss_key << ": opposite " << 100 * opposite << "% against "
                      << 100 * opposite_tolerance << "%" << std::endl;
        missed = missed || opposite >= opposite_tolerance;
    } else {
        EXPECT_LT(opposite, opposite_tolerance);
    }
    EXPECT_LT(std::fabs(share(delays.same, delays.removed)), same_tolerance);

    // halved, doubled or swapped coupling misses by far
    for (double wrong : {delays.single_ground, delays.four_ground, delays.removed})
        EXPECT_GT(std::fabs(share(delays.opposite, wrong)), 2 * opposite_tolerance);
    EXPECT_GT(std::fabs(share(delays.same, delays.doubled_ground)), 2 * same_tolerance);
}

}

TEST(SolverReceiver, CoupledMirrorLinesMatchTheirGroundedEquivalents)
{
    std::cout << "two identical coupled lines, antisymmetric linear drivers and receivers, mirror waveforms"
              << std::endl;
    std::vector<double> wide = test::wide_input_axis(vdd);
    liberty::Stage driver = test::linear_stage(vdd, 1000, 2e-15, 2e-15, 3e-15);
    liberty::Stage receiver = test::linear_stage(vdd, 2500, 1.5e-15, 1.5e-15, 2e-15, wide);
    receiver.input_cap = 2e-15;
    for (Method method : {Method::BackwardEuler, Method::Trapezoidal})
        for (bool victim_rising : {true, false}) {
            std::cout << "  " << method_name(method) << ", victim " << (victim_rising ? "rising" : "falling")
                      << std::endl;
            check_coupled(coupled_delays(driver, receiver, victim_rising, method), 0.005, 0.005);
        }
}

TEST(SolverReceiver, CoupledUnequalEdgesStayNearTheirGroundedEquivalents)
{
    std::cout << "two identical coupled lines, transistor-like drivers and receivers with unequal edges"
              << std::endl;
    std::vector<double> wide = test::wide_input_axis(vdd);
    liberty::Stage driver = test::transistor_like_stage("driver", vdd, 1.0e-3, 1.15e-3, 1.8e-15, 2.1e-15, 3e-15);
    liberty::Stage receiver =
        test::transistor_like_stage("receiver", vdd, 0.6e-3, 0.7e-3, 1.3e-15, 1.6e-15, 2e-15, wide);
    receiver.input_cap = 2e-15;
    for (bool victim_rising : {true, false}) {
        std::cout << "  trap, victim " << (victim_rising ? "rising" : "falling") << std::endl;
        // Same switching stays exact, because both lines make the same edge. Opposite switching
        // pits a pull-up against a pull-down, so its grounded equivalent is only near.
        check_coupled(coupled_delays(driver, receiver, victim_rising, Method::Trapezoidal), 0.05, 0.005,
                      "epoxy:test:unequal_edges_opposite");
    }
    if (listed_miss("epoxy:test:unequal_edges_opposite"))
        EXPECT_TRUE(missed) << "epoxy:test:unequal_edges_opposite is listed in signoff/pending but no longer misses";
}

TEST(SolverReceiver, WindowCountsReceiverCapacitanceAndDelay)
{
    std::cout << "window of a switching and a held net with receivers, Miller values in both orders" << std::endl;
    wire::Spef spef = two_lines(900, 40e-15, 100e-15, 10);
    std::vector<double> wide = test::wide_input_axis(vdd);
    for (auto [rise, fall] : {std::pair{1e-15, 6e-15}, std::pair{6e-15, 1e-15}}) {
        liberty::Stage driver = test::linear_stage(vdd, 1000, 2e-15, 2e-15, 3e-15);
        liberty::Stage slow = test::linear_stage(vdd, 4000, rise, fall, 3e-15, wide);
        liberty::Stage fast = test::linear_stage(vdd, 1000, rise, fall, 1e-15, wide);
        slow.input_cap = 2e-15;
        fast.input_cap = 1e-15;
        Stimulus stimulus;
        stimulus.tables.push_back({"v", &driver, Ramp{vdd, 0, 0, 80e-12}});
        stimulus.tables.push_back({"g", &driver, Ramp{vdd, vdd, 0, 0}});
        stimulus.receivers.push_back({"rv", "r_v:A", &slow, 20e-15});
        stimulus.receivers.push_back({"rg", "r_g:A", &fast, 5e-15});
        Window window = window_for(spef, stimulus);

        // v rises, so rv falls; g rests low, so rg rests high and takes the rising edge
        double ohms = liberty::table_resistance(driver, true);
        double stage = driver.output_cap + driver.miller_rise;
        double tau = std::max(wire::elmore_delay(spef.net("v"), "r_v:A", ohms, 2,
                                                 {{"d_v:Y", stage}, {"r_v:A", slow.input_cap + 2 * fall}}),
                              wire::elmore_delay(spef.net("g"), "r_g:A", liberty::table_resistance(driver, false), 2,
                                                 {{"d_g:Y", driver.output_cap + driver.miller_fall},
                                                  {"r_g:A", fast.input_cap + 2 * rise}}));
        double slow_constant = 4000 * (20e-15 + slow.output_cap + fall);
        double fast_constant = 1000 * (5e-15 + fast.output_cap + rise);
        tau = std::max({tau, slow_constant, fast_constant});
        double end = 80e-12 + internal_delay(stimulus.tables[0]) + 4 * std::log(5.0) * tau
                     + std::log(2.0) * std::max(slow_constant, fast_constant);
        std::cout << "  Miller rise " << rise * 1e15 << " fF, fall " << fall * 1e15 << " fF: tau "
                  << window.tau * 1e12 << " ps against " << tau * 1e12 << " ps, end " << window.end * 1e12
                  << " ps against " << end * 1e12 << " ps" << std::endl;
        EXPECT_NEAR(window.tau, tau, 1e-12 * tau);
        EXPECT_NEAR(window.end, end, 1e-12 * end);
        EXPECT_DOUBLE_EQ(window.step, window.end / 200);
        EXPECT_NO_THROW(simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window));
    }
}

TEST(SolverReceiver, WindowEndingBeforeTheReceiverOutputFailsByName)
{
    std::cout << "a slow receiver on a fast net, window cut before its last crossing, before settling, and after"
              << std::endl;
    wire::Spef spef = single_rc(200, 5e-15);
    liberty::Stage stage = test::linear_stage(vdd, 5000, 1e-15, 1e-15, 2e-15);
    Stimulus stimulus;
    stimulus.drives.push_back({"a", 100, Ramp{0, vdd, 0, 30e-12}});
    stimulus.receivers.push_back({"slow", "r_a:A", &stage, 40e-15});
    // a fixed step, so that a window cut half a step before a point ends one step earlier
    Window window = test::fixed_window(window_for(spef, stimulus));
    window.end = 5e-9;
    const double step = window.step;
    Result full = simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window);
    const NetResult& output = full.receiver("slow").output;
    std::cout << "  net settles at far end by " << full.net("a").last_crossing * 1e12 << " ps, receiver output crosses "
              << output.last_crossing * 1e12 << " ps, measured at " << full.measured_at * 1e12 << " ps" << std::endl;
    ASSERT_LT(full.net("a").last_crossing, output.last_crossing);

    window.end = output.last_crossing - step / 2;
    std::string message =
        failure([&] { simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window); });
    std::cout << "  before the crossing: " << message << std::endl;
    EXPECT_THROW(simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window), WindowExceeded);
    EXPECT_EQ(message.rfind("window exceeded: receiver slow output has not crossed 0.36 V falling", 0), 0u);

    window.end = full.measured_at - step;
    message = failure([&] { simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window); });
    std::cout << "  before settling: " << message << std::endl;
    EXPECT_EQ(message.rfind("window exceeded: receiver slow output has not settled within 1% of VDD of ", 0), 0u);

    window.end = full.measured_at + step / 2;
    Result inside = simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window);
    std::cout << "  just long enough: stopped at " << inside.stopped_at * 1e12 << " ps" << std::endl;
    EXPECT_DOUBLE_EQ(inside.receiver("slow").output.delay, output.delay);
    EXPECT_DOUBLE_EQ(inside.receiver("slow").output.slew, output.slew);
}

TEST(SolverReceiver, QuietNetReceiverGivesGlitchFigures)
{
    std::cout << "victim held low by its driver, aggressor rising, receivers on both" << std::endl;
    wire::Spef spef = two_lines(900, 40e-15, 100e-15, 10);
    std::vector<double> wide = test::wide_input_axis(vdd);
    liberty::Stage driver = test::transistor_like_stage("driver", vdd, 1.0e-3, 1.2e-3, 1.8e-15, 2.1e-15, 3e-15);
    liberty::Stage receiver =
        test::transistor_like_stage("receiver", vdd, 0.5e-3, 0.6e-3, 1.3e-15, 1.6e-15, 2e-15, wide);
    receiver.input_cap = 2e-15;
    for (Method method : {Method::BackwardEuler, Method::Trapezoidal}) {
        Stimulus stimulus;
        stimulus.tables.push_back({"v", &driver, Ramp{vdd, vdd, 0, 0}});
        stimulus.tables.push_back({"g", &driver, Ramp{vdd, 0, 0, 50e-12}});
        stimulus.receivers.push_back({"rv", "r_v:A", &receiver, 5e-15});
        stimulus.receivers.push_back({"rg", "r_g:A", &receiver, 5e-15});
        Result result = simulate(spef, stimulus, Mode::Glitch, method, plain());
        const ReceiverResult& victim = result.receiver("rv");
        std::cout << "  " << method_name(method) << ": input glitch " << victim.input.glitch_height * 1e3
                  << " mV wide " << victim.input.glitch_width * 1e12 << " ps, output glitch "
                  << victim.output.glitch_height * 1e3 << " mV wide " << victim.output.glitch_width * 1e12
                  << " ps at " << victim.output.glitch_time * 1e12 << " ps, stopped at " << result.stopped_at * 1e12
                  << " ps" << std::endl;
        EXPECT_FALSE(victim.input.switching);
        EXPECT_FALSE(victim.output.switching);
        EXPECT_DOUBLE_EQ(victim.input.glitch_height, result.net("v").glitch_height);
        EXPECT_GT(victim.input.glitch_height, 0.05 * vdd);
        EXPECT_LT(victim.output.glitch_height, 0);

        // the excursions either way, the larger of which is the signed height
        EXPECT_DOUBLE_EQ(victim.input.glitch_up, victim.input.glitch_height);
        EXPECT_LE(victim.input.glitch_down, 0);
        EXPECT_DOUBLE_EQ(victim.output.glitch_down, victim.output.glitch_height);
        EXPECT_GE(victim.output.glitch_up, 0);
        EXPECT_LE(victim.output.glitch_up, -victim.output.glitch_down);
        EXPECT_GT(victim.output.glitch_width, 0);
        EXPECT_GT(victim.output.glitch_time, victim.input.glitch_time);
        EXPECT_NEAR(victim.output.final_level, receiver.rest_level(0), 0.01 * vdd);

        // the aggressor's receiver switches and is measured as switching
        const ReceiverResult& aggressor = result.receiver("rg");
        EXPECT_TRUE(aggressor.output.switching);
        EXPECT_GT(aggressor.output.delay, aggressor.input.delay);
    }
}

TEST(SolverReceiver, InputPastTheTableDuringTheRunFailsByName)
{
    std::cout << "receiver with an input axis from rail to rail, coupled opposite switching rings below 0 V"
              << std::endl;
    wire::Spef spef = two_lines(900, 40e-15, 100e-15, 10);
    liberty::Stage driver = test::linear_stage(vdd, 1000, 2e-15, 2e-15, 3e-15);
    std::vector<double> rails;
    for (int k = 0; k <= 40; ++k)
        rails.push_back(vdd * k / 40);
    liberty::Stage receiver = test::linear_stage(vdd, 2500, 1.5e-15, 1.5e-15, 2e-15, rails);
    Stimulus stimulus;
    stimulus.tables.push_back({"v", &driver, Ramp{vdd, 0, 0, 80e-12}});
    stimulus.tables.push_back({"g", &driver, Ramp{0, vdd, 0, 80e-12}});
    stimulus.receivers.push_back({"rv", "r_v:A", &receiver, 5e-15});
    std::string message = failure([&] { simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain()); });
    std::cout << "  " << message << std::endl;
    EXPECT_THROW(simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain()), liberty::OutsideTable);
    EXPECT_EQ(message.rfind("receiver rv at ", 0), 0u);
    EXPECT_TRUE(contains(message, "input voltage of -"));
}

TEST(SolverReceiver, NewtonThatCyclesNamesTheReceiver)
{
    std::cout << "receiver table with a notch of 0.1 mA between 10 mA neighbours, input stepped" << std::endl;
    const double rest = 0.3;
    liberty::Stage stage;
    stage.cell = "notch";
    stage.related_pin = "A";
    stage.output_pin = "Y";
    stage.inverting = false;
    stage.vdd = vdd;
    stage.input_voltage = {0, vdd};
    for (int k = 0; k <= 36; ++k)
        stage.output_voltage.push_back(-0.9 + 0.1 * k);
    for (double input : stage.input_voltage)
        for (double output : stage.output_voltage) {
            if (input < vdd / 2)
                stage.current.push_back((rest - output) / 1000);
            else if (std::fabs(output - rest) < 1e-9)
                stage.current.push_back(0.1e-3);
            else
                stage.current.push_back(output > 2.65 ? -10e-3 : 10e-3);
        }
    ASSERT_NEAR(stage.rest_level(0), rest, 1e-9);

    wire::Spef spef = single_rc(1e-3, 1e-15);
    Stimulus stimulus;
    stimulus.drives.push_back({"a", 0, Ramp{0, vdd, 0, 0}});
    stimulus.receivers.push_back({"notched", "r_a:A", &stage, 1e-15});
    Window window = test::fixed_window(10e-12, 0.25e-12, 1e-12);
    for (Method method : {Method::BackwardEuler, Method::Trapezoidal}) {
        std::string message = failure([&] { simulate(spef, stimulus, Mode::Switching, method, plain(), window); });
        std::cout << "  " << method_name(method) << ": " << message << std::endl;
        EXPECT_THROW(simulate(spef, stimulus, Mode::Switching, method, plain(), window), NewtonFailed);
        EXPECT_EQ(message.rfind("receiver notched: Newton did not converge at 0.00025 ns within 50 iterations", 0), 0u);
    }
}

TEST(SolverReceiver, BadReceiversFailByName)
{
    std::cout << "unknown node, no stage, bad loads, a repeated name, an input level outside the table" << std::endl;
    wire::Spef spef = two_lines(500, 20e-15, 80e-15, 4);
    liberty::Stage stage = test::linear_stage(vdd, 2000, 1e-15, 1e-15, 2e-15);
    Stimulus good;
    good.drives.push_back({"v", 300, Ramp{0, vdd, 0, 20e-12}});
    good.drives.push_back({"g", 300, Ramp{0, 0, 0, 0}});
    good.receivers.push_back({"rv", "r_v:A", &stage, 5e-15});
    good.receivers.push_back({"rg", "r_g:A", &stage, 5e-15});
    auto run = [&](const Stimulus& stimulus) {
        return failure([&] { simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain()); });
    };
    ASSERT_EQ(run(good), "");
    auto expect = [&](const Stimulus& stimulus, const std::string& part) {
        std::string message = run(stimulus);
        std::cout << "  " << message << std::endl;
        EXPECT_TRUE(contains(message, part)) << message;
        EXPECT_TRUE(contains(failure([&] { window_for(spef, stimulus); }), part));
    };

    Stimulus unknown = good;
    unknown.receivers[1].node = "r_x:A";
    expect(unknown, "receiver rg has its input at node r_x:A, which no net of the network has");

    Stimulus pin = good;
    pin.receivers[0].node = "(input pin of net v)";
    expect(pin, "receiver rv has its input at node (input pin of net v)");

    Stimulus missing = good;
    missing.receivers[1].stage = nullptr;
    expect(missing, "receiver rg has no stage");

    Stimulus negative = good;
    negative.receivers[0].load = -1e-15;
    expect(negative, "receiver rv has a load of -1e-15 F");

    Stimulus garbled_load = good;
    garbled_load.receivers[1].load = NAN;
    expect(garbled_load, "receiver rg has a load of nan F");

    Stimulus twice = good;
    twice.receivers[1].name = "rv";
    expect(twice, "two receivers are named rv");

    Stimulus nameless = good;
    nameless.receivers[0].name = "";
    expect(nameless, "a receiver at node r_v:A has no name");

    liberty::Stage short_row = stage;
    short_row.current.pop_back();
    Stimulus garbled = good;
    garbled.receivers[0].stage = &short_row;
    expect(garbled, "receiver rv: linear A to Y: dc_current has " + std::to_string(short_row.current.size()) + " values");

    liberty::Stage bare = test::linear_stage(vdd, 2000, 0, 0, 0);
    Stimulus empty = good;
    empty.receivers[1].stage = &bare;
    empty.receivers[1].load = 0;
    expect(empty, "receiver rg has no capacitance at its output");

    // a table that ends below the net's final level
    liberty::Stage narrow = stage;
    std::size_t columns = narrow.output_voltage.size();
    narrow.input_voltage.resize(21);
    narrow.current.resize(21 * columns);
    Stimulus beyond = good;
    beyond.receivers[0].stage = &narrow;
    std::string message = run(beyond);
    std::cout << "  " << message << std::endl;
    EXPECT_THROW(simulate(spef, beyond, Mode::Switching, Method::Trapezoidal, plain()), liberty::OutsideTable);
    EXPECT_THROW(window_for(spef, beyond), liberty::OutsideTable);
    EXPECT_EQ(message.rfind("receiver rv (linear A to Y): net v at 1.8 V leaves the table's input axis", 0), 0u);

    // a receiver whose rest levels do not span the thresholds
    liberty::Stage weak = stage;
    weak.current.clear();
    for (double input : weak.input_voltage)
        for (double output : weak.output_voltage)
            weak.current.push_back((1.2 - input / 3 - output) / 2000);
    Stimulus short_swing = good;
    short_swing.receivers[0].stage = &weak;
    message = run(short_swing);
    std::cout << "  " << message << std::endl;
    EXPECT_TRUE(contains(message, "receiver rv moves its output from rest at 1.2 V to rest at 0.6 V"));
}
