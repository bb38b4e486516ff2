// Header, cell and kit table tests
#include <gtest/gtest.h>

#include <functional>

#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "kit_library.hpp"

namespace epoxy {
namespace {

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

TEST(Header, ReadsEveryFieldOfToyLibrary)
{
    const kit::Header header = kit::read_header(liberty::read_file(test::case_file("liberty/toy.lib")));
    EXPECT_EQ(header.library_name, "toy_cells_typical");
    EXPECT_EQ(header.time_unit, "10ps");
    EXPECT_DOUBLE_EQ(header.seconds_per_time_unit, 1e-11);
    EXPECT_EQ(header.voltage_unit, "1V");
    EXPECT_EQ(header.current_unit, "1uA");
    EXPECT_EQ(header.pulling_resistance_unit, "1ohm");
    EXPECT_EQ(header.leakage_power_unit, "1pW");
    EXPECT_DOUBLE_EQ(header.capacitance_scale, 2.0);
    EXPECT_EQ(header.capacitance_unit, "ff");
    EXPECT_DOUBLE_EQ(header.farads_per_capacitance_unit, 2e-15);
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 45.0);
    EXPECT_DOUBLE_EQ(header.input_threshold_fall, 55.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_rise, 40.0);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 60.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 10.0);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 15.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 90.0);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 85.0);
    EXPECT_DOUBLE_EQ(header.slew_derate, 0.5);
    EXPECT_DOUBLE_EQ(header.nom_process, 2.0);
    EXPECT_DOUBLE_EQ(header.nom_temperature, 30.0);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.2);
    EXPECT_DOUBLE_EQ(header.default_max_transition, 7.5);
    EXPECT_EQ(header.operating_conditions, "typical");
    const std::vector<std::pair<std::string, double>> supplies = {{"VDDQ", 1.2}, {"VSSQ", 0.0}};
    EXPECT_EQ(header.voltage_map, supplies);
}

TEST(Header, DerateComesFromKitFiles)
{
    const kit::Header hd = kit::read_header(test::kit_library("sky130_fd_sc_hd", "tt_025C_1v80"));
    const kit::Header hdll = kit::read_header(test::kit_library("sky130_fd_sc_hdll", "tt_025C_1v80"));
    EXPECT_DOUBLE_EQ(hd.slew_derate, 1.0);
    EXPECT_DOUBLE_EQ(hdll.slew_derate, 0.75);
    EXPECT_DOUBLE_EQ(hd.seconds_per_time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(hdll.farads_per_capacitance_unit, 1e-12);
}

TEST(Header, DefaultMaxTransitionDependsOnCorner)
{
    for (const std::string kit : {"sky130_fd_sc_hd", "sky130_fd_sc_hdll"}) {
        SCOPED_TRACE(kit);
        EXPECT_DOUBLE_EQ(kit::read_header(test::kit_library(kit, "tt_025C_1v80")).default_max_transition, 1.5);
        EXPECT_DOUBLE_EQ(kit::read_header(test::kit_library(kit, "ss_n40C_1v44")).default_max_transition, 5.0);
    }
}

TEST(Header, KitFilesMatchCornerTable)
{
    for (const kit::Kit& kit : kit::kits()) {
        for (const kit::Corner& corner : kit::corners()) {
            SCOPED_TRACE(kit.name + " " + corner.name);
            const kit::Header header = kit::read_header(test::kit_library(kit.name, corner.name));
            EXPECT_EQ(header.library_name, kit.name + "__" + corner.name);
            EXPECT_EQ(header.operating_conditions, corner.name);
            EXPECT_DOUBLE_EQ(header.nom_voltage, corner.voltage);
            EXPECT_DOUBLE_EQ(header.nom_temperature, corner.temperature);
            EXPECT_DOUBLE_EQ(header.slew_lower_rise, 20.0);
            EXPECT_DOUBLE_EQ(header.slew_upper_fall, 80.0);
            EXPECT_FALSE(header.voltage_map.empty());
        }
    }
}

TEST(Header, MissingAttributeIsNamed)
{
    const liberty::Group library = liberty::read_file(test::case_file("liberty/missing_derate.lib"));
    EXPECT_THROW(kit::read_header(library), std::runtime_error);
    const std::string message = error_of([&] { kit::read_header(library); });
    EXPECT_NE(message.find("slew_derate_from_library"), std::string::npos) << message;
    EXPECT_NE(message.find("missing_derate.lib"), std::string::npos) << message;
}

TEST(Header, GarbledAttributeIsNamed)
{
    const liberty::Group library = liberty::read_file(test::case_file("liberty/garbled_value.lib"));
    const std::string message = error_of([&] { kit::read_header(library); });
    EXPECT_NE(message.find("nom_voltage"), std::string::npos) << message;
    EXPECT_NE(message.find("one point two"), std::string::npos) << message;
    EXPECT_NE(message.find("garbled_value.lib"), std::string::npos) << message;
}

TEST(Header, GarbledFileFails)
{
    EXPECT_THROW(kit::read_header(liberty::read_file(test::case_file("liberty/garbled.lib"))), liberty::ParseError);
    EXPECT_THROW(kit::read_header(liberty::read_file(test::case_file("liberty/truncated.lib"))), liberty::ParseError);
}

TEST(Header, UnitsParse)
{
    EXPECT_DOUBLE_EQ(kit::seconds_per_time_unit("1ns"), 1e-9);
    EXPECT_DOUBLE_EQ(kit::seconds_per_time_unit("100ps"), 1e-10);
    EXPECT_DOUBLE_EQ(kit::seconds_per_time_unit("1 us"), 1e-6);
    EXPECT_DOUBLE_EQ(kit::farads_per_capacitance_unit(1.0, "pf"), 1e-12);
    EXPECT_DOUBLE_EQ(kit::farads_per_capacitance_unit(1.0, "fF"), 1e-15);
    EXPECT_THROW(kit::seconds_per_time_unit("1parsec"), std::invalid_argument);
    EXPECT_THROW(kit::seconds_per_time_unit("ns"), std::invalid_argument);
    EXPECT_THROW(kit::farads_per_capacitance_unit(1.0, "xf"), std::invalid_argument);
    EXPECT_THROW(kit::farads_per_capacitance_unit(0.0, "pf"), std::invalid_argument);
}

TEST(Header, UnknownUnitInFileIsNamed)
{
    const liberty::Group library = liberty::parse(
        "library (toy) { time_unit : \"1fortnight\"; voltage_unit : \"1V\"; current_unit : \"1mA\";"
        " pulling_resistance_unit : \"1kohm\"; leakage_power_unit : \"1nW\"; }",
        "units.lib");
    const std::string message = error_of([&] { kit::read_header(library); });
    EXPECT_NE(message.find("time_unit"), std::string::npos) << message;
    EXPECT_NE(message.find("1fortnight"), std::string::npos) << message;
}

TEST(Cell, ReadsToyPins)
{
    const liberty::Group library = liberty::read_file(test::case_file("liberty/toy.lib"));
    EXPECT_EQ(kit::cell_names(library), (std::vector<std::string>{"toy_inv_1", "toy_tbuf_2"}));

    const kit::Cell cell = kit::read_cell(library, "toy_tbuf_2");
    ASSERT_EQ(cell.pg_pins.size(), 2u);
    EXPECT_EQ(cell.pg_pins[0].name, "VDDQ");
    EXPECT_EQ(cell.pg_pins[0].pg_type, "primary_power");
    ASSERT_EQ(cell.pins.size(), 5u);
    EXPECT_EQ(cell.pins[0].name, "A");
    EXPECT_EQ(cell.pins[1].name, "OE");
    EXPECT_EQ(cell.pins[1].direction, "input");
    EXPECT_EQ(cell.pins[2].name, "Z");
    EXPECT_EQ(cell.pins[2].function, "A");
    EXPECT_EQ(cell.pins[2].three_state, "!OE");
    EXPECT_EQ(cell.pins[3].name, "Q");
    EXPECT_EQ(cell.pins[4].name, "Q[1:0]");
    EXPECT_EQ(cell.pins[4].direction, "output");

    const std::string message = error_of([&] { kit::read_cell(library, "toy_absent"); });
    EXPECT_NE(message.find("toy_absent"), std::string::npos) << message;
}

TEST(Cell, ReadsKitTristateBuffer)
{
    const liberty::Group& library = test::kit_library("sky130_fd_sc_hd", "tt_025C_1v80");
    const kit::Cell cell = kit::read_cell(library, "sky130_fd_sc_hd__ebufn_2");

    std::vector<std::string> supplies;
    for (const kit::PgPin& pin : cell.pg_pins)
        supplies.push_back(pin.name + ":" + pin.pg_type);
    EXPECT_EQ(supplies, (std::vector<std::string>{"VGND:primary_ground", "VNB:pwell", "VPB:nwell",
                                                  "VPWR:primary_power"}));

    bool found = false;
    for (const kit::Pin& pin : cell.pins) {
        if (pin.name != "Z")
            continue;
        found = true;
        EXPECT_EQ(pin.direction, "output");
        EXPECT_EQ(pin.function, "(A)");
        EXPECT_EQ(pin.three_state, "(TE_B)");
    }
    EXPECT_TRUE(found);
}

TEST(Kit, UnknownKitFailsClearly)
{
    EXPECT_THROW(kit::kit("nokit"), kit::UnknownKit);
    const std::string message = error_of([] { kit::kit("nokit"); });
    EXPECT_NE(message.find("'nokit'"), std::string::npos) << message;
    EXPECT_NE(message.find("sky130_fd_sc_hd,"), std::string::npos) << message;
    EXPECT_NE(message.find("sky130_fd_sc_hdll"), std::string::npos) << message;
    EXPECT_THROW(kit::kit("sky130hd"), kit::UnknownKit);
    EXPECT_THROW(kit::corner("tt_100C_1v80"), std::invalid_argument);
}

TEST(Kit, TablesAndPaths)
{
    EXPECT_EQ(kit::kit("sky130_fd_sc_hd").signoff_name, "sky130hd");
    EXPECT_EQ(kit::kit("sky130_fd_sc_hdll").signoff_name, "sky130hdll");
    EXPECT_EQ(kit::kit("sky130_fd_sc_hd").twin, "sky130_fd_sc_hdll");
    EXPECT_EQ(kit::kit("sky130_fd_sc_hdll").twin, "sky130_fd_sc_hd");
    EXPECT_EQ(kit::kit("sky130_fd_sc_hd").schematic().filename(), "sky130_fd_sc_hd.spice");
    EXPECT_EQ(kit::kit("sky130_fd_sc_hdll").schematic().filename(), "sky130_fd_sc_hdll.cdl");
    EXPECT_EQ(kit::kit("sky130_fd_sc_hdll").lef().filename(), "sky130_fd_sc_hdll_merged.lef");

    const kit::Corner& slow = kit::corner("ss_n40C_1v44");
    EXPECT_EQ(slow.process, "ss");
    EXPECT_DOUBLE_EQ(slow.temperature, -40.0);
    EXPECT_DOUBLE_EQ(slow.voltage, 1.44);
    EXPECT_EQ(kit::corners().size(), 3u);

    // check every view exists in the PDK
    EXPECT_TRUE(std::filesystem::exists(kit::device_models()));
    for (const kit::Kit& kit : kit::kits()) {
        SCOPED_TRACE(kit.name);
        EXPECT_TRUE(std::filesystem::exists(kit.gds()));
        EXPECT_TRUE(std::filesystem::exists(kit.lef()));
        EXPECT_TRUE(std::filesystem::exists(kit.schematic()));
        for (const kit::Corner& corner : kit::corners())
            EXPECT_TRUE(std::filesystem::exists(kit.liberty(corner))) << kit.liberty(corner);
    }
}

}
}
