// Route case reader tests
#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "kit_library.hpp"
#include "wire/route.hpp"

namespace epoxy {
namespace {

std::vector<std::string> route_cases()
{
    return {"met2_1000_three", "met2_1000_near_driver", "met2_1000_near_receiver",
            "met1_500_two",    "met3_100_two",          "met4_600_three"};
}

TEST(Route, ReadsThreeLineCase)
{
    const wire::Route route = wire::read_route(test::case_file("routes/met2_1000_three.toml"));
    EXPECT_EQ(route.name, "met2_1000_three");
    EXPECT_EQ(route.extracted_by, "tcl/parallel_lines.sh met2 0.14 0.14 3 1000");
    ASSERT_EQ(route.lines.size(), 3u);
    EXPECT_EQ(route.lines[0].name, "aggressor1");
    EXPECT_EQ(route.lines[1].name, "victim");
    EXPECT_EQ(route.lines[2].name, "aggressor2");

    const wire::Line& victim = route.line("victim");
    EXPECT_EQ(victim.layer, "met2");
    EXPECT_DOUBLE_EQ(victim.length_um, 1000.0);
    EXPECT_DOUBLE_EQ(victim.ohms_per_um, 0.892857);
    EXPECT_DOUBLE_EQ(victim.ground_farads_per_um, 0.00481442e-15);
    EXPECT_DOUBLE_EQ(route.line("aggressor1").ground_farads_per_um, 0.0413975e-15);

    ASSERT_EQ(route.couplings.size(), 2u);
    EXPECT_EQ(route.couplings[0].first, "victim");
    EXPECT_EQ(route.couplings[0].second, "aggressor1");
    EXPECT_DOUBLE_EQ(route.couplings[0].farads_per_um, 0.113636e-15);
    EXPECT_DOUBLE_EQ(route.couplings[0].start_um, 0.0);
    EXPECT_DOUBLE_EQ(route.couplings[0].end_um, 1000.0);
    EXPECT_THROW(route.line("aggressor3"), std::out_of_range);
}

TEST(Route, PartialSpans)
{
    const wire::Route driver = wire::read_route(test::case_file("routes/met2_1000_near_driver.toml"));
    ASSERT_EQ(driver.couplings.size(), 1u);
    EXPECT_DOUBLE_EQ(driver.couplings[0].start_um, 0.0);
    EXPECT_DOUBLE_EQ(driver.couplings[0].end_um, 200.0);

    const wire::Route receiver = wire::read_route(test::case_file("routes/met2_1000_near_receiver.toml"));
    EXPECT_DOUBLE_EQ(receiver.couplings[0].start_um, 800.0);
    EXPECT_DOUBLE_EQ(receiver.couplings[0].end_um, 1000.0);

    const wire::Route met4 = wire::read_route(test::case_file("routes/met4_600_three.toml"));
    EXPECT_DOUBLE_EQ(met4.couplings[1].start_um, 300.0);
    EXPECT_DOUBLE_EQ(met4.couplings[1].end_um, 600.0);
}

TEST(Route, EveryCaseRecordsItsCommand)
{
    for (const std::string& name : route_cases()) {
        std::cout << "route case " << name << "\n";
        const auto path = test::case_file("routes/" + name + ".toml");
        const wire::Route route = wire::read_route(path);
        EXPECT_EQ(route.extracted_by.rfind("tcl/parallel_lines.sh ", 0), 0u) << name;

        // the first comment names the same command
        std::ifstream input(path);
        std::string first;
        std::getline(input, first);
        EXPECT_EQ(first, "# per-unit-length values from: " + route.extracted_by) << name;

        // every layer matches the command
        for (const wire::Line& line : route.lines)
            EXPECT_NE(route.extracted_by.find(" " + line.layer + " "), std::string::npos) << name << " " << line.name;
    }
}

TEST(Route, LengthLimitsAreInclusive)
{
    EXPECT_DOUBLE_EQ(wire::read_route(test::case_file("routes/met3_100_two.toml")).lines[0].length_um, 100.0);
    EXPECT_DOUBLE_EQ(wire::read_route(test::case_file("routes/met2_1000_three.toml")).lines[0].length_um, 1000.0);
}

struct BadRoute {
    std::string file;
    std::string key;
    std::string words;
};

TEST(Route, BadCasesFailNamingFileAndKey)
{
    const std::vector<BadRoute> cases = {
        {"missing_key", "line[2].ohms_per_um", "is missing"},
        {"garbled_key", "line[1].length_um", "must be a number"},
        {"too_short", "line[1].length_um", "99.9 is outside 100 to 1000 um"},
        {"too_long", "line[1].length_um", "1000.1 is outside 100 to 1000 um"},
        {"unknown_line", "coupling[1].lines", "'aggresor', which is not a line"},
        {"span_outside", "coupling[1].span_um", "lies outside line victim"},
        {"span_outside_second", "coupling[1].span_um", "lies outside line aggressor"},
        {"span_negative", "coupling[1].span_um", "lies outside line victim"},
        {"span_empty", "coupling[1].span_um", "not before its end"},
        {"span_reversed", "coupling[1].span_um", "not before its end"},
        {"one_line", "line", "has 1 entries, a route has 2 or 3 lines"},
        {"four_lines", "line", "has 4 entries, a route has 2 or 3 lines"},
        {"unknown_key", "line[2].ohm_per_um", "is not a key"},
        {"not_toml", "not TOML", ""},
    };
    for (const BadRoute& bad : cases) {
        std::cout << "bad route " << bad.file << "\n";
        const auto path = test::case_file("routes/bad/" + bad.file + ".toml");
        try {
            wire::read_route(path);
            ADD_FAILURE() << bad.file << " was accepted";
        } catch (const std::runtime_error& error) {
            const std::string message = error.what();
            EXPECT_EQ(message.rfind(path.string() + ":", 0), 0u) << message;
            EXPECT_NE(message.find(bad.key), std::string::npos) << message;
            EXPECT_NE(message.find(bad.words), std::string::npos) << message;
        }
    }
}

TEST(Route, CaseListIsSortedAndFailsOnMissingOrEmptyFolder)
{
    std::cout << "list the route cases, then a missing and an empty folder" << std::endl;
    auto cases = wire::route_cases(test::case_file("routes"));
    ASSERT_GE(cases.size(), 2u);
    EXPECT_TRUE(std::is_sorted(cases.begin(), cases.end()));
    EXPECT_THROW(wire::route_cases(test::case_file("routes/no_such_folder")), std::runtime_error);
    EXPECT_THROW(wire::route_cases(test::case_file("pending")), std::runtime_error);
}

TEST(Route, MissingFileFails)
{
    try {
        wire::read_route(test::case_file("routes/absent.toml"));
        FAIL() << "a missing route was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("absent.toml"), std::string::npos) << error.what();
    }
}

}
}
