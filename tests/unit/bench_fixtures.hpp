// Shared fixtures of the solver and bench tests
#pragma once

#include <gtest/gtest.h>

#include <chrono>
#include <exception>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>

#include "solver/solver.hpp"
#include "wire/ladder.hpp"
#include "wire/route.hpp"
#include "wire/spef.hpp"

namespace epoxy::test {

// the default thresholds at 1.8 V
inline solver::Thresholds plain()
{
    solver::Thresholds thresholds;
    thresholds.vdd = 1.8;
    return thresholds;
}

// the message of what `call` throws, empty when it does not
template <typename Call>
std::string failure(Call call)
{
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

// Name the folder after the running test too, because ctest -j runs tests as separate
// processes at once and several tests convert the same hand network.
inline std::filesystem::path scratch_folder(const std::string& prefix, const std::string& name)
{
    const std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
    std::filesystem::path folder = std::filesystem::temp_directory_path() / (prefix + test + "-" + name);
    std::filesystem::remove_all(folder);
    return folder;
}

// the victim's result with both methods, each run printed with its steps and time and checked
// for a cut tail
inline std::map<solver::Method, solver::NetResult> victim_by_method(const wire::Spef& spef,
                                                                    const solver::Stimulus& stimulus,
                                                                    const solver::Thresholds& thresholds,
                                                                    const std::string& victim)
{
    std::map<solver::Method, solver::NetResult> victims;
    for (solver::Method method : {solver::Method::BackwardEuler, solver::Method::Trapezoidal}) {
        auto begin = std::chrono::steady_clock::now();
        solver::Result result = solver::simulate(spef, stimulus, solver::Mode::Switching, method, thresholds);
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
        victims[method] = result.net(victim);
        std::cout << "  " << solver::method_name(method) << ": " << result.steps << " steps of "
                  << result.window.step * 1e12 << " ps to " << result.stopped_at * 1e9 << " ns (window "
                  << result.window.end * 1e9 << " ns) in " << seconds << " s; victim delay "
                  << result.net(victim).delay * 1e12 << " ps, slew " << result.net(victim).slew * 1e12 << " ps"
                  << std::endl;
        EXPECT_FALSE(result.tail_cut);
    }
    return victims;
}

// two identical 1000 um lines v and g, coupled along their whole length, as a ladder of pi
// segments; totals in ohms and farads
inline wire::Spef two_lines(const std::string& name, double ohms, double ground_farads, double coupling_farads,
                            int segments)
{
    wire::Route route;
    route.name = name;
    route.lines.push_back({"v", "met2", 1000, ohms / 1000, ground_farads / 1000});
    route.lines.push_back({"g", "met2", 1000, ohms / 1000, ground_farads / 1000});
    route.couplings.push_back({"v", "g", coupling_farads / 1000, 0, 1000});
    return wire::build_ladder(route, wire::Segment::Pi, segments);
}

}
