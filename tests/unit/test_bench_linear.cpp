// Linear bench tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>

#include "bench_fixtures.hpp"
#include "boundary/bench_linear.hpp"
#include "boundary/linear.hpp"
#include "boundary/reference.hpp"
#include "kit_library.hpp"
#include "spice/output.hpp"
#include "spice/pool.hpp"
#include "wire/ladder.hpp"
#include "wire/route.hpp"
#include "wire/spef.hpp"

using namespace epoxy;
using namespace epoxy::boundary;
namespace fs = std::filesystem;

namespace {

using test::plain;

constexpr double vdd = 1.8;

fs::path scratch(const std::string& name)
{
    return test::scratch_folder("epoxy-bench-linear-", name);
}

Comparison with_share(const std::string& method, const std::string& segment, double share)
{
    Comparison comparison;
    comparison.route = "hand";
    comparison.method = method;
    comparison.segment = segment;
    comparison.share = share;
    return comparison;
}

// the hand network: victim rises, aggressor held low
solver::Stimulus quiet_rise()
{
    solver::Stimulus stimulus;
    stimulus.drives.push_back({"victim", 1000, {0, vdd, 0, 100e-12 / 0.6}});
    stimulus.drives.push_back({"aggressor", 500, {0, 0, 0, 100e-12 / 0.6}});
    return stimulus;
}

// the measurements of quiet_rise on the hand network as ngspice would print them
std::string quiet_rise_log()
{
    return "c0n0delay           =  1.000000e-10 targ=  1.833333e-10 trig=  8.333333e-11\n"
           "c0n0slew = 5.00000E-11\n"
           "c0n1height = 0.05\n"
           "c0n1end = 0.001\n"
           "c0n1back = 1\n"
           "c0n1width           =  2.000000e-10 targ=  3.0e-10 trig=  1.0e-10\n";
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::logic_error("no " + from + " in the text");
    return text.replace(at, from.size(), to);
}

const SpiceNetwork& hand_network()
{
    static const SpiceNetwork network =
        convert_spef(test::case_file("spef/hand_ff_ohm.spef"), scratch("hand_ff_ohm"));
    return network;
}

}

TEST(BenchLinearShare, DelayJustInsideAndPastFivePercent)
{
    std::cout << "delay bound at 5% of 100 ps" << std::endl;
    EXPECT_DOUBLE_EQ(error_bound(Figure::Delay, 100e-12, vdd), 5e-12);
    EXPECT_LT(error_share(Figure::Delay, 104.99e-12, 100e-12, vdd), 1);
    EXPECT_GT(error_share(Figure::Delay, 105.01e-12, 100e-12, vdd), 1);
    EXPECT_GT(error_share(Figure::Delay, 94.99e-12, 100e-12, vdd), 1);
    EXPECT_NEAR(error_share(Figure::Slew, 102.5e-12, 100e-12, vdd), 0.5, 1e-9);
}

TEST(BenchLinearShare, TimesJustInsideAndPastTwoPicoseconds)
{
    std::cout << "time bound at its 2 ps floor" << std::endl;
    for (Figure figure : {Figure::Delay, Figure::Slew, Figure::Width}) {
        EXPECT_DOUBLE_EQ(error_bound(figure, 20e-12, vdd), 2e-12);
        EXPECT_LT(error_share(figure, 21.99e-12, 20e-12, vdd), 1);
        EXPECT_GT(error_share(figure, 22.01e-12, 20e-12, vdd), 1);
    }
}

TEST(BenchLinearShare, LevelsJustInsideAndPastTheirBound)
{
    std::cout << "level bounds: 1% of VDD and 5% of the reference" << std::endl;
    for (Figure figure : {Figure::Height, Figure::FinalLevel}) {
        // 5% of 0.1 V is below 1% of VDD (18 mV)
        EXPECT_DOUBLE_EQ(error_bound(figure, 0.1, vdd), 0.018);
        EXPECT_LT(error_share(figure, 0.1179, 0.1, vdd), 1);
        EXPECT_GT(error_share(figure, 0.1181, 0.1, vdd), 1);
        // 5% of -0.6 V is 30 mV
        EXPECT_DOUBLE_EQ(error_bound(figure, -0.6, vdd), 0.03);
        EXPECT_LT(error_share(figure, -0.6299, -0.6, vdd), 1);
        EXPECT_GT(error_share(figure, -0.6301, -0.6, vdd), 1);
    }
}

TEST(BenchLinearShare, ChargeSharingJustInsideAndPastOnePercentOfSupply)
{
    std::cout << "charge sharing bound: 1% of VDD at any level" << std::endl;
    for (double level : {0.1, 0.9, -1.7}) {
        EXPECT_DOUBLE_EQ(error_bound(Figure::ChargeSharing, level, vdd), 0.018);
        EXPECT_LT(error_share(Figure::ChargeSharing, level + 0.0179, level, vdd), 1);
        EXPECT_GT(error_share(Figure::ChargeSharing, level + 0.0181, level, vdd), 1);
        EXPECT_LT(error_share(Figure::ChargeSharing, level - 0.0179, level, vdd), 1);
        EXPECT_GT(error_share(Figure::ChargeSharing, level - 0.0181, level, vdd), 1);
    }

    // 30 mV off a 0.9 V level passes 5% of the level but not 1% of VDD
    EXPECT_LT(error_share(Figure::FinalLevel, 0.93, 0.9, vdd), 1);
    EXPECT_GT(error_share(Figure::ChargeSharing, 0.93, 0.9, vdd), 1);

    // doubled coupling of a victim loaded by its own coupling: two thirds of the swing, not half
    EXPECT_GT(error_share(Figure::ChargeSharing, vdd * 2 / 3, vdd / 2, vdd), 10);
}

TEST(BenchLinearShare, ValueThatIsNotANumberFails)
{
    std::cout << "a missing solver or reference value fails" << std::endl;
    EXPECT_THROW(error_share(Figure::Delay, NAN, 100e-12, vdd), std::invalid_argument);
    EXPECT_THROW(error_share(Figure::Delay, 100e-12, NAN, vdd), std::invalid_argument);
    EXPECT_THROW(error_share(Figure::Height, INFINITY, 0.1, vdd), std::invalid_argument);
    EXPECT_THROW(error_bound(Figure::Height, 0.1, 0), std::invalid_argument);
}

TEST(BenchLinearWorst, PicksTheLargestInEitherOrder)
{
    std::cout << "worst of unequal shares in both orders" << std::endl;
    std::vector<Comparison> comparisons = {with_share("be", "L", 0.2), with_share("trap", "pi", 0.7)};
    EXPECT_DOUBLE_EQ(worst(comparisons).share, 0.7);
    EXPECT_EQ(worst(comparisons).method, "trap");
    std::swap(comparisons[0], comparisons[1]);
    EXPECT_DOUBLE_EQ(worst(comparisons).share, 0.7);
    EXPECT_EQ(worst(comparisons).method, "trap");
}

TEST(BenchLinearWorst, PicksTheLargestOfEachGroupInEitherOrder)
{
    std::cout << "worst of each method and segment type in both orders" << std::endl;
    std::vector<Comparison> comparisons = {with_share("be", "L", 0.3), with_share("be", "T", 1.2),
                                           with_share("trap", "L", 0.05), with_share("trap", "T", 0.02)};
    for (int order = 0; order < 2; ++order) {
        auto methods = worst_by(comparisons, [](const Comparison& comparison) { return comparison.method; });
        auto segments = worst_by(comparisons, [](const Comparison& comparison) { return comparison.segment; });
        ASSERT_EQ(methods.size(), 2u);
        EXPECT_DOUBLE_EQ(methods.at("be")->share, 1.2);
        EXPECT_DOUBLE_EQ(methods.at("trap")->share, 0.05);
        EXPECT_DOUBLE_EQ(segments.at("L")->share, 0.3);
        EXPECT_DOUBLE_EQ(segments.at("T")->share, 1.2);
        std::reverse(comparisons.begin(), comparisons.end());
    }
}

TEST(BenchLinearWorst, EmptyOrUnmeasuredFails)
{
    std::cout << "no comparison, or a share that is not a number, fails" << std::endl;
    EXPECT_THROW(worst({}), std::runtime_error);
    std::vector<Comparison> comparisons = {with_share("be", "L", 0.2), with_share("be", "L", NAN)};
    EXPECT_THROW(worst(comparisons), std::runtime_error);
    EXPECT_THROW(worst_by(comparisons, [](const Comparison& comparison) { return comparison.method; }),
                 std::runtime_error);
}

TEST(BenchLinearCompare, FloatingNetMeetsChargeSharing)
{
    std::cout << "floating victim against its reference and charge sharing" << std::endl;
    wire::Spef network = wire::read_spef(test::case_file("spef/hand_ff_ohm.spef"));
    EXPECT_NEAR(charge_sharing_level(network, "victim", {}, 0, vdd), vdd * 0.9 / 5.4, 1e-9);
    EXPECT_NEAR(charge_sharing_level(network, "victim", {}, vdd, -vdd), vdd - vdd * 0.9 / 5.4, 1e-9);

    solver::Stimulus stimulus = stimulus_for(network, "victim", Switching::Floating, Edge::Rise, Sources{}, plain());
    solver::Result result;
    solver::NetResult aggressor;
    aggressor.net = "aggressor";
    aggressor.switching = true;
    aggressor.delay = 30e-12;
    aggressor.slew = 60e-12;
    solver::NetResult floating;
    floating.net = "victim";
    floating.glitch_height = 0.31;
    floating.final_level = 0.31;
    result.nets = {aggressor, floating};

    std::vector<ReferenceNet> reference(2);
    reference[0].net = "aggressor";
    reference[0].switching = true;
    reference[0].delay = 30.5e-12;
    reference[0].slew = 60e-12;
    reference[1].net = "victim";
    reference[1].initial = 0;
    reference[1].height = 0.3;
    reference[1].final_level = 0.3;

    std::vector<Comparison> comparisons;
    WidthsLeftOut widths;
    compare_case(result, reference, network, stimulus, vdd, Comparison{}, comparisons, widths);
    std::map<Figure, double> shares;
    for (const Comparison& comparison : comparisons)
        shares[comparison.figure] = comparison.share;
    ASSERT_EQ(comparisons.size(), 5u);
    EXPECT_NEAR(shares.at(Figure::Delay), 0.25, 1e-9);
    EXPECT_NEAR(shares.at(Figure::Height), 0.01 / 0.018, 1e-9);
    EXPECT_NEAR(shares.at(Figure::FinalLevel), 0.01 / 0.018, 1e-9);
    EXPECT_NEAR(shares.at(Figure::ChargeSharing), 0.01 / 0.018, 1e-9);
    EXPECT_EQ(widths.neither, 1);

    // a solver that lost its delay fails
    result.nets[0].delay = NAN;
    EXPECT_THROW(compare_case(result, reference, network, stimulus, vdd, Comparison{}, comparisons, widths),
                 std::runtime_error);
}

TEST(BenchLinearCompare, LoadsCountAsGroundInChargeSharing)
{
    std::cout << "charge sharing of the hand victim with loads" << std::endl;
    wire::Spef network = wire::read_spef(test::case_file("spef/hand_ff_ohm.spef"));

    // 0.9 fF of coupling over 4.5 fF of ground and a 0.9 fF load at the receiver
    std::map<std::string, double> loads = {{"r_victim:A", 0.9e-15}};
    EXPECT_NEAR(charge_sharing_level(network, "victim", loads, 0, vdd), vdd * 0.9 / 6.3, 1e-9);
    loads["victim:1"] = 0.9e-15;
    EXPECT_NEAR(charge_sharing_level(network, "victim", loads, 0, vdd), vdd * 0.9 / 7.2, 1e-9);

    // a load on another net does not count
    EXPECT_NEAR(charge_sharing_level(network, "victim", {{"r_aggressor:A", 5e-15}}, 0, vdd), vdd * 0.9 / 5.4, 1e-9);

    // a load at no net's node, or a negative one, fails
    for (const auto& [node, farads] : std::vector<std::pair<std::string, double>>{{"r_nowhere:A", 1e-15},
                                                                                  {"r_victim:A", -1e-15},
                                                                                  {"r_victim:A", NAN}}) {
        try {
            charge_sharing_level(network, "victim", {{node, farads}}, 0, vdd);
            ADD_FAILURE() << "load of " << farads << " F at " << node << " was taken";
        } catch (const std::runtime_error& error) {
            std::cout << "  " << error.what() << std::endl;
            EXPECT_NE(std::string(error.what()).find("load"), std::string::npos) << error.what();
        }
    }
}

TEST(BenchLinearCompare, WidthOnOneSideOnlyFailsNamingTheCase)
{
    std::cout << "a glitch width that only one run finds, both ways round" << std::endl;
    wire::Spef network = wire::read_spef(test::case_file("spef/hand_ff_ohm.spef"));
    solver::Stimulus stimulus = quiet_rise();

    solver::Result result;
    solver::NetResult victim;
    victim.net = "victim";
    victim.switching = true;
    victim.delay = 100e-12;
    victim.slew = 50e-12;
    solver::NetResult aggressor;
    aggressor.net = "aggressor";
    aggressor.glitch_height = 0.05;
    aggressor.glitch_width = 200e-12;
    result.nets = {victim, aggressor};

    std::vector<ReferenceNet> reference(2);
    reference[0].net = "victim";
    reference[0].switching = true;
    reference[0].delay = 100e-12;
    reference[0].slew = 50e-12;
    reference[1].net = "aggressor";
    reference[1].initial = 0;
    reference[1].height = 0.05;
    reference[1].final_level = 0.001;
    reference[1].width = 201e-12;

    Comparison base;
    base.route = "hand";
    base.segment = "pi";
    base.segments = 1;
    base.method = "trap";
    base.case_name = "quiet rise";

    // both widths: compared
    std::vector<Comparison> comparisons;
    WidthsLeftOut widths;
    compare_case(result, reference, network, stimulus, vdd, base, comparisons, widths);
    EXPECT_EQ(comparisons.size(), 4u);
    EXPECT_EQ(widths.neither, 0);

    for (bool solver_side : {true, false}) {
        solver::Result one = result;
        std::vector<ReferenceNet> other = reference;
        if (solver_side)
            other[1].width = NAN;
        else
            one.nets[1].glitch_width = NAN;
        std::string message;
        try {
            compare_case(one, other, network, stimulus, vdd, base, comparisons, widths);
        } catch (const std::runtime_error& error) {
            message = error.what();
        }
        std::cout << "  " << message << std::endl;
        EXPECT_NE(message.find("quiet rise"), std::string::npos) << message;
        EXPECT_NE(message.find("net aggressor"), std::string::npos) << message;
        EXPECT_NE(message.find(solver_side ? "200.000 ps from the solver only" : "201.000 ps from ngspice only"),
                  std::string::npos)
            << message;
    }
    EXPECT_EQ(widths.neither, 0);
}

TEST(BenchLinearCases, AggressorDelayAndVictimLoad)
{
    std::cout << "late aggressors and a loaded floating victim on the hand network" << std::endl;
    wire::Spef network = wire::read_spef(test::case_file("spef/hand_ff_ohm.spef"));
    Sources sources;
    sources.start = 10e-12;
    sources.aggressor_delay = 0.8e-9;
    solver::Stimulus late = stimulus_for(network, "victim", Switching::Opposite, Edge::Rise, sources, plain());
    ASSERT_EQ(late.drives.size(), 2u);
    for (const solver::Drive& drive : late.drives)
        EXPECT_DOUBLE_EQ(drive.ramp.start, drive.net == "victim" ? 10e-12 : 10e-12 + 0.8e-9) << drive.net;
    EXPECT_TRUE(late.loads.empty());

    sources = Sources{};
    sources.victim_load = 0.9e-15;
    solver::Stimulus loaded = stimulus_for(network, "victim", Switching::Floating, Edge::Fall, sources, plain());
    EXPECT_EQ(loaded.loads, (std::map<std::string, double>{{"r_victim:A", 0.9e-15}}));
    EXPECT_DOUBLE_EQ(loaded.initial.at("victim"), vdd);

    // garbled delay or load fails
    for (double bad : {-1e-12, static_cast<double>(NAN), static_cast<double>(INFINITY)}) {
        sources = Sources{};
        sources.aggressor_delay = bad;
        EXPECT_THROW(stimulus_for(network, "victim", Switching::Opposite, Edge::Rise, sources, plain()),
                     std::invalid_argument);
        sources = Sources{};
        sources.victim_load = bad;
        EXPECT_THROW(stimulus_for(network, "victim", Switching::Floating, Edge::Rise, sources, plain()),
                     std::invalid_argument);
    }
}

TEST(BenchLinearReference, CasesThatCannotShareADeck)
{
    std::cout << "deck conflicts: ramp start, resistance, drives and loads" << std::endl;
    wire::Spef spef = wire::read_spef(test::case_file("spef/hand_ff_ohm.spef"));
    auto make = [&](Switching switching, const Sources& sources) {
        return stimulus_for(spef, "victim", switching, Edge::Rise, sources, plain());
    };
    Sources late;
    late.aggressor_delay = 0.8e-9;
    Sources stronger;
    stronger.aggressor_resistance = 250;
    Sources loaded;
    loaded.victim_load = 0.9e-15;
    const solver::Stimulus opposite = make(Switching::Opposite, Sources{});

    EXPECT_EQ(deck_conflict(opposite, make(Switching::Quiet, Sources{})), "");
    EXPECT_EQ(deck_conflict(opposite, make(Switching::Glitch, Sources{})), "");
    struct Conflict {
        solver::Stimulus stimulus;
        const char* forward;
        const char* backward;
    };
    for (const Conflict& conflict :
         {Conflict{make(Switching::Opposite, late), "ramp of net aggressor at 8e-10 s", "ramp of net aggressor at 0 s"},
          Conflict{make(Switching::Opposite, stronger), "250 ohm, not 500 ohm", "500 ohm, not 250 ohm"},
          Conflict{make(Switching::Floating, Sources{}), "driven nets differs (1 against 2)", "driven nets differs (2 against 1)"},
          Conflict{make(Switching::Opposite, loaded), "loads differ", "loads differ"}}) {
        std::string forward = deck_conflict(opposite, conflict.stimulus);
        std::string backward = deck_conflict(conflict.stimulus, opposite);
        std::cout << "  " << forward << std::endl;
        EXPECT_NE(forward.find(conflict.forward), std::string::npos) << forward;
        EXPECT_NE(backward.find(conflict.backward), std::string::npos) << backward;
        std::vector<ReferenceCase> cases = {{"opposite rise", opposite}, {"other", conflict.stimulus}};
        try {
            render_reference_deck(hand_network(), cases, plain(), "hand");
            ADD_FAILURE() << "deck rendered although " << forward;
        } catch (const std::runtime_error& error) {
            EXPECT_NE(std::string(error.what()).find("case other cannot share a deck with case opposite rise"),
                      std::string::npos)
                << error.what();
        }
    }
}

TEST(BenchLinearScript, ConvertsHandNetworkElementByElement)
{
    std::cout << "spef_to_spice.tcl on the hand network in fF and ohm" << std::endl;
    const SpiceNetwork& network = hand_network();
    ASSERT_EQ(network.nets, (std::vector<std::string>{"victim", "aggressor"}));
    EXPECT_EQ(network.spice_node("d_victim:Y"), "n_d_victim_y");
    EXPECT_EQ(network.spice_node("victim:1"), "n_victim_1");
    EXPECT_EQ(network.driver("victim"), "d_victim:Y");
    EXPECT_EQ(network.load("aggressor"), "r_aggressor:A");

    // one element for every *RES and *CAP, coupling once
    std::multiset<std::string> expected = {
        "R n_d_victim_y n_victim_1 125",       "R n_victim_1 n_r_victim_a 250",
        "R n_d_aggressor_y n_aggressor_1 100", "R n_aggressor_1 n_r_aggressor_a 200",
        "C n_d_victim_y 0 1.5e-15",            "C n_victim_1 0 2.25e-15",
        "C n_r_victim_a 0 7.5e-16",            "C n_d_aggressor_y 0 1e-15",
        "C n_aggressor_1 0 2e-15",             "C n_r_aggressor_a 0 5e-16",
        "C n_aggressor_1 n_victim_1 6e-16",    "C n_r_aggressor_a n_r_victim_a 3e-16"};
    std::multiset<std::string> found;
    for (const SpiceNetwork::Element& element : network.parsed) {
        char value[32];
        std::snprintf(value, sizeof value, "%.6g", element.value);
        found.insert(std::string(1, element.kind) + " " + element.from + " " + element.to + " " + value);
    }
    EXPECT_EQ(found, expected);
    EXPECT_NEAR(network.resistance("victim"), 375, 1e-9);
    EXPECT_NEAR(network.ground("victim"), 4.5e-15, 1e-24);
    EXPECT_NEAR(network.coupling("victim"), 0.9e-15, 1e-24);
    EXPECT_NEAR(network.coupling("aggressor"), 0.9e-15, 1e-24);
}

TEST(BenchLinearScript, PicofaradsAndKilohmsGiveTheSameElements)
{
    std::cout << "spef_to_spice.tcl on the hand network in pF and kohm" << std::endl;
    SpiceNetwork scaled = convert_spef(test::case_file("spef/hand_pf_kohm.spef"), scratch("hand_pf_kohm"));
    const SpiceNetwork& plain_units = hand_network();
    ASSERT_EQ(scaled.parsed.size(), plain_units.parsed.size());
    for (std::size_t index = 0; index < scaled.parsed.size(); ++index) {
        EXPECT_EQ(scaled.parsed[index].from, plain_units.parsed[index].from);
        EXPECT_EQ(scaled.parsed[index].to, plain_units.parsed[index].to);
        EXPECT_NEAR(scaled.parsed[index].value, plain_units.parsed[index].value,
                    1e-9 * plain_units.parsed[index].value);
    }
}

TEST(BenchLinearScript, GarbledSpefFailsWithFileAndLine)
{
    std::cout << "spef_to_spice.tcl on garbled files" << std::endl;
    struct Bad {
        const char* file;
        const char* says;
    };
    for (const Bad& bad : {Bad{"hand_garbled.spef", "hand_garbled.spef:30: capacitance '2.2S' is not a number"},
                           Bad{"hand_coupling_mismatch.spef", "hand_coupling_mismatch.spef:47: coupling capacitor"}}) {
        try {
            convert_spef(test::case_file(std::string("spef/") + bad.file), scratch("garbled"));
            ADD_FAILURE() << bad.file << " converted";
        } catch (const std::runtime_error& error) {
            EXPECT_NE(std::string(error.what()).find(bad.says), std::string::npos) << error.what();
        }
    }
    EXPECT_THROW(convert_spef(test::case_file("spef/no_such_file.spef"), scratch("missing")), std::runtime_error);
}

TEST(BenchLinearScript, GarbledMapFails)
{
    std::cout << "a garbled node map fails" << std::endl;
    const std::string elements = "* net a\nR1 n_a n_b 10\n";
    EXPECT_NO_THROW(parse_spice_network(elements, "node a:1 n_a a\nnode a:2 n_b a\n", "hand"));
    EXPECT_THROW(parse_spice_network(elements, "node a:1 n_a\nnode a:2 n_b a\n", "hand"), std::runtime_error);
    EXPECT_THROW(parse_spice_network(elements, "node a:1 n_a a\n", "hand"), std::runtime_error);
    EXPECT_THROW(parse_spice_network("* net a\nR1 n_a n_b 1O\n", "node a:1 n_a a\nnode a:2 n_b a\n", "hand"),
                 std::runtime_error);
}

TEST(BenchLinearReference, ReadsEveryMeasurement)
{
    std::cout << "reading a reference log" << std::endl;
    std::vector<ReferenceCase> cases = {{"quiet rise", quiet_rise()}};
    auto nets = read_reference(quiet_rise_log(), hand_network(), cases);
    ASSERT_EQ(nets.size(), 1u);
    ASSERT_EQ(nets[0].size(), 2u);
    EXPECT_TRUE(nets[0][0].switching);
    EXPECT_DOUBLE_EQ(nets[0][0].delay, 1e-10);
    EXPECT_DOUBLE_EQ(nets[0][0].slew, 5e-11);
    EXPECT_FALSE(nets[0][1].switching);
    EXPECT_DOUBLE_EQ(nets[0][1].height, 0.05);
    EXPECT_DOUBLE_EQ(nets[0][1].width, 2e-10);

    // no width is asked for where the net does not come back
    std::string log = replaced(quiet_rise_log(), "c0n1back = 1", "c0n1back = 0");
    log = replaced(log, "c0n1width", "c0n1other");
    EXPECT_TRUE(std::isnan(read_reference(log, hand_network(), cases)[0][1].width));
}

TEST(BenchLinearReference, MissingOrGarbledMeasurementFails)
{
    std::cout << "missing and garbled reference measurements" << std::endl;
    std::vector<ReferenceCase> cases = {{"quiet rise", quiet_rise()}};
    const std::string log = quiet_rise_log();
    const std::string broken[] = {
        replaced(log, "c0n0slew = 5.00000E-11", ""),
        replaced(log, "c0n0slew = 5.00000E-11", "c0n0slew = 5.0E-1x1"),
        replaced(log, "c0n0slew = 5.00000E-11", "c0n0slew = nan"),
        replaced(log, "c0n1width           =  2.000000e-10 targ=  3.0e-10 trig=  1.0e-10", ""),
        replaced(log, "c0n1back = 1", "c0n1back = 2"),
        log + "Error: measure  c0n1width  trig(TRIG) : out of interval\n",
        log + "foo: no such command available in ngspice\n",
        log + "Warning : voltage source vdrive0 has non-increasing PWL time points.\n",
    };
    for (const std::string& text : broken)
        EXPECT_THROW(read_reference(text, hand_network(), cases), spice::RunFailed) << text;
    try {
        read_reference(broken[0], hand_network(), cases);
    } catch (const spice::RunFailed& failure) {
        EXPECT_NE(std::string(failure.what()).find("quiet rise"), std::string::npos) << failure.what();
        EXPECT_NE(std::string(failure.what()).find("c0n0slew"), std::string::npos) << failure.what();
    }
}

TEST(BenchLinearReference, DeckRunsAndMatchesTheSolver)
{
    std::cout << "reference decks of the hand network through ngspice" << std::endl;
    const SpiceNetwork& network = hand_network();
    wire::Spef spef = wire::read_spef(test::case_file("spef/hand_ff_ohm.spef"));
    const solver::Thresholds thresholds = plain();
    spice::Pool pool(2);

    // driven cases, then the floating victim bare and loaded by its 0.9 fF of coupling
    enum class Deck { Driven, Floating, Loaded };
    for (Deck kind : {Deck::Driven, Deck::Floating, Deck::Loaded}) {
        std::vector<ReferenceCase> cases;
        std::vector<Switching> switchings = kind != Deck::Driven
                                                ? std::vector<Switching>{Switching::Floating}
                                                : std::vector<Switching>{Switching::Quiet, Switching::Opposite,
                                                                         Switching::Glitch};
        Sources sources;
        if (kind == Deck::Loaded)
            sources.victim_load = spef.net("victim").coupling_farads();
        for (Switching switching : switchings)
            for (Edge edge : {Edge::Rise, Edge::Fall})
                cases.push_back({switching_name(switching) + " " + edge_name(edge),
                                 stimulus_for(spef, "victim", switching, edge, sources, thresholds)});
        std::string deck = render_reference_deck(network, cases, thresholds, "hand");
        const char* names[] = {"deck_driven", "deck_floating", "deck_loaded"};
        spice::RunResult ran =
            pool.run(scratch(names[static_cast<int>(kind)]), deck, static_cast<int>(cases.size()));
        ASSERT_EQ(ran.exit_code, 0) << ran.output;
        auto measured = read_reference(ran.output, network, cases);

        for (std::size_t which = 0; which < cases.size(); ++which) {
            std::cout << "  " << names[static_cast<int>(kind)] << ", " << cases[which].name << std::endl;
            solver::Result result = solver::simulate(spef, cases[which].stimulus,
                                                     mode_for(switchings[which / 2]), solver::Method::Trapezoidal,
                                                     thresholds);
            std::vector<Comparison> comparisons;
            WidthsLeftOut widths;
            Comparison base;
            base.case_name = cases[which].name;
            compare_case(result, measured[which], spef, cases[which].stimulus, vdd, base, comparisons, widths);
            EXPECT_FALSE(comparisons.empty());
            for (const Comparison& comparison : comparisons)
                EXPECT_LT(comparison.share, 0.2) << comparison.name() << ": solver " << comparison.solver
                                                 << ", ngspice " << comparison.reference;
        }

        // the floating victim settles at charge sharing: 0.9 fF of 5.4 fF bare, of 6.3 fF loaded
        if (kind != Deck::Driven) {
            double total = kind == Deck::Loaded ? 6.3 : 5.4;
            std::cout << "  floating victim settles at " << measured[0][0].final_level << " V, charge sharing "
                      << vdd * 0.9 / total << " V" << std::endl;
            EXPECT_NEAR(measured[0][0].final_level, vdd * 0.9 / total, 1e-4);
            EXPECT_NEAR(measured[1][0].final_level, vdd - vdd * 0.9 / total, 1e-4);
        }
    }
}

TEST(BenchLinearReference, LateOppositeDelayRunsToTheLastCrossing)
{
    std::cout << "met2_1000_three pi 50, late opposite rise: aggressors fall 0.8 ns after the victim rises"
              << std::endl;
    const fs::path folder = scratch("late_opposite");
    fs::create_directories(folder);
    wire::Route route = wire::read_route(test::case_file("routes/met2_1000_three.toml"));
    const fs::path file = folder / "network.spef";
    {
        std::ofstream out(file);
        out << wire::write_spef(wire::build_ladder(route, wire::Segment::Pi, 50));
    }
    wire::Spef spef = wire::read_spef(file);
    SpiceNetwork network = convert_spef(file, folder);
    const solver::Thresholds thresholds = plain();

    Sources sources;
    sources.aggressor_delay = 0.8e-9;
    std::vector<ReferenceCase> cases = {
        {"late opposite rise", stimulus_for(spef, "victim", Switching::Opposite, Edge::Rise, sources, thresholds)}};
    spice::Pool pool(1);
    spice::RunResult ran = pool.run(folder / "ngspice", render_reference_deck(network, cases, thresholds, "late"));
    ASSERT_EQ(ran.exit_code, 0) << ran.output;
    std::vector<ReferenceNet> measured = read_reference(ran.output, network, cases)[0];

    for (solver::Method method : {solver::Method::BackwardEuler, solver::Method::Trapezoidal}) {
        solver::Result result =
            solver::simulate(spef, cases[0].stimulus, solver::Mode::Switching, method, thresholds);
        const solver::NetResult& victim = result.net("victim");
        double reference = NAN;
        for (const ReferenceNet& net : measured)
            if (net.net == "victim")
                reference = net.delay;
        std::cout << "  " << solver::method_name(method) << ": victim delay " << victim.delay * 1e12
                  << " ps, ngspice " << reference * 1e12 << " ps; last crossing " << victim.last_crossing * 1e12
                  << " ps" << std::endl;
        EXPECT_GT(victim.delay, 900e-12);
        EXPECT_GT(reference, 900e-12);
        EXPECT_GT(victim.last_crossing, 1.2e-9);

        std::vector<Comparison> comparisons;
        WidthsLeftOut widths;
        Comparison base;
        base.case_name = cases[0].name;
        base.method = solver::method_name(method);
        compare_case(result, measured, spef, cases[0].stimulus, vdd, base, comparisons, widths);
        ASSERT_EQ(comparisons.size(), 6u);
        for (const Comparison& comparison : comparisons)
            EXPECT_LT(comparison.share, 1) << comparison.name() << ": solver " << comparison.solver << ", ngspice "
                                           << comparison.reference;
    }
}
