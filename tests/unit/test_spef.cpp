// SPEF writer and reader tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "kit_library.hpp"
#include "wire/ladder.hpp"
#include "wire/route.hpp"
#include "wire/spef.hpp"

namespace epoxy {
namespace {

wire::Spef three_lines(wire::Segment segment = wire::Segment::Pi, int segments = 10)
{
    return wire::build_ladder(wire::read_route(test::case_file("routes/met2_1000_three.toml")), segment, segments);
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream input(text);
    std::string line;
    while (std::getline(input, line))
        lines.push_back(line);
    return lines;
}

void expect_close(double read, double written, const std::string& what)
{
    EXPECT_NEAR(read, written, 1e-9 * std::abs(written)) << what;
}

// every name and value of `read` as in `written`, values within 1e-9
void expect_same(const wire::Spef& read, const wire::Spef& written)
{
    EXPECT_EQ(read.design, written.design);
    ASSERT_EQ(read.ports.size(), written.ports.size());
    for (std::size_t i = 0; i < read.ports.size(); ++i) {
        EXPECT_EQ(read.ports[i].name, written.ports[i].name);
        EXPECT_EQ(read.ports[i].direction, written.ports[i].direction);
    }
    ASSERT_EQ(read.nets.size(), written.nets.size());
    for (std::size_t n = 0; n < read.nets.size(); ++n) {
        const wire::Net& got = read.nets[n];
        const wire::Net& want = written.nets[n];
        EXPECT_EQ(got.name, want.name);
        expect_close(got.total_farads, want.total_farads, got.name + " total");
        ASSERT_EQ(got.connections.size(), want.connections.size());
        for (std::size_t i = 0; i < got.connections.size(); ++i) {
            EXPECT_EQ(got.connections[i].node, want.connections[i].node);
            EXPECT_EQ(got.connections[i].port, want.connections[i].port);
            EXPECT_EQ(got.connections[i].direction, want.connections[i].direction);
        }
        ASSERT_EQ(got.capacitors.size(), want.capacitors.size());
        for (std::size_t i = 0; i < got.capacitors.size(); ++i) {
            EXPECT_EQ(got.capacitors[i].node, want.capacitors[i].node);
            EXPECT_EQ(got.capacitors[i].other, want.capacitors[i].other);
            expect_close(got.capacitors[i].farads, want.capacitors[i].farads, got.name + " " + got.capacitors[i].node);
        }
        ASSERT_EQ(got.resistors.size(), want.resistors.size());
        for (std::size_t i = 0; i < got.resistors.size(); ++i) {
            EXPECT_EQ(got.resistors[i].from, want.resistors[i].from);
            EXPECT_EQ(got.resistors[i].to, want.resistors[i].to);
            expect_close(got.resistors[i].ohms, want.resistors[i].ohms, got.name + " " + got.resistors[i].from);
        }
    }
}

TEST(Spef, HeaderInOrder)
{
    const std::vector<std::string> lines = lines_of(wire::write_spef(three_lines()));
    const std::vector<std::string> header = {
        "*SPEF \"IEEE 1481-1998\"", "*DESIGN \"met2_1000_three\"", "*DATE \"\"",     "*VENDOR \"epoxy-seam\"",
        "*PROGRAM \"epoxy-seam\"",  "*VERSION \"1\"",              "*DESIGN_FLOW \"PIN_CAP NONE\"",
        "*DIVIDER /",               "*DELIMITER :",                "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",             "*C_UNIT 1 FF",                "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"};
    ASSERT_GE(lines.size(), header.size());
    for (std::size_t i = 0; i < header.size(); ++i)
        EXPECT_EQ(lines[i], header[i]);
}

TEST(Spef, UnitLinesInStandardOrder)
{
    const std::string text = wire::write_spef(three_lines(), wire::units_from_option("pf,kohm"));
    const std::size_t time = text.find("*T_UNIT 1 PS\n");
    const std::size_t capacitance = text.find("*C_UNIT 1 PF\n");
    const std::size_t resistance = text.find("*R_UNIT 1 KOHM\n");
    const std::size_t inductance = text.find("*L_UNIT 1 HENRY\n");
    ASSERT_NE(time, std::string::npos);
    ASSERT_NE(capacitance, std::string::npos);
    ASSERT_NE(resistance, std::string::npos);
    ASSERT_NE(inductance, std::string::npos);
    EXPECT_LT(time, capacitance);
    EXPECT_LT(capacitance, resistance);
    EXPECT_LT(resistance, inductance);
}

TEST(Spef, RoundTripInFemtofaradsAndPicofarads)
{
    for (const wire::Segment segment : {wire::Segment::L, wire::Segment::Pi, wire::Segment::T}) {
        const wire::Spef written = three_lines(segment, 10);
        const std::string femto = wire::write_spef(written, wire::units_from_option("ff,ohm"));
        const std::string pico = wire::write_spef(written, wire::units_from_option("pf,kohm"));
        EXPECT_NE(femto, pico);
        const wire::Spef from_femto = wire::parse_spef(femto, "femto.spef");
        const wire::Spef from_pico = wire::parse_spef(pico, "pico.spef");
        expect_same(from_femto, written);
        expect_same(from_pico, written);
        expect_same(from_pico, from_femto);
        std::cout << wire::segment_name(segment) << ": victim total " << from_pico.net("victim").total_farads * 1e15
                  << " fF in pf/kohm, " << from_femto.net("victim").total_farads * 1e15 << " fF in ff/ohm\n";
    }
}

TEST(Spef, RoundTripInEveryUnit)
{
    const wire::Spef written = three_lines(wire::Segment::L, 3);
    int count = 0;
    for (const char* time : {"NS", "PS"})
        for (const char* capacitance : {"PF", "FF"})
            for (const char* resistance : {"OHM", "KOHM"})
                for (const char* inductance : {"HENRY", "MH", "UH"})
                    for (const double scale : {1.0, 10.0, 100.0}) {
                        wire::SpefUnits units;
                        units.time_unit = time;
                        units.capacitance_unit = capacitance;
                        units.resistance_unit = resistance;
                        units.inductance_unit = inductance;
                        units.time_scale = units.capacitance_scale = scale;
                        units.resistance_scale = units.inductance_scale = scale;
                        expect_same(wire::parse_spef(wire::write_spef(written, units), "units.spef"), written);
                        ++count;
                    }
    std::cout << "round trip in " << count << " unit sets\n";
}

TEST(Spef, NamesAreMapped)
{
    const std::string text = wire::write_spef(three_lines(wire::Segment::L, 3));
    EXPECT_NE(text.find("*NAME_MAP\n*1 aggressor1\n*2 victim\n*3 aggressor2\n*4 d_aggressor1\n"), std::string::npos);
    EXPECT_NE(text.find("*D_NET *2 "), std::string::npos);
    EXPECT_EQ(text.find("*D_NET victim"), std::string::npos);
    EXPECT_NE(text.find("*I *6:Y O\n*I *7:A I\n"), std::string::npos) << text;
    EXPECT_NE(text.find("*PORTS\n*10 I\n*11 O\n"), std::string::npos) << text;
    EXPECT_EQ(text, wire::write_spef(three_lines(wire::Segment::L, 3)));
}

TEST(Spef, NetTotalIsGroundAndCoupling)
{
    const wire::Spef spef = wire::parse_spef(wire::write_spef(three_lines()), "three.spef");
    const wire::Net& victim = spef.net("victim");
    const double ground = 0.00481442e-15 * 1000;
    const double coupling = 2 * 0.113636e-15 * 1000;
    EXPECT_NEAR(victim.ground_farads(), ground, 1e-9 * ground);
    EXPECT_NEAR(victim.coupling_farads(), coupling, 1e-9 * coupling);
    EXPECT_NEAR(victim.total_farads, ground + coupling, 1e-9 * coupling);
    std::cout << "victim: ground " << victim.ground_farads() * 1e15 << " fF, coupling "
              << victim.coupling_farads() * 1e15 << " fF, total " << victim.total_farads * 1e15 << " fF\n";
}

TEST(Spef, ReadsHandFile)
{
    const wire::Spef spef = wire::read_spef(test::case_file("spef/two_lines.spef"));
    EXPECT_EQ(spef.design, "two_lines");
    ASSERT_EQ(spef.ports.size(), 4u);
    EXPECT_EQ(spef.ports[2].name, "in_aggressor");
    EXPECT_EQ(spef.ports[3].direction, 'O');

    const wire::Net& victim = spef.net("victim");
    EXPECT_NEAR(victim.total_farads, 50e-15, 1e-24);
    EXPECT_NEAR(victim.ground_farads(), 4e-15, 1e-24);
    EXPECT_NEAR(victim.coupling_farads(), 46e-15, 1e-24);
    EXPECT_EQ(victim.driver().node, "d_victim:Y");
    ASSERT_EQ(victim.loads().size(), 1u);
    EXPECT_EQ(victim.loads()[0]->node, "r_victim:A");
    ASSERT_EQ(victim.resistors.size(), 2u);
    EXPECT_NEAR(victim.resistors[0].ohms, 450, 1e-9);
    EXPECT_EQ(victim.capacitors[2].node, "victim:1");
    EXPECT_EQ(victim.capacitors[2].other, "aggressor:1");
    EXPECT_EQ(victim.capacitors[3].other, "r_aggressor:A");
    EXPECT_NEAR(spef.net("aggressor").ground_farads(), 54e-15, 1e-24);
    EXPECT_THROW(spef.net("aggressor3"), std::out_of_range);
}

struct BadSpef {
    std::string file;
    int line;
    std::string words;
};

TEST(Spef, BadFilesFailWithFileAndLine)
{
    const std::vector<BadSpef> cases = {
        {"missing_l_unit", 16, "missing *L_UNIT"},
        {"missing_c_unit", 16, "missing *C_UNIT"},
        {"unknown_unit", 12, "unknown unit 'NF' in *C_UNIT"},
        {"garbled_cap", 41, "capacitance '0.002x' is not a number"},
        {"garbled_res", 45, "*RES entry of net victim"},
        {"unknown_net_coupling", 43, "names node aggressor3:1, whose net has no *D_NET"},
        {"unknown_index", 46, "name map index *12 is not in *NAME_MAP"},
    };
    for (const BadSpef& bad : cases) {
        std::cout << "bad SPEF " << bad.file << "\n";
        const auto path = test::case_file("spef/" + bad.file + ".spef");
        try {
            wire::read_spef(path);
            ADD_FAILURE() << bad.file << " was accepted";
        } catch (const wire::SpefError& error) {
            const std::string message = error.what();
            const std::string prefix = path.string() + ":" + std::to_string(bad.line) + ":";
            EXPECT_EQ(message.rfind(prefix, 0), 0u) << message;
            EXPECT_NE(message.find(bad.words), std::string::npos) << message;
        }
    }
}

TEST(Spef, ParseFailuresNameTheSource)
{
    EXPECT_THROW(wire::read_spef(test::case_file("spef/absent.spef")), wire::SpefError);
    try {
        wire::parse_spef("", "empty.spef");
        FAIL() << "an empty file was accepted";
    } catch (const wire::SpefError& error) {
        EXPECT_EQ(std::string(error.what()).rfind("empty.spef:1:", 0), 0u) << error.what();
    }

    // a header with all units but a garbled total
    std::string text = wire::write_spef(three_lines(wire::Segment::L, 1));
    const std::size_t total = text.find("*D_NET *1 ");
    text.replace(total, text.find('\n', total) - total, "*D_NET *1 many");
    EXPECT_THROW(wire::parse_spef(text, "total.spef"), wire::SpefError);
}

TEST(Spef, DriverNeedsExactlyOne)
{
    epoxy::wire::Net net;
    net.name = "floating";
    net.connections = {{"r:A", false, 'I'}};
    EXPECT_THROW(net.driver(), std::runtime_error);
    EXPECT_EQ(net.loads().size(), 1u);

    net.connections = {{"in", true, 'I'}, {"r:A", false, 'I'}};
    EXPECT_EQ(net.driver().node, "in");
    EXPECT_EQ(net.loads().size(), 1u);

    net.connections = {{"d1:Y", false, 'O'}, {"d2:Y", false, 'O'}};
    EXPECT_THROW(net.driver(), std::runtime_error);

    // an output port is a load
    net.connections = {{"d:Y", false, 'O'}, {"out", true, 'O'}};
    EXPECT_EQ(net.driver().node, "d:Y");
    EXPECT_EQ(net.loads()[0]->node, "out");
}

TEST(Spef, WriterRejectsOneSidedCoupling)
{
    wire::Spef spef = three_lines(wire::Segment::L, 3);
    wire::Net& victim = spef.nets[1];
    for (wire::Capacitor& capacitor : victim.capacitors)
        if (!capacitor.other.empty()) {
            capacitor.farads *= 2;
            break;
        }
    EXPECT_THROW(wire::write_spef(spef), std::invalid_argument);
}

TEST(Spef, UnitsFromOption)
{
    const wire::SpefUnits pico = wire::units_from_option("pf,kohm");
    EXPECT_EQ(pico.capacitance_unit, "PF");
    EXPECT_EQ(pico.resistance_unit, "KOHM");
    EXPECT_EQ(pico.time_unit, "PS");
    EXPECT_DOUBLE_EQ(pico.farads(), 1e-12);
    EXPECT_DOUBLE_EQ(pico.ohms(), 1e3);

    const wire::SpefUnits femto = wire::units_from_option("ff,ohm");
    EXPECT_DOUBLE_EQ(femto.farads(), 1e-15);
    EXPECT_DOUBLE_EQ(femto.ohms(), 1);
    EXPECT_DOUBLE_EQ(femto.henries(), 1);

    const wire::SpefUnits scaled = wire::units_from_option("10ff,ns,100ohm,uh");
    EXPECT_DOUBLE_EQ(scaled.farads(), 10e-15);
    EXPECT_DOUBLE_EQ(scaled.seconds(), 1e-9);
    EXPECT_DOUBLE_EQ(scaled.ohms(), 100);
    EXPECT_DOUBLE_EQ(scaled.henries(), 1e-6);

    EXPECT_THROW(wire::units_from_option("nf"), std::invalid_argument);
    EXPECT_THROW(wire::units_from_option("pf,ff"), std::invalid_argument);
    EXPECT_THROW(wire::units_from_option("1000ff"), std::invalid_argument);
    EXPECT_THROW(wire::units_from_option(""), std::invalid_argument);

    wire::SpefUnits wrong;
    wrong.capacitance_unit = "NF";
    EXPECT_THROW(wire::write_spef(three_lines(wire::Segment::L, 1), wrong), std::invalid_argument);
}

}
}

TEST(Spef, NetNodesInFirstSeenOrder)
{
    // connections first, then capacitor and resistor nodes, each once
    epoxy::wire::Net net;
    net.connections = {{"d:Y", false, 'O'}, {"r:A", false, 'I'}};
    net.capacitors = {{"n:1", "", 1e-15}, {"r:A", "", 1e-15}, {"n:2", "m:1", 1e-15}};
    net.resistors = {{"d:Y", "n:1", 10}, {"n:1", "n:3", 10}};
    EXPECT_EQ(net.nodes(), (std::vector<std::string>{"d:Y", "r:A", "n:1", "n:2", "n:3"}));
    EXPECT_TRUE(epoxy::wire::Net{}.nodes().empty());
}
