// Solver tests with table drives
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <functional>
#include <iostream>
#include <map>

#include "bench_fixtures.hpp"
#include "liberty/stage.hpp"
#include "solver/solver.hpp"
#include "wire/elmore.hpp"
#include "wire/ladder.hpp"
#include "wire/route.hpp"
#include "solver_window.hpp"

using namespace epoxy;
using namespace epoxy::solver;

namespace {

using test::plain;
using test::failure;

constexpr double vdd = 1.8;

std::vector<double> axis(double from, double to, int points)
{
    std::vector<double> values;
    for (int index = 0; index < points; ++index)
        values.push_back(from + (to - from) * index / (points - 1));
    return values;
}

// a stage on the conventional 21 x 41 grid (or the output axis given) from a current function
liberty::Stage stage_from(const std::function<double(double, double)>& current, bool inverting,
                         std::vector<double> output = axis(-0.5 * vdd, 1.5 * vdd, 41))
{
    liberty::Stage stage;
    stage.cell = "toy";
    stage.related_pin = "A";
    stage.output_pin = "Y";
    stage.inverting = inverting;
    stage.vdd = vdd;
    stage.input_voltage = axis(0, vdd, 21);
    stage.output_voltage = std::move(output);
    for (double input : stage.input_voltage)
        for (double level : stage.output_voltage)
            stage.current.push_back(current(input, level));
    return stage;
}

// an inverter that is a resistor R to VDD minus its input, exact under bilinear interpolation
liberty::Stage linear_inverter(double ohms)
{
    return stage_from([ohms](double input, double output) { return (vdd - input - output) / ohms; }, true);
}

// square-law inverter, symmetric in the sign of the drain voltage
double square_law(double drive, double drain)
{
    if (drain < 0)
        return -square_law(drive, -drain);
    if (drive <= 0)
        return 0;
    return drain < drive ? drive * drain - drain * drain / 2 : drive * drive / 2;
}

liberty::Stage nonlinear_inverter(double up, double down)
{
    const double threshold = 0.45;
    liberty::Stage stage = stage_from(
        [&](double input, double output) {
            return up * square_law(vdd - input - threshold, vdd - output)
                   - down * square_law(input - threshold, output);
        },
        true);
    stage.miller_rise = 1.5e-15;
    stage.miller_fall = 1.8e-15;
    stage.output_cap = 4e-15;
    return stage;
}

wire::Spef one_line(double ohms, double ground_farads, int segments)
{
    wire::Route route;
    route.name = "table_line";
    route.lines.push_back({"a", "met2", 1000, ohms / 1000, ground_farads / 1000});
    return wire::build_ladder(route, wire::Segment::Pi, segments);
}

wire::Spef two_lines(double ohms, double ground_farads, double coupling_farads, int segments)
{
    return test::two_lines("table_pair", ohms, ground_farads, coupling_farads, segments);
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}

TEST(SolverTable, LinearTableMatchesTheIdealRampThroughItsResistance)
{
    std::cout << "linear inverter table of 300 ohm against an ideal ramp through 300 ohm, 20 pi segments" << std::endl;
    const double ohms = 300;
    wire::Spef spef = one_line(500, 60e-15, 20);
    liberty::Stage stage = linear_inverter(ohms);
    for (Method method : {Method::BackwardEuler, Method::Trapezoidal})
        for (bool rising : {true, false}) {
            Stimulus ideal, table;
            double from = rising ? 0 : vdd, to = rising ? vdd : 0;
            ideal.drives.push_back({"a", ohms, Ramp{from, to, 10e-12, 40e-12}});
            table.tables.push_back({"a", &stage, Ramp{vdd - from, vdd - to, 10e-12, 40e-12}});
            table.loads["r_a:A"] = ideal.loads["r_a:A"] = 3e-15;
            const Window fixed = test::fixed_window(window_for(spef, ideal));
            Result expected = simulate(spef, ideal, Mode::Switching, method, plain(), fixed);
            Result result = simulate(spef, table, Mode::Switching, method, plain(), fixed);
            EXPECT_DOUBLE_EQ(window_for(spef, table).end, fixed.end);
            EXPECT_DOUBLE_EQ(window_for(spef, table).tau, fixed.tau);
            std::cout << "  " << method_name(method) << (rising ? " rise" : " fall") << ": ideal "
                      << expected.net("a").delay * 1e12 << " ps slew " << expected.net("a").slew * 1e12
                      << " ps, table " << result.net("a").delay * 1e12 << " ps slew " << result.net("a").slew * 1e12
                      << " ps" << std::endl;
            EXPECT_NEAR(result.net("a").delay, expected.net("a").delay, 1e-6 * expected.net("a").delay);
            EXPECT_NEAR(result.net("a").slew, expected.net("a").slew, 1e-6 * expected.net("a").slew);
            EXPECT_NEAR(result.net("a").final_level, expected.net("a").final_level, 1e-6);
        }

    std::cout << "victim held by the table against a victim held by an ideal source, 1 ns aggressor" << std::endl;
    wire::Spef pair = two_lines(900, 40e-15, 100e-15, 10);
    for (Method method : {Method::BackwardEuler, Method::Trapezoidal}) {
        Stimulus ideal, table;
        ideal.drives.push_back({"v", 700, Ramp{0, 0, 0, 0}});
        table.tables.push_back({"v", nullptr, Ramp{vdd, vdd, 0, 0}});
        liberty::Stage holding = linear_inverter(700);
        table.tables.back().stage = &holding;
        for (Stimulus* stimulus : {&ideal, &table})
            stimulus->drives.push_back({"g", 300, Ramp{0, vdd, 0, 50e-12}});
        NetResult expected = simulate(pair, ideal, Mode::Glitch, method, plain()).net("v");
        NetResult result = simulate(pair, table, Mode::Glitch, method, plain()).net("v");
        std::cout << "  " << method_name(method) << ": ideal " << expected.glitch_height * 1e3 << " mV wide "
                  << expected.glitch_width * 1e12 << " ps, table " << result.glitch_height * 1e3 << " mV wide "
                  << result.glitch_width * 1e12 << " ps" << std::endl;
        EXPECT_NEAR(result.glitch_height, expected.glitch_height, 1e-6 * expected.glitch_height);
        EXPECT_NEAR(result.glitch_width, expected.glitch_width, 1e-6 * expected.glitch_width);
    }
}

TEST(SolverTable, MillerFeedthroughMatchesTheAnalyticWaveform)
{
    std::cout << "one node: 2 kohm linear inverter, Miller 4 fF rise and 10 fF fall, 5 fF output, 10 fF load"
              << std::endl;
    const double ohms = 2000, load = 10e-15, ramp = 5e-12;
    liberty::Stage stage = linear_inverter(ohms);
    stage.miller_rise = 4e-15;
    stage.miller_fall = 10e-15;
    stage.output_cap = 5e-15;
    wire::Spef spef = one_line(1e-3, 0, 1);

    // The input ramps from A to B and the node obeys C v' + v / R = Cm vin' + (VDD - vin) / R with
    // C = Cm + Cload + Cout; after the ramp it decays from its feedthrough level to the rail.
    struct Waveform {
        double feedthrough, delay, slew;
    };
    auto analytic = [&](double from, double to, double miller, double duration) {
        double total = miller + load + stage.output_cap;
        double tau = ohms * total, slope = (to - from) / duration;
        double start = vdd - from, end = vdd - to;
        double particular = vdd - from + ohms * slope * (miller + total);
        double peak = particular - slope * duration + (start - particular) * std::exp(-duration / tau);
        auto crossing = [&](double level) { return duration + tau * std::log((peak - end) / (level - end)); };
        return Waveform{peak - start, crossing(vdd / 2) - duration / 2,
                        std::fabs(crossing(0.8 * vdd) - crossing(0.2 * vdd))};
    };

    for (bool output_rising : {false, true}) {
        double from = output_rising ? vdd : 0, to = vdd - from;
        double miller = stage.miller(output_rising), other = stage.miller(!output_rising);
        Waveform expected = analytic(from, to, miller, ramp);

        // check the formula: a step input shares charge, and a wrong Miller value moves delay
        // and slew by far more than the tolerance
        double step = analytic(from, to, miller, 1e-18).feedthrough;
        double shared = (to - from) * miller / (miller + load + stage.output_cap);
        std::cout << "  " << (output_rising ? "rise" : "fall") << ": step input feeds " << step
                  << " V through, charge sharing " << shared << " V; " << ramp * 1e12 << " ps ramp feeds " << expected.feedthrough << " V" << std::endl;
        EXPECT_NEAR(step, shared, 1e-4 * std::fabs(shared));
        for (double wrong : {other, 2 * miller, 0.0}) {
            Waveform mistaken = analytic(from, to, wrong, ramp);
            EXPECT_GT(std::fabs(mistaken.delay / expected.delay - 1), 0.05);
            EXPECT_GT(std::fabs(mistaken.slew / expected.slew - 1), 0.05);
        }

        for (Method method : {Method::BackwardEuler, Method::Trapezoidal}) {
            Stimulus stimulus;
            stimulus.tables.push_back({"a", &stage, Ramp{from, to, 0, ramp}});
            stimulus.loads["r_a:A"] = load;
            // The window rule leaves the stage's own capacitance out of its Elmore estimate, which
            // at this small load falls short of the 5 tau tail, so run three windows.
            Window window = window_for(spef, stimulus);
            window.end *= 3;
            NetResult result = simulate(spef, stimulus, Mode::Switching, method, plain(), window).net("a");
            std::cout << "  " << method_name(method) << (output_rising ? " rise" : " fall") << ": delay "
                      << result.delay * 1e12 << " ps against " << expected.delay * 1e12 << " ps, slew "
                      << result.slew * 1e12 << " ps against " << expected.slew * 1e12 << " ps" << std::endl;
            double tolerance = method == Method::Trapezoidal ? 1e-3 : 5e-3;
            EXPECT_NEAR(result.delay, expected.delay, tolerance * expected.delay);
            EXPECT_NEAR(result.slew, expected.slew, tolerance * expected.slew);
        }
    }
}

TEST(SolverTable, NewtonThatCyclesFailsByName)
{
    std::cout << "table with a notch of 1 mA between 10 mA neighbours, so Newton jumps across it" << std::endl;
    const double rest = 0.3;
    liberty::Stage stage = stage_from(
        [&](double input, double output) {
            if (input < vdd / 2)
                return (rest - output) / 1000;
            if (std::fabs(output - rest) < 1e-9)
                return 1e-3;
            return output > 2.65 ? -10e-3 : 10e-3;
        },
        false, axis(-0.9, 2.7, 37));
    stage.input_voltage = {0, vdd};
    std::vector<double> current;
    for (std::size_t row : {std::size_t{0}, std::size_t{20}})
        for (std::size_t column = 0; column < stage.output_voltage.size(); ++column)
            current.push_back(stage.current[row * stage.output_voltage.size() + column]);
    stage.current = current;
    ASSERT_NEAR(stage.rest_level(0), rest, 1e-9);

    wire::Spef spef = one_line(1000, 1e-15, 1);
    Stimulus stimulus;
    stimulus.tables.push_back({"a", &stage, Ramp{0, vdd, 0, 0}});
    Window window = test::fixed_window(10e-12, 0.25e-12, 1e-12);
    for (Method method : {Method::BackwardEuler, Method::Trapezoidal}) {
        std::string message = failure([&] { simulate(spef, stimulus, Mode::Switching, method, plain(), window); });
        std::cout << "  " << method_name(method) << ": " << message << std::endl;
        EXPECT_THROW(simulate(spef, stimulus, Mode::Switching, method, plain(), window), NewtonFailed);
        EXPECT_TRUE(contains(message, "net a: Newton did not converge at 0.00025 ns within 50 iterations"));
        EXPECT_TRUE(contains(message, "last residual"));
    }
}

TEST(SolverTable, OutputLeavingTheTableFailsByName)
{
    std::cout << "Miller overshoot of 1.2 V past a table that ends at 1.9 V" << std::endl;
    liberty::Stage stage = stage_from([](double input, double output) { return (vdd - input - output) / 5000; }, true,
                                     axis(-0.9, 1.9, 29));
    stage.miller_fall = 20e-15;
    wire::Spef spef = one_line(1e-3, 0, 1);
    Stimulus stimulus;
    stimulus.tables.push_back({"a", &stage, Ramp{0, vdd, 0, 10e-12}});
    stimulus.loads["r_a:A"] = 10e-15;
    for (Method method : {Method::BackwardEuler, Method::Trapezoidal}) {
        std::string message = failure([&] { simulate(spef, stimulus, Mode::Switching, method, plain()); });
        std::cout << "  " << method_name(method) << ": " << message << std::endl;
        EXPECT_THROW(simulate(spef, stimulus, Mode::Switching, method, plain()), liberty::OutsideTable);
        EXPECT_EQ(message.rfind("net a at ", 0), 0u);
        EXPECT_TRUE(contains(message, "output voltage of 1.9"));
    }

    // the same stage inside a wider table runs
    liberty::Stage wide = stage_from([](double input, double output) { return (vdd - input - output) / 5000; }, true,
                                    axis(-0.9, 3.3, 43));
    wide.miller_fall = 20e-15;
    stimulus.tables.front().stage = &wide;
    Window window = window_for(spef, stimulus);
    window.end *= 3;
    EXPECT_NO_THROW(simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window));
}

TEST(SolverTable, BadTableStimulusFailsClearly)
{
    std::cout << "a net with a drive and a table drive, and other garbled table drives" << std::endl;
    wire::Spef spef = two_lines(500, 20e-15, 80e-15, 4);
    liberty::Stage stage = linear_inverter(500);
    auto run = [&](const Stimulus& stimulus) {
        return failure([&] { simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain()); });
    };

    // both kinds of drive on one net, in both orders of the nets
    for (const char* net : {"v", "g"}) {
        Stimulus both;
        both.tables.push_back({"v", &stage, Ramp{vdd, 0, 0, 10e-12}});
        both.tables.push_back({"g", &stage, Ramp{0, 0, 0, 0}});
        both.drives.push_back({net, 100, Ramp{0, vdd, 0, 10e-12}});
        std::string message = run(both);
        std::cout << "  " << message << std::endl;
        EXPECT_EQ(message, std::string("net ") + net + " has both a drive and a table drive");
        EXPECT_TRUE(contains(failure([&] { window_for(spef, both); }), "both a drive and a table drive"));
    }

    Stimulus good;
    good.tables.push_back({"v", &stage, Ramp{vdd, 0, 0, 10e-12}});
    good.tables.push_back({"g", &stage, Ramp{0, 0, 0, 0}});
    EXPECT_NO_THROW(run(good));

    Stimulus unknown = good;
    unknown.tables[1].net = "nowhere";
    EXPECT_TRUE(contains(run(unknown), "table drive names net nowhere"));

    Stimulus twice = good;
    twice.tables[1].net = "v";
    EXPECT_TRUE(contains(run(twice), "net v has two table drives"));

    Stimulus missing = good;
    missing.tables[1].stage = nullptr;
    EXPECT_TRUE(contains(run(missing), "table drive of net g has no stage"));

    Stimulus backward = good;
    backward.tables[0].input.duration = -1e-12;
    EXPECT_TRUE(contains(run(backward), "table drive of net v has a garbled ramp"));

    liberty::Stage short_row = stage;
    short_row.current.pop_back();
    Stimulus garbled = good;
    garbled.tables[1].stage = &short_row;
    std::string message = run(garbled);
    std::cout << "  " << message << std::endl;
    EXPECT_TRUE(contains(message, "table drive of net g: toy A to Y: dc_current has 860 values"));

    Stimulus beyond = good;
    beyond.tables[0].input.from = 1.9;
    message = failure([&] { simulate(spef, beyond, Mode::Switching, Method::Trapezoidal, plain()); });
    std::cout << "  " << message << std::endl;
    EXPECT_THROW(simulate(spef, beyond, Mode::Switching, Method::Trapezoidal, plain()), liberty::OutsideTable);
    EXPECT_TRUE(contains(message, "table drive of net v"));

    Stimulus stray_level = good;
    stray_level.initial["g"] = vdd + 1e-5;
    message = run(stray_level);
    std::cout << "  " << message << std::endl;
    EXPECT_TRUE(contains(message, "net g rests at 1.8 V under its table drive but is given an initial level of "
                                  "1.80001 V"));
    stray_level.initial["g"] = vdd + 1e-7;
    EXPECT_NO_THROW(run(stray_level));

    Stimulus short_swing = good;
    short_swing.tables[0].input.to = 1.0;
    EXPECT_TRUE(contains(run(short_swing), "table drive of net v ramps from 1.8 V to 1 V"));

    // an input swing whose output rest levels do not span the thresholds
    liberty::Stage weak = stage_from([](double input, double output) { return (1.2 - input / 3 - output) / 500; }, true);
    Stimulus narrow = good;
    narrow.tables[0].stage = &weak;
    message = run(narrow);
    std::cout << "  " << message << std::endl;
    EXPECT_TRUE(contains(message, "table drive of net v moves its output from rest at 0.6 V to rest at 1.2 V"));
}

TEST(SolverTable, WindowUsesTableResistanceAndInternalDelay)
{
    std::cout << "window of two table-driven nets of unequal internal delay, both orders" << std::endl;
    wire::Spef spef = two_lines(900, 40e-15, 100e-15, 10);
    liberty::Stage slow = nonlinear_inverter(0.6e-3, 0.5e-3);
    liberty::Stage fast = nonlinear_inverter(3e-3, 2.5e-3);
    slow.output_cap = 20e-15;
    for (bool slow_first : {true, false}) {
        Stimulus stimulus;
        const liberty::Stage* victim = slow_first ? &slow : &fast;
        const liberty::Stage* aggressor = slow_first ? &fast : &slow;
        stimulus.tables.push_back({"v", victim, Ramp{vdd, 0, 0, 100e-12}});
        stimulus.tables.push_back({"g", aggressor, Ramp{0, vdd, 0, 100e-12}});
        stimulus.loads["r_v:A"] = 2e-15;
        Window window = window_for(spef, stimulus);

        double victim_ohms = liberty::table_resistance(*victim, true);
        double aggressor_ohms = liberty::table_resistance(*aggressor, false);
        double victim_delay = std::log(2.0) * victim_ohms * (victim->output_cap + victim->miller_rise);
        double aggressor_delay = std::log(2.0) * aggressor_ohms * (aggressor->output_cap + aggressor->miller_fall);
        EXPECT_DOUBLE_EQ(internal_delay(stimulus.tables[0]), victim_delay);
        EXPECT_DOUBLE_EQ(internal_delay(stimulus.tables[1]), aggressor_delay);
        // the stage's output and Miller capacitance sit on its driver node
        double victim_stage = victim->output_cap + victim->miller_rise;
        double aggressor_stage = aggressor->output_cap + aggressor->miller_fall;
        double tau = std::max(wire::elmore_delay(spef.net("v"), "r_v:A", victim_ohms, 2,
                                                 {{"r_v:A", 2e-15}, {"d_v:Y", victim_stage}}),
                              wire::elmore_delay(spef.net("g"), "r_g:A", aggressor_ohms, 2, {{"d_g:Y", aggressor_stage}}));
        double end = 100e-12 + std::max(victim_delay, aggressor_delay) + 4 * std::log(5.0) * tau;
        std::cout << "  slow stage on " << (slow_first ? "v" : "g") << ": tau " << window.tau * 1e12 << " ps, end "
                  << window.end * 1e12 << " ps, internal delays " << victim_delay * 1e12 << " and "
                  << aggressor_delay * 1e12 << " ps" << std::endl;
        EXPECT_DOUBLE_EQ(window.tau, tau);
        EXPECT_DOUBLE_EQ(window.end, end);
        EXPECT_GT(std::max(victim_delay, aggressor_delay), 5 * std::min(victim_delay, aggressor_delay));
    }

    // a held drive takes the edge that ends at its held level
    TableDrive held_high{"v", &slow, Ramp{0, 0, 0, 0}};
    TableDrive held_low{"v", &slow, Ramp{vdd, vdd, 0, 0}};
    EXPECT_TRUE(output_rising(held_high));
    EXPECT_FALSE(output_rising(held_low));
    EXPECT_TRUE(output_rising(TableDrive{"v", &slow, Ramp{vdd, 0, 0, 1e-12}}));
    EXPECT_FALSE(output_rising(TableDrive{"v", &slow, Ramp{0, vdd, 0, 1e-12}}));
}

TEST(SolverTable, WindowEdgeFailsJustPastAndPassesJustInside)
{
    std::cout << "table-driven victim, window cut before the last crossing, before settling, and just after"
              << std::endl;
    wire::Spef spef = two_lines(900, 40e-15, 100e-15, 10);
    liberty::Stage stage = nonlinear_inverter(1e-3, 0.8e-3);
    Stimulus stimulus;
    stimulus.tables.push_back({"v", &stage, Ramp{vdd, 0, 0, 100e-12}});
    stimulus.tables.push_back({"g", &stage, Ramp{0, 0, 0, 0}});
    // a fixed step, so that a window cut half a step before a point ends one step earlier
    const Window fixed = test::fixed_window(window_for(spef, stimulus));
    Result full = simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), fixed);
    const NetResult& victim = full.net("v");
    std::cout << "  delay " << victim.delay * 1e12 << " ps, last crossing " << victim.last_crossing * 1e12
              << " ps, measured at " << full.measured_at * 1e12 << " ps, stopped at " << full.stopped_at * 1e12
              << " ps" << std::endl;
    ASSERT_FALSE(full.tail_cut);
    ASSERT_LT(victim.last_crossing, full.measured_at);
    EXPECT_NEAR(victim.final_level, vdd, 0.01 * vdd);
    EXPECT_NEAR(full.net("g").final_level, vdd, 0.01 * vdd);

    Window window = fixed;
    window.end = victim.last_crossing - fixed.step / 2;
    std::string message =
        failure([&] { simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window); });
    std::cout << "  before the crossing: " << message << std::endl;
    EXPECT_EQ(message.rfind("window exceeded: ", 0), 0u);
    EXPECT_TRUE(contains(message, "net v"));
    EXPECT_TRUE(contains(message, "not crossed"));
    EXPECT_THROW(simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window), WindowExceeded);

    window.end = full.measured_at - fixed.step;
    message = failure([&] { simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window); });
    std::cout << "  before settling: " << message << std::endl;
    EXPECT_EQ(message.rfind("window exceeded: ", 0), 0u);
    EXPECT_TRUE(contains(message, "not settled"));

    window.end = full.measured_at + fixed.step / 2;
    Result inside = simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), window);
    std::cout << "  just inside: stopped at " << inside.stopped_at * 1e12 << " ps, tail cut " << inside.tail_cut
              << std::endl;
    EXPECT_TRUE(inside.tail_cut);
    EXPECT_DOUBLE_EQ(inside.net("v").delay, victim.delay);
    EXPECT_DOUBLE_EQ(inside.net("v").slew, victim.slew);

    std::cout << "table-held victim, glitch window cut one step before its stop" << std::endl;
    Stimulus glitch;
    glitch.tables.push_back({"v", &stage, Ramp{vdd, vdd, 0, 0}});
    glitch.tables.push_back({"g", &stage, Ramp{vdd, 0, 0, 50e-12}});
    const Window held = test::fixed_window(window_for(spef, glitch));
    Result quiet = simulate(spef, glitch, Mode::Glitch, Method::Trapezoidal, plain(), held);
    std::cout << "  glitch " << quiet.net("v").glitch_height * 1e3 << " mV, width "
              << quiet.net("v").glitch_width * 1e12 << " ps, stopped at " << quiet.stopped_at * 1e12 << " ps"
              << std::endl;
    EXPECT_GT(quiet.net("v").glitch_height, 0.05 * vdd);
    EXPECT_GT(quiet.net("v").glitch_width, 0);
    window = held;
    window.end = quiet.stopped_at - held.step;
    message = failure([&] { simulate(spef, glitch, Mode::Glitch, Method::Trapezoidal, plain(), window); });
    std::cout << "  cut: " << message << std::endl;
    EXPECT_EQ(message.rfind("window exceeded: ", 0), 0u);
    window.end = quiet.stopped_at + held.step / 2;
    EXPECT_DOUBLE_EQ(simulate(spef, glitch, Mode::Glitch, Method::Trapezoidal, plain(), window).net("v").glitch_height,
                     quiet.net("v").glitch_height);
}

TEST(SolverTable, HeldDriverStartsAndStaysAtItsRestLevel)
{
    std::cout << "input held at 0.9 V, output resting between the rails" << std::endl;
    liberty::Stage stage = nonlinear_inverter(1e-3, 1.3e-3);
    double rest = stage.rest_level(0.9);
    ASSERT_GT(rest, 0.2);
    ASSERT_LT(rest, 1.6);
    wire::Spef spef = two_lines(900, 40e-15, 100e-15, 10);
    for (Method method : {Method::BackwardEuler, Method::Trapezoidal}) {
        Stimulus stimulus;
        stimulus.tables.push_back({"v", &stage, Ramp{0.9, 0.9, 0, 0}});
        stimulus.tables.push_back({"g", &stage, Ramp{0.9, 0.9, 0, 0}});
        stimulus.initial["v"] = rest;
        Result result = simulate(spef, stimulus, Mode::Glitch, method, plain());
        for (const char* net : {"v", "g"}) {
            std::cout << "  " << method_name(method) << " net " << net << ": rest " << rest << " V, final "
                      << result.net(net).final_level << " V, largest excursion " << result.net(net).glitch_height
                      << " V over " << result.steps << " steps" << std::endl;
            EXPECT_NEAR(result.net(net).final_level, rest, 1e-6);
            EXPECT_LT(std::fabs(result.net(net).glitch_height), 1e-6);
        }
    }
}

TEST(SolverTable, ThreeNonlinearDriversOnFiftySegments)
{
    std::cout << "met2_1000_three, 50 pi segments, three 21 x 41 nonlinear drivers, opposite switching" << std::endl;
    wire::Route route = wire::read_route("tests/cases/routes/met2_1000_three.toml");
    wire::Spef spef = wire::build_ladder(route, wire::Segment::Pi, 50);
    liberty::Stage strong = nonlinear_inverter(2.5e-3, 2e-3);
    liberty::Stage weak = nonlinear_inverter(0.8e-3, 0.6e-3);
    ASSERT_EQ(strong.current.size(), 21u * 41u);
    Thresholds thresholds = plain();
    double duration = ramp_duration(100e-12, thresholds);
    Stimulus stimulus;
    stimulus.tables.push_back({"victim", &weak, Ramp{vdd, 0, 0, duration}});
    stimulus.tables.push_back({"aggressor1", &strong, Ramp{0, vdd, 0, duration}});
    stimulus.tables.push_back({"aggressor2", &strong, Ramp{0, vdd, 0, duration}});
    for (const char* line : {"victim", "aggressor1", "aggressor2"})
        stimulus.loads[wire::receiver_node(line)] = 2e-15;

    std::map<Method, NetResult> victims = test::victim_by_method(spef, stimulus, thresholds, "victim");
    const NetResult& euler = victims[Method::BackwardEuler];
    const NetResult& trapezoidal = victims[Method::Trapezoidal];
    EXPECT_NEAR(euler.delay, trapezoidal.delay, 0.01 * trapezoidal.delay);
    EXPECT_NEAR(euler.slew, trapezoidal.slew, 0.01 * trapezoidal.slew);
}
