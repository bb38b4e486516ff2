// Time step of the solver benches' references
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <tuple>

#include "bench_fixtures.hpp"
#include "boundary/bench_common.hpp"
#include "boundary/bench_drivers.hpp"
#include "boundary/convergence.hpp"
#include "boundary/table_reference.hpp"
#include "kit_library.hpp"
#include "spice/output.hpp"
#include "spice/pool.hpp"
#include "synthetic_stage.hpp"
#include "wire/route.hpp"

using namespace epoxy;
using namespace epoxy::boundary;
namespace fs = std::filesystem;

namespace {

using test::plain;
constexpr double vdd = 1.8;

fs::path scratch(const std::string& name)
{
    return test::scratch_folder("epoxy-bench-reference", name);
}

// a route case as a ladder of `segments`
WrittenNetwork route_network(wire::Segment segment, int segments, const std::string& name,
                             const std::string& route_name = "met2_1000_three")
{
    wire::Route route = wire::read_route(test::case_file("routes/" + route_name + ".toml"));
    return write_network(route, segment, segments, {}, scratch(name));
}

std::vector<std::vector<ReferenceNet>> run_linear(const std::string& deck, const SpiceNetwork& network,
                                                  const std::vector<ReferenceCase>& cases, const std::string& name)
{
    spice::Pool pool(1);
    spice::RunResult ran = pool.run(scratch(name), deck, static_cast<int>(cases.size()));
    check_exit(ran);
    return read_reference(ran.output, network, cases);
}

std::vector<std::vector<ReferenceNet>> run_table(const std::string& deck, const DeckNetwork& network,
                                                 const std::vector<ReferenceCase>& cases, const std::string& name)
{
    spice::Pool pool(1);
    spice::RunResult ran = pool.run(scratch(name), deck, static_cast<int>(cases.size()));
    check_exit(ran);
    return read_table_reference(ran.output, network, cases);
}

ReferenceNet switching_net(const std::string& net, double delay, double slew)
{
    ReferenceNet found;
    found.net = net;
    found.switching = true;
    found.delay = delay;
    found.slew = slew;
    return found;
}

// the table cases of the bench that move most with the step
std::vector<ReferenceCase> table_cases(const wire::Spef& spef, const DriverCell& cell)
{
    std::vector<ReferenceCase> cases;
    for (auto [switching, edge, slow] : std::vector<std::tuple<Switching, Edge, bool>>{
             {Switching::Quiet, Edge::Rise, false},
             {Switching::Opposite, Edge::Fall, false},
             {Switching::Glitch, Edge::Rise, false},
             {Switching::Same, Edge::Fall, true}}) {
        Sources sources;
        sources.victim_slew = sources.aggressor_slew = 100e-12;
        if (slow)
            sources.aggressor_slew = 1.5e-9;
        cases.push_back({std::string(slow ? "slow " : "") + switching_name(switching) + " " + edge_name(edge),
                         table_stimulus_for(spef, "victim", switching, edge, sources, cell, plain())});
    }
    return cases;
}

DriverCell synthetic_cell(double pull_up = 1.5e-3, double pull_down = 1.8e-3)
{
    DriverCell cell;
    cell.name = "synthetic";
    cell.stage = test::transistor_like_stage("synthetic", vdd, pull_up, pull_down, 2e-15, 1.5e-15, 3e-15);
    cell.receiver_cap = 2e-15;
    return cell;
}

}

TEST(BenchReference, LinearDeckConvergesAtItsStep)
{
    std::cout << "met2_1000_three pi 10 with ideal drives: the deck's step against a quarter of it" << std::endl;
    WrittenNetwork written = route_network(wire::Segment::Pi, 10, "linear_network");
    // a floating victim has a deck of its own, since its net is not driven
    for (const std::vector<std::tuple<Switching, Edge, bool>>& group :
         std::vector<std::vector<std::tuple<Switching, Edge, bool>>>{{{Switching::Quiet, Edge::Rise, false},
                                                                      {Switching::Opposite, Edge::Fall, false},
                                                                      {Switching::Glitch, Edge::Rise, false},
                                                                      {Switching::Same, Edge::Rise, true}},
                                                                     {{Switching::Floating, Edge::Rise, false}}}) {
        std::vector<ReferenceCase> cases;
        for (auto [switching, edge, slow] : group) {
            Sources sources;
            if (slow)
                sources.aggressor_slew = 1.5e-9;
            cases.push_back({std::string(slow ? "slow " : "") + switching_name(switching) + " " + edge_name(edge),
                             stimulus_for(written.spef, "victim", switching, edge, sources, plain())});
        }
        const std::string deck = render_reference_deck(written.spice, cases, plain(), "convergence");
        auto own = run_linear(deck, written.spice, cases, "linear_own");
        auto fine = run_linear(scale_steps(deck, 1 / convergence_refinement), written.spice, cases, "linear_fine");
        Convergence convergence = compare_readings(own, fine, cases, vdd);
        std::cout << "  " << convergence.figures << " figures, worst " << convergence.worst_share
                  << " of its bound at " << convergence.worst << std::endl;
        EXPECT_TRUE(converged(convergence));
    }
}

TEST(BenchReference, TableDeckConvergesAtItsStepAndFailsWhenCoarse)
{
    std::cout << "met2_1000_three L 20 with a transistor-like table stage: the deck's step and 8 times it against "
                 "a quarter of it"
              << std::endl;
    WrittenNetwork written = route_network(wire::Segment::L, 20, "table_network");
    const DeckNetwork network = deck_network(written.spice);
    const DriverCell cell = synthetic_cell();
    const std::vector<ReferenceCase> cases = table_cases(written.spef, cell);
    const std::string deck = render_table_deck(network, cases, plain(), "convergence");
    auto own = run_table(deck, network, cases, "table_own");
    auto fine = run_table(scale_steps(deck, 1 / convergence_refinement), network, cases, "table_fine");
    Convergence convergence = compare_readings(own, fine, cases, vdd);
    std::cout << "  own step: " << convergence.figures << " figures, worst " << convergence.worst_share
              << " of its bound at " << convergence.worst << std::endl;
    EXPECT_TRUE(converged(convergence));

    // a deck whose step is too coarse fails the check on a figure
    auto coarse = run_table(scale_steps(deck, 8), network, cases, "table_coarse");
    Convergence failing = compare_readings(coarse, fine, cases, vdd);
    std::cout << "  8 times the step: worst " << failing.worst_share << " of its bound at " << failing.worst
              << std::endl;
    EXPECT_FALSE(converged(failing));
}

TEST(BenchReference, FastEdgeOnAShortRouteConvergesAtItsStep)
{
    std::cout << "met3_100_two pi 50 with a strong table stage, whose output edge is far faster than its input "
                 "ramp: the deck's step against a quarter of it"
              << std::endl;
    WrittenNetwork written = route_network(wire::Segment::Pi, 50, "short_network", "met3_100_two");
    const DeckNetwork network = deck_network(written.spice);
    const DriverCell cell = synthetic_cell(4e-3, 5e-3);
    const std::vector<ReferenceCase> cases = table_cases(written.spef, cell);
    const std::string deck = render_table_deck(network, cases, plain(), "convergence");
    auto own = run_table(deck, network, cases, "short_own");
    auto fine = run_table(scale_steps(deck, 1 / convergence_refinement), network, cases, "short_fine");
    Convergence convergence = compare_readings(own, fine, cases, vdd);
    std::cout << "  " << convergence.figures << " figures, worst " << convergence.worst_share << " of its bound at "
              << convergence.worst << std::endl;
    EXPECT_TRUE(converged(convergence));
}

TEST(BenchReference, LimitJustInsideAndPast)
{
    Convergence convergence;
    convergence.figures = 1;
    convergence.worst_share = convergence_limit;
    EXPECT_TRUE(converged(convergence));
    convergence.worst_share = convergence_limit * (1 + 1e-9);
    EXPECT_FALSE(converged(convergence));
    convergence.figures = 0;
    EXPECT_THROW(converged(convergence), std::runtime_error);
    convergence.figures = 1;
    convergence.worst_share = NAN;
    EXPECT_THROW(converged(convergence), std::runtime_error);
}

TEST(BenchReference, WorstChangeInEitherOrder)
{
    std::cout << "two nets whose changes differ, in both orders" << std::endl;
    const std::vector<ReferenceCase> cases = {{"hand", {}}};
    const ReferenceNet small = switching_net("a", 100e-12, 50e-12), large = switching_net("b", 100e-12, 50e-12);
    ReferenceNet small_moved = small, large_moved = large;
    small_moved.delay += 1e-12;   // 0.2 of 5 ps
    large_moved.slew += 1.5e-12;  // 0.6 of 2.5 ps
    for (bool swapped : {false, true}) {
        std::vector<std::vector<ReferenceNet>> coarse = {{small_moved, large_moved}}, fine = {{small, large}};
        if (swapped) {
            std::swap(coarse[0][0], coarse[0][1]);
            std::swap(fine[0][0], fine[0][1]);
        }
        Convergence convergence = compare_readings(coarse, fine, cases, vdd);
        std::cout << "  " << convergence.worst << ": " << convergence.worst_share << std::endl;
        EXPECT_NEAR(convergence.worst_share, 0.6, 1e-9);
        EXPECT_NE(convergence.worst.find("net b, slew"), std::string::npos) << convergence.worst;
        EXPECT_EQ(convergence.figures, 4);
    }
}

TEST(BenchReference, GarbledInputFails)
{
    std::cout << "a deck without a tran line, a garbled step, and readings that do not match" << std::endl;
    EXPECT_THROW(scale_steps("* deck\n.control\nop\n.endc\n", 0.25), std::runtime_error);
    EXPECT_THROW(scale_steps("* deck\n.control\ntran 1x 2n\n.endc\n", 0.25), std::runtime_error);
    EXPECT_THROW(scale_steps("* deck\ntran 1e-12 2e-9\n", 0), std::invalid_argument);
    EXPECT_EQ(scale_steps("* deck\ntran 1e-12 2e-9\nmeas tran x\ntran 2e-12 4e-9 uic\n", 0.5),
              "* deck\ntran 5.000000e-13 2e-9\nmeas tran x\ntran 1.000000e-12 4e-9 uic\n");

    const std::vector<ReferenceCase> cases = {{"hand", {}}};
    const ReferenceNet net = switching_net("a", 100e-12, 50e-12);
    ReferenceNet missing = net;
    missing.slew = NAN;
    EXPECT_THROW(compare_readings({{missing}}, {{net}}, cases, vdd), std::runtime_error);
    EXPECT_THROW(compare_readings({{net}}, {{net, net}}, cases, vdd), std::runtime_error);
    EXPECT_THROW(compare_readings({{net}}, {}, cases, vdd), std::runtime_error);
    ReferenceNet quiet;
    quiet.net = "a";
    quiet.height = quiet.final_level = quiet.initial = 0;
    quiet.width = 1e-10;
    ReferenceNet unwidthed = quiet;
    unwidthed.width = NAN;
    EXPECT_THROW(compare_readings({{unwidthed}}, {{quiet}}, cases, vdd), std::runtime_error);
    EXPECT_THROW(compare_readings({{quiet}}, {{net}}, cases, vdd), std::runtime_error);
}

TEST(BenchShared, DecksRunInOneProcessSplitByDeck)
{
    std::cout << "two linear decks in one ngspice process, and a deck that fails inside it" << std::endl;
    WrittenNetwork first = route_network(wire::Segment::Pi, 3, "shared_first");
    WrittenNetwork second = route_network(wire::Segment::L, 5, "shared_second");
    Sources sources;
    std::vector<ReferenceCase> quiet = {
        {"quiet rise", stimulus_for(first.spef, "victim", Switching::Quiet, Edge::Rise, sources, plain())}};
    std::vector<ReferenceCase> opposite = {
        {"opposite fall", stimulus_for(second.spef, "victim", Switching::Opposite, Edge::Fall, sources, plain())}};
    const std::string first_deck = render_reference_deck(first.spice, quiet, plain(), "first");
    const std::string second_deck = render_reference_deck(second.spice, opposite, plain(), "second");

    spice::Pool pool(1);
    double seconds = 0;
    std::vector<std::string> logs = run_shared(
        pool, scratch("shared_run"), {{scratch("shared_a"), first_deck, 1}, {scratch("shared_b"), second_deck, 1}},
        &seconds);
    ASSERT_EQ(logs.size(), 2u);
    EXPECT_GT(seconds, 0);
    ReferenceNet together = read_reference(logs[1], second.spice, opposite)[0][0];
    ReferenceNet alone = run_linear(second_deck, second.spice, opposite, "shared_alone")[0][0];
    std::cout << "  victim delay " << together.delay * 1e12 << " ps in the shared run, " << alone.delay * 1e12
              << " ps alone" << std::endl;
    EXPECT_DOUBLE_EQ(together.delay, alone.delay);
    EXPECT_DOUBLE_EQ(together.slew, alone.slew);
    EXPECT_NO_THROW(read_reference(logs[0], first.spice, quiet));
    EXPECT_THROW(read_reference(logs[0], second.spice, opposite), spice::RunFailed);

    // a deck that ngspice cannot read fails the run
    const std::string broken = "* broken\nr1 a 0 1k\nxmissing a b nosuch\n.control\ntran 1p 1n\n.endc\n.end\n";
    EXPECT_THROW(run_shared(pool, scratch("shared_broken"),
                            {{scratch("shared_c"), first_deck, 1}, {scratch("shared_d"), broken, 1}}),
                 std::exception);
    EXPECT_THROW(run_shared(pool, scratch("shared_none"), {}), std::runtime_error);
    EXPECT_THROW(run_shared(pool, scratch("shared_space"), {{scratch("with space"), first_deck, 1}}),
                 std::runtime_error);
}
