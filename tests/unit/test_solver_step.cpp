// Step control of the solver
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <string>
#include <vector>

#include "bench_fixtures.hpp"
#include "boundary/bench_drivers.hpp"
#include "boundary/bench_linear.hpp"
#include "boundary/linear.hpp"
#include "solver/solver.hpp"
#include "solver_window.hpp"
#include "synthetic_stage.hpp"

using namespace epoxy;
using namespace epoxy::solver;

namespace {

using test::failure;
using test::plain;
constexpr double vdd = 1.8;

struct Case {
    std::string name;
    wire::Spef spef;
    Stimulus stimulus;
    Mode mode = Mode::Switching;
};

// the worst share of a run's figures against another's, over the bench rows' bounds
double worst_share(const Result& result, const Result& reference, std::string& where)
{
    double worst = 0;
    auto add = [&](boundary::Figure figure, const std::string& name, double value, double expected) {
        if (std::isnan(value) && std::isnan(expected))
            return;
        double share = boundary::error_share(figure, value, expected, vdd);
        if (share > worst) {
            worst = share;
            where = name + " " + boundary::figure_name(figure);
        }
    };
    auto compare = [&](const std::string& name, const NetResult& value, const NetResult& expected) {
        if (expected.switching) {
            add(boundary::Figure::Delay, name, value.delay, expected.delay);
            add(boundary::Figure::Slew, name, value.slew, expected.slew);
        } else {
            add(boundary::Figure::Height, name, value.glitch_height, expected.glitch_height);
            add(boundary::Figure::Width, name, value.glitch_width, expected.glitch_width);
        }
    };
    for (const NetResult& expected : reference.nets)
        compare(expected.net, result.net(expected.net), expected);
    for (const ReceiverResult& expected : reference.receivers) {
        compare("receiver " + expected.name + " input", result.receiver(expected.name).input, expected.input);
        compare("receiver " + expected.name + " output", result.receiver(expected.name).output, expected.output);
    }
    return worst;
}

}

TEST(StepJudgement, JustPastTheToleranceIsRejected)
{
    std::cout << "error ratios just inside and just past 1, each error alone" << std::endl;
    for (int order : {1, 2}) {
        EXPECT_TRUE(judge_step({1, 0}, 1e-12, order).accepted);
        EXPECT_FALSE(judge_step({1 + 1e-9, 0}, 1e-12, order).accepted);
        EXPECT_TRUE(judge_step({0, 1}, 1e-12, order).accepted);
        EXPECT_FALSE(judge_step({0, 1 + 1e-9}, 1e-12, order).accepted);
        EXPECT_TRUE(judge_step({1 - 1e-9, 1 - 1e-9}, 1e-12, order).accepted);
    }
}

TEST(StepJudgement, NextStepFollowsTheLargerErrorInEitherOrder)
{
    std::cout << "truncation and interpolation ratios of 1.2 and 0.3, in both orders, and a step that grows"
              << std::endl;
    const double step = 2e-12;
    // trapezoidal: truncation goes as the cube of the step, interpolation as its square
    StepVerdict truncation = judge_step({1.2, 0.3}, step, 2);
    StepVerdict interpolation = judge_step({0.3, 1.2}, step, 2);
    EXPECT_FALSE(truncation.accepted);
    EXPECT_FALSE(interpolation.accepted);
    EXPECT_NEAR(truncation.next, step * std::cbrt(0.8 / 1.2), 1e-24);
    EXPECT_NEAR(interpolation.next, step * std::sqrt(0.8 / 1.2), 1e-24);

    // backward Euler: truncation goes as the square
    EXPECT_NEAR(judge_step({1.2, 0.3}, step, 1).next, step * std::sqrt(0.8 / 1.2), 1e-24);

    // a small error lets the step grow, by at most twice
    EXPECT_NEAR(judge_step({0.05, 0.4}, step, 2).next, step * std::sqrt(0.8 / 0.4), 1e-24);
    EXPECT_DOUBLE_EQ(judge_step({0.001, 0.001}, step, 2).next, 2 * step);
    EXPECT_DOUBLE_EQ(judge_step({0, 0}, step, 1).next, 2 * step);
}

TEST(StepJudgement, GarbledInputFails)
{
    EXPECT_THROW(judge_step({NAN, 0}, 1e-12, 2), std::invalid_argument);
    EXPECT_THROW(judge_step({0, -1}, 1e-12, 2), std::invalid_argument);
    EXPECT_THROW(judge_step({0, 0}, 0, 2), std::invalid_argument);
    EXPECT_THROW(judge_step({0, 0}, 1e-12, 3), std::invalid_argument);
}

TEST(SolverStep, StepBelowTheLeastFailsByName)
{
    std::cout << "a tolerance that no step can meet, with both methods" << std::endl;
    wire::Spef spef = test::two_lines("step_pair", 900, 40e-15, 100e-15, 10);
    Stimulus stimulus;
    stimulus.drives.push_back({"v", 800, Ramp{0, vdd, 0, 60e-12}});
    stimulus.drives.push_back({"g", 500, Ramp{vdd, 0, 0, 60e-12}});
    Window window = window_for(spef, stimulus);
    window.tolerance = window.euler_tolerance = 1e-30;
    for (Method method : {Method::BackwardEuler, Method::Trapezoidal}) {
        std::string message = failure([&] { simulate(spef, stimulus, Mode::Switching, method, plain(), window); });
        std::cout << "  " << method_name(method) << ": " << message << std::endl;
        EXPECT_THROW(simulate(spef, stimulus, Mode::Switching, method, plain(), window), StepTooSmall);
        EXPECT_EQ(message.rfind("step control at ", 0), 0u) << message;
        EXPECT_NE(message.find("of net "), std::string::npos) << message;
        EXPECT_NE(message.find("below the least of 1e-15 s"), std::string::npos) << message;
    }

    // a window without a least step or tolerance is refused
    for (double Window::*field : {&Window::least, &Window::start, &Window::tolerance, &Window::euler_tolerance}) {
        Window bad = window_for(spef, stimulus);
        bad.*field = 0;
        EXPECT_NE(failure([&] { simulate(spef, stimulus, Mode::Switching, Method::Trapezoidal, plain(), bad); })
                      .find("window ends at"),
                  std::string::npos);
    }
}

TEST(SolverStep, DefaultStepsMatchAFineFixedStep)
{
    std::cout << "ideal, table and receiver cases: the error-controlled step against a fixed step of 0.05 ps"
              << std::endl;
    const wire::Spef pair = test::two_lines("step_pair", 900, 40e-15, 100e-15, 20);
    liberty::Stage stage = test::transistor_like_stage("synthetic", vdd, 1.5e-3, 1.8e-3, 2e-15, 1.5e-15, 3e-15,
                                                       test::wide_input_axis(vdd));
    liberty::Stage receiver = test::transistor_like_stage("receiver", vdd, 0.4e-3, 0.5e-3, 0.5e-15, 0.4e-15, 1e-15,
                                                          test::wide_input_axis(vdd));
    receiver.input_cap = 1.5e-15;

    std::vector<Case> cases;
    auto ideal = [&](const std::string& name, double victim_slew, double aggressor_slew, bool opposite, Mode mode) {
        Case entry{name, pair, {}, mode};
        const double victim = solver::ramp_duration(victim_slew, plain());
        const double aggressor = solver::ramp_duration(aggressor_slew, plain());
        if (mode == Mode::Glitch)
            entry.stimulus.drives.push_back({"v", 800, Ramp{0, 0, 0, 0}});
        else
            entry.stimulus.drives.push_back({"v", 800, Ramp{0, vdd, 0, victim}});
        entry.stimulus.drives.push_back({"g", 500, opposite ? Ramp{vdd, 0, 0, aggressor} : Ramp{0, vdd, 0, aggressor}});
        cases.push_back(entry);
    };
    ideal("ideal opposite", 100e-12, 100e-12, true, Mode::Switching);
    ideal("ideal slow same", 100e-12, 1.5e-9, false, Mode::Switching);
    ideal("ideal glitch", 100e-12, 100e-12, false, Mode::Glitch);
    auto table = [&](const std::string& name, double aggressor_slew, bool opposite, Mode mode, bool receiving) {
        Case entry{name, pair, {}, mode};
        const double victim = solver::ramp_duration(100e-12, plain());
        const double aggressor = solver::ramp_duration(aggressor_slew, plain());
        if (mode == Mode::Glitch)
            entry.stimulus.tables.push_back({"v", &stage, Ramp{vdd, vdd, 0, 0}});
        else
            entry.stimulus.tables.push_back({"v", &stage, Ramp{vdd, 0, 0, victim}});
        entry.stimulus.tables.push_back(
            {"g", &stage, opposite ? Ramp{0, vdd, 0, aggressor} : Ramp{vdd, 0, 0, aggressor}});
        if (receiving) {
            entry.stimulus.receivers.push_back({"rv", "r_v:A", &receiver, 2e-15});
            entry.stimulus.receivers.push_back({"rg", "r_g:A", &receiver, 2e-15});
        } else {
            entry.stimulus.loads["r_v:A"] = entry.stimulus.loads["r_g:A"] = 2e-15;
        }
        cases.push_back(entry);
    };
    table("table opposite", 100e-12, true, Mode::Switching, false);
    table("table slow same", 1.5e-9, false, Mode::Switching, false);
    table("table glitch", 100e-12, false, Mode::Glitch, false);
    table("table slow glitch", 1.5e-9, false, Mode::Glitch, false);
    table("table opposite with receivers", 100e-12, true, Mode::Switching, true);

    for (const Case& entry : cases)
        for (Method method : {Method::BackwardEuler, Method::Trapezoidal}) {
            Result controlled = simulate(entry.spef, entry.stimulus, entry.mode, method, plain());
            Window fine = test::fixed_window(controlled.window.end, 0.05e-12, controlled.window.tau);
            Result fixed = simulate(entry.spef, entry.stimulus, entry.mode, method, plain(), fine);
            std::string where;
            double share = worst_share(controlled, fixed, where);
            std::cout << "  " << entry.name << ", " << method_name(method) << ": " << controlled.steps << " steps ("
                      << controlled.rejected << " taken again) against " << fixed.steps << ", worst " << share
                      << " of its bound at " << where << std::endl;
            EXPECT_LT(share, method == Method::Trapezoidal ? 0.02 : 0.05) << entry.name;
            EXPECT_LT(controlled.steps * (method == Method::Trapezoidal ? 10 : 2), fixed.steps) << entry.name;
        }
}
