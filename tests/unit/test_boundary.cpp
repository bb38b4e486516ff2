// Boundary pins: case files, nets, cells, cases and bench figures
#include <algorithm>
#include <cmath>
#include <iostream>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>

#include <unistd.h>

#include <gtest/gtest.h>

#include "boundary/case.hpp"
#include "boundary/pin.hpp"
#include "boundary/receiver_check.hpp"
#include "boundary/report.hpp"
#include "boundary/views.hpp"
#include "kit_library.hpp"
#include "wire/ladder.hpp"
#include "wire/route.hpp"
#include "wire/spef.hpp"

using namespace epoxy;
namespace fs = std::filesystem;

namespace {

std::string failure(const std::function<void()>& call)
{
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

void expect_words(const std::string& message, const std::vector<const char*>& words)
{
    EXPECT_FALSE(message.empty()) << "no failure";
    for (const char* word : words)
        EXPECT_NE(message.find(word), std::string::npos) << "'" << word << "' missing from: " << message;
}

boundary::PinNetwork network_of(const std::string& name, const std::string& victim = "victim")
{
    const fs::path path = test::case_file("boundary/" + name);
    return boundary::pin_network(wire::read_spef(path), victim, path.string());
}

const boundary::KitCorner& hd_tt()
{
    static const boundary::KitCorner kit = [] {
        boundary::KitCorner made;
        made.kit = &kit::kit("sky130_fd_sc_hd");
        made.corner = kit::corner("tt_025C_1v80");
        made.library = test::kit_library("sky130_fd_sc_hd", "tt_025C_1v80");
        made.header = kit::read_header(made.library);
        made.thresholds = solver::thresholds_from_header(made.header, made.corner.voltage);
        return made;
    }();
    return kit;
}

// a build folder that holds only the extracted inv_2 and nand2_4
fs::path scratch_build()
{
    const fs::path build = fs::temp_directory_path() / ("epoxy-boundary-" + std::to_string(::getpid()));
    const fs::path extracted = build / "extracted" / "sky130_fd_sc_hd";
    fs::create_directories(extracted);
    fs::copy_file(test::case_file("driver/sky130_fd_sc_hd__inv_2.spice"), extracted / "sky130_fd_sc_hd__inv_2.spice",
                  fs::copy_options::overwrite_existing);
    return build;
}

}

TEST(BoundaryCase, CommittedCaseFilesNameEveryRouteInBothKits)
{
    std::vector<fs::path> routes = wire::route_cases(test::case_file("routes"));
    for (const char* kit : {"sky130_fd_sc_hd", "sky130_fd_sc_hdll"}) {
        std::vector<boundary::PinCase> pins = boundary::read_cases(test::case_file(std::string("boundary/") + kit + ".toml"));
        ASSERT_EQ(pins.size(), routes.size()) << kit;
        bool drivers[2] = {false, false}, receivers[2] = {false, false};
        for (std::size_t k = 0; k < pins.size(); ++k) {
            EXPECT_EQ(pins[k].name, routes[k].stem().string());
            EXPECT_EQ(pins[k].kit, kit);
            EXPECT_TRUE(fs::exists(pins[k].spef)) << pins[k].spef;
            EXPECT_TRUE(pins[k].corner.empty());
            EXPECT_DOUBLE_EQ(pins[k].slew, 100e-12);
            EXPECT_DOUBLE_EQ(pins[k].load, 5e-15);
            for (int which = 0; which < 2; ++which) {
                const char* cell = which ? "nand2_4" : "inv_2";
                drivers[which] = drivers[which] || pins[k].driver.cell == cell;
                receivers[which] = receivers[which] || (pins[k].receiver.cell == cell && pins[k].receiver.pin == "A");
            }
        }
        EXPECT_TRUE(drivers[0] && drivers[1] && receivers[0] && receivers[1]) << kit;
    }
}

TEST(BoundaryCase, CommittedSpefIsTheRoutesLadder)
{
    // the header comment names the command; the rest must equal a fresh write
    for (const fs::path& route : wire::route_cases(test::case_file("routes"))) {
        const fs::path committed = test::case_file("boundary/" + route.stem().string() + ".spef");
        std::ifstream file(committed);
        ASSERT_TRUE(file) << committed;
        std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
        const std::size_t start = text.find("*SPEF");
        ASSERT_NE(start, std::string::npos);
        EXPECT_NE(text.find("epoxy-seam spef tests/cases/routes/" + route.stem().string() + ".toml"), std::string::npos);
        EXPECT_EQ(text.substr(start), wire::write_spef(wire::build_ladder(wire::read_route(route), wire::Segment::L, 50)))
            << route;
    }
}

TEST(BoundaryCase, OptionalKeysAndCellPins)
{
    boundary::CellPin plain = boundary::parse_cell_pin("inv_2");
    EXPECT_EQ(plain.cell, "inv_2");
    EXPECT_EQ(plain.pin, "");
    boundary::CellPin named = boundary::parse_cell_pin("nand2_4:B");
    EXPECT_EQ(named.cell, "nand2_4");
    EXPECT_EQ(named.pin, "B");
    EXPECT_EQ(boundary::cell_pin_text(named), "nand2_4:B");
    for (const char* bad : {"", ":A", "nand2_4:", "nand 2:A", "a:b:c"})
        expect_words(failure([&] { boundary::parse_cell_pin(bad); }), {"CELL:PIN"});
}

TEST(BoundaryCase, BadCaseFilesFailWithFileLineAndCause)
{
    const std::pair<const char*, std::vector<const char*>> cases[] = {
        {"missing.toml", {"does not exist"}},
        {"garbled.toml", {"garbled.toml:1", "not TOML"}},
        {"no_pin.toml", {"title", "not a key"}},
        {"nokit.toml", {"nokit.toml:1", "pin p", "nokit"}},
        {"missing_victim.toml", {"pin[1].victim", "is missing"}},
        {"unknown_key.toml", {"pin[1].colour", "not a key"}},
        {"negative_slew.toml", {"pin[1].slew", "positive"}},
        {"unknown_corner.toml", {"pin p", "tt_999C_9v99"}},
        {"unknown_view.toml", {"unknown view 'sta'"}},
        {"static_view.toml", {"static view is not built yet", "epoxy:sta:static_view"}},
        {"garbled_receiver.toml", {"pin[1].receiver", "nand2_4:"}},
        {"two_of_one_name.toml", {"two_of_one_name.toml:10", "pin[2].name", "'p' is used by an earlier pin"}},
    };
    for (const auto& [name, words] : cases)
        expect_words(failure([&] { boundary::read_cases(test::case_file(std::string("boundary/bad/") + name)); }),
                     words);
}

TEST(BoundaryPin, OtherToolsSpefReadsAsExpected)
{
    // names mapped, units applied, couplings listed only in the aggressor's section
    boundary::PinNetwork network = network_of("other_tool.spef", "io_out");
    ASSERT_EQ(network.nets.size(), 2u);
    EXPECT_EQ(network.victim().name, "io_out");
    EXPECT_EQ(network.victim().driver, "u_drv:Y");
    ASSERT_EQ(network.victim().sinks.size(), 2u);
    EXPECT_EQ(network.victim().sinks[0], "u_rcv1:A");
    EXPECT_EQ(network.victim().sinks[1], "u_rcv2:A");
    EXPECT_EQ(network.nets[1].name, "agg_net");
    EXPECT_EQ(network.nets[1].driver, "u_agg_drv:Y");
    EXPECT_EQ(network.grounded, 0);
    EXPECT_NEAR(boundary::pin_coupling(network), 32e-15, 1e-21);

    const wire::Net& victim = network.spef.net("io_out");
    EXPECT_NEAR(victim.ground_farads(), 16.2e-15, 1e-21);
    EXPECT_DOUBLE_EQ(victim.coupling_farads(), 0);
    double ohms = 0;
    for (const wire::Resistor& resistor : victim.resistors)
        ohms += resistor.ohms;
    EXPECT_NEAR(ohms, 220, 1e-9);
    EXPECT_NEAR(network.spef.net("agg_net").coupling_farads(), 32e-15, 1e-21);
}

TEST(BoundaryPin, CouplingListedInBothNetsCountsOnce)
{
    // the project's writer lists each coupling in both nets
    boundary::PinNetwork network = network_of("met2_1000_three.spef");
    ASSERT_EQ(network.nets.size(), 3u);
    const double each = network.spef.net("aggressor1").coupling_farads();
    EXPECT_NEAR(each, 113.636e-15, 0.01e-15);
    EXPECT_NEAR(network.spef.net("victim").coupling_farads(), 2 * each, 0.01e-15);
    EXPECT_NEAR(boundary::pin_coupling(network), 2 * each, 0.01e-15);

    boundary::PinNetwork pair = network_of("pair.spef");
    EXPECT_NEAR(boundary::pin_coupling(pair), 4e-15, 1e-21);
}

TEST(BoundaryPin, BadNetsFailWithFileNetAndCause)
{
    const std::pair<const char*, std::vector<const char*>> cases[] = {
        {"no_driver.spef", {"no_driver.spef", "net victim", "no driving point"}},
        {"two_drivers.spef", {"two_drivers.spef", "net victim", "2 driving points", "d_victim:Y", "d2_victim:Y"}},
        {"no_sink.spef", {"no_sink.spef", "net victim", "no sink"}},
        {"bidirectional.spef", {"bidirectional.spef", "net victim", "bidirectional"}},
        {"port_direction.spef", {"port_direction.spef", "net victim", "*PORTS direction I"}},
    };
    for (const auto& [name, words] : cases)
        expect_words(failure([&] { network_of(std::string("bad/") + name); }), words);

    // a coupling to a net that is not in the file fails in the reader, naming its net
    expect_words(failure([&] { network_of("bad/unknown_coupling.spef"); }),
                 {"unknown_coupling.spef:", "net victim", "ghost:1", "no *D_NET"});
    expect_words(failure([&] { network_of("pair.spef", "nonet"); }), {"pair.spef", "net nonet", "no *D_NET"});
}

TEST(BoundaryPin, CouplingOutsideThePinIsGrounded)
{
    // a third net coupled only to the aggressor is not in the pin
    wire::Spef spef = wire::read_spef(test::case_file("boundary/met2_1000_three.spef"));
    boundary::PinNetwork network = boundary::pin_network(spef, "aggressor1", "met2_1000_three.spef");
    ASSERT_EQ(network.nets.size(), 2u);
    EXPECT_EQ(network.nets[1].name, "victim");
    EXPECT_GT(network.grounded, 0);
    EXPECT_NEAR(network.spef.net("victim").coupling_farads(), spef.net("victim").coupling_farads() / 2, 0.01e-15);
}

TEST(BoundaryPin, CellsArcsAndMissingStages)
{
    const fs::path build = scratch_build();
    const fs::path pending = test::case_file("pending/rows");
    boundary::PinCell inverter = boundary::pin_cell(hd_tt(), {"inv_2", ""}, "victim driver", build, pending);
    EXPECT_EQ(inverter.name, "sky130_fd_sc_hd__inv_2");
    EXPECT_EQ(inverter.input, "A");
    EXPECT_EQ(inverter.output, "Y");
    EXPECT_TRUE(inverter.inverting);
    EXPECT_TRUE(inverter.side.empty());
    EXPECT_FALSE(inverter.stage);
    expect_words(inverter.no_stage, {"no characterised cell group"});

    expect_words(failure([&] { boundary::pin_cell(hd_tt(), {"nand9_9", ""}, "victim driver", build, pending); }),
                 {"victim driver nand9_9", "sky130_fd_sc_hd", "no cell"});
    expect_words(failure([&] { boundary::pin_cell(hd_tt(), {"inv_2", "C"}, "victim receiver", build, pending); }),
                 {"victim receiver inv_2:C", "C is no input", "inputs A"});
    expect_words(failure([&] { boundary::pin_cell(hd_tt(), {"nand2_4", "A"}, "victim receiver", build, pending); }),
                 {"nand2_4", "no extracted netlist"});
    fs::remove_all(build);
}

TEST(BoundaryPin, InputRampsOfEveryCase)
{
    boundary::PinCell inverting, following;
    inverting.inverting = true;
    following.inverting = false;
    const solver::Thresholds& thresholds = hd_tt().thresholds;
    const double vdd = thresholds.vdd;
    auto ramp = [&](const char* name, bool victim, const boundary::PinCell& cell) {
        solver::Ramp made = boundary::input_ramp(boundary::boundary_case(name), victim, cell, 100e-12, thresholds);
        EXPECT_DOUBLE_EQ(made.start, 0);
        EXPECT_NEAR(made.duration, 100e-12 / 0.6, 1e-18);
        return std::make_pair(made.from, made.to);
    };
    using Levels = std::pair<double, double>;

    // victim: its net's edge through the driver's sense; held where its edge would start
    EXPECT_EQ(ramp("quiet_rise", true, inverting), Levels(vdd, 0));
    EXPECT_EQ(ramp("quiet_rise", true, following), Levels(0, vdd));
    EXPECT_EQ(ramp("opposite_fall", true, inverting), Levels(0, vdd));
    EXPECT_EQ(ramp("glitch_low", true, inverting), Levels(vdd, vdd));
    EXPECT_EQ(ramp("glitch_high", true, inverting), Levels(0, 0));
    EXPECT_EQ(ramp("glitch_low", true, following), Levels(0, 0));

    // aggressors: input low when quiet, with the victim when same, against it when opposite,
    // towards the other rail in a glitch
    EXPECT_EQ(ramp("quiet_fall", false, inverting), Levels(0, 0));
    EXPECT_EQ(ramp("same_rise", false, inverting), Levels(vdd, 0));
    EXPECT_EQ(ramp("opposite_rise", false, inverting), Levels(0, vdd));
    EXPECT_EQ(ramp("opposite_rise", false, following), Levels(vdd, 0));
    EXPECT_EQ(ramp("glitch_low", false, inverting), Levels(vdd, 0));
    EXPECT_EQ(ramp("glitch_high", false, inverting), Levels(0, vdd));
    EXPECT_EQ(boundary::boundary_cases().size(), 8u);
    expect_words(failure([] { boundary::boundary_case("late_rise"); }), {"late_rise"});
}

namespace {

// a pin whose views agree except where set
boundary::PinRun agreeing_run(const std::string& name, double vdd)
{
    boundary::PinRun run;
    run.pin.name = name;
    run.kit = "sky130_fd_sc_hd";
    run.corner = "tt_025C_1v80";
    run.vdd = vdd;
    for (const char* view_name : {"model", "reference"}) {
        boundary::ViewResult view;
        view.view = view_name;
        for (const boundary::BoundaryCase& entry : boundary::boundary_cases()) {
            boundary::CaseResult result;
            result.name = entry.name;
            boundary::SinkFigures sink;
            sink.sink = "r:A";
            if (entry.switching == boundary::Switching::Glitch) {
                sink.peak = 0.2;
                sink.width = 50e-12;
                sink.output_peak = -0.01;
            } else {
                sink.delay_in = 80e-12;
                sink.delay_out = 100e-12;
                sink.slew_in = 90e-12;
                sink.slew_out = 40e-12;
            }
            result.sinks.push_back(sink);
            view.cases.push_back(result);
        }
        run.views.push_back(view);
    }
    return run;
}

boundary::SinkFigures& model_sink(boundary::PinRun& run, const std::string& name)
{
    for (boundary::CaseResult& result : run.views[0].cases)
        if (result.name == name)
            return result.sinks.front();
    throw std::runtime_error("no case " + name);
}

}

TEST(BoundaryReport, SharesJustInsideAndJustPastEachBound)
{
    boundary::PinRun run = agreeing_run("p", 1.8);
    model_sink(run, "quiet_rise").delay_out = 109.9e-12;
    model_sink(run, "opposite_fall").delay_out = 89.9e-12;
    model_sink(run, "glitch_low").peak = 0.2 + 0.0541;
    boundary::BenchFigures figures = boundary::bench_figures({run});
    ASSERT_TRUE(figures.failures.empty()) << figures.failures.front();
    EXPECT_EQ(figures.compared, 8);
    EXPECT_NEAR(figures.quiet.share, 0.99, 1e-9);
    EXPECT_NEAR(figures.switching.share, 1.01, 1e-9);
    EXPECT_NEAR(figures.glitch.share, 0.0541 / (0.03 * 1.8), 1e-9);
    EXPECT_GT(figures.glitch.share, 1);
    expect_words(figures.switching.where, {"p sky130_fd_sc_hd tt_025C_1v80", "opposite_fall", "89.9 ps against 100 ps"});
}

TEST(BoundaryReport, WorstPinInBothOrders)
{
    boundary::PinRun small = agreeing_run("small", 1.8), large = agreeing_run("large", 1.8);
    model_sink(small, "same_rise").delay_out = 103e-12;
    model_sink(large, "same_fall").delay_out = 95e-12;
    model_sink(small, "glitch_high").peak = 0.19;
    model_sink(large, "glitch_low").peak = 0.23;
    for (bool swapped : {false, true}) {
        boundary::BenchFigures figures =
            boundary::bench_figures(swapped ? std::vector{large, small} : std::vector{small, large});
        EXPECT_NEAR(figures.switching.share, 0.5, 1e-9);
        expect_words(figures.switching.where, {"large", "same_fall"});
        EXPECT_NEAR(figures.glitch.share, 0.03 / 0.054, 1e-9);
        expect_words(figures.glitch.where, {"large", "glitch_low"});
        EXPECT_NEAR(figures.quiet.share, 0, 1e-12);
    }
}

TEST(BoundaryReport, FailedViewsCasesAndSinksAreFailuresNeverFigures)
{
    boundary::PinRun failed_view = agreeing_run("view", 1.8);
    failed_view.views[1].failure = "ngspice exited with 1";
    boundary::PinRun failed_case = agreeing_run("case", 1.8);
    failed_case.views[0].cases[3].failure = "window exceeded: receiver victim at r:A output has not crossed";
    failed_case.views[0].cases[3].sinks.clear();
    boundary::PinRun missing_sink = agreeing_run("sink", 1.8);
    missing_sink.views[1].cases[0].sinks.front().sink = "other:A";
    boundary::PinRun garbled = agreeing_run("nan", 1.8);
    model_sink(garbled, "quiet_fall").delay_out = NAN;
    boundary::PinRun no_reference = agreeing_run("alone", 1.8);
    no_reference.views.pop_back();
    boundary::PinRun setup = agreeing_run("setup", 1.8);
    setup.failure = "net victim: no sink";

    const std::pair<boundary::PinRun*, const char*> cases[] = {
        {&failed_view, "reference view: ngspice exited with 1"},
        {&failed_case, "same_fall, model: window exceeded"},
        {&missing_sink, "did not measure this sink"},
        {&garbled, "not a number"},
        {&no_reference, "no reference view"},
        {&setup, "no sink"},
    };
    for (const auto& [run, words] : cases) {
        boundary::BenchFigures figures = boundary::bench_figures({*run});
        ASSERT_FALSE(figures.failures.empty()) << words;
        expect_words(figures.failures.front(), {words});
    }
    EXPECT_FALSE(boundary::bench_figures({}).failures.empty());
}

TEST(BoundaryReport, RowsHoldDeltasFailuresAndMarks)
{
    boundary::PinRun run = agreeing_run("p", 1.8);
    model_sink(run, "opposite_rise").delay_out = 130e-12;
    model_sink(run, "opposite_rise").delay_in = 95e-12;
    run.marks.push_back("victim driver inv_2: left out, median error 16.6%");
    run.views[1].cases[7].failure = "case glitch_high: no c7s0iheight";
    run.views[1].cases[7].sinks.clear();
    std::vector<boundary::ReportRow> rows = boundary::report_rows({run});

    auto find = [&](const std::string& view, const std::string& entry, const std::string& figure) {
        for (const boundary::ReportRow& row : rows)
            if (row.view == view && row.case_name == entry && row.figure == figure)
                return row;
        ADD_FAILURE() << "no row " << view << " " << entry << " " << figure;
        return boundary::ReportRow{};
    };
    EXPECT_NEAR(find("model", "opposite_rise", "delta_out").value, 30, 1e-9);
    EXPECT_NEAR(find("model", "opposite_rise", "delta_in").value, 15, 1e-9);
    EXPECT_NEAR(find("reference", "opposite_rise", "delta_out").value, 0, 1e-9);
    EXPECT_NEAR(find("model", "glitch_low", "glitch_peak").value, 0.2, 1e-12);
    EXPECT_EQ(find("model", "glitch_low", "glitch_peak").unit, "V");
    EXPECT_EQ(find("reference", "glitch_high", "failed").note, "case glitch_high: no c7s0iheight");
    EXPECT_NE(find("model", "quiet_rise", "delay_out").note.find("16.6%"), std::string::npos);

    std::string csv = boundary::report_csv(rows);
    EXPECT_EQ(csv.rfind("pin,kit,corner,view,case,sink,figure,value,unit,note\n", 0), 0u);
    EXPECT_NE(csv.find("p,sky130_fd_sc_hd,tt_025C_1v80,model,quiet_rise,r:A,delay_out,100,ps,"), std::string::npos);
    std::string markdown = boundary::report_markdown("run", {run});
    EXPECT_NE(markdown.find("| opposite_rise | r:A | delay to receiver output (ps) | 130 | 100 | +30.00% |"),
              std::string::npos);
    EXPECT_NE(markdown.find("| opposite_rise | r:A | delta delay to receiver output (ps) | 30 | 0 | +30.00 ps |"),
              std::string::npos);
    EXPECT_NE(markdown.find("left out of the written library"), std::string::npos);
}

TEST(BoundaryPin, CouplingListedInOneNetLoadsBothNets)
{
    // met2_1000_three with the couplings left only in the aggressors' sections
    wire::Spef both = wire::read_spef(test::case_file("boundary/met2_1000_three.spef"));
    wire::Spef one = both;
    for (wire::Net& net : one.nets)
        if (net.name == "victim")
            net.capacitors.erase(std::remove_if(net.capacitors.begin(), net.capacitors.end(),
                                                [](const wire::Capacitor& capacitor) { return !capacitor.other.empty(); }),
                                 net.capacitors.end());
    ASSERT_EQ(one.net("victim").coupling_farads(), 0);

    boundary::PinSetup listed_twice, listed_once;
    listed_twice.pin.slew = listed_once.pin.slew = 100e-12;
    listed_twice.pin.load = listed_once.pin.load = 5e-15;
    listed_twice.kit = listed_once.kit = &hd_tt();
    listed_twice.network = boundary::pin_network(both, "victim", "both");
    listed_once.network = boundary::pin_network(one, "victim", "one");
    std::map<std::string, double> twice = boundary::net_coupling(listed_twice.network);
    std::map<std::string, double> once = boundary::net_coupling(listed_once.network);
    for (const char* net : {"victim", "aggressor1", "aggressor2"})
        EXPECT_NEAR(once.at(net), twice.at(net), 1e-21) << net;
    EXPECT_NEAR(twice.at("victim"), 2 * twice.at("aggressor1"), 0.01e-15);
    EXPECT_DOUBLE_EQ(boundary::reference_stop(listed_once), boundary::reference_stop(listed_twice));

    // the solver's window sees the same coupling either way
    solver::Stimulus stimulus;
    for (const char* net : {"victim", "aggressor1", "aggressor2"})
        stimulus.drives.push_back({net, 500, solver::Ramp{0, 1.8, 0, 100e-12}});
    solver::Window window_twice = solver::window_for(both, stimulus);
    solver::Window window_once = solver::window_for(one, stimulus);
    std::cout << "  tau " << window_twice.tau * 1e12 << " ps listed twice, " << window_once.tau * 1e12
              << " ps listed once" << std::endl;
    EXPECT_NEAR(window_once.tau, window_twice.tau, 1e-6 * window_twice.tau);
    EXPECT_NEAR(window_once.end, window_twice.end, 1e-6 * window_twice.end);
}

TEST(BoundaryCheck, StageShareAndWorstFigure)
{
    // 5% of the other figure, or 2 ps where that is more
    EXPECT_NEAR(boundary::stage_share({"a", 105.1e-12, 100e-12}), 1.02, 1e-9);
    EXPECT_NEAR(boundary::stage_share({"a", 104.9e-12, 100e-12}), 0.98, 1e-9);
    EXPECT_NEAR(boundary::stage_share({"a", 22.1e-12, 20e-12}), 1.05, 1e-9);
    EXPECT_NEAR(boundary::stage_share({"a", 18.1e-12, 20e-12}), 0.95, 1e-9);

    // the worst in both orders, the first on a tie, and a garbled figure always worst
    std::vector<boundary::CheckFigure> figures = {{"small", 101e-12, 100e-12}, {"large", 96e-12, 100e-12}};
    EXPECT_EQ(figures[boundary::worst_check(figures, boundary::stage_share)].name, "large");
    std::swap(figures[0], figures[1]);
    EXPECT_EQ(figures[boundary::worst_check(figures, boundary::stage_share)].name, "large");
    figures.push_back({"tie", 104e-12, 100e-12});
    EXPECT_EQ(figures[boundary::worst_check(figures, boundary::stage_share)].name, "large");
    figures.push_back({"garbled", NAN, 100e-12});
    EXPECT_EQ(figures[boundary::worst_check(figures, boundary::stage_share)].name, "garbled");
    expect_words(failure([] { boundary::worst_check({}, boundary::stage_share); }), {"no figure"});
}

TEST(BoundaryCheck, ReceiverPointLiesBetweenGridPoints)
{
    kit::Header header = hd_tt().header;
    const fs::path group = test::case_file("boundary/cell_group.lib");
    // slews 0.01 to 0.64 ns, loads 0.001 to 0.256 pF: the middle intervals, or the one that holds 5 fF
    boundary::ReceiverPoint middle = boundary::receiver_point(group, "A", "Y", header);
    EXPECT_NEAR(middle.slew, std::sqrt(0.04 * 0.16) * 1e-9, 1e-18);
    EXPECT_NEAR(middle.load, std::sqrt(0.004 * 0.016) * 1e-12, 1e-21);
    boundary::ReceiverPoint light = boundary::receiver_point(group, "A", "Y", header, 5e-15);
    EXPECT_NEAR(light.slew, middle.slew, 1e-21);
    EXPECT_NEAR(light.load, std::sqrt(0.004 * 0.016) * 1e-12, 1e-21);
    boundary::ReceiverPoint heavy = boundary::receiver_point(group, "A", "Y", header, 100e-15);
    EXPECT_NEAR(heavy.load, std::sqrt(0.064 * 0.256) * 1e-12, 1e-21);
    boundary::ReceiverPoint lightest = boundary::receiver_point(group, "A", "Y", header, 0.5e-15);
    EXPECT_NEAR(lightest.load, std::sqrt(0.001 * 0.004) * 1e-12, 1e-21);

    expect_words(failure([&] { boundary::receiver_point(group, "B", "Y", header); }), {"B to Y", "no cell_rise"});
    expect_words(failure([&] {
                     boundary::receiver_point(test::case_file("boundary/bad/cell_group_no_index_2.lib"), "A", "Y", header);
                 }),
                 {"no index_2"});
    expect_words(failure([&] { boundary::receiver_point(test::case_file("boundary/missing.lib"), "A", "Y", header); }),
                 {"missing.lib"});
}

TEST(BoundaryCheck, OutputExcursionFollowsTheInputGlitch)
{
    // an output that dips by 84 mV and then overshoots by 70 mV, in both orders of size
    EXPECT_DOUBLE_EQ(boundary::output_excursion(0.4, true, 0.070, -0.084), -0.084);
    EXPECT_DOUBLE_EQ(boundary::output_excursion(0.4, true, 0.090, -0.084), -0.084);
    EXPECT_DOUBLE_EQ(boundary::output_excursion(-0.4, true, 0.070, -0.084), 0.070);
    EXPECT_DOUBLE_EQ(boundary::output_excursion(-0.4, true, 0.070, -0.060), 0.070);
    EXPECT_DOUBLE_EQ(boundary::output_excursion(0.4, false, 0.070, -0.084), 0.070);
    EXPECT_DOUBLE_EQ(boundary::output_excursion(-0.4, false, 0.070, -0.084), -0.084);
    EXPECT_TRUE(std::isnan(boundary::output_excursion(0, true, 0.07, -0.08)));
    EXPECT_TRUE(std::isnan(boundary::output_excursion(NAN, true, 0.07, -0.08)));
}
