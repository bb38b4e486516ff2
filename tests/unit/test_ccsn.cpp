// Stage group tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <string>

#include "bench_fixtures.hpp"
#include "characterise/cell.hpp"
#include "kit/header.hpp"
#include "liberty/ccsn.hpp"
#include "liberty/writer.hpp"
#include "kit_library.hpp"
#include "spice/deck.hpp"

using namespace epoxy;
namespace fs = std::filesystem;

namespace {

using test::failure;

const kit::Header& hd_header()
{
    static const kit::Header header = kit::read_header(test::kit_library("sky130_fd_sc_hd", "tt_025C_1v80"));
    return header;
}

// a 21 x 41 stage on the plan's axes at 1.8 V, every value different and some tiny
liberty::Stage swept_stage()
{
    liberty::Stage stage;
    stage.cell = "sky130_fd_sc_hd__nand2_4";
    stage.related_pin = "A";
    stage.output_pin = "Y";
    stage.vdd = 1.8;
    stage.side = {{"B", true}};
    for (int i = 0; i <= 20; ++i)
        stage.input_voltage.push_back(0.05 * 1.8 * i);
    for (int j = 0; j <= 40; ++j)
        stage.output_voltage.push_back(-0.9 + 0.05 * 1.8 * j);
    for (double input : stage.input_voltage)
        for (double output : stage.output_voltage)
            stage.current.push_back(2.1e-3 * std::tanh(1.8 - input - 0.3 * output) - 1.3e-4 * output +
                                    1e-13 * (1 + input + output * output));
    stage.miller_rise = 1.234567e-15;
    stage.miller_fall = 2.345678e-15;
    stage.output_cap = 7.654321e-15;
    stage.input_cap = 3.456789e-15;
    return stage;
}

// the stage inside a cell group as our writer nests it
std::string cell_text(const std::string& stages, const std::string& related = "A")
{
    return "cell (\"sky130_fd_sc_hd__nand2_4\") {\n"
           "    pin (\"A\") {\n"
           "        direction : \"input\";\n"
           "    }\n"
           "    pin (\"Y\") {\n"
           "        direction : \"output\";\n"
           "        timing () {\n"
           "            related_pin : \"" + related + "\";\n" + stages +
           "        }\n"
           "    }\n"
           "}\n";
}

void expect_relative(double read, double written, const std::string& what)
{
    EXPECT_LE(std::fabs(read - written), 1e-6 * std::fabs(written)) << what << ": " << read << " against " << written;
}

void expect_same(const liberty::Stage& read, const liberty::Stage& written)
{
    EXPECT_EQ(read.cell, written.cell);
    EXPECT_EQ(read.related_pin, written.related_pin);
    EXPECT_EQ(read.output_pin, written.output_pin);
    EXPECT_EQ(read.group, written.group);
    EXPECT_EQ(read.side, written.side);
    EXPECT_EQ(read.inverting, written.inverting);
    EXPECT_EQ(read.vdd, written.vdd);
    ASSERT_EQ(read.input_voltage.size(), written.input_voltage.size());
    ASSERT_EQ(read.output_voltage.size(), written.output_voltage.size());
    ASSERT_EQ(read.current.size(), written.current.size());
    for (std::size_t k = 0; k < read.input_voltage.size(); ++k)
        expect_relative(read.input_voltage[k], written.input_voltage[k], "input_voltage");
    for (std::size_t k = 0; k < read.output_voltage.size(); ++k)
        expect_relative(read.output_voltage[k], written.output_voltage[k], "output_voltage");
    for (std::size_t k = 0; k < read.current.size(); ++k)
        expect_relative(read.current[k], written.current[k], "current " + std::to_string(k));
    expect_relative(read.miller_rise, written.miller_rise, "miller_cap_rise");
    expect_relative(read.miller_fall, written.miller_fall, "miller_cap_fall");
    expect_relative(read.output_cap, written.output_cap, "stage_output_cap");
    expect_relative(read.input_cap, written.input_cap, "stage_input_cap");
}

// the written group with one piece of text replaced
std::string garbled(const std::string& from, const std::string& to)
{
    std::string text = cell_text(liberty::write_stage(swept_stage(), hd_header(), 12));
    std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::logic_error("no '" + from + "' in the written group");
    return text.replace(at, from.size(), to);
}

std::string read_failure(const std::string& text, const liberty::StageReading& reading = {})
{
    return failure([&] { liberty::read_stages(liberty::parse(text, "case.lib"), hd_header(), 1.8, reading); });
}

// a characterised-looking inv_2 with one arc and its stage
characterise::CellResult inverter_result(const liberty::Stage& stage)
{
    characterise::CellResult result;
    result.cell = "sky130_fd_sc_hd__inv_2";
    result.ok = true;
    result.capacitances = {{"A", 0.0021, 0.0023}};
    result.max_capacitance["Y"] = 0.16;
    characterise::ArcTables arc;
    arc.arc.related_pin = "A";
    arc.arc.output_pin = "Y";
    arc.arc.timing_sense = "negative_unate";
    arc.arc.states = {characterise::SideState{{}, true}};
    arc.ok = true;
    for (characterise::Table* table : {&arc.cell_rise, &arc.rise_transition, &arc.cell_fall, &arc.fall_transition}) {
        table->index1 = {0.01, 0.1, 1.0};
        table->index2 = {0.001, 0.01, 0.1};
        table->values = {0.02, 0.05, 0.3, 0.03, 0.06, 0.32, 0.08, 0.12, 0.4};
    }
    arc.stage = stage;
    result.arcs.push_back(arc);
    return result;
}

liberty::Stage inverter_stage()
{
    liberty::Stage stage = swept_stage();
    stage.cell = "sky130_fd_sc_hd__inv_2";
    stage.side.clear();
    return stage;
}

std::string inverter_library()
{
    const liberty::Group& shipped = test::kit_library("sky130_fd_sc_hd", "tt_025C_1v80");
    std::string cell = liberty::write_cell(kit::read_cell(shipped, "sky130_fd_sc_hd__inv_2"), 3.75,
                                           characterise::cell_tables(inverter_result(inverter_stage())), hd_header());
    return liberty::write_library(hd_header(), kit::corner("tt_025C_1v80"), {cell});
}

// line of the first occurrence of `text` in the written group
int line_of(const std::string& text, const std::string& what)
{
    std::size_t at = text.find(what);
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
}

}

TEST(Ccsn, RoundTripKeepsEveryValue)
{
    std::cout << "write a 21 x 41 stage in the hd header's units and read it back" << std::endl;
    liberty::Stage stage = swept_stage();
    std::string text = cell_text(liberty::write_stage(stage, hd_header(), 12));
    EXPECT_NE(text.find("dc_current (\"ccsn_dc_21x41\")"), std::string::npos);
    EXPECT_NE(text.find("when : \"B\";"), std::string::npos);
    EXPECT_NE(text.find("stage_output_cap : 0.007654321;"), std::string::npos) << "capacitance in pF";
    EXPECT_NE(text.find("stage_output_cap : 0.007654321;\n                stage_input_cap : 0.003456789;\n"),
              std::string::npos)
        << "input capacitance in pF after the output capacitance";

    std::vector<liberty::Stage> read = liberty::read_stages(liberty::parse(text, "written"), hd_header(), 1.8);
    ASSERT_EQ(read.size(), 1u);
    expect_same(read.front(), stage);

    // check the current unit by one value: mA in the text
    std::string first = std::to_string(stage.current.front() * 1e3).substr(0, 6);
    EXPECT_NE(text.find("values(\"" + first), std::string::npos) << text.substr(text.find("values"), 40);
}

TEST(Ccsn, RoundTripOfLastStageWithSideInputsAndNoInversion)
{
    liberty::Stage stage = swept_stage();
    stage.group = "ccsn_last_stage";
    stage.inverting = false;
    stage.side = {{"B", false}, {"C", true}};
    std::string text = cell_text(liberty::write_stage(swept_stage(), hd_header(), 12) +
                                 liberty::write_stage(stage, hd_header(), 12));
    EXPECT_NE(text.find("when : \"!B&C\";"), std::string::npos);
    std::vector<liberty::Stage> read = liberty::read_stages(liberty::parse(text, "written"), hd_header(), 1.8);
    ASSERT_EQ(read.size(), 2u);
    expect_same(read[0], swept_stage());
    expect_same(read[1], stage);
}

TEST(Ccsn, WhenFormsAreRead)
{
    for (auto [when, side] : {std::pair<std::string, std::map<std::string, bool>>{"B", {{"B", true}}},
                              {"!B", {{"B", false}}},
                              {"A&!B", {{"A", true}, {"B", false}}},
                              {"A & !B*C", {{"A", true}, {"B", false}, {"C", true}}}}) {
        std::string text = garbled("when : \"B\";", "when : \"" + when + "\";");
        EXPECT_EQ(liberty::read_stages(liberty::parse(text, "case.lib"), hd_header(), 1.8).front().side, side) << when;
    }
    for (std::string when : {"A|B", "!(A)", "A&", ""}) {
        std::string message = read_failure(garbled("when : \"B\";", "when : \"" + when + "\";"));
        EXPECT_NE(message.find("is not a conjunction"), std::string::npos) << when << ": " << message;
    }
    EXPECT_NE(read_failure(garbled("when : \"B\";", "when : \"A&A\";")).find("names pin A twice"), std::string::npos);
}

TEST(Ccsn, GarbledGroupsFailNamingFileLineAndGroup)
{
    std::cout << "garble the written group one way at a time" << std::endl;
    const std::string written = cell_text(liberty::write_stage(swept_stage(), hd_header(), 12));
    const int stage_line = line_of(written, "ccsn_first_stage");
    const int table_line = line_of(written, "dc_current");
    const int values_line = line_of(written, "values(");
    const std::string stage_name = "ccsn_first_stage of sky130_fd_sc_hd__nand2_4 A to Y";

    struct Case {
        std::string what;
        std::string text;
        int line;
        std::string message;
    };
    // drop the last number of the first row
    std::string first_row_end = written.substr(written.find("values(\""));
    first_row_end = first_row_end.substr(0, first_row_end.find('"', 8) + 1);
    std::string short_row = first_row_end.substr(0, first_row_end.rfind(',')) + "\"";

    const std::vector<Case> cases = {
        {"values row short", garbled(first_row_end, short_row), values_line,
         "dc_current of " + stage_name + ": values row 1 has 40 numbers for 41 index_2 points"},
        {"missing index_2", garbled("index_2(", "index_3("), table_line,
         "dc_current of " + stage_name + ": missing index_2"},
        {"non-numeric value", garbled("values(\"", "values(\"0.1x, "), values_line,
         "dc_current of " + stage_name + ": values row 1: entry 1 '0.1x' is not a number"},
        {"unknown template", garbled("ccsn_dc_21x41", "ccsn_dc_21x40"), table_line,
         "dc_current of " + stage_name + ": unknown template \"ccsn_dc_21x40\""},
        {"missing dc_current", garbled("dc_current (", "dc_voltage ("), stage_line,
         stage_name + ": expected one dc_current table, found 0"},
        {"missing stage_output_cap", garbled("stage_output_cap", "stage_outer_cap"), stage_line,
         stage_name + ": missing stage_output_cap"},
        {"missing stage_input_cap", garbled("stage_input_cap", "stage_inner_cap"), stage_line,
         stage_name + ": missing stage_input_cap"},
        {"non-numeric stage_input_cap", garbled("stage_input_cap : 0.", "stage_input_cap : 0.."),
         line_of(written, "stage_input_cap"), stage_name + ": stage_input_cap \"0..003456789\" is not a number"},
        {"non-numeric Miller", garbled("miller_cap_rise : 0", "miller_cap_rise : O"), line_of(written, "miller_cap_rise"),
         stage_name + ": miller_cap_rise \"O.001234567\" is not a number"},
        {"missing related_pin", garbled("related_pin", "related_pins"), line_of(written, "timing"),
         "timing group of sky130_fd_sc_hd__nand2_4 pin Y: missing related_pin"},
        {"index not ascending", garbled("index_1(\"0, 0.09", "index_1(\"0.09, 0"), stage_line,
         "input_voltage is not ascending at point 2"},
    };
    for (const Case& garble : cases) {
        std::string message = read_failure(garble.text);
        std::cout << garble.what << ": " << message << std::endl;
        EXPECT_NE(message.find("case.lib:" + std::to_string(garble.line) + ": "), std::string::npos)
            << garble.what << ": " << message;
        EXPECT_NE(message.find(garble.message), std::string::npos) << garble.what << ": " << message;
    }
}

TEST(Ccsn, MissingRowFails)
{
    // drop the last row of values
    std::string text = cell_text(liberty::write_stage(swept_stage(), hd_header(), 12));
    std::size_t last = text.rfind(", \\\n");
    std::size_t close = text.find(");", last);
    text.erase(last, close - last);
    std::string message = read_failure(text);
    EXPECT_NE(message.find("case.lib:" + std::to_string(line_of(text, "values(")) + ": dc_current of "
                           "ccsn_first_stage of sky130_fd_sc_hd__nand2_4 A to Y: values has 20 rows for 21 index_1 points"),
              std::string::npos)
        << message;
}

TEST(Ccsn, TruncatedTextFailsNamingTheOpenGroup)
{
    std::string text = cell_text(liberty::write_stage(swept_stage(), hd_header(), 12));
    // cut after the third row of values, and inside the fourth
    std::size_t third = text.find(", \\\n", text.find(", \\\n", text.find(", \\\n") + 1) + 1);
    for (std::size_t cut : {third + 4, third + 30}) {
        std::string message = failure([&] { liberty::parse(text.substr(0, cut), "case.lib"); });
        std::cout << "cut at " << cut << ": " << message << std::endl;
        EXPECT_NE(message.find("case.lib:"), std::string::npos) << message;
        EXPECT_NE(message.find("inside group 'dc_current' opened at line " + std::to_string(line_of(text, "dc_current"))),
                  std::string::npos)
            << message;
    }
}

TEST(Ccsn, OutputCapacitanceMayBeMissingOnlyWhenAllowed)
{
    std::string text = garbled("stage_output_cap : 0.007654321;\n", "");
    EXPECT_NE(read_failure(text).find("missing stage_output_cap"), std::string::npos);
    liberty::StageReading reading;
    reading.own_caps_optional = true;
    std::vector<liberty::Stage> read = liberty::read_stages(liberty::parse(text, "case.lib"), hd_header(), 1.8, reading);
    ASSERT_EQ(read.size(), 1u);
    EXPECT_EQ(read.front().output_cap, 0);
    EXPECT_NEAR(read.front().input_cap, 3.456789e-15, 1e-21);
}

TEST(Ccsn, InputCapacitanceMayBeMissingOnlyWhenAllowed)
{
    std::cout << "drop stage_input_cap from our group, then read it as the kit's" << std::endl;
    std::string text = garbled("stage_input_cap : 0.003456789;\n", "");
    std::string message = read_failure(text);
    std::cout << "  ours: " << message << std::endl;
    EXPECT_NE(message.find("case.lib:" + std::to_string(line_of(text, "ccsn_first_stage")) +
                           ": ccsn_first_stage of sky130_fd_sc_hd__nand2_4 A to Y: missing stage_input_cap"),
              std::string::npos)
        << message;

    liberty::StageReading reading;
    reading.own_caps_optional = true;
    std::vector<liberty::Stage> read = liberty::read_stages(liberty::parse(text, "case.lib"), hd_header(), 1.8, reading);
    ASSERT_EQ(read.size(), 1u);
    EXPECT_EQ(read.front().input_cap, 0);
    EXPECT_NEAR(read.front().output_cap, 7.654321e-15, 1e-21);

    // a garbled value fails even where a missing one is allowed
    std::string garbled_value = garbled("stage_input_cap : 0.003456789;", "stage_input_cap : 3.4fF;");
    message = read_failure(garbled_value, reading);
    std::cout << "  garbled: " << message << std::endl;
    EXPECT_NE(message.find("case.lib:" + std::to_string(line_of(garbled_value, "stage_input_cap")) +
                           ": ccsn_first_stage of sky130_fd_sc_hd__nand2_4 A to Y: stage_input_cap \"3.4fF\" is not"),
              std::string::npos)
        << message;
}

TEST(Ccsn, ErrorsNameTheGivenSourceForAnInnerCell)
{
    std::string text = "library (x) {\n" + cell_text(liberty::write_stage(swept_stage(), hd_header(), 12)) + "}\n";
    text.replace(text.find("index_2("), 8, "index_3(");
    liberty::Group library = liberty::parse(text, "ignored");
    liberty::StageReading reading;
    reading.source = "build/lib/x.lib";
    std::string message = failure([&] {
        liberty::read_stages(*library.children("cell").front(), hd_header(), 1.8, reading);
    });
    EXPECT_NE(message.find("build/lib/x.lib:" + std::to_string(line_of(text, "dc_current")) + ": "), std::string::npos)
        << message;
}

TEST(Ccsn, KitInverterGroupReads)
{
    std::cout << "read the kit's hd ss_n40C_1v60 ccsnoise group of inv_2" << std::endl;
    fs::path path = kit::pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib";
    liberty::Group library = liberty::read_file(path);
    kit::Header header = kit::read_header(library);
    const liberty::Group* cell = library.child("cell", "sky130_fd_sc_hd__inv_2");
    ASSERT_NE(cell, nullptr);

    // the kit has no stage_output_cap
    EXPECT_NE(failure([&] { liberty::read_stages(*cell, header, 1.6); }).find("missing stage_output_cap"),
              std::string::npos);

    liberty::StageReading reading;
    reading.source = path.string();
    reading.own_caps_optional = true;
    std::vector<liberty::Stage> stages = liberty::read_stages(*cell, header, 1.6, reading);
    ASSERT_EQ(stages.size(), 1u);
    const liberty::Stage& stage = stages.front();
    EXPECT_EQ(stage.related_pin, "A");
    EXPECT_EQ(stage.output_pin, "Y");
    EXPECT_TRUE(stage.inverting);
    EXPECT_TRUE(stage.side.empty());
    ASSERT_EQ(stage.input_voltage.size(), 29u);
    ASSERT_EQ(stage.output_voltage.size(), 29u);
    EXPECT_DOUBLE_EQ(stage.input_voltage.front(), -1.6);
    EXPECT_DOUBLE_EQ(stage.output_voltage[4], 0.0);
    // input far below ground, output at ground: the pull-up sources current into the net
    EXPECT_NEAR(stage.value(0, 4), 0.635018e-3, 1e-12);
    EXPECT_NEAR(stage.miller_rise, 0.00113085e-12, 1e-22);
    EXPECT_NEAR(stage.miller_fall, 0.00153909e-12, 1e-22);
    EXPECT_EQ(stage.output_cap, 0);
    EXPECT_EQ(stage.input_cap, 0);
}

TEST(Ccsn, DeclarationsNameTemplatesAndTheUserAttribute)
{
    EXPECT_EQ(liberty::stage_declarations({"cell (x) { }"}), "");
    liberty::Stage last = swept_stage();
    last.group = "ccsn_last_stage";
    std::string text = liberty::stage_declarations(
        {cell_text(liberty::write_stage(swept_stage(), hd_header(), 12)), cell_text(liberty::write_stage(last, hd_header(), 12))});
    EXPECT_NE(text.find("define (\"stage_output_cap\", \"ccsn_first_stage\", \"float\");"), std::string::npos) << text;
    EXPECT_NE(text.find("define (\"stage_output_cap\", \"ccsn_last_stage\", \"float\");"), std::string::npos) << text;
    EXPECT_NE(text.find("define (\"stage_input_cap\", \"ccsn_first_stage\", \"float\");"), std::string::npos) << text;
    EXPECT_NE(text.find("define (\"stage_input_cap\", \"ccsn_last_stage\", \"float\");"), std::string::npos) << text;
    EXPECT_NE(text.find("lu_table_template (\"ccsn_dc_21x41\")"), std::string::npos) << text;
    EXPECT_EQ(text.find("ccsn_dc_21x41", text.find("ccsn_dc_21x41") + 1), std::string::npos) << "declared once";
}

TEST(Ccsn, WrittenLibraryCarriesTheStageInItsTimingGroup)
{
    std::string text = inverter_library();
    liberty::Group library = liberty::parse(text, "written");
    const liberty::Group* cell = library.child("cell", "sky130_fd_sc_hd__inv_2");
    ASSERT_NE(cell, nullptr);
    const liberty::Group* pin = cell->child("pin", "Y");
    ASSERT_NE(pin, nullptr);
    ASSERT_EQ(pin->children("timing").size(), 1u);
    EXPECT_EQ(pin->children("timing").front()->children("ccsn_first_stage").size(), 1u);
    EXPECT_NE(text.find("lu_table_template (\"ccsn_dc_21x41\")"), std::string::npos);
    EXPECT_LT(text.find("define (\"stage_output_cap\""), text.find("cell (")) << "declared before the cells";
    EXPECT_LT(text.find("define (\"stage_input_cap\""), text.find("cell (")) << "declared before the cells";

    std::vector<liberty::Stage> read = liberty::read_stages(*cell, kit::read_header(library), 1.8);
    ASSERT_EQ(read.size(), 1u);
    expect_same(read.front(), inverter_stage());
}

TEST(Ccsn, WriterNamesSideInputsOnlyForSeveralStates)
{
    liberty::Stage stage = inverter_stage();
    stage.side = {{"B", true}};
    characterise::CellResult result = inverter_result(stage);
    const liberty::Group& shipped = test::kit_library("sky130_fd_sc_hd", "tt_025C_1v80");
    kit::Cell cell = kit::read_cell(shipped, "sky130_fd_sc_hd__inv_2");
    EXPECT_EQ(liberty::write_cell(cell, 3.75, characterise::cell_tables(result), hd_header()).find("when :"), std::string::npos);
    result.arcs.front().arc.states.push_back(characterise::SideState{{}, true});
    EXPECT_NE(liberty::write_cell(cell, 3.75, characterise::cell_tables(result), hd_header()).find("when : \"B\";"), std::string::npos);

    // a stage of another arc is refused
    result.arcs.front().stage->related_pin = "B";
    EXPECT_NE(failure([&] { liberty::write_cell(cell, 3.75, characterise::cell_tables(result), hd_header()); }).find("holds the stage of"),
              std::string::npos);
}

TEST(Ccsn, OpenStaReadsTheWrittenLibraryWithoutWarning)
{
    std::cout << "read a written library with a stage group in OpenSTA" << std::endl;
    ASSERT_EQ(std::system("command -v sta >/dev/null"), 0) << "sta (OpenSTA) is not on PATH";
    fs::path folder = fs::temp_directory_path() / ("epoxy_ccsn_sta_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    {
        std::ofstream(folder / "written.lib") << inverter_library();
        std::ofstream(folder / "read.tcl") << "read_liberty " << (folder / "written.lib").string() << "\n"
                                           << "puts \"cells [llength [get_lib_cells */*]]\"\n";
    }
    std::string command = "sta -no_init -exit " + (folder / "read.tcl").string() + " >" + (folder / "log").string() +
                          " 2>&1 </dev/null";
    int status = std::system(command.c_str());
    std::string log = spice::read_text(folder / "log");
    std::cout << log;
    EXPECT_EQ(status, 0);
    EXPECT_NE(log.find("cells 1\n"), std::string::npos) << log;
    for (std::string word : {"Warning", "Error", "warning", "error"})
        EXPECT_EQ(log.find(word), std::string::npos) << log;
    fs::remove_all(folder);
}
