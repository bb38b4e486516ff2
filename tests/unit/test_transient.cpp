// Transient bench tests: early stop and the process section of the device models
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <regex>
#include <sstream>

#include <unistd.h>

#include "characterise/arc.hpp"
#include "characterise/bench.hpp"
#include "kit/models.hpp"
#include "inverter_setup.hpp"
#include "kit_library.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"
#include "spice/pool.hpp"

using namespace epoxy;
using test::inverter_setup;
namespace fs = std::filesystem;

namespace {

fs::path scratch(const std::string& name)
{
    return test::scratch_folder("transient", name);
}

// a fast edge at a light load and a slow one at a heavy load, both inputs rising, with
// windows as characterisation sets them (the ramp and six output slews)
std::vector<characterise::Run> two_runs()
{
    return {{0, true, 0.02, 0.002, 300e-12}, {0, true, 0.6, 0.05, 3e-9}};
}

// the slowest input at the lightest load, at ff, where the output passes its stop level
// before the input reaches its threshold, and the falling input
std::vector<characterise::Run> early_runs()
{
    return {{0, true, 1.5, 0.0005, 3.2e-9}, {0, false, 1.5, 0.0005, 3.2e-9}};
}

// the deck with an echo of each transient's last time point after its tran line
std::string with_end_times(const std::string& deck)
{
    std::istringstream lines(deck);
    std::string line, out;
    int count = 0;
    while (std::getline(lines, line)) {
        out += line + "\n";
        if (line.rfind("tran ", 0) == 0) {
            out += "let last = time[length(time)-1]\necho \"end_" + std::to_string(count) + " = $&last\"\n";
            ++count;
        }
    }
    return out;
}

// the deck without its stop lines, and with each delay triggered on the input pin A's own
// crossing of half the supply in place of the crossing time that the bench computes
std::string whole_window(const std::string& deck, const characterise::Setup& setup,
                         const std::vector<characterise::Run>& runs)
{
    std::string out = std::regex_replace(deck, std::regex("stop when [^\\n]*\\n"), "");
    std::string half = spice::number(setup.corner.voltage / 2);
    for (std::size_t k = 0; k < runs.size(); ++k) {
        std::regex trigger("(meas tran d_" + std::to_string(k) + " trig )at=\\S+");
        out = std::regex_replace(out, trigger,
                                 "$1v(A) val=" + half + (runs[k].input_rising ? " rise=1" : " fall=1"));
    }
    return out;
}

// returns the end time of each stopped run
std::vector<double> expect_same_as_whole_window(const characterise::Setup& setup,
                                                const std::vector<characterise::Run>& runs, const std::string& name)
{
    std::vector<double> ends;
    characterise::Arc arc = characterise::combinational_arcs(setup.cell).front();
    spice::Pool pool(2);
    fs::path folder = scratch(name);
    characterise::run_arc(pool, setup, arc, runs, folder / "bench");
    std::string deck = spice::read_text(folder / "bench" / "deck.sp");
    EXPECT_NE(deck.find("stop when"), std::string::npos);
    EXPECT_NE(deck.find("trig at="), std::string::npos);

    spice::RunResult stopped = pool.run(folder / "stopped", with_end_times(deck), 2);
    spice::RunResult whole = pool.run(folder / "whole", with_end_times(whole_window(deck, setup, runs)), 2);
    EXPECT_EQ(stopped.exit_code, 0) << stopped.output;
    EXPECT_EQ(whole.exit_code, 0) << whole.output;
    auto early = spice::measurements(stopped.output);
    auto full = spice::measurements(whole.output);
    for (std::size_t k = 0; k < runs.size(); ++k) {
        std::string index = std::to_string(k);
        std::cout << "  run " << index << ": delay " << spice::require(early, "d_" + index, stopped.output)
                  << " s, ended at " << spice::require(early, "end_" + index, stopped.output) << " s of "
                  << runs[k].stop << std::endl;

        // the input's own crossing, read between time points, differs in rounding only
        EXPECT_NEAR(spice::require(early, "d_" + index, stopped.output), spice::require(full, "d_" + index, whole.output),
                    1e-16) << index;
        for (const std::string& level : {"lo_" + index, "hi_" + index})
            EXPECT_EQ(spice::require(early, level, stopped.output), spice::require(full, level, whole.output)) << level;

        // the stopped run ends well inside its window, the other at its end
        ends.push_back(spice::require(early, "end_" + index, stopped.output));
        EXPECT_LT(ends.back(), 0.8 * runs[k].stop) << index;
        EXPECT_NEAR(spice::require(full, "end_" + index, whole.output), runs[k].stop, 1e-3 * runs[k].stop) << index;
    }
    fs::remove_all(folder);
    return ends;
}

}

TEST(Transient, StopLevelIsOnePercentPastTheFarThreshold)
{
    std::cout << "stop levels at the hd tt header's 20/80 thresholds" << std::endl;
    characterise::Setup setup = inverter_setup();
    EXPECT_EQ(characterise::stop_when(setup.header, 1.8, "Y", true), "stop when v(Y) > " + spice::number(1.8 * 0.81) + "\n");
    EXPECT_EQ(characterise::stop_when(setup.header, 1.8, "Y", false), "stop when v(Y) < " + spice::number(1.8 * 0.19) + "\n");

    // a delay threshold past the slew threshold sets the level
    kit::Header late = setup.header;
    late.output_threshold_rise = 85;
    late.output_threshold_fall = 12;
    EXPECT_EQ(characterise::stop_when(late, 1.8, "Y", true), "stop when v(Y) > " + spice::number(1.8 * 0.86) + "\n");
    EXPECT_EQ(characterise::stop_when(late, 1.8, "Y", false), "stop when v(Y) < " + spice::number(1.8 * 0.11) + "\n");
}

TEST(Transient, StopLevelPastTheRailFails)
{
    std::cout << "a threshold within 1% of the rail" << std::endl;
    kit::Header header = inverter_setup().header;
    header.slew_upper_rise = 99.5;
    EXPECT_THROW(characterise::stop_when(header, 1.8, "Y", true), std::runtime_error);
    header.slew_lower_fall = 0.5;
    EXPECT_THROW(characterise::stop_when(header, 1.8, "Y", false), std::runtime_error);
    header.slew_upper_rise = 98.9;
    header.slew_lower_fall = 1.1;
    EXPECT_NO_THROW(characterise::stop_when(header, 1.8, "Y", true));
    EXPECT_NO_THROW(characterise::stop_when(header, 1.8, "Y", false));
}

TEST(Transient, StopEndsEarlyWithTheSameMeasurements)
{
    std::cout << "running two inv_2 edges with and without the early stop" << std::endl;
    expect_same_as_whole_window(inverter_setup(), two_runs(), "stop");
}

TEST(Transient, StopBeforeTheInputThresholdKeepsTheDelay)
{
    std::cout << "running inv_2 edges at ff whose output passes its stop level before the input's threshold"
              << std::endl;
    characterise::Setup setup = inverter_setup("ff_100C_1v95");
    double crossing = characterise::input_crossing(setup, 1.5, true);
    auto ends = expect_same_as_whole_window(setup, early_runs(), "early");

    // show that the case is the one meant: the rising input's run stopped before its crossing
    ASSERT_EQ(ends.size(), 2u);
    EXPECT_LT(ends[0], crossing);
}

TEST(Transient, InputCrossingMatchesHand)
{
    std::cout << "input crossing times at 40% rising and 30% falling thresholds" << std::endl;
    characterise::Setup setup = inverter_setup();
    setup.header.input_threshold_rise = 40;
    setup.header.input_threshold_fall = 30;

    // hand values: a 20 ps slew over 20-80% is a 33.33 ps ramp from 10 ps
    EXPECT_NEAR(characterise::input_crossing(setup, 0.02, true), 10e-12 + 0.4 * 33.3333e-12, 1e-16);
    EXPECT_NEAR(characterise::input_crossing(setup, 0.02, false), 10e-12 + 0.7 * 33.3333e-12, 1e-16);
}

TEST(Transient, WindowEndingBeforeTheCrossingFailsByName)
{
    std::cout << "running a slow edge whose window ends during the input ramp" << std::endl;
    characterise::Setup setup = inverter_setup();
    characterise::Arc arc = characterise::combinational_arcs(setup.cell).front();
    spice::Pool pool(1);
    fs::path folder = scratch("short");
    auto outcomes = characterise::run_arc(pool, setup, arc, {{0, true, 0.6, 0.05, 0.2e-9}}, folder);
    ASSERT_EQ(outcomes.size(), 1u);
    EXPECT_FALSE(outcomes[0].ok);
    EXPECT_NE(outcomes[0].reason.find("measurement d_0 missing"), std::string::npos) << outcomes[0].reason;
    EXPECT_NE(outcomes[0].reason.find(folder.string()), std::string::npos) << outcomes[0].reason;
    fs::remove_all(folder);
}

TEST(Transient, CellModelsGiveTheCombinedLibrarysValues)
{
    std::cout << "running two inv_2 edges on the trimmed section and on the combined library at tt, ss and ff"
              << std::endl;
    spice::Pool pool(3);
    fs::path folder = scratch("models");
    for (const std::string& corner : {"tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"}) {
        characterise::Setup trimmed = inverter_setup(corner);
        characterise::Setup combined = trimmed;
        combined.models = kit::device_models();
        characterise::Arc arc = characterise::combinational_arcs(trimmed.cell).front();
        // widen the windows so that the edges at ss end inside them
        auto runs = two_runs();
        for (characterise::Run& run : runs)
            run.stop *= 3;
        auto cut = characterise::run_arc(pool, trimmed, arc, runs, folder / (corner + "_trimmed"));
        auto whole = characterise::run_arc(pool, combined, arc, runs, folder / (corner + "_combined"));

        // the decks differ in their .lib line only
        EXPECT_NE(spice::read_text(folder / (corner + "_trimmed") / "deck.sp").find(trimmed.models.string()),
                  std::string::npos);
        EXPECT_NE(spice::read_text(folder / (corner + "_combined") / "deck.sp").find(kit::device_models().string()),
                  std::string::npos);
        for (std::size_t k = 0; k < runs.size(); ++k) {
            ASSERT_TRUE(cut[k].ok) << corner << " " << cut[k].reason;
            ASSERT_TRUE(whole[k].ok) << corner << " " << whole[k].reason;
            std::cout << "  " << corner << " run " << k << ": delay " << cut[k].delay << " and " << whole[k].delay
                      << " ns, slew " << cut[k].slew << " and " << whole[k].slew << " ns" << std::endl;
            EXPECT_NEAR(cut[k].delay, whole[k].delay, 1e-3 * std::fabs(whole[k].delay)) << corner << " " << k;
            EXPECT_NEAR(cut[k].slew, whole[k].slew, 1e-3 * whole[k].slew) << corner << " " << k;
        }
    }
    fs::remove_all(folder);
}
