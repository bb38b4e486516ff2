// Ladder builder tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "kit_library.hpp"
#include "wire/elmore.hpp"
#include "wire/ladder.hpp"
#include "wire/resistance.hpp"
#include "wire/route.hpp"

namespace epoxy {
namespace {

using wire::Segment;

const std::vector<Segment> all_segments = {Segment::L, Segment::Pi, Segment::T};

wire::Route route_case(const std::string& name)
{
    return wire::read_route(test::case_file("routes/" + name + ".toml"));
}

// a line's total R and C, with coupling counted as ground
std::pair<double, double> line_rc(const wire::Route& route, const std::string& name)
{
    const wire::Line& line = route.line(name);
    double farads = line.ground_farads_per_um * line.length_um;
    for (const wire::Coupling& coupling : route.couplings)
        if (coupling.first == name || coupling.second == name)
            farads += coupling.farads_per_um * (coupling.end_um - coupling.start_um);
    return {line.ohms_per_um * line.length_um, farads};
}

double coupling_between(const wire::Net& net, const std::string& other_net)
{
    double sum = 0;
    for (const wire::Capacitor& capacitor : net.capacitors)
        if (!capacitor.other.empty() && capacitor.other.find(other_net) != std::string::npos)
            sum += capacitor.farads;
    return sum;
}

TEST(Resistance, LectureCopperLine)
{
    // 1 mm of copper at 2.2 micro-ohm cm, 0.125 um wide and 0.22 um thick
    const double resistivity = 2.2e-6 * 1e-2;
    EXPECT_NEAR(wire::resistance(resistivity, 1e-3, 0.125e-6, 0.22e-6), 800.0, 1e-9);
    EXPECT_NEAR(wire::sheet_resistance(resistivity, 0.22e-6), 0.1, 1e-12);
    EXPECT_THROW(wire::resistance(resistivity, 1e-3, 0.0, 0.22e-6), std::invalid_argument);
    EXPECT_THROW(wire::sheet_resistance(-resistivity, 0.22e-6), std::invalid_argument);
}

TEST(Ladder, ElmoreOfLSegments)
{
    const wire::Route route = route_case("met2_1000_three");
    const auto [ohms, farads] = line_rc(route, "victim");
    for (int segments : {1, 3, 10, 50}) {
        const wire::Spef spef = wire::build_ladder(route, Segment::L, segments);
        const double delay = wire::elmore_delay(spef.net("victim"), wire::receiver_node("victim"), 0, 1);
        const double expected = (segments + 1.0) / (2.0 * segments) * ohms * farads;
        std::cout << "L x " << segments << ": Elmore " << delay * 1e12 << " ps, (N+1)/2N RC " << expected * 1e12
                  << " ps\n";
        EXPECT_NEAR(delay, expected, 1e-12 * expected);
    }

    // three segments give exactly two thirds
    const wire::Spef three = wire::build_ladder(route, Segment::L, 3);
    EXPECT_NEAR(wire::elmore_delay(three.net("victim"), wire::receiver_node("victim"), 0, 1),
                2.0 / 3.0 * ohms * farads, 1e-12 * ohms * farads);
}

TEST(Ladder, ElmoreOfPiAndTSegments)
{
    const wire::Route route = route_case("met2_1000_three");
    for (const std::string line : {"victim", "aggressor1"}) {
        const auto [ohms, farads] = line_rc(route, line);
        for (Segment segment : {Segment::Pi, Segment::T})
            for (int segments : {1, 3, 10, 50}) {
                const wire::Spef spef = wire::build_ladder(route, segment, segments);
                const double delay = wire::elmore_delay(spef.net(line), wire::receiver_node(line), 0, 1);
                std::cout << wire::segment_name(segment) << " x " << segments << " " << line << ": Elmore "
                          << delay * 1e12 << " ps, RC/2 " << ohms * farads / 2 * 1e12 << " ps\n";
                EXPECT_NEAR(delay, ohms * farads / 2, 1e-12 * ohms * farads);
            }
    }
}

TEST(Ladder, TotalsPerNet)
{
    for (const std::string name : {"met2_1000_three", "met2_1000_near_driver", "met2_1000_near_receiver",
                                    "met1_500_two", "met3_100_two", "met4_600_three"}) {
        const wire::Route route = route_case(name);
        for (Segment segment : all_segments)
            for (int segments : {1, 3, 8, 10, 50}) {
                const wire::Spef spef = wire::build_ladder(route, segment, segments);
                ASSERT_EQ(spef.nets.size(), route.lines.size());
                for (const wire::Line& line : route.lines) {
                    const wire::Net& net = spef.net(line.name);
                    double ohms = 0;
                    for (const wire::Resistor& resistor : net.resistors)
                        ohms += resistor.ohms;
                    const double resistance = line.ohms_per_um * line.length_um;
                    const double ground = line.ground_farads_per_um * line.length_um;
                    EXPECT_NEAR(ohms, resistance, 1e-12 * resistance) << name;
                    EXPECT_NEAR(net.ground_farads(), ground, 1e-12 * ground) << name;
                    EXPECT_NEAR(net.total_farads, net.ground_farads() + net.coupling_farads(), 1e-12 * ground);
                }
                for (const wire::Coupling& coupling : route.couplings) {
                    const double expected = coupling.farads_per_um * (coupling.end_um - coupling.start_um);
                    const double first = coupling_between(spef.net(coupling.first), coupling.second + ":");
                    const double second = coupling_between(spef.net(coupling.second), coupling.first + ":");
                    EXPECT_NEAR(first, expected, 1e-12 * expected) << name << " " << wire::segment_name(segment);
                    EXPECT_NEAR(second, expected, 1e-12 * expected) << name << " " << wire::segment_name(segment);
                }
            }
        std::cout << "totals of " << name << " hold for L, pi and T\n";
    }
}

TEST(Ladder, NamesPortsAndConnections)
{
    const wire::Route route = route_case("met2_1000_three");
    const wire::Spef spef = wire::build_ladder(route, Segment::L, 3);
    EXPECT_EQ(spef.design, "met2_1000_three");
    ASSERT_EQ(spef.ports.size(), 6u);
    EXPECT_EQ(spef.ports[0].name, "in_aggressor1");
    EXPECT_EQ(spef.ports[0].direction, 'I');
    EXPECT_EQ(spef.ports[1].name, "out_aggressor1");
    EXPECT_EQ(spef.ports[1].direction, 'O');

    const wire::Net& victim = spef.net("victim");
    EXPECT_EQ(victim.driver().node, "d_victim:Y");
    EXPECT_FALSE(victim.driver().port);
    ASSERT_EQ(victim.loads().size(), 1u);
    EXPECT_EQ(victim.loads()[0]->node, "r_victim:A");
    EXPECT_EQ(victim.loads()[0]->direction, 'I');

    // the chain runs driver, inner nodes, receiver
    ASSERT_EQ(victim.resistors.size(), 3u);
    EXPECT_EQ(victim.resistors[0].from, "d_victim:Y");
    EXPECT_EQ(victim.resistors[0].to, "victim:1");
    EXPECT_EQ(victim.resistors[1].to, "victim:2");
    EXPECT_EQ(victim.resistors[2].to, "r_victim:A");
}

TEST(Ladder, NodePositions)
{
    const wire::Route route = route_case("met2_1000_three");
    for (Segment segment : {Segment::L, Segment::Pi}) {
        const auto positions = wire::node_positions(route, segment, 10);
        EXPECT_DOUBLE_EQ(positions.at("d_victim:Y"), 0.0);
        EXPECT_DOUBLE_EQ(positions.at("victim:3"), 300.0);
        EXPECT_DOUBLE_EQ(positions.at("r_victim:A"), 1000.0);
        EXPECT_EQ(positions.count("victim:10"), 0u);
    }
    const auto middles = wire::node_positions(route, Segment::T, 10);
    EXPECT_DOUBLE_EQ(middles.at("victim:1"), 50.0);
    EXPECT_DOUBLE_EQ(middles.at("victim:10"), 950.0);
    EXPECT_DOUBLE_EQ(middles.at("r_victim:A"), 1000.0);

    // T resistors are half at the ends and whole between middles
    const wire::Net net = wire::build_ladder(route, Segment::T, 10).net("victim");
    ASSERT_EQ(net.resistors.size(), 11u);
    EXPECT_NEAR(net.resistors.front().ohms, 892.857 / 20, 1e-9);
    EXPECT_NEAR(net.resistors[1].ohms, 892.857 / 10, 1e-9);
    EXPECT_NEAR(net.resistors.back().ohms, 892.857 / 20, 1e-9);
}

// coupling capacitors of a net with the positions of both nodes
struct Placed {
    double position;
    double partner;
    double farads;
};

std::vector<Placed> placed(const wire::Route& route, Segment segment, int segments, const std::string& line)
{
    const auto positions = wire::node_positions(route, segment, segments);
    std::vector<Placed> out;
    // keep the ladder alive: a range-for over a member of a temporary reads freed memory
    const wire::Spef spef = wire::build_ladder(route, segment, segments);
    for (const wire::Capacitor& capacitor : spef.net(line).capacitors)
        if (!capacitor.other.empty())
            out.push_back(Placed{positions.at(capacitor.node), positions.at(capacitor.other), capacitor.farads});
    return out;
}

TEST(Ladder, CouplingNearDriverStaysBefore200um)
{
    const wire::Route route = route_case("met2_1000_near_driver");
    for (Segment segment : all_segments)
        for (int segments : {5, 10, 50}) {
            const auto list = placed(route, segment, segments, "victim");
            ASSERT_FALSE(list.empty());
            for (const Placed& capacitor : list) {
                EXPECT_LE(capacitor.position, 200.0 + 1e-9) << wire::segment_name(segment) << " x " << segments;
                EXPECT_DOUBLE_EQ(capacitor.partner, capacitor.position);
            }
        }
    std::cout << "near driver: no coupling past 200 um\n";
}

TEST(Ladder, CouplingNearReceiverStaysAfter800um)
{
    const wire::Route route = route_case("met2_1000_near_receiver");
    for (Segment segment : all_segments)
        for (int segments : {5, 10, 50}) {
            const auto list = placed(route, segment, segments, "aggressor");
            ASSERT_FALSE(list.empty());
            for (const Placed& capacitor : list) {
                EXPECT_GE(capacitor.position, 800.0 - 1e-9) << wire::segment_name(segment) << " x " << segments;
                EXPECT_DOUBLE_EQ(capacitor.partner, capacitor.position);
            }
        }
    std::cout << "near receiver: no coupling before 800 um\n";
}

TEST(Ladder, SpanEndingMidSegmentSplitsProportionally)
{
    // 200 um over segments of 125 um: 125 um in the first, 75 um in the second
    const wire::Route route = route_case("met2_1000_near_driver");
    const double per_um = route.couplings[0].farads_per_um;

    const auto shares = [&](Segment segment) {
        std::map<double, double> by_position;
        for (const Placed& capacitor : placed(route, segment, 8, "victim"))
            by_position[capacitor.position] += capacitor.farads / per_um;
        return by_position;
    };
    const auto l = shares(Segment::L);
    ASSERT_EQ(l.size(), 2u);
    EXPECT_NEAR(l.at(125.0), 125.0, 1e-9);
    EXPECT_NEAR(l.at(250.0), 75.0, 1e-9);

    const auto pi = shares(Segment::Pi);
    ASSERT_EQ(pi.size(), 3u);
    EXPECT_NEAR(pi.at(0.0), 62.5, 1e-9);
    EXPECT_NEAR(pi.at(125.0), 62.5 + 37.5, 1e-9);
    EXPECT_NEAR(pi.at(250.0), 37.5, 1e-9);

    const auto t = shares(Segment::T);
    ASSERT_EQ(t.size(), 2u);
    EXPECT_NEAR(t.at(62.5), 125.0, 1e-9);
    EXPECT_NEAR(t.at(187.5), 75.0, 1e-9);
}

TEST(Ladder, PartialNeighbourOfThreeLines)
{
    const wire::Route route = route_case("met4_600_three");
    for (Segment segment : all_segments) {
        const wire::Spef spef = wire::build_ladder(route, segment, 6);
        const auto positions = wire::node_positions(route, segment, 6);
        for (const wire::Capacitor& capacitor : spef.net("victim").capacitors) {
            if (capacitor.other.find("aggressor2:") != std::string::npos) {
                EXPECT_GE(positions.at(capacitor.node), 300.0 - 1e-9) << wire::segment_name(segment);
            }
        }
        EXPECT_NEAR(coupling_between(spef.net("victim"), "aggressor2:"), 0.108046e-15 * 300, 1e-27);
        EXPECT_NEAR(coupling_between(spef.net("victim"), "aggressor1:"), 0.108046e-15 * 600, 1e-27);
    }
}

TEST(Ladder, UnequalLengthsPairNearestNodes)
{
    wire::Route route;
    route.name = "unequal";
    route.lines = {wire::Line{"victim", "met2", 1000, 0.892857, 0.0413975e-15},
                   wire::Line{"aggressor", "met2", 500, 0.892857, 0.0413975e-15}};
    for (const bool victim_first : {true, false}) {
        route.couplings = {victim_first ? wire::Coupling{"victim", "aggressor", 0.113636e-15, 0, 500}
                                        : wire::Coupling{"aggressor", "victim", 0.113636e-15, 0, 500}};
        for (Segment segment : all_segments)
            for (int segments : {1, 4, 10}) {
                const auto list = placed(route, segment, segments, "victim");
                const double half_segment = 1000.0 / segments / 2;
                double sum = 0;
                for (const Placed& capacitor : list) {
                    EXPECT_LE(std::abs(capacitor.partner - capacitor.position), half_segment + 1e-9)
                        << wire::segment_name(segment) << " x " << segments << " at " << capacitor.position;
                    EXPECT_LE(capacitor.partner, 500.0 + 1e-9);
                    sum += capacitor.farads;
                }
                EXPECT_NEAR(sum, 0.113636e-15 * 500, 1e-27);
            }
    }

    // equal segment ends pair exactly
    route.couplings = {wire::Coupling{"victim", "aggressor", 0.113636e-15, 0, 500}};
    for (const Placed& capacitor : placed(route, Segment::L, 10, "victim"))
        EXPECT_DOUBLE_EQ(capacitor.partner, capacitor.position);
    std::cout << "unequal lengths: partners within half a segment\n";
}

TEST(Ladder, CouplingListedInBothNets)
{
    const wire::Spef spef = wire::build_ladder(route_case("met2_1000_three"), Segment::Pi, 10);
    for (const wire::Capacitor& capacitor : spef.net("victim").capacitors) {
        if (capacitor.other.empty())
            continue;
        const std::string other =
            capacitor.other.find("aggressor1:") != std::string::npos ? "aggressor1" : "aggressor2";
        int mirrors = 0;
        for (const wire::Capacitor& mirror : spef.net(other).capacitors)
            if (mirror.node == capacitor.other && mirror.other == capacitor.node && mirror.farads == capacitor.farads)
                ++mirrors;
        EXPECT_EQ(mirrors, 1) << capacitor.node << " " << capacitor.other;
    }
}

TEST(Ladder, SegmentNamesAndLimits)
{
    EXPECT_EQ(wire::segment_from_name("L"), Segment::L);
    EXPECT_EQ(wire::segment_from_name("pi"), Segment::Pi);
    EXPECT_EQ(wire::segment_from_name("T"), Segment::T);
    EXPECT_THROW(wire::segment_from_name("PI"), std::invalid_argument);
    EXPECT_THROW(wire::segment_from_name("lumped"), std::invalid_argument);
    for (Segment segment : all_segments)
        EXPECT_EQ(wire::segment_from_name(wire::segment_name(segment)), segment);

    const wire::Route route = route_case("met3_100_two");
    EXPECT_THROW(wire::build_ladder(route, Segment::L, 0), std::invalid_argument);
    EXPECT_NO_THROW(wire::build_ladder(route, Segment::L, 1));
}

}
}
