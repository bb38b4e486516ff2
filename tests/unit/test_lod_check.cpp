// Length of diffusion hand check tests
#include <gtest/gtest.h>

#include <sstream>

#include "kit/lod.hpp"

using namespace epoxy::kit;

namespace {

const char* report_text = "# length of diffusion of toy\n"
                          "# device model x y axis sa sb sd, in um\n"
                          "X2 sky130_fd_pr__nfet_01v8 0.405 0.235 x 0.2600 0.6800 0.2700\n";

const char* netlist_text = ".subckt toy A VGND VNB Y\n"
                           "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.2600 sb=0.6800 sd=0.2700\n"
                           "C0 A Y 0.1f\n"
                           ".ends\n";

// Magic's walk of a gate 0.15 long and 0.65 wide at 0.405 0.235, as tcl/lod_hand.tcl prints it
std::string walk(double low, double high, double spacing = 0.27, int rows = 130, const std::string& gate_left = "0.405",
                 bool done = true)
{
    std::ostringstream text;
    text << "Loading\nhand: toy 0.405 0.235 gate " << gate_left << " 0.235 0.555 0.885\n";
    for (int row = 0; row < rows; ++row)
        text << "row: toy 0.405 0.235 " << low << " " << high << "\n";
    text << "spacing: toy 0.405 0.235 " << spacing << "\n";
    if (done)
        text << "done: toy 0.405 0.235\n";
    return text.str();
}

LodCheck check_with(const std::string& magic, const std::string& netlist = netlist_text,
                    const std::string& report = report_text)
{
    auto rows = parse_lod_report(report, "report");
    return check_lod("toy", rows.at(0), parse_magic_measures(magic), parse_netlist_lod(netlist, "netlist"));
}

}

TEST(LodCheck, AgreesWithMagic)
{
    std::cout << "lod check: hd inv_2's left finger against Magic's walk" << std::endl;
    LodCheck check = check_with(walk(0.26, 0.68));
    EXPECT_TRUE(check.pass) << check.detail;
    EXPECT_NEAR(check.hand_sa, 0.26, 1e-9);
    EXPECT_NEAR(check.hand_sb, 0.68, 1e-9);
    EXPECT_NEAR(check.hand_sd, 0.27, 1e-9);
}

TEST(LodCheck, StripsAreAveragedAsBsim4Does)
{
    // hd dfrtp_1 X9: 0.64 wide in strips of 0.36, 0.06 and 0.22 um, l=0.15
    std::cout << "lod check: three strips of hd dfrtp_1 X9 by hand" << std::endl;
    std::vector<double> low, high;
    for (int row = 0; row < 128; ++row) {
        low.push_back(row < 72 ? 3.33 : row < 84 ? 1.61 : 0.25);
        high.push_back(row < 72 ? 2.98 : 0.27);
    }
    // 1 / (sa + 0.075) = (0.36 / 3.405 + 0.06 / 1.685 + 0.22 / 0.325) / 0.64
    const double sa = 0.64 / (0.36 / 3.405 + 0.06 / 1.685 + 0.22 / 0.325) - 0.075;
    const double sb = 0.64 / (0.36 / 3.055 + 0.28 / 0.345) - 0.075;
    EXPECT_NEAR(effective_lod(low, 0.15), sa, 1e-9);
    EXPECT_NEAR(effective_lod(high, 0.15), sb, 1e-9);
    EXPECT_NEAR(sa, 0.7071, 5e-5);
    EXPECT_NEAR(sb, 0.6136, 5e-5);

    // neither the middle row nor the plain mean would do
    EXPECT_GT(std::abs(effective_lod(low, 0.15) - 3.33), 1.0);
    EXPECT_GT(std::abs(effective_lod(low, 0.15) - (0.36 * 3.33 + 0.06 * 1.61 + 0.22 * 0.25) / 0.64), 1.0);
    EXPECT_THROW(effective_lod({}, 0.15), std::runtime_error);
}

TEST(LodCheck, SwappedSidesFail)
{
    std::cout << "lod check: sa and sb swapped in the netlist and report" << std::endl;
    LodCheck check = check_with(walk(0.26, 0.68), "X2 Y A VGND VNB nfet w=0.65 l=0.15 sa=0.68 sb=0.26 sd=0.27\n",
                                "X2 nfet 0.405 0.235 x 0.6800 0.2600 0.2700\n");
    EXPECT_FALSE(check.pass);
}

TEST(LodCheck, JustInsideAndJustPastOneNanometre)
{
    EXPECT_TRUE(check_with(walk(0.2609, 0.68)).pass);
    EXPECT_FALSE(check_with(walk(0.2611, 0.68)).pass);
    EXPECT_TRUE(check_with(walk(0.26, 0.6791)).pass);
    EXPECT_FALSE(check_with(walk(0.26, 0.6789)).pass);
    EXPECT_TRUE(check_with(walk(0.26, 0.68, 0.2709)).pass);
    EXPECT_FALSE(check_with(walk(0.26, 0.68, 0.2711)).pass);
}

TEST(LodCheck, NetlistDisagreeingWithReportFails)
{
    LodCheck check = check_with(walk(0.26, 0.68), "X2 Y A VGND VNB nfet w=0.65 l=0.15 sa=0.26 sb=0.68 sd=0.272\n");
    EXPECT_FALSE(check.pass);
    EXPECT_NE(check.detail.find("the netlist has"), std::string::npos);
}

TEST(LodCheck, GateAtAnotherPositionFails)
{
    LodCheck check = check_with(walk(0.26, 0.68, 0.27, 130, "0.415"));
    EXPECT_FALSE(check.pass);
    EXPECT_NE(check.detail.find("not at the device's position"), std::string::npos);
}

TEST(LodCheck, IncompleteWalksFail)
{
    EXPECT_FALSE(check_with("").pass);
    EXPECT_FALSE(check_with("hand: toy 0.405 0.235 none\n").pass);
    EXPECT_FALSE(check_with(walk(0.26, 0.68, 0.27, 130, "0.405", false)).pass);
    EXPECT_FALSE(check_with(walk(0.26, 0.68, 0.27, 129)).pass);
    EXPECT_FALSE(check_with(walk(0.26, 0.68, 0.27, 0)).pass);
    auto rows = parse_lod_report(report_text, "report");
    EXPECT_FALSE(check_lod("other", rows.at(0), parse_magic_measures(walk(0.26, 0.68)),
                           parse_netlist_lod(netlist_text, "netlist"))
                     .pass);
}

TEST(LodCheck, DeviceMissingFromNetlistFails)
{
    EXPECT_FALSE(check_with(walk(0.26, 0.68), "X5 Y A VGND VNB nfet w=0.65 l=0.15 sa=0.26 sb=0.68 sd=0.27\n").pass);
}

TEST(LodCheck, HorizontalChannelIsNotJudged)
{
    EXPECT_FALSE(check_with(walk(0.26, 0.68), netlist_text, "X2 nfet 0.405 0.235 y 0.2600 0.6800 0.2700\n").pass);
}

TEST(LodCheck, GarbledInputsThrow)
{
    std::cout << "lod check: garbled report, netlist and Magic lines" << std::endl;
    EXPECT_THROW(parse_lod_report("X2 nfet 0.405 0.235 x 0.26 0.68\n", "report"), std::runtime_error);
    EXPECT_THROW(parse_lod_report("X2 nfet 0.405 0.235 z 0.26 0.68 0.27\n", "report"), std::runtime_error);
    EXPECT_THROW(parse_lod_report("X2 nfet 0.4q5 0.235 x 0.26 0.68 0.27\n", "report"), std::runtime_error);
    EXPECT_THROW(parse_lod_report("# only comments\n", "report"), std::runtime_error);
    EXPECT_THROW(parse_netlist_lod("X2 Y A VGND VNB nfet w=0.65 l=0.15 sa=0.26 sb=0.68\n", "netlist"),
                 std::runtime_error);
    EXPECT_THROW(parse_netlist_lod("X2 Y A VGND VNB nfet sa=0.26 sb=0.6x8 sd=0\n", "netlist"), std::runtime_error);
    EXPECT_THROW(parse_netlist_lod("C0 A Y 1f\n", "netlist"), std::runtime_error);
    EXPECT_THROW(parse_magic_measures("hand: toy 0.405 0.235 gate 0.405 0.235 0.555\n"), std::runtime_error);
    EXPECT_THROW(parse_magic_measures("hand: toy 0.405 x none\n"), std::runtime_error);
    EXPECT_THROW(parse_magic_measures("row: toy 0.405 0.235 0.26 0.68\n"), std::runtime_error);
    EXPECT_THROW(parse_magic_measures("hand: toy 0.405 0.235 gate 0.405 0.235 0.555 0.885\n"
                                      "row: toy 0.825 0.235 0.26 0.68\n"),
                 std::runtime_error);
    EXPECT_THROW(parse_magic_measures("hand: toy 0.405 0.235 gate 0.405 0.235 0.555 0.885\n"
                                      "row: toy 0.405 0.235 0.26\n"),
                 std::runtime_error);
    EXPECT_THROW(parse_magic_measures("hand: toy 0.405 0.235 gate 0.405 0.235 0.555 0.885\n"
                                      "spacing: toy 0.405 0.235 wide\n"),
                 std::runtime_error);
    EXPECT_THROW(read_lod_report("tests/cases/no_such.lod"), std::runtime_error);
}
