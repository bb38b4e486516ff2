// Linear bench tests
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <algorithm>
#include <map>
#include <set>

#include "boundary/bench_linear.hpp"
#include "boundary/linear.hpp"
#include "boundary/reference.hpp"
#include "kit_library.hpp"
#include "spice/output.hpp"
#include "spice/pool.hpp"
#include "wire/spef.hpp"

using namespace epoxy;
using namespace epoxy::boundary;
namespace fs = std::filesystem;

namespace {

constexpr double vdd = 1.8;

solver::Thresholds plain()
{
    solver::Thresholds thresholds;
    thresholds.vdd = vdd;
    return thresholds;
}

fs::path scratch(const std::string& name)
{
    fs::path folder = fs::temp_directory_path() / ("epoxy-bench-linear-" + name);
    fs::remove_all(folder);
    return folder;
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
    for (Figure figure : {Figure::Height, Figure::FinalLevel, Figure::ChargeSharing}) {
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
    const wire::Net& victim = network.net("victim");
    EXPECT_NEAR(charge_sharing_level(victim, 0, vdd), vdd * 0.9 / 5.4, 1e-9);
    EXPECT_NEAR(charge_sharing_level(victim, vdd, -vdd), vdd - vdd * 0.9 / 5.4, 1e-9);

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
    EXPECT_EQ(widths.one, 0);

    // a solver that lost its delay fails
    result.nets[0].delay = NAN;
    EXPECT_THROW(compare_case(result, reference, network, stimulus, vdd, Comparison{}, comparisons, widths),
                 std::runtime_error);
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

    for (bool floating : {false, true}) {
        std::vector<ReferenceCase> cases;
        std::vector<Switching> switchings = floating ? std::vector<Switching>{Switching::Floating}
                                                     : std::vector<Switching>{Switching::Quiet, Switching::Opposite,
                                                                              Switching::Glitch};
        for (Switching switching : switchings)
            for (Edge edge : {Edge::Rise, Edge::Fall})
                cases.push_back({switching_name(switching) + " " + edge_name(edge),
                                 stimulus_for(spef, "victim", switching, edge, Sources{}, thresholds)});
        std::string deck = render_reference_deck(network, cases, thresholds, "hand");
        spice::RunResult ran = pool.run(scratch(floating ? "deck_floating" : "deck_driven"), deck,
                                        static_cast<int>(cases.size()));
        ASSERT_EQ(ran.exit_code, 0) << ran.output;
        auto measured = read_reference(ran.output, network, cases);

        for (std::size_t which = 0; which < cases.size(); ++which) {
            std::cout << "  " << cases[which].name << std::endl;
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

        // the floating victim settles at charge sharing, 0.9 fF of 5.4 fF
        if (floating) {
            EXPECT_NEAR(measured[0][0].final_level, vdd * 0.9 / 5.4, 1e-4);
            EXPECT_NEAR(measured[1][0].final_level, vdd - vdd * 0.9 / 5.4, 1e-4);
        }
    }
}
