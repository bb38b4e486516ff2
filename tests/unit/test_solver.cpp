// Transient solver tests
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>

#include "bench_fixtures.hpp"
#include "kit/header.hpp"
#include "kit_library.hpp"
#include "solver/solver.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"
#include "spice/pool.hpp"
#include "wire/elmore.hpp"
#include "wire/ladder.hpp"
#include "wire/route.hpp"
#include "solver_window.hpp"

using namespace epoxy;
using namespace epoxy::solver;
namespace fs = std::filesystem;

namespace {

using test::plain;
using test::failure;

constexpr double vdd = 1.8;

struct LineSpec {
    std::string name;
    double ohms = 0;
    double ground_farads = 0;
};

// coupling spread over segments [first_segment, last_segment)
struct CouplingSpec {
    std::string first;
    std::string second;
    double farads = 0;
    int first_segment = 0;
    int last_segment = -1;
};

std::string node(const std::string& line, int index, int segments)
{
    if (index == 0)
        return "d_" + line + ":Y";
    if (index == segments)
        return "r_" + line + ":A";
    return line + ":" + std::to_string(index);
}

// pi segments per line, named as the ladder builder names them, each coupling listed in both nets
wire::Spef ladder(const std::vector<LineSpec>& lines, const std::vector<CouplingSpec>& couplings, int segments)
{
    wire::Spef spef;
    spef.design = "solver_case";
    for (const LineSpec& line : lines) {
        wire::Net net;
        net.name = line.name;
        net.connections.push_back({node(line.name, 0, segments), false, 'O'});
        net.connections.push_back({node(line.name, segments, segments), false, 'I'});
        for (int index = 1; index <= segments; ++index)
            net.resistors.push_back({node(line.name, index - 1, segments), node(line.name, index, segments),
                                     line.ohms / segments});
        for (int index = 0; index <= segments; ++index) {
            double share = (index == 0 || index == segments) ? 0.5 : 1.0;
            net.capacitors.push_back({node(line.name, index, segments), "", line.ground_farads * share / segments});
        }
        spef.nets.push_back(net);
    }
    auto find = [&](const std::string& name) -> wire::Net& {
        for (wire::Net& net : spef.nets)
            if (net.name == name)
                return net;
        throw std::logic_error("no line " + name);
    };
    for (const CouplingSpec& coupling : couplings) {
        int last = coupling.last_segment < 0 ? segments : coupling.last_segment;
        std::map<int, double> at;
        double each = coupling.farads / (last - coupling.first_segment);
        for (int segment = coupling.first_segment; segment < last; ++segment) {
            at[segment] += each / 2;
            at[segment + 1] += each / 2;
        }
        for (const auto& [index, farads] : at) {
            std::string first = node(coupling.first, index, segments);
            std::string second = node(coupling.second, index, segments);
            find(coupling.first).capacitors.push_back({first, second, farads});
            find(coupling.second).capacitors.push_back({second, first, farads});
        }
    }
    return spef;
}

Drive drive(const std::string& net, double ohms, double from, double to, double start, double duration)
{
    return Drive{net, ohms, Ramp{from, to, start, duration}};
}

}

TEST(Solver, SingleRcMatchesAnalyticWithBothMethods)
{
    std::cout << "single RC: 1 kohm, 100 fF, step through an ideal source" << std::endl;
    const double ohms = 1000, farads = 100e-15;
    wire::Spef spef = ladder({{"a", ohms, 0}}, {}, 1);
    Stimulus stimulus;
    stimulus.drives.push_back(drive("a", 0, 0, vdd, 0, 0.1e-12));
    stimulus.loads["r_a:A"] = farads;

    const double expected = ohms * farads * std::log(2.0);
    Result euler = simulate(spef, stimulus, Mode::Switching, Method::BackwardEuler, plain());
    Result trapezoidal = simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain());
    double euler_delay = euler.net("a").delay, trapezoidal_delay = trapezoidal.net("a").delay;
    std::cout << "  RC ln 2 " << expected * 1e12 << " ps, be " << euler_delay * 1e12 << " ps ("
              << 100 * (euler_delay / expected - 1) << "%), trap " << trapezoidal_delay * 1e12 << " ps ("
              << 100 * (trapezoidal_delay / expected - 1) << "%), step " << euler.window.step * 1e12 << " ps"
              << std::endl;
    EXPECT_NEAR(euler_delay, expected, 0.005 * expected);
    EXPECT_NEAR(trapezoidal_delay, expected, 0.005 * expected);
    EXPECT_NEAR(euler_delay, trapezoidal_delay, 0.005 * trapezoidal_delay);

    // slew of one pole: RC ln 4
    EXPECT_NEAR(trapezoidal.net("a").slew, ohms * farads * std::log(4.0), 0.005 * ohms * farads * std::log(4.0));

    // one pole crosses 80% at 1.61 RC, so its 5-tau tail ends past the window of 4 ln 5 RC
    EXPECT_TRUE(trapezoidal.tail_cut);
    EXPECT_LE(trapezoidal.stopped_at, trapezoidal.window.end);
    EXPECT_LT(trapezoidal.window.end, trapezoidal.net("a").last_crossing + 5 * trapezoidal.window.tau);
    EXPECT_NEAR(trapezoidal.net("a").final_level, vdd, 0.01 * vdd);
}

TEST(Solver, FallingEdgeMirrorsRisingEdge)
{
    std::cout << "falling edge through a 20-segment line" << std::endl;
    wire::Spef spef = ladder({{"a", 500, 60e-15}}, {}, 20);
    Stimulus rising, falling;
    rising.drives.push_back(drive("a", 300, 0, vdd, 10e-12, 40e-12));
    falling.drives.push_back(drive("a", 300, vdd, 0, 10e-12, 40e-12));
    NetResult up = simulate(spef, rising, Mode::Switching, Method::Trapezoidal, plain()).net("a");
    NetResult down = simulate(spef, falling, Mode::Switching, Method::Trapezoidal, plain()).net("a");
    std::cout << "  rise " << up.delay * 1e12 << " ps slew " << up.slew * 1e12 << " ps, fall " << down.delay * 1e12
              << " ps slew " << down.slew * 1e12 << " ps" << std::endl;
    EXPECT_GT(up.slew, 0);
    EXPECT_NEAR(up.delay, down.delay, 1e-15);
    EXPECT_NEAR(up.slew, down.slew, 1e-15);
    EXPECT_NEAR(down.final_level, 0, 0.01 * vdd);
}

TEST(Solver, HdllSlewMeasuresBackThroughDerate)
{
    std::cout << "hdll header: 100 ps library slew through a near-zero network" << std::endl;
    Thresholds thresholds = thresholds_from_header(
        kit::read_header(test::kit_library("sky130_fd_sc_hdll", "tt_025C_1v80")), vdd);
    ASSERT_DOUBLE_EQ(thresholds.slew_derate, 0.75);
    ASSERT_DOUBLE_EQ(thresholds.slew_lower_pct, 20);
    ASSERT_DOUBLE_EQ(thresholds.slew_upper_pct, 80);
    ASSERT_DOUBLE_EQ(thresholds.delay_pct, 50);

    double duration = ramp_duration(100e-12, thresholds);
    EXPECT_NEAR(duration, 125e-12, 1e-18);
    wire::Spef spef = ladder({{"a", 1e-3, 1e-21}}, {}, 1);
    Stimulus stimulus;
    stimulus.drives.push_back(drive("a", 0, 0, vdd, 0, duration));
    NetResult result = simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, thresholds).net("a");
    std::cout << "  ramp " << duration * 1e12 << " ps, measured slew " << result.slew * 1e12 << " ps" << std::endl;
    EXPECT_NEAR(result.slew, 100e-12, 0.5e-12);
    EXPECT_NEAR(result.delay, 0, 0.5e-12);
}

TEST(Solver, ThresholdsFromHeaderFailOnUnequalEdges)
{
    std::cout << "header with unequal rise and fall thresholds" << std::endl;
    kit::Header header = kit::read_header(test::kit_library("sky130_fd_sc_hd", "tt_025C_1v80"));
    EXPECT_DOUBLE_EQ(thresholds_from_header(header, vdd).slew_derate, 1.0);
    header.slew_upper_fall = 90;
    EXPECT_NE(failure([&] { thresholds_from_header(header, vdd); }).find("slew_upper_threshold_pct"),
              std::string::npos);
    header = kit::read_header(test::kit_library("sky130_fd_sc_hd", "tt_025C_1v80"));
    header.slew_derate = 0;
    EXPECT_NE(failure([&] { thresholds_from_header(header, vdd); }).find("slew_derate"), std::string::npos);
    EXPECT_THROW(ramp_duration(-1e-12, plain()), std::invalid_argument);
}

TEST(Solver, MethodNames)
{
    std::cout << "integration method names" << std::endl;
    EXPECT_EQ(method_from_name("be"), Method::BackwardEuler);
    EXPECT_EQ(method_from_name(method_name(Method::Trapezoidal)), Method::Trapezoidal);
    EXPECT_NE(failure([] { method_from_name("gear"); }).find("gear"), std::string::npos);
}

TEST(Solver, DistributedLineAgainstTheoryAndNgspice)
{
    std::cout << "50 pi segments of 893 ohm and 100 fF from an ideal step" << std::endl;
    const double ohms = 893, farads = 100e-15, rc = ohms * farads;
    wire::Route route;
    route.name = "solver_line";
    route.lines.push_back({"a", "met2", 1000, ohms / 1000, farads / 1000});
    wire::Spef spef = wire::build_ladder(route, wire::Segment::Pi, 50);
    Stimulus stimulus;
    stimulus.drives.push_back(drive("a", 0, 0, vdd, 0, 0.1e-12));
    Result result = simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain());
    double delay = result.net("a").delay;

    // run ngspice's uniform RC line
    fs::path folder = fs::temp_directory_path() / "epoxy-solver-urc";
    fs::remove_all(folder);
    std::string deck = "* uniform distributed rc line\n"
                       "vin in 0 pwl(0 0 0.1p " + spice::number(vdd) + ")\n"
                       "u1 in out 0 line l=1000u\n"
                       ".model line urc(rperl=" + spice::number(ohms / 1e-3) + " cperl=" + spice::number(farads / 1e-3)
                       + " fmax=100g)\n"
                       ".control\n"
                       "tran 0.01p 300p\n"
                       "meas tran delay trig v(in) val=" + spice::number(vdd / 2) + " rise=1 targ v(out) val="
                       + spice::number(vdd / 2) + " rise=1\n"
                       ".endc\n"
                       ".end\n";
    spice::Pool pool(1);
    spice::RunResult run = pool.run(folder, deck);
    ASSERT_EQ(run.exit_code, 0) << run.output;
    double reference = spice::require(spice::measurements(run.output), "delay", run.output);

    std::cout << "  solver " << delay * 1e12 << " ps = " << delay / rc << " RC, ngspice URC " << reference * 1e12
              << " ps = " << reference / rc << " RC, against URC " << 100 * (delay / reference - 1) << "%"
              << std::endl;
    EXPECT_NEAR(delay, 0.38 * rc, 0.02 * 0.38 * rc);
    EXPECT_NEAR(delay, reference, 0.02 * reference);
    fs::remove_all(folder);
}

TEST(Solver, WindowEdgeFailsJustPastAndPassesJustInside)
{
    std::cout << "switching window cut before the last crossing, before settling, and just after" << std::endl;
    wire::Spef spef = ladder({{"v", 900, 40e-15}, {"g", 900, 40e-15}}, {{"v", "g", 100e-15}}, 10);
    Stimulus stimulus;
    stimulus.drives.push_back(drive("v", 700, 0, vdd, 0, 100e-12));
    stimulus.drives.push_back(drive("g", 700, vdd, vdd, 0, 0));
    // a fixed step, so that a window cut half a step before a point ends one step earlier
    const Window fixed = test::fixed_window(window_for(spef, stimulus));
    Result full = simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), fixed);
    const NetResult& victim = full.net("v");
    std::cout << "  last crossing " << victim.last_crossing * 1e12 << " ps, measured at " << full.measured_at * 1e12
              << " ps, stopped at " << full.stopped_at * 1e12 << " ps" << std::endl;
    ASSERT_FALSE(full.tail_cut);
    ASSERT_LT(victim.last_crossing, full.measured_at);

    Window window = fixed;
    window.end = victim.last_crossing - fixed.step / 2;
    std::string message = failure([&] { simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window); });
    std::cout << "  before the crossing: " << message << std::endl;
    EXPECT_EQ(message.rfind("window exceeded: ", 0), 0u);
    EXPECT_NE(message.find("net v"), std::string::npos);
    EXPECT_NE(message.find("not crossed"), std::string::npos);
    EXPECT_THROW(simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window), WindowExceeded);

    window.end = full.measured_at - fixed.step;
    message = failure([&] { simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window); });
    std::cout << "  before settling: " << message << std::endl;
    EXPECT_EQ(message.rfind("window exceeded: ", 0), 0u);
    EXPECT_NE(message.find("not settled"), std::string::npos);

    window.end = full.measured_at + fixed.step / 2;
    Result inside = simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window);
    std::cout << "  just inside: stopped at " << inside.stopped_at * 1e12 << " ps, tail cut " << inside.tail_cut
              << std::endl;
    EXPECT_TRUE(inside.tail_cut);
    EXPECT_DOUBLE_EQ(inside.net("v").delay, victim.delay);
    EXPECT_DOUBLE_EQ(inside.net("v").slew, victim.slew);
}

TEST(Solver, GlitchWindowEdge)
{
    std::cout << "glitch window cut one step before its stop" << std::endl;
    wire::Spef spef = ladder({{"v", 900, 40e-15}, {"g", 900, 40e-15}}, {{"v", "g", 100e-15}}, 10);
    Stimulus stimulus;
    stimulus.drives.push_back(drive("v", 700, 0, 0, 0, 0));
    stimulus.drives.push_back(drive("g", 300, 0, vdd, 0, 50e-12));
    const Window fixed = test::fixed_window(window_for(spef, stimulus));
    Result full = simulate(spef, stimulus, Mode::Glitch, Method::Trapezoidal, plain(), fixed);
    const NetResult& victim = full.net("v");
    std::cout << "  glitch " << victim.glitch_height * 1e3 << " mV at " << victim.glitch_time * 1e12 << " ps, width "
              << victim.glitch_width * 1e12 << " ps, stopped at " << full.stopped_at * 1e12 << " ps" << std::endl;
    EXPECT_GT(victim.glitch_height, 0.05 * vdd);
    EXPECT_GT(victim.glitch_width, 0);
    EXPECT_GE(full.stopped_at, 50e-12 + full.window.tau);

    Window window = fixed;
    window.end = full.stopped_at - fixed.step;
    std::string message = failure([&] { simulate(spef, stimulus, Mode::Glitch, Method::Trapezoidal, plain(), window); });
    std::cout << "  cut: " << message << std::endl;
    EXPECT_EQ(message.rfind("window exceeded: ", 0), 0u);
    window.end = full.stopped_at + fixed.step / 2;
    EXPECT_DOUBLE_EQ(simulate(spef, stimulus, Mode::Glitch, Method::Trapezoidal, plain(), window)
                         .net("v")
                         .glitch_height,
                     victim.glitch_height);
}

TEST(Solver, SlowAggressorRampSetsTheWindow)
{
    std::cout << "100 um route, 5 ns library slew aggressor, strongly held victim" << std::endl;
    const double line_ohms = 30, victim_ohms = 300, coupling = 10e-15;
    wire::Spef spef = ladder({{"v", line_ohms, 4e-15}, {"g", line_ohms, 4e-15}}, {{"v", "g", coupling}}, 10);
    Thresholds thresholds = plain();
    double duration = ramp_duration(5e-9, thresholds);
    ASSERT_NEAR(duration, 8.333e-9, 1e-12);
    Stimulus stimulus;
    stimulus.drives.push_back(drive("v", victim_ohms, 0, 0, 0, 0));
    stimulus.drives.push_back(drive("g", 700, 0, vdd, 0, duration));

    // the window starts after the ramp, not at time 0
    Window window = window_for(spef, stimulus);
    double old_end = 4 * std::log(5.0) * window.tau;
    std::cout << "  window ends at " << window.end * 1e9 << " ns (tau " << window.tau * 1e12
              << " ps); 4 t80 from time 0 ends at " << old_end * 1e9 << " ns" << std::endl;
    EXPECT_LT(old_end, 1e-9);
    EXPECT_GT(window.end, duration);

    // hand value: the plateau carries every coupling current back through the victim's driver
    double plateau = 0;
    const double slope = vdd / duration;
    for (const wire::Capacitor& capacitor : spef.net("v").capacitors) {
        if (capacitor.other.empty())
            continue;
        std::string index = capacitor.node.substr(capacitor.node.find(':') + 1);
        int segments = capacitor.node == "d_v:Y" ? 0 : capacitor.node == "r_v:A" ? 10 : std::stoi(index);
        plateau += slope * capacitor.farads * (victim_ohms + line_ohms * segments / 10);
    }

    Result result = simulate(spef, stimulus, Mode::Glitch, Method::Trapezoidal, thresholds);
    const NetResult& victim = result.net("v");
    std::cout << "  glitch " << victim.glitch_height * 1e3 << " mV (plateau by hand " << plateau * 1e3
              << " mV), width " << victim.glitch_width * 1e9 << " ns, stopped at " << result.stopped_at * 1e9
              << " ns" << std::endl;
    EXPECT_NEAR(victim.glitch_height, plateau, 0.01 * plateau);
    EXPECT_NEAR(victim.glitch_width, duration, 0.01 * duration);
    EXPECT_GT(result.stopped_at, duration);
    EXPECT_NEAR(result.net("g").final_level, vdd, 0.01 * vdd);
}

TEST(Solver, FloatingVictimSharesCharge)
{
    std::cout << "floating victim between two rising aggressors" << std::endl;
    wire::Spef spef = ladder({{"a", 893, 40e-15}, {"v", 893, 40e-15}, {"b", 893, 40e-15}},
                             {{"a", "v", 114e-15}, {"v", "b", 114e-15}}, 20);
    Stimulus stimulus;
    stimulus.drives.push_back(drive("a", 700, 0, vdd, 0, 100e-12));
    stimulus.drives.push_back(drive("b", 700, 0, vdd, 0, 100e-12));
    Result result = simulate(spef, stimulus, Mode::Glitch, Method::Trapezoidal, plain());

    // hand value from the victim's totals
    double ground = 0, coupled = 0;
    for (const wire::Capacitor& capacitor : spef.net("v").capacitors)
        (capacitor.other.empty() ? ground : coupled) += capacitor.farads;
    double expected = vdd * coupled / (coupled + ground);
    const NetResult& victim = result.net("v");
    std::cout << "  final " << victim.final_level << " V, charge sharing " << expected << " V (Cc "
              << coupled * 1e15 << " fF, Cg " << ground * 1e15 << " fF), width " << victim.glitch_width
              << ", stopped at " << result.stopped_at * 1e12 << " ps" << std::endl;
    EXPECT_NEAR(victim.final_level, expected, 0.01 * vdd);
    EXPECT_NEAR(victim.glitch_height, expected, 0.01 * vdd);
    EXPECT_TRUE(std::isnan(victim.glitch_width));
    EXPECT_FALSE(victim.switching);
}

TEST(Solver, FloatingVictimKeepsItsInitialLevel)
{
    std::cout << "floating victim starting at VDD between two falling aggressors" << std::endl;
    wire::Spef spef = ladder({{"a", 893, 40e-15}, {"v", 893, 40e-15}, {"b", 893, 40e-15}},
                             {{"a", "v", 114e-15}, {"v", "b", 114e-15}}, 20);
    Stimulus stimulus;
    stimulus.drives.push_back(drive("a", 700, vdd, 0, 0, 100e-12));
    stimulus.drives.push_back(drive("b", 700, vdd, 0, 0, 100e-12));
    stimulus.initial["v"] = vdd;
    const NetResult victim = simulate(spef, stimulus, Mode::Glitch, Method::BackwardEuler, plain()).net("v");
    double expected = vdd * 40e-15 / (40e-15 + 228e-15);
    std::cout << "  final " << victim.final_level << " V against " << expected << " V" << std::endl;
    EXPECT_NEAR(victim.final_level, expected, 0.01 * vdd);
    EXPECT_LT(victim.glitch_height, 0);
}

TEST(Solver, GlitchPicksTheLargerExcursionInBothOrders)
{
    std::cout << "rising and later falling aggressor of unequal coupling, both ways round" << std::endl;
    for (bool rising_larger : {true, false}) {
        double rising = rising_larger ? 100e-15 : 50e-15;
        double falling = rising_larger ? 50e-15 : 100e-15;
        wire::Spef spef = ladder({{"a", 200, 20e-15}, {"v", 200, 20e-15}, {"b", 200, 20e-15}},
                                 {{"a", "v", rising}, {"v", "b", falling}}, 10);
        Stimulus stimulus;
        stimulus.drives.push_back(drive("v", 1000, 0, 0, 0, 0));
        stimulus.drives.push_back(drive("a", 100, 0, vdd, 0, 20e-12));
        stimulus.drives.push_back(drive("b", 100, vdd, 0, 1e-9, 20e-12));
        const NetResult victim = simulate(spef, stimulus, Mode::Glitch, Method::Trapezoidal, plain()).net("v");
        std::cout << "  rising coupling " << rising * 1e15 << " fF, falling " << falling * 1e15 << " fF: glitch "
                  << victim.glitch_height * 1e3 << " mV at " << victim.glitch_time * 1e12 << " ps" << std::endl;
        if (rising_larger) {
            EXPECT_GT(victim.glitch_height, 0);
            EXPECT_LT(victim.glitch_time, 1e-9);
        } else {
            EXPECT_LT(victim.glitch_height, 0);
            EXPECT_GT(victim.glitch_time, 1e-9);
        }
        EXPECT_GT(victim.glitch_width, 0);
    }
}

TEST(Solver, DelayTakesTheLastCrossing)
{
    std::cout << "victim pulled back across 50% by a later opposite aggressor" << std::endl;
    wire::Spef spef = ladder({{"v", 100, 20e-15}, {"g", 100, 20e-15}}, {{"v", "g", 200e-15}}, 10);
    Stimulus quiet, late;
    quiet.drives.push_back(drive("v", 500, 0, vdd, 0, 50e-12));
    quiet.drives.push_back(drive("g", 50, vdd, vdd, 0, 0));
    late.drives.push_back(drive("v", 500, 0, vdd, 0, 50e-12));
    late.drives.push_back(drive("g", 50, vdd, 0, 400e-12, 20e-12));
    NetResult first = simulate(spef, quiet, Mode::Switching, Method::Trapezoidal, plain()).net("v");
    NetResult last = simulate(spef, late, Mode::Switching, Method::Trapezoidal, plain()).net("v");
    std::cout << "  quiet aggressor " << first.delay * 1e12 << " ps, late aggressor " << last.delay * 1e12 << " ps"
              << std::endl;
    EXPECT_LT(first.delay + 25e-12, 400e-12);
    EXPECT_GT(last.delay + 25e-12, 400e-12);
    EXPECT_GT(last.last_crossing, 400e-12);
}

TEST(Solver, WindowPicksLargestEstimateInBothOrders)
{
    std::cout << "two driven nets of unequal Elmore delay and ramp end, both orders" << std::endl;
    wire::Spef forward = ladder({{"slow", 2000, 200e-15}, {"fast", 100, 10e-15}}, {}, 5);
    wire::Spef backward = ladder({{"fast", 100, 10e-15}, {"slow", 2000, 200e-15}}, {}, 5);
    Stimulus stimulus;
    stimulus.drives.push_back(drive("slow", 500, 0, vdd, 0, 10e-12));
    stimulus.drives.push_back(drive("fast", 500, 0, vdd, 50e-12, 300e-12));
    Stimulus reversed;
    reversed.drives = {stimulus.drives[1], stimulus.drives[0]};

    double slow = wire::elmore_delay(forward.net("slow"), "r_slow:A", 500, 2);
    double fast = wire::elmore_delay(forward.net("fast"), "r_fast:A", 500, 2);
    ASSERT_GT(slow, fast);
    for (const wire::Spef* spef : {&forward, &backward})
        for (const Stimulus* drives : {&stimulus, &reversed}) {
            Window window = window_for(*spef, *drives);
            EXPECT_DOUBLE_EQ(window.tau, slow);
            EXPECT_DOUBLE_EQ(window.end, 350e-12 + 4 * std::log(5.0) * slow);
            EXPECT_DOUBLE_EQ(window.step, window.end / 200);
            EXPECT_DOUBLE_EQ(window.start, window.end / 20000);
            EXPECT_DOUBLE_EQ(window.least, 1e-15);
            EXPECT_DOUBLE_EQ(window.tolerance, step_tolerance);
            EXPECT_DOUBLE_EQ(window.euler_tolerance, euler_step_tolerance);
        }

    // a later ramp moves the end and the steps with it
    Stimulus late = stimulus;
    late.drives[1].ramp.start = 100e-9;
    Window window = window_for(forward, late);
    EXPECT_DOUBLE_EQ(window.step, window.end / 200);

    // loads count towards the estimate
    late.loads["r_fast:A"] = 1e-12;
    EXPECT_GT(window_for(forward, late).tau, window.tau);
}

TEST(Solver, TailFollowsTheLatestCrossingInBothOrders)
{
    std::cout << "two switching nets of unequal delay, both orders, in a long window" << std::endl;
    wire::Spef forward = ladder({{"slow", 2000, 200e-15}, {"fast", 100, 10e-15}}, {}, 5);
    wire::Spef backward = ladder({{"fast", 100, 10e-15}, {"slow", 2000, 200e-15}}, {}, 5);
    Stimulus stimulus;
    stimulus.drives.push_back(drive("slow", 500, 0, vdd, 0, 10e-12));
    stimulus.drives.push_back(drive("fast", 500, 0, vdd, 0, 10e-12));
    for (const wire::Spef* spef : {&forward, &backward}) {
        Window window = window_for(*spef, stimulus);
        window.end *= 3;
        Result result = simulate(*spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window);
        double latest = result.net("slow").last_crossing;
        std::cout << "  first net " << spef->nets.front().name << ": slow crossing " << latest * 1e12
                  << " ps, fast " << result.net("fast").last_crossing * 1e12 << " ps, stopped at "
                  << result.stopped_at * 1e12 << " ps" << std::endl;
        EXPECT_GT(latest, result.net("fast").last_crossing);
        EXPECT_FALSE(result.tail_cut);
        EXPECT_GE(result.stopped_at, latest + 5 * window.tau);
        EXPECT_LT(result.stopped_at, latest + 5 * window.tau + 2 * window.step);
    }
}

TEST(Solver, CouplingListedInBothNetsCountsOnce)
{
    std::cout << "coupling listed by both nets against one net only" << std::endl;
    wire::Spef both = ladder({{"v", 500, 20e-15}, {"g", 500, 20e-15}}, {{"v", "g", 80e-15}}, 8);
    wire::Spef once = both;
    for (wire::Net& net : once.nets)
        if (net.name == "g")
            std::erase_if(net.capacitors, [](const wire::Capacitor& capacitor) { return !capacitor.other.empty(); });
    Stimulus stimulus;
    stimulus.drives.push_back(drive("v", 700, 0, 0, 0, 0));
    stimulus.drives.push_back(drive("g", 300, 0, vdd, 0, 30e-12));
    double twice = simulate(both, stimulus, Mode::Glitch, Method::Trapezoidal, plain()).net("v").glitch_height;
    double single = simulate(once, stimulus, Mode::Glitch, Method::Trapezoidal, plain()).net("v").glitch_height;
    std::cout << "  both " << twice * 1e3 << " mV, one " << single * 1e3 << " mV" << std::endl;
    EXPECT_NEAR(twice, single, 1e-9);

    // unequal listings fail in both orders
    for (const char* changed : {"v", "g"}) {
        wire::Spef garbled = both;
        for (wire::Net& net : garbled.nets)
            if (net.name == changed)
                for (wire::Capacitor& capacitor : net.capacitors)
                    if (!capacitor.other.empty() && capacitor.node.find(":3") != std::string::npos) {
                        capacitor.farads *= 1 + 2e-6;
                        break;
                    }
        std::string message =
            failure([&] { simulate(garbled, stimulus, Mode::Glitch, Method::Trapezoidal, plain()); });
        std::cout << "  changed in " << changed << ": " << message << std::endl;
        EXPECT_NE(message.find("coupling capacitor"), std::string::npos);
        EXPECT_NE(message.find(changed[0] == 'v' ? "v:3" : "g:3"), std::string::npos);
    }

    // within 1e-6 they merge
    wire::Spef close = both;
    close.nets[0].capacitors.back().farads *= 1 + 0.5e-6;
    EXPECT_NO_THROW(simulate(close, stimulus, Mode::Glitch, Method::Trapezoidal, plain()));
}

TEST(Solver, BadStimulusFailsClearly)
{
    std::cout << "unknown net, no quiet net, broken net, and other garbled stimulus" << std::endl;
    wire::Spef spef = ladder({{"v", 500, 20e-15}, {"g", 500, 20e-15}}, {{"v", "g", 80e-15}}, 4);
    auto run = [&](const Stimulus& stimulus, Mode mode) {
        return failure([&] { simulate(spef, stimulus, mode, Method::Trapezoidal, plain()); });
    };

    Stimulus unknown;
    unknown.drives.push_back(drive("nowhere", 100, 0, vdd, 0, 10e-12));
    EXPECT_NE(run(unknown, Mode::Switching).find("drive names net nowhere"), std::string::npos);
    EXPECT_NE(failure([&] { window_for(spef, unknown); }).find("nowhere"), std::string::npos);

    Stimulus all_switch;
    all_switch.drives.push_back(drive("v", 100, 0, vdd, 0, 10e-12));
    all_switch.drives.push_back(drive("g", 100, vdd, 0, 0, 10e-12));
    std::string message = run(all_switch, Mode::Glitch);
    std::cout << "  " << message << std::endl;
    EXPECT_NE(message.find("no quiet net"), std::string::npos);

    Stimulus none_switch;
    none_switch.drives.push_back(drive("v", 100, 0, 0, 0, 0));
    EXPECT_NE(run(none_switch, Mode::Switching).find("no switching net"), std::string::npos);

    Stimulus twice;
    twice.drives.push_back(drive("v", 100, 0, vdd, 0, 10e-12));
    twice.drives.push_back(drive("v", 100, 0, vdd, 0, 10e-12));
    EXPECT_NE(run(twice, Mode::Switching).find("two drives"), std::string::npos);

    Stimulus backward = all_switch;
    backward.drives[0].ramp.duration = -1e-12;
    EXPECT_NE(run(backward, Mode::Switching).find("garbled ramp"), std::string::npos);

    Stimulus short_swing = all_switch;
    short_swing.drives[0].ramp.to = 1.0;
    EXPECT_NE(run(short_swing, Mode::Switching).find("does not span"), std::string::npos);

    Stimulus stray_load = all_switch;
    stray_load.loads["r_x:A"] = 1e-15;
    EXPECT_NE(run(stray_load, Mode::Switching).find("r_x:A"), std::string::npos);

    Stimulus stray_level = all_switch;
    stray_level.initial["x"] = 0;
    EXPECT_NE(run(stray_level, Mode::Switching).find("net x"), std::string::npos);

    // cut the victim's line in the middle
    wire::Spef broken = spef;
    std::erase_if(broken.nets[0].resistors, [](const wire::Resistor& resistor) { return resistor.to == "v:2"; });
    message = failure([&] { simulate(broken, all_switch, Mode::Switching, Method::Trapezoidal, plain()); });
    std::cout << "  " << message << std::endl;
    EXPECT_NE(message.find("far end r_v:A has no resistive path to driver node d_v:Y"), std::string::npos);

    // a coupling capacitor to a node no net has
    wire::Spef stray = spef;
    stray.nets[0].capacitors.push_back({"v:1", "z:1", 1e-15});
    EXPECT_NE(failure([&] { simulate(stray, all_switch, Mode::Switching, Method::Trapezoidal, plain()); }).find("z:1"),
              std::string::npos);

    // two loads measure at the slower one
    wire::Spef forked = spef;
    forked.nets[0].connections.push_back({"r2_v:A", false, 'I'});
    forked.nets[0].resistors.push_back({"v:2", "r2_v:A", 10});
    EXPECT_EQ(simulate(forked, all_switch, Mode::Switching, Method::Trapezoidal, plain()).net("v").far_node, "r_v:A");

    // no load at all
    wire::Spef unloaded = spef;
    std::erase_if(unloaded.nets[0].connections, [](const wire::Connection& connection) {
        return connection.direction == 'I';
    });
    message = failure([&] { simulate(unloaded, all_switch, Mode::Switching, Method::Trapezoidal, plain()); });
    std::cout << "  " << message << std::endl;
    EXPECT_NE(message.find("net v has no load"), std::string::npos);

    // a floating net with nothing to hold its level
    wire::Spef bare = ladder({{"v", 500, 0}, {"g", 500, 20e-15}}, {}, 4);
    Stimulus aggressor_only;
    aggressor_only.drives.push_back(drive("g", 100, 0, vdd, 0, 10e-12));
    EXPECT_NE(failure([&] { simulate(bare, aggressor_only, Mode::Glitch, Method::Trapezoidal, plain()); })
                  .find("floating net v has no capacitance"),
              std::string::npos);

    // a window that cannot be run
    Window window{0, 0, 0};
    EXPECT_NE(failure([&] { simulate(spef, all_switch, Mode::Switching, Method::Trapezoidal, plain(), window); })
                  .find("window"),
              std::string::npos);
}

TEST(Solver, FarEndIsTheSlowerOfTwoSinksInBothOrders)
{
    std::cout << "a line with a branch off its middle, either sink slower, in both file orders" << std::endl;
    for (bool branch_slower : {false, true})
        for (bool branch_first : {false, true}) {
            wire::Spef spef = ladder({{"v", 500, 20e-15}}, {}, 4);
            wire::Net& net = spef.nets[0];
            net.resistors.push_back({"v:2", "r2_v:A", branch_slower ? 3000.0 : 10.0});
            net.capacitors.push_back({"r2_v:A", "", 5e-15});
            wire::Connection branch{"r2_v:A", false, 'I'};
            if (branch_first)
                net.connections.insert(net.connections.begin() + 1, branch);
            else
                net.connections.push_back(branch);

            double main = wire::elmore_delay(net, "r_v:A", 0, 1);
            double side = wire::elmore_delay(net, "r2_v:A", 0, 1);
            Stimulus stimulus;
            stimulus.drives.push_back(drive("v", 300, 0, vdd, 0, 20e-12));
            Result result = simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain());
            std::cout << "  branch " << (branch_first ? "first" : "last") << ": Elmore r_v:A " << main * 1e12
                      << " ps, r2_v:A " << side * 1e12 << " ps, far end " << result.net("v").far_node << std::endl;
            ASSERT_NE(main > side, branch_slower);
            EXPECT_EQ(result.net("v").far_node, branch_slower ? "r2_v:A" : "r_v:A");
        }

    std::cout << "two sinks of equal Elmore delay take the first in file order" << std::endl;
    for (bool swapped : {false, true}) {
        wire::Spef spef;
        wire::Net net;
        net.name = "v";
        net.connections.push_back({"d_v:Y", false, 'O'});
        net.connections.push_back({"left:A", false, 'I'});
        net.connections.push_back({"right:A", false, 'I'});
        if (swapped)
            std::swap(net.connections[1], net.connections[2]);
        net.resistors = {{"d_v:Y", "v:1", 100}, {"v:1", "left:A", 200}, {"v:1", "right:A", 200}};
        net.capacitors = {{"v:1", "", 4e-15}, {"left:A", "", 3e-15}, {"right:A", "", 3e-15}};
        spef.nets.push_back(net);
        Stimulus stimulus;
        stimulus.drives.push_back(drive("v", 300, 0, vdd, 0, 20e-12));
        std::string far = simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain()).net("v").far_node;
        std::cout << "  " << (swapped ? "right" : "left") << " first: far end " << far << std::endl;
        EXPECT_EQ(far, swapped ? "right:A" : "left:A");
    }
}

TEST(Solver, ThreeCoupledLinesFiftySegments)
{
    std::cout << "three coupled 1000 um lines of 50 segments, opposite switching" << std::endl;
    wire::Route route;
    route.name = "solver_three_lines";
    for (const char* name : {"a", "v", "b"})
        route.lines.push_back({name, "met2", 1000, 0.893, 0.04e-15});
    route.couplings.push_back({"a", "v", 0.114e-15, 0, 1000});
    route.couplings.push_back({"v", "b", 0.114e-15, 0, 1000});
    wire::Spef spef = wire::build_ladder(route, wire::Segment::Pi, 50);
    int nodes = 0;
    for (const wire::Net& net : spef.nets)
        nodes += static_cast<int>(net.resistors.size()) + 1;
    std::cout << "  " << nodes << " nodes" << std::endl;
    Stimulus stimulus;
    stimulus.drives.push_back(drive("v", 3000, 0, vdd, 0, 1e-9));
    stimulus.drives.push_back(drive("a", 3000, vdd, 0, 0, 1e-9));
    stimulus.drives.push_back(drive("b", 3000, vdd, 0, 0, 1e-9));
    stimulus.loads["r_v:A"] = 2e-15;

    std::map<Method, NetResult> victims = test::victim_by_method(spef, stimulus, plain(), "v");
    const NetResult& euler = victims[Method::BackwardEuler];
    const NetResult& trapezoidal = victims[Method::Trapezoidal];
    EXPECT_NEAR(euler.delay, trapezoidal.delay, 0.005 * trapezoidal.delay);
    EXPECT_NEAR(euler.slew, trapezoidal.slew, 0.005 * trapezoidal.slew);
}
