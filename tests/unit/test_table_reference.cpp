// Table reference tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

#include "bench_fixtures.hpp"
#include "boundary/bench_drivers.hpp"
#include "boundary/linear.hpp"
#include "boundary/reference.hpp"
#include "boundary/table_reference.hpp"
#include "kit_library.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"
#include "spice/pool.hpp"
#include "synthetic_stage.hpp"
#include "wire/spef.hpp"

using namespace epoxy;
using namespace epoxy::boundary;
namespace fs = std::filesystem;

namespace {

using test::plain;

constexpr double vdd = 1.8;

fs::path scratch(const std::string& name)
{
    return test::scratch_folder("epoxy-table-reference-", name);
}

const SpiceNetwork& hand_network()
{
    static const SpiceNetwork network = convert_spef(test::case_file("spef/hand_ff_ohm.spef"), scratch("hand"));
    return network;
}

const wire::Spef& hand_spef()
{
    static const wire::Spef spef = wire::read_spef(test::case_file("spef/hand_ff_ohm.spef"));
    return spef;
}

// a 20 kohm linear inverter with unequal Miller values, and 1 fF receivers
DriverCell linear_cell()
{
    DriverCell cell;
    cell.name = "linear";
    cell.stage = test::linear_stage(vdd, 20e3, 2e-15, 0.5e-15, 1e-15);
    cell.receiver_cap = 1e-15;
    return cell;
}

std::vector<ReferenceCase> hand_cases(const DriverCell& cell)
{
    std::vector<ReferenceCase> cases;
    for (Switching switching : {Switching::Quiet, Switching::Opposite, Switching::Glitch})
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
            Sources sources;
            sources.victim_slew = sources.aggressor_slew = 100e-12;
            cases.push_back({switching_name(switching) + " " + edge_name(edge),
                             table_stimulus_for(hand_spef(), "victim", switching, edge, sources, cell, plain())});
        }
    return cases;
}

spice::RunResult run_deck(const std::string& deck, const fs::path& folder, int points)
{
    spice::Pool pool(1);
    return pool.run(folder, deck, points);
}

// the victim's output as one lumped node: (C + Cm) dv/dt = (VDD - vin - v) / R + Cm dvin/dt,
// integrated by small steps; returns the delay from the input's 50% to the output's 50%
double lumped_delay(double ohms, double capacitance, double miller, double ramp, bool rising)
{
    const double step = 1e-15;
    double v = rising ? 0 : vdd;
    double input = rising ? vdd : 0;
    const double slope = (rising ? -vdd : vdd) / ramp;
    double input_half = ramp / 2;
    for (double time = 0; time < 100e-9; time += step) {
        double input_slope = time < ramp ? slope : 0;
        double next_input = time + step < ramp ? input + slope * step : (rising ? 0 : vdd);
        double dv = ((vdd - input - v) / ohms + miller * input_slope) / (capacitance + miller);
        double next = v + dv * step;
        if ((rising && v < vdd / 2 && next >= vdd / 2) || (!rising && v > vdd / 2 && next <= vdd / 2))
            return time + step * (vdd / 2 - v) / (next - v) - input_half;
        v = next;
        input = next_input;
    }
    return NAN;
}

// the log less the line that prints measurement `name`
std::string without(std::string text, const std::string& name)
{
    std::size_t at = text.find("\n" + name + " ");
    if (at == std::string::npos)
        throw std::logic_error("no " + name + " in the text");
    std::size_t end = text.find('\n', at + 1);
    return text.erase(at + 1, end == std::string::npos ? std::string::npos : end - at);
}

}

TEST(TableReference, DeckNetworkFromTheConvertedSpef)
{
    std::cout << "driver and receiver nodes of the hand network" << std::endl;
    DeckNetwork deck = deck_network(hand_network());
    EXPECT_EQ(deck.nets, (std::vector<std::string>{"victim", "aggressor"}));
    EXPECT_EQ(deck.driver.at("victim"), "n_d_victim_y");
    EXPECT_EQ(deck.receiver.at("victim"), "n_r_victim_a");
    EXPECT_EQ(deck.driver.at("aggressor"), "n_d_aggressor_y");
    EXPECT_EQ(deck.receiver.at("aggressor"), "n_r_aggressor_a");
    EXPECT_EQ(deck.spef_nodes.at("r_victim:A"), "n_r_victim_a");
}

TEST(TableReference, GarbledDeckNetworkFails)
{
    std::cout << "deck networks that cannot be split into nets" << std::endl;
    DriverCell cell = linear_cell();
    const std::vector<ReferenceCase> cases = {hand_cases(cell).front()};
    DeckNetwork good = deck_network(hand_network());
    EXPECT_NO_THROW(render_table_deck(good, cases, plain(), "hand"));

    auto fails = [&](const DeckNetwork& network, const std::string& says) {
        try {
            render_table_deck(network, cases, plain(), "hand");
            ADD_FAILURE() << "rendered although " << says;
        } catch (const std::runtime_error& error) {
            std::cout << "  " << error.what() << std::endl;
            EXPECT_NE(std::string(error.what()).find(says), std::string::npos) << error.what();
        }
    };
    DeckNetwork bad = good;
    bad.elements += "R9 n_victim_1 n_aggressor_1 10\n";
    fails(bad, "are joined by resistors");
    bad = good;
    bad.elements += "C9 n_stray 0 1e-15\n";
    fails(bad, "node n_stray belongs to no net's driver");
    bad = good;
    bad.elements += "C9 n_victim_1 0 1f\n";
    fails(bad, "value '1f' is not a plain number");
    bad = good;
    bad.receiver["victim"] = "n_r_aggressor_a";
    fails(bad, "no resistor path joins");
    bad = good;
    bad.driver.erase("aggressor");
    fails(bad, "net aggressor has no driver");
}

TEST(TableReference, LinearStageDelaysMatchALumpedHandEstimate)
{
    std::cout << "hand network with a 20 kohm linear stage: ngspice against a lumped estimate" << std::endl;
    const DriverCell cell = linear_cell();
    const DeckNetwork deck = deck_network(hand_network());
    std::vector<ReferenceCase> cases;
    for (Edge edge : {Edge::Rise, Edge::Fall}) {
        Sources sources;
        sources.victim_slew = sources.aggressor_slew = 100e-12;
        cases.push_back({"quiet " + edge_name(edge),
                         table_stimulus_for(hand_spef(), "victim", Switching::Quiet, edge, sources, cell, plain())});
    }
    spice::RunResult ran = run_deck(render_table_deck(deck, cases, plain(), "hand"), scratch("deck"), 2);
    ASSERT_EQ(ran.exit_code, 0) << ran.output;
    auto measured = read_table_reference(ran.output, deck, cases);

    // victim: 4.5 fF ground, 0.9 fF to the held aggressor, 1 fF stage output, 1 fF receiver;
    // the wire's 375 ohm against 20 kohm is left out
    const double capacitance = 4.5e-15 + 0.9e-15 + 1e-15 + 1e-15;
    const double ramp = solver::ramp_duration(100e-12, plain());
    for (std::size_t which = 0; which < 2; ++which) {
        const bool rising = which == 0;
        const double miller = rising ? 2e-15 : 0.5e-15;
        const double hand = lumped_delay(20e3, capacitance, miller, ramp, rising);
        const double swapped = lumped_delay(20e3, capacitance, rising ? 0.5e-15 : 2e-15, ramp, rising);
        const ReferenceNet& victim = measured[which][0];
        ASSERT_TRUE(victim.switching);
        std::cout << "  " << cases[which].name << ": ngspice " << victim.delay * 1e12 << " ps, hand " << hand * 1e12
                  << " ps, with the other edge's Miller value " << swapped * 1e12 << " ps" << std::endl;
        EXPECT_NEAR(victim.delay, hand, 0.02 * hand);
        EXPECT_GT(std::fabs(swapped - hand), 0.08 * hand);

        // The held aggressor starts at its table's rest level and comes back towards it. The deck
        // stops 5 tau after the last ramp, where the glitch has fallen to a few percent.
        const ReferenceNet& aggressor = measured[which][1];
        EXPECT_FALSE(aggressor.switching);
        EXPECT_NEAR(aggressor.initial, rising ? 0 : vdd, 1e-6);
        EXPECT_GT(std::fabs(aggressor.height), 0.01);
        EXPECT_LT(std::fabs(aggressor.final_level - aggressor.initial), 0.05 * std::fabs(aggressor.height));
    }
}

TEST(TableReference, OperatingPointStartAgreesWithRestLevelsAsInitialConditions)
{
    std::cout << "the deck's start from ngspice's operating point against every node set to its rest level by .ic"
              << std::endl;
    DriverCell cell;
    cell.name = "synthetic";
    cell.stage = test::transistor_like_stage("synthetic", vdd, 1.0e-3, 1.2e-3, 2e-15, 1.5e-15, 3e-15);
    cell.receiver_cap = 2e-15;
    const SpiceNetwork spice = hand_network();
    const DeckNetwork deck = deck_network(spice);
    const std::vector<ReferenceCase> cases = hand_cases(cell);
    spice::RunResult with_op =
        run_deck(render_table_deck(deck, cases, plain(), "hand"), scratch("op"), static_cast<int>(cases.size()));
    ASSERT_EQ(with_op.exit_code, 0) << with_op.output;
    auto first = read_table_reference(with_op.output, deck, cases);

    for (std::size_t which = 0; which < cases.size(); ++which) {
        // set every node by .ic and start with uic, one case a deck
        const std::vector<ReferenceCase> one = {cases[which]};
        std::string rendered = render_table_deck(deck, one, plain(), "hand");
        std::string initial;
        for (std::size_t index = 0; index < spice.nets.size(); ++index) {
            const std::string& net = spice.nets[index];
            const solver::TableDrive& table = cases[which].stimulus.tables.at(index);
            ASSERT_EQ(table.net, net);
            initial += ".ic v(in" + std::to_string(index) + ")=" + spice::number(table.input.from) + "\n";
            for (const std::string& node : spice.nodes.at(net))
                initial += ".ic v(" + node + ")=" + spice::number(table.stage->rest_level(table.input.from)) + "\n";
        }
        rendered = std::regex_replace(rendered, std::regex(R"(\n\.options noinit\n)"), "\n" + initial + ".options noinit\n");
        rendered = std::regex_replace(rendered, std::regex(R"((\ntran [^\n]*))"), "$1 uic");
        ASSERT_NE(rendered.find(" uic"), std::string::npos);
        spice::RunResult with_ic = run_deck(rendered, scratch("ic_" + std::to_string(which)), 1);
        ASSERT_EQ(with_ic.exit_code, 0) << with_ic.output;
        auto second = read_table_reference(with_ic.output, deck, one);

        for (std::size_t index = 0; index < first[which].size(); ++index) {
            const ReferenceNet& op = first[which][index];
            const ReferenceNet& ic = second[0][index];
            std::cout << "  " << cases[which].name << ", " << ic.net << ": ";
            if (ic.switching) {
                std::cout << "delay " << op.delay * 1e12 << " / " << ic.delay * 1e12 << " ps, slew " << op.slew * 1e12
                          << " / " << ic.slew * 1e12 << " ps" << std::endl;
                EXPECT_NEAR(ic.delay, op.delay, 0.05e-12);
                EXPECT_NEAR(ic.slew, op.slew, 0.05e-12);
            } else {
                std::cout << "height " << op.height * 1e3 << " / " << ic.height * 1e3 << " mV, final "
                          << op.final_level << " / " << ic.final_level << " V" << std::endl;
                EXPECT_NEAR(ic.height, op.height, 0.5e-3);
                EXPECT_NEAR(ic.final_level, op.final_level, 0.5e-3);
                EXPECT_EQ(std::isnan(ic.width), std::isnan(op.width));
                if (!std::isnan(ic.width))
                    EXPECT_NEAR(ic.width, op.width, 0.1e-12);
            }
        }
    }
}

TEST(TableReference, DriverNodeOutsideTheTableFails)
{
    std::cout << "a stage whose output axis ends just past the rails, kicked below ground by its Miller capacitor"
              << std::endl;
    DriverCell cell = linear_cell();
    liberty::Stage& stage = cell.stage;
    stage.miller_rise = stage.miller_fall = 20e-15;
    // keep the columns from -0.09 V to 1.89 V
    std::vector<double> columns;
    std::vector<double> current;
    for (std::size_t i = 0; i < stage.input_voltage.size(); ++i)
        for (std::size_t j = 0; j < stage.output_voltage.size(); ++j)
            if (stage.output_voltage[j] > -0.1 && stage.output_voltage[j] < 1.9)
                current.push_back(stage.value(i, j));
    for (double output : stage.output_voltage)
        if (output > -0.1 && output < 1.9)
            columns.push_back(output);
    stage.output_voltage = columns;
    stage.current = current;
    ASSERT_NO_THROW(stage.check());

    const DeckNetwork deck = deck_network(hand_network());
    Sources sources;
    sources.victim_slew = sources.aggressor_slew = 10e-12;
    std::vector<ReferenceCase> cases = {
        {"quiet rise", table_stimulus_for(hand_spef(), "victim", Switching::Quiet, Edge::Rise, sources, cell, plain())}};
    spice::RunResult ran = run_deck(render_table_deck(deck, cases, plain(), "hand"), scratch("outside"), 1);
    ASSERT_EQ(ran.exit_code, 0) << ran.output;
    try {
        read_table_reference(ran.output, deck, cases);
        ADD_FAILURE() << "the driver node stayed inside -0.09 V to 1.89 V";
    } catch (const liberty::OutsideTable& error) {
        std::cout << "  " << error.what() << std::endl;
        EXPECT_NE(std::string(error.what()).find("case quiet rise, net victim: driver node n_d_victim_y"),
                  std::string::npos)
            << error.what();
    }

    // the same log with the victim's minimum just inside the axis passes
    std::smatch found;
    ASSERT_TRUE(std::regex_search(ran.output, found, std::regex(R"(c0n0dmin\s*=\s*\S+[^\n]*)")));
    std::string inside = ran.output;
    inside.replace(found.position(0), found.length(0), "c0n0dmin = -8.9e-02");
    EXPECT_NO_THROW(read_table_reference(inside, deck, cases));
    inside.replace(inside.find("c0n0dmin = -8.9e-02"), 19, "c0n0dmin = -9.1e-02");
    EXPECT_THROW(read_table_reference(inside, deck, cases), liberty::OutsideTable);
}

TEST(TableReference, InputRampOutsideTheTableFails)
{
    std::cout << "an input level past the stage's input axis fails at rendering" << std::endl;
    DriverCell cell = linear_cell();
    std::vector<ReferenceCase> cases = {hand_cases(cell).front()};
    cases[0].stimulus.tables[0].input.from = 2 * vdd + 0.01;
    EXPECT_THROW(render_table_deck(deck_network(hand_network()), cases, plain(), "hand"), liberty::OutsideTable);
}

TEST(TableReference, MissingMeasurementFailsNamingCaseAndNet)
{
    std::cout << "a reference log with a measurement left out" << std::endl;
    const DriverCell cell = linear_cell();
    const DeckNetwork deck = deck_network(hand_network());
    const std::vector<ReferenceCase> cases = hand_cases(cell);
    spice::RunResult ran = run_deck(render_table_deck(deck, cases, plain(), "hand"), scratch("deck"),
                                    static_cast<int>(cases.size()));
    ASSERT_EQ(ran.exit_code, 0) << ran.output;
    ASSERT_NO_THROW(read_table_reference(ran.output, deck, cases));

    // case 2 is opposite rise, case 4 glitch rise; net 1 is the aggressor
    struct Missing {
        const char* line;
        const char* says;
    };
    for (const Missing& missing : {Missing{"c2n1slew", "case opposite rise, net aggressor"},
                                   Missing{"c2n0delay", "case opposite rise, net victim"},
                                   Missing{"c4n0height", "case glitch rise, net victim"},
                                   Missing{"c4n0dmax", "case glitch rise, net victim"},
                                   Missing{"c0n1back", "case quiet rise, net aggressor"}}) {
        std::string log = without(ran.output, missing.line);
        try {
            read_table_reference(log, deck, cases);
            ADD_FAILURE() << "read without " << missing.line;
        } catch (const spice::RunFailed& failure) {
            std::cout << "  " << failure.what() << std::endl;
            EXPECT_NE(std::string(failure.what()).find(missing.says), std::string::npos) << failure.what();
            EXPECT_NE(std::string(failure.what()).find(missing.line), std::string::npos) << failure.what();
        }
    }

    // a warning or a garbled number fails too
    EXPECT_THROW(read_table_reference(ran.output + "Warning: bdrv0: pwl extrapolated\n", deck, cases),
                 spice::RunFailed);
    std::string garbled = std::regex_replace(ran.output, std::regex(R"(c1n0slew = \S+)"), "c1n0slew = 1.0e-1x1");
    EXPECT_THROW(read_table_reference(garbled, deck, cases), spice::RunFailed);
}

TEST(TableReference, CasesThatCannotShareADeck)
{
    std::cout << "table deck conflicts: stage, loads and ideal drives" << std::endl;
    const DriverCell cell = linear_cell();
    DriverCell other = linear_cell();
    const std::vector<ReferenceCase> base = hand_cases(cell);
    const solver::Stimulus& first = base.front().stimulus;
    EXPECT_EQ(table_deck_conflict(first, base.back().stimulus), "");

    solver::Stimulus stage = first;
    stage.tables[1].stage = &other.stage;
    solver::Stimulus loaded = first;
    loaded.loads.begin()->second *= 2;
    solver::Stimulus ideal = first;
    ideal.drives.push_back({"victim", 100, {0, vdd, 0, 1e-10}});
    for (const auto& [stimulus, says] : std::vector<std::pair<solver::Stimulus, std::string>>{
             {stage, "another stage"}, {loaded, "loads differ"}, {ideal, "no ideal drives"}}) {
        std::string forward = table_deck_conflict(first, stimulus);
        std::string backward = table_deck_conflict(stimulus, first);
        std::cout << "  " << forward << std::endl;
        EXPECT_NE(forward.find(says), std::string::npos) << forward;
        EXPECT_NE(backward.find(says), std::string::npos) << backward;
        std::vector<ReferenceCase> cases = {base.front(), {"other", stimulus}};
        EXPECT_THROW(render_table_deck(deck_network(hand_network()), cases, plain(), "hand"), std::runtime_error);
    }
}

TEST(TableReference, LateRampSharesADeckAndKeepsItsFigures)
{
    std::cout << "a case whose aggressor starts later, in a deck with a case that starts at zero and alone" << std::endl;
    const DriverCell cell = linear_cell();
    const std::vector<ReferenceCase> base = hand_cases(cell);
    ReferenceCase late = base.front();
    late.name = "late quiet rise";
    late.stimulus.tables[1].input.start = 0.3e-9;
    EXPECT_EQ(table_deck_conflict(base.front().stimulus, late.stimulus), "");

    const DeckNetwork deck = deck_network(hand_network());
    const std::vector<ReferenceCase> shared = {base.front(), late}, alone = {late};
    spice::RunResult both = run_deck(render_table_deck(deck, shared, plain(), "hand"), scratch("shared"), 2);
    spice::RunResult one = run_deck(render_table_deck(deck, alone, plain(), "hand"), scratch("alone"), 1);
    ASSERT_EQ(both.exit_code, 0) << both.output;
    ASSERT_EQ(one.exit_code, 0) << one.output;
    const ReferenceNet shared_victim = read_table_reference(both.output, deck, shared)[1][0];
    const ReferenceNet alone_victim = read_table_reference(one.output, deck, alone)[0][0];
    const ReferenceNet early_victim = read_table_reference(both.output, deck, shared)[0][0];
    std::cout << "  victim delay " << shared_victim.delay * 1e12 << " ps in the shared deck, " << alone_victim.delay * 1e12
              << " ps alone, " << early_victim.delay * 1e12 << " ps with the aggressor at zero" << std::endl;
    EXPECT_NEAR(shared_victim.delay, alone_victim.delay, 1e-16);
    EXPECT_NEAR(shared_victim.slew, alone_victim.slew, 1e-16);
}
