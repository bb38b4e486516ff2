// SPEF totals against OpenSTA
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "boundary/spef_totals.hpp"
#include "kit_library.hpp"
#include "wire/route.hpp"
#include "wire/verilog.hpp"

using namespace epoxy;

namespace {

std::string read_case(const std::string& name)
{
    std::ifstream file(test::case_file(name));
    EXPECT_TRUE(file) << "cannot read " << name;
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const std::size_t found = text.find(from);
    EXPECT_NE(found, std::string::npos) << "no '" << from << "' to replace";
    if (found != std::string::npos)
        text.replace(found, from.size(), to);
    return text;
}

// expect a parse failure whose message holds the words
void expect_rejected(const std::string& text, const std::string& words)
{
    try {
        boundary::parse_spef_totals(text, "case");
        ADD_FAILURE() << "accepted output that should fail with '" << words << "'";
    } catch (const boundary::StaReportError& error) {
        std::cout << "rejected: " << error.what() << std::endl;
        EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
    }
}

wire::Route two_lines()
{
    wire::Route route;
    route.name = "pair";
    route.lines = {{"victim", "met2", 1000, 0.9, 0.04e-15}, {"aggressor", "met2", 500, 0.9, 0.05e-15}};
    route.couplings = {{"victim", "aggressor", 0.1e-15, 100, 400}};
    return route;
}

boundary::NetTotals totals(double route, double reader, double sta_min, double sta_max)
{
    boundary::NetTotals made;
    made.net = "victim";
    made.route = route;
    made.reader = reader;
    made.sta = {sta_min, sta_max};
    made.route_ohms = 892.857;
    made.reader_ohms = 892.857;
    return made;
}

}

// Verilog netlist

TEST(SpefTotalsVerilog, NamesModulePortsAndCells)
{
    std::cout << "write the netlist of a two-line route" << std::endl;
    const std::string text = wire::route_verilog(two_lines(), "sky130_fd_sc_hd");
    EXPECT_NE(text.find("module pair (in_victim, out_victim, in_aggressor, out_aggressor);"), std::string::npos)
        << text;
    EXPECT_NE(text.find("  input in_victim;\n"), std::string::npos);
    EXPECT_NE(text.find("  output out_aggressor;\n"), std::string::npos);
    EXPECT_NE(text.find("  wire victim;\n"), std::string::npos);
    EXPECT_NE(text.find("  sky130_fd_sc_hd__inv_2 d_victim (.A(in_victim), .Y(victim));\n"), std::string::npos);
    EXPECT_NE(text.find("  sky130_fd_sc_hd__inv_2 r_victim (.A(victim), .Y(out_victim));\n"), std::string::npos);
    EXPECT_NE(text.find("  sky130_fd_sc_hd__inv_2 d_aggressor (.A(in_aggressor), .Y(aggressor));\n"),
              std::string::npos);
    EXPECT_NE(text.find("  sky130_fd_sc_hd__inv_2 r_aggressor (.A(aggressor), .Y(out_aggressor));\n"),
              std::string::npos);
    EXPECT_EQ(text.substr(text.size() - 10), "endmodule\n");
}

TEST(SpefTotalsVerilog, TakesTheKitGiven)
{
    const std::string text = wire::route_verilog(two_lines(), "sky130_fd_sc_hdll");
    EXPECT_NE(text.find("sky130_fd_sc_hdll__inv_2 d_victim"), std::string::npos);
    EXPECT_EQ(text.find("sky130_fd_sc_hd__"), std::string::npos);
}

TEST(SpefTotalsVerilog, RejectsNamesVerilogCantHold)
{
    wire::Route route = two_lines();
    route.lines[0].name = "victim line";
    EXPECT_THROW(wire::route_verilog(route, "sky130_fd_sc_hd"), std::runtime_error);
    route = two_lines();
    route.name = "1pair";
    EXPECT_THROW(wire::route_verilog(route, "sky130_fd_sc_hd"), std::runtime_error);
    route = two_lines();
    route.lines.clear();
    EXPECT_THROW(wire::route_verilog(route, "sky130_fd_sc_hd"), std::runtime_error);
}

// report_net parser

TEST(SpefTotalsReport, ReadsCapturedOutput)
{
    std::cout << "parse sta/met2_1000_three_hd_pf_kohm.txt" << std::endl;
    const boundary::StaReport report =
        boundary::parse_spef_totals(read_case("sta/met2_1000_three_hd_pf_kohm.txt"), "captured");
    EXPECT_DOUBLE_EQ(report.farads_per_unit, 1e-12);
    ASSERT_EQ(report.nets.size(), 3u);
    EXPECT_EQ(report.nets[0].name, "aggressor1");
    EXPECT_EQ(report.nets[2].name, "aggressor2");

    const boundary::StaNet& victim = report.net("victim");
    EXPECT_NEAR(victim.wire.min, 232.086e-15, 1e-21);
    EXPECT_NEAR(victim.wire.max, 232.086e-15, 1e-21);
    EXPECT_NEAR(victim.pin.min, 4.276e-15, 1e-21);
    EXPECT_NEAR(victim.pin.max, 4.642e-15, 1e-21);
    EXPECT_NEAR(victim.total.min, 236.362e-15, 1e-21);
    EXPECT_NEAR(victim.total.max, 236.728e-15, 1e-21);
    EXPECT_DOUBLE_EQ(victim.resolution, 1e-18);
    EXPECT_EQ(victim.drivers, std::vector<std::string>{"d_victim/Y"});
    EXPECT_EQ(victim.loads, std::vector<std::string>{"r_victim/A"});
    EXPECT_THROW(report.net("nonet"), boundary::StaReportError);
}

TEST(SpefTotalsReport, ReadsRangesOfWireCapacitance)
{
    std::cout << "parse sta/met1_500_two_hdll_ff_ohm.txt" << std::endl;
    const boundary::StaReport report =
        boundary::parse_spef_totals(read_case("sta/met1_500_two_hdll_ff_ohm.txt"), "captured");
    ASSERT_EQ(report.nets.size(), 2u);
    const boundary::StaNet& aggressor = report.net("aggressor");
    EXPECT_NEAR(aggressor.wire.min, 79.442e-15, 1e-21);
    EXPECT_NEAR(aggressor.wire.max, 79.442e-15, 1e-21);
    EXPECT_NEAR(aggressor.pin.min, 4.262e-15, 1e-21);
    EXPECT_NEAR(aggressor.pin.max, 4.772e-15, 1e-21);
}

TEST(SpefTotalsReport, ReadsTheUnitOfReportUnits)
{
    const std::string text = read_case("sta/met1_500_two_hdll_ff_ohm.txt");
    const boundary::StaReport report =
        boundary::parse_spef_totals(replaced(text, " capacitance 1pF", " capacitance 1fF"), "femtofarads");
    EXPECT_DOUBLE_EQ(report.farads_per_unit, 1e-15);
    EXPECT_NEAR(report.net("victim").wire.min, 0.079442e-15, 1e-24);
}

TEST(SpefTotalsReport, RejectsGarbledAndTruncatedCaptures)
{
    expect_rejected(read_case("sta/garbled.txt"), "case:27: capacitance '0.23#086' not understood");
    expect_rejected(read_case("sta/truncated.txt"), "output ends where a pin of Load pins was expected");
    expect_rejected(read_case("sta/warning_wrong_instance.txt"), "case:4: OpenSTA reports a warning or error");
}

TEST(SpefTotalsReport, RejectsMissingSections)
{
    const std::string text = read_case("sta/met2_1000_three_hd_pf_kohm.txt");
    expect_rejected(replaced(text, " Wire capacitance: 0.232086\n", ""), "expected 'Wire capacitance: '");
    expect_rejected(replaced(text, " Pin capacitance: 0.004276-0.004642\n", ""), "expected 'Pin capacitance: '");
    expect_rejected(replaced(text, " capacitance 1pF\n", ""), "before report_units gave its unit");
    expect_rejected(replaced(text, "spef_totals: done, 3 nets\n", ""), "truncated");
    expect_rejected(replaced(text, "spef_totals: done, 3 nets", "spef_totals: done, 4 nets"),
                    "the script reports 4 nets, the output holds 3");
    expect_rejected(replaced(text, "Driver pins\n d_victim/Y output (sky130_fd_sc_hd__inv_2)\n", ""),
                    "expected 'Driver pins'");
    expect_rejected("", "truncated");
}

TEST(SpefTotalsReport, RejectsLinesNotUnderstood)
{
    const std::string text = read_case("sta/met2_1000_three_hd_pf_kohm.txt");
    expect_rejected(replaced(text, "Net victim\n", "Net victim\n Coupling capacitance: 0.1\n"),
                    "expected 'Pin capacitance: '");
    expect_rejected(replaced(text, "spef_totals: done", "Other pins\n top/x\nspef_totals: done"),
                    "line not understood");
    expect_rejected(replaced(text, " Wire capacitance: 0.232086", " Wire capacitance: 0.2321"),
                    "printed with 4 digits, not 6");
    expect_rejected(replaced(text, " Wire capacitance: 0.232086", " Wire capacitance: 0.232087-0.232086"),
                    "range runs from a larger to a smaller value");
    expect_rejected(replaced(text, " Wire capacitance: 0.232086", " Wire capacitance: 0.233086"),
                    "total capacitance is not pin plus wire capacitance");
    expect_rejected(replaced(text, " capacitance 1pF", " capacitance 1pC"), "capacitance unit not understood");
    expect_rejected(replaced(text, " Number of pins: 2", " Number of pins: 3"), "pins are not drivers plus loads");
    expect_rejected(text + "Error: cannot read file x.spef.\n", "OpenSTA reports a warning or error");
    expect_rejected(replaced(text, "spef_totals: liberty", "spef_totals: error: environment"),
                    "the script failed");
}

// totals of the route

TEST(SpefTotalsRoute, AddsGroundAndCouplingOverTheSpan)
{
    const wire::Route route = two_lines();
    EXPECT_NEAR(boundary::route_farads(route, "victim"), 40e-15 + 30e-15, 1e-24);
    EXPECT_NEAR(boundary::route_farads(route, "aggressor"), 25e-15 + 30e-15, 1e-24);
    EXPECT_THROW(boundary::route_farads(route, "noline"), std::exception);
}

TEST(SpefTotalsRoute, LeavesOutCouplingsOfOtherLines)
{
    wire::Route route = two_lines();
    route.lines.push_back({"third", "met2", 1000, 0.9, 0.04e-15});
    route.couplings.push_back({"aggressor", "third", 0.2e-15, 0, 500});
    EXPECT_NEAR(boundary::route_farads(route, "victim"), 70e-15, 1e-24);
    EXPECT_NEAR(boundary::route_farads(route, "aggressor"), 55e-15 + 100e-15, 1e-24);
    EXPECT_NEAR(boundary::route_farads(route, "third"), 40e-15 + 100e-15, 1e-24);
}

TEST(SpefTotalsRoute, ReadsACaseFile)
{
    const wire::Route route = wire::read_route(test::case_file("routes/met2_1000_near_driver.toml"));
    std::cout << "met2_1000_near_driver victim " << boundary::route_farads(route, "victim") * 1e15 << " fF"
              << std::endl;
    EXPECT_NEAR(boundary::route_farads(route, "victim"), (0.0413975 * 1000 + 0.113636 * 200) * 1e-15, 1e-21);
}

// the 1% comparison

TEST(SpefTotalsCompare, ResistanceJustInsideAndJustPast)
{
    std::cout << "reader resistance high and low against the route, as a reader that ignores *R_UNIT would be"
              << std::endl;
    const double route = 100e-15;
    for (double factor : {1.0099, 0.9901, 1.0101, 0.9899, 0.001}) {
        boundary::NetTotals made = totals(route, route, route, route);
        made.reader_ohms = made.route_ohms * factor;
        const boundary::NetVerdict verdict = boundary::judge(made, 0.01);
        EXPECT_EQ(verdict.pass, factor > 0.99 && factor < 1.01) << factor;
        EXPECT_NEAR(verdict.resistance_deviation, factor - 1, 1e-12);
    }
}

TEST(SpefTotalsCompare, PassesJustInsideAndFailsJustPast)
{
    const double route = 100e-15;
    std::cout << "reader high and low against the route" << std::endl;
    EXPECT_TRUE(boundary::judge(totals(route, 100.99e-15, 100.99e-15, 100.99e-15), 0.01).pass);
    EXPECT_FALSE(boundary::judge(totals(route, 101.01e-15, 101.01e-15, 101.01e-15), 0.01).pass);
    EXPECT_TRUE(boundary::judge(totals(route, 99.01e-15, 99.01e-15, 99.01e-15), 0.01).pass);
    EXPECT_FALSE(boundary::judge(totals(route, 98.99e-15, 98.99e-15, 98.99e-15), 0.01).pass);
}

TEST(SpefTotalsCompare, JudgesTheReaderAloneHighAndLow)
{
    const double route = 100e-15;
    EXPECT_TRUE(boundary::judge(totals(route, 100.99e-15, route, route), 0.01).pass);
    EXPECT_FALSE(boundary::judge(totals(route, 101.01e-15, route, route), 0.01).pass);
    EXPECT_TRUE(boundary::judge(totals(route, 99.01e-15, route, route), 0.01).pass);
    EXPECT_FALSE(boundary::judge(totals(route, 98.99e-15, route, route), 0.01).pass);

    const boundary::NetVerdict low = boundary::judge(totals(route, 98.99e-15, route, route), 0.01);
    EXPECT_NEAR(low.reader_deviation, -0.0101, 1e-12);
    EXPECT_NEAR(low.sta_deviation, 0, 1e-12);
}

TEST(SpefTotalsCompare, JudgesOpenStaAloneHighAndLow)
{
    const double route = 100e-15;
    EXPECT_TRUE(boundary::judge(totals(route, route, 100.99e-15, 100.99e-15), 0.01).pass);
    EXPECT_FALSE(boundary::judge(totals(route, route, 101.01e-15, 101.01e-15), 0.01).pass);
    EXPECT_TRUE(boundary::judge(totals(route, route, 99.01e-15, 99.01e-15), 0.01).pass);
    EXPECT_FALSE(boundary::judge(totals(route, route, 98.99e-15, 98.99e-15), 0.01).pass);
}

TEST(SpefTotalsCompare, JudgesReaderAgainstOpenSta)
{
    // reader and OpenSTA each 0.9% from the route, on opposite sides: 1.8% apart
    const double route = 100e-15;
    const boundary::NetVerdict apart = boundary::judge(totals(route, 100.9e-15, 99.1e-15, 99.1e-15), 0.01);
    EXPECT_NEAR(apart.reader_deviation, 0.009, 1e-12);
    EXPECT_NEAR(apart.sta_deviation, -0.009, 1e-12);
    EXPECT_FALSE(apart.pass);
    EXPECT_FALSE(boundary::judge(totals(route, 99.1e-15, 100.9e-15, 100.9e-15), 0.01).pass);
}

TEST(SpefTotalsCompare, PicksTheFartherEndInBothOrders)
{
    EXPECT_DOUBLE_EQ(boundary::farther({0.98, 1.005}, 1.0), 0.98);
    EXPECT_DOUBLE_EQ(boundary::farther({0.995, 1.02}, 1.0), 1.02);
    EXPECT_DOUBLE_EQ(boundary::farther({1.01, 1.03}, 1.0), 1.03);
    EXPECT_DOUBLE_EQ(boundary::farther({0.97, 0.99}, 1.0), 0.97);

    // one end past the bound fails, whichever end it is
    const double route = 100e-15;
    EXPECT_FALSE(boundary::judge(totals(route, route, 98.99e-15, 100.5e-15), 0.01).pass);
    EXPECT_FALSE(boundary::judge(totals(route, route, 99.5e-15, 101.01e-15), 0.01).pass);
    EXPECT_TRUE(boundary::judge(totals(route, route, 99.01e-15, 100.99e-15), 0.01).pass);
}

TEST(SpefTotalsCompare, RejectsAZeroReference)
{
    EXPECT_THROW(boundary::deviation(1e-15, 0), std::invalid_argument);
}

// OpenSTA run

TEST(SpefTotalsRun, FailsOnAMissingFile)
{
    const auto missing = std::filesystem::temp_directory_path() / "epoxy_no_such_file.spef";
    EXPECT_THROW(boundary::run_spef_totals(missing, missing, "pair", missing, {"victim"},
                                           std::filesystem::temp_directory_path() / "epoxy_spef_totals"),
                 std::runtime_error);
}

TEST(SpefTotalsRun, FailsWithoutSta)
{
    const std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
    setenv("PATH", "/nonexistent", 1);
    try {
        boundary::run_spef_totals("a.lib", "a.v", "pair", "a.spef", {"victim"}, "unused");
        ADD_FAILURE() << "ran without sta on PATH";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("sta (OpenSTA) is not on PATH"), std::string::npos)
            << error.what();
    }
    setenv("PATH", path.c_str(), 1);
}
