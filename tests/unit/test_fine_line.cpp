// Fine reference line tests
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "boundary/fine_line.hpp"
#include "kit_library.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"
#include "spice/pool.hpp"
#include "wire/route.hpp"

using namespace epoxy;
using namespace epoxy::boundary;
namespace fs = std::filesystem;

namespace {

struct Element {
    char kind = 'r';
    std::string from;
    std::string to;
    double value = 0;
};

std::vector<Element> elements_of(const DeckNetwork& network)
{
    std::vector<Element> list;
    std::istringstream lines(network.elements);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '*')
            continue;
        std::istringstream words(line);
        std::string name, value;
        Element element;
        words >> name >> element.from >> element.to >> value;
        element.kind = name[0];
        element.value = std::stod(value);
        list.push_back(element);
    }
    return list;
}

// the line and index of a fine node, from its name
std::pair<std::string, int> parse_node(const std::string& node)
{
    std::size_t cut = node.rfind('_');
    return {node.substr(5, cut - 5), std::stoi(node.substr(cut + 1))};
}

wire::Route route_case(const std::string& name)
{
    return wire::read_route(test::case_file("routes/" + name + ".toml"));
}

std::string failure(const wire::Route& route, int segments = 400)
{
    try {
        fine_line(route, segments);
    } catch (const std::invalid_argument& error) {
        return error.what();
    }
    return "";
}

}

TEST(FineLine, TotalsOfEveryRouteCase)
{
    for (const fs::path& file : wire::route_cases(test::case_file("routes"))) {
        const wire::Route route = wire::read_route(file);
        std::cout << "totals of " << route.name << " in 400 sections a line" << std::endl;
        const DeckNetwork network = fine_line(route, 400);
        std::map<std::string, double> ohms, ground;
        std::map<std::pair<std::string, std::string>, double> coupling;
        std::map<std::string, int> resistors;
        for (const Element& element : elements_of(network)) {
            const std::string line = parse_node(element.from).first;
            if (element.kind == 'r') {
                ohms[line] += element.value;
                ++resistors[line];
                EXPECT_EQ(parse_node(element.to).second, parse_node(element.from).second + 1);
            } else if (element.to == "0") {
                ground[line] += element.value;
            } else {
                EXPECT_EQ(parse_node(element.from).second, parse_node(element.to).second) << "same position";
                coupling[{line, parse_node(element.to).first}] += element.value;
            }
        }
        ASSERT_EQ(network.nets.size(), route.lines.size());
        for (const wire::Line& line : route.lines) {
            const std::string key = network.nets[&line - route.lines.data()];
            EXPECT_EQ(key, line.name);
            EXPECT_EQ(network.driver.at(line.name), fine_node(line.name, 0));
            EXPECT_EQ(network.receiver.at(line.name), fine_node(line.name, 400));
            EXPECT_EQ(resistors[parse_node(fine_node(line.name, 0)).first], 400);
            const std::string lowered = parse_node(fine_node(line.name, 0)).first;
            EXPECT_NEAR(ohms[lowered], line.ohms_per_um * line.length_um, 1e-12 * line.ohms_per_um * line.length_um);
            const double farads = line.ground_farads_per_um * line.length_um;
            EXPECT_NEAR(ground[lowered], farads, 1e-12 * farads);
        }
        ASSERT_EQ(coupling.size(), route.couplings.size());
        for (const wire::Coupling& pair : route.couplings) {
            const double farads = pair.farads_per_um * (pair.end_um - pair.start_um);
            const auto key = std::make_pair(parse_node(fine_node(pair.first, 0)).first,
                                            parse_node(fine_node(pair.second, 0)).first);
            EXPECT_NEAR(coupling[key], farads, 1e-12 * farads) << pair.first << " to " << pair.second;
        }
    }
}

TEST(FineLine, CouplingNearTheDriverOnlyLandsInTheFirstNodes)
{
    std::cout << "met2_1000_near_driver: coupling over [0, 200] um lands on nodes 0 to 80 of 400" << std::endl;
    const wire::Route route = route_case("met2_1000_near_driver");
    const double per_um = route.couplings.front().farads_per_um;
    std::map<int, double> by_node;
    for (const Element& element : elements_of(fine_line(route, 400))) {
        if (element.kind != 'c' || element.to == "0")
            continue;
        const auto [line, index] = parse_node(element.from);
        EXPECT_EQ(parse_node(element.to).second, index);
        EXPECT_LE(index * 1000.0 / 400, 200.0) << element.from;
        by_node[index] += element.value;
    }
    ASSERT_EQ(by_node.size(), 81u);
    EXPECT_NEAR(by_node.at(0), per_um * 1.25, 1e-12 * per_um);
    EXPECT_NEAR(by_node.at(40), per_um * 2.5, 1e-12 * per_um);
    EXPECT_NEAR(by_node.at(80), per_um * 1.25, 1e-12 * per_um);

    std::cout << "met2_1000_near_receiver: coupling lands on nodes 320 to 400" << std::endl;
    for (const Element& element : elements_of(fine_line(route_case("met2_1000_near_receiver"), 400)))
        if (element.kind == 'c' && element.to != "0")
            EXPECT_GE(parse_node(element.from).second, 320) << element.from;
}

TEST(FineLine, SpanEndingInsideASectionSplitsByOverlap)
{
    std::cout << "span [0, 200] um over 8 sections of 125 um: 125 um then 75 um" << std::endl;
    const wire::Route route = route_case("met2_1000_near_driver");
    const double per_um = route.couplings.front().farads_per_um;
    std::map<int, double> by_node;
    for (const Element& element : elements_of(fine_line(route, 8)))
        if (element.kind == 'c' && element.to != "0")
            by_node[parse_node(element.from).second] += element.value / per_um;
    ASSERT_EQ(by_node.size(), 3u);
    EXPECT_NEAR(by_node.at(0), 62.5, 1e-9);
    EXPECT_NEAR(by_node.at(1), 62.5 + 37.5, 1e-9);
    EXPECT_NEAR(by_node.at(2), 37.5, 1e-9);
}

TEST(FineLine, BadRouteFails)
{
    const wire::Route good = route_case("met2_1000_near_driver");
    std::cout << "spans reversed, empty, negative and past the line's end" << std::endl;
    for (auto [start, end] : {std::pair{300.0, 200.0}, {200.0, 200.0}, {-10.0, 200.0}, {800.0, 1000.5},
                              {0.0, NAN}}) {
        wire::Route route = good;
        route.couplings.front().start_um = start;
        route.couplings.front().end_um = end;
        EXPECT_NE(failure(route).find("span"), std::string::npos) << start << " " << end;
        EXPECT_NE(failure(route).find("coupling of victim and aggressor"), std::string::npos);
    }

    std::cout << "unequal lengths, an unknown line, a line coupled to itself, names alike but for case"
              << std::endl;
    wire::Route route = good;
    route.lines.back().length_um = 500;
    route.couplings.front().end_um = 100;
    EXPECT_NE(failure(route).find("do not line up"), std::string::npos);
    route = good;
    route.couplings.front().second = "nowhere";
    EXPECT_NE(failure(route).find("does not have"), std::string::npos);
    route = good;
    route.couplings.front().second = "victim";
    EXPECT_NE(failure(route).find("itself"), std::string::npos);
    route = good;
    route.lines.back().name = "Victim";
    route.couplings.front().second = "Victim";
    EXPECT_NE(failure(route).find("case"), std::string::npos);

    std::cout << "no segments, a value that is not positive" << std::endl;
    EXPECT_NE(failure(good, 0).find("at least 1"), std::string::npos);
    route = good;
    route.lines.front().ground_farads_per_um = 0;
    EXPECT_NE(failure(route).find("line victim"), std::string::npos);
    route = good;
    route.couplings.front().farads_per_um = -1e-15;
    EXPECT_NE(failure(route).find("not positive"), std::string::npos);
}

TEST(FineLine, DistributedLineAgainstNgspiceUrc)
{
    std::cout << "400 sections of 893 ohm and 100 fF against ngspice's URC, through 1 and 300 ohm" << std::endl;
    const double ohms = 893, farads = 100e-15, rc = ohms * farads, vdd = 1.8;
    wire::Route route;
    route.name = "urc";
    route.lines.push_back({"a", "met2", 1000, ohms / 1000, farads / 1000});
    const DeckNetwork network = fine_line(route, 400);

    // run both lines behind each resistor in one deck
    std::string deck = "* fine line against the uniform distributed rc line\n"
                       ".subckt fine " + network.driver.at("a") + " " + network.receiver.at("a") + "\n"
                       + network.elements + ".ends\n"
                       ".model line urc(rperl=" + spice::number(ohms / 1e-3) + " cperl=" + spice::number(farads / 1e-3)
                       + " fmax=100g)\n"
                       "vin in 0 pwl(0 0 0.1p " + spice::number(vdd) + ")\n";
    const double resistances[] = {1, 300};
    std::string measures;
    for (int which = 0; which < 2; ++which) {
        const std::string tag = std::to_string(which);
        deck += "rf" + tag + " in f" + tag + " " + spice::number(resistances[which]) + "\n"
                "xf" + tag + " f" + tag + " fo" + tag + " fine\n"
                "ru" + tag + " in u" + tag + " " + spice::number(resistances[which]) + "\n"
                "uu" + tag + " u" + tag + " uo" + tag + " 0 line l=1000u\n";
        for (const char* side : {"f", "u"})
            measures += "meas tran " + std::string(side) + "delay" + tag + " trig v(in) val=" + spice::number(vdd / 2)
                        + " rise=1 targ v(" + side + "o" + tag + ") val=" + spice::number(vdd / 2) + " rise=1\n";
    }
    deck += ".control\nset num_threads=1\ntran 0.05p 300p\n" + measures + ".endc\n.end\n";

    fs::path folder = fs::temp_directory_path() / "epoxy-fine-line-urc";
    fs::remove_all(folder);
    spice::Pool pool(1);
    spice::RunResult run = pool.run(folder, deck);
    ASSERT_EQ(run.exit_code, 0) << run.output;
    const auto values = spice::measurements(run.output);
    for (int which = 0; which < 2; ++which) {
        const std::string tag = std::to_string(which);
        const double fine = spice::require(values, "fdelay" + tag, run.output);
        const double urc = spice::require(values, "udelay" + tag, run.output);
        std::cout << "  " << resistances[which] << " ohm: fine line " << fine * 1e12 << " ps, URC " << urc * 1e12
                  << " ps (" << 100 * (fine / urc - 1) << "%)" << std::endl;
        EXPECT_NEAR(fine, urc, 0.02 * urc);
    }
    const double fine = spice::require(values, "fdelay0", run.output);
    std::cout << "  1 ohm: fine line " << fine / rc << " RC" << std::endl;
    EXPECT_NEAR(fine, 0.38 * rc, 0.02 * 0.38 * rc);
    fs::remove_all(folder);
}
