// Device model section tests
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <set>
#include <iostream>
#include <sstream>

#include "kit/models.hpp"
#include "kit_library.hpp"

using namespace epoxy;
namespace fs = std::filesystem;

namespace {

std::string read(const fs::path& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

}

TEST(Models, SectionKeepsItsLinesWithAbsolutePaths)
{
    std::cout << "cutting section tt from the toy library" << std::endl;
    fs::path library = test::case_file("models/combined.lib");
    fs::path folder = library.parent_path().lexically_normal();
    std::string text = kit::section_text(library, "tt");

    std::string expected = ".lib tt\n"
                           ".param corner_factor=1\n"
                           ".include \"" + (folder / "toy/tt.spice").string() + "\"\n"
                           ".include \"" + (folder / "toy/common.spice").string() + "\"\n"
                           ".lib \"/abs/other.lib\" extra\n"
                           ".endl tt\n";
    EXPECT_EQ(text, expected);
}

TEST(Models, OtherSectionIsNotMixedIn)
{
    std::cout << "cutting section ss from the toy library" << std::endl;
    std::string text = kit::section_text(test::case_file("models/combined.lib"), "ss");
    EXPECT_NE(text.find("corner_factor=2"), std::string::npos) << text;
    EXPECT_EQ(text.find("corner_factor=1"), std::string::npos) << text;
    EXPECT_EQ(text.find("tt.spice"), std::string::npos) << text;
}

TEST(Models, MissingOrOpenSectionFails)
{
    std::cout << "asking for a missing and an unterminated section" << std::endl;
    fs::path library = test::case_file("models/combined.lib");
    EXPECT_THROW(kit::section_text(library, "ff"), std::runtime_error);
    EXPECT_THROW(kit::section_text(library, "open"), std::runtime_error);
    EXPECT_THROW(kit::section_text(test::case_file("models/absent.lib"), "tt"), std::runtime_error);
}

TEST(Models, IncludeWithoutFileFails)
{
    std::cout << "reading an .include that names no file" << std::endl;
    try {
        kit::section_text(test::case_file("models/no_file.lib"), "tt");
        FAIL() << "an .include without a file was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("line 3"), std::string::npos) << error.what();
    }
}

TEST(Models, NetlistDevicesLeaveOutOwnSubcircuits)
{
    std::cout << "reading the devices of the toy cell and of hd inv_2" << std::endl;
    std::set<std::string> toy = kit::netlist_devices(test::case_file("models/toy_cell.spice"));
    EXPECT_EQ(toy, (std::set<std::string>{"toy_nfet", "toy_pfet"}));
    std::set<std::string> inverter = kit::netlist_devices(test::case_file("driver/sky130_fd_sc_hd__inv_2.spice"));
    EXPECT_EQ(inverter, (std::set<std::string>{"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}));
    EXPECT_THROW(kit::netlist_devices(test::case_file("models/absent.spice")), std::runtime_error);
}

TEST(Models, TrimmedSectionKeepsParametersAndUsedDevices)
{
    std::cout << "trimming the toy section to toy_nfet and toy_pfet" << std::endl;
    fs::path library = test::case_file("models/devices.lib");
    fs::path folder = library.parent_path().lexically_normal();
    std::string text = kit::section_text(library, "tt", {"toy_nfet", "toy_pfet"});
    EXPECT_NE(text.find(".param corner_factor=1"), std::string::npos) << text;
    EXPECT_NE(text.find((folder / "toy/params.spice").string()), std::string::npos) << text;
    EXPECT_NE(text.find((folder / "toy/nfet.spice").string()), std::string::npos) << text;
    EXPECT_NE(text.find((folder / "toy/corner.spice").string()), std::string::npos) << text;
    EXPECT_EQ(text.find("diode"), std::string::npos) << text;

    // a binned model name counts as its base name, and an unused device's file goes
    std::string binned = kit::section_text(library, "tt", {"toy_nmos"});
    EXPECT_NE(binned.find("toy/nfet.spice"), std::string::npos) << binned;
    EXPECT_EQ(binned.find("toy/corner.spice"), std::string::npos) << binned;
}

TEST(Models, DeviceThatNoFileDefinesFails)
{
    std::cout << "trimming the toy section to a device it lacks" << std::endl;
    try {
        kit::section_text(test::case_file("models/devices.lib"), "tt", {"toy_nfet", "toy_bjt"});
        FAIL() << "a missing device was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("toy_bjt"), std::string::npos) << error.what();
    }
}

TEST(Models, UnreadableIncludeFails)
{
    std::cout << "trimming a section whose include is missing" << std::endl;
    EXPECT_THROW(kit::section_text(test::case_file("models/combined.lib"), "tt", {"toy_nfet"}), std::runtime_error);
}

TEST(Models, KitCellFileSaysHowItWasMade)
{
    std::cout << "writing the kit's tt models for hd inv_2" << std::endl;
    fs::path path = test::cell_models("tt", test::case_file("driver/sky130_fd_sc_hd__inv_2.spice"));
    EXPECT_EQ(path.filename().string(), "tt__nfet_01v8__pfet_01v8_hvt.lib");
    std::string text = read(path);
    EXPECT_EQ(text.rfind("* generated by epoxy-seam from " + kit::device_models().string() +
                             ", section tt, for sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt",
                         0),
              0u)
        << text;
    EXPECT_NE(text.find("\n.lib tt\n"), std::string::npos);
    EXPECT_NE(text.find("\n.endl tt\n"), std::string::npos);
    EXPECT_NE(text.find("continuous/models_fet.spice"), std::string::npos);
    EXPECT_NE(text.find("continuous/parameters_fet_tt.spice"), std::string::npos);
    EXPECT_EQ(text.find("models_bjt"), std::string::npos);
    EXPECT_EQ(text.find(".lib ss"), std::string::npos);
    EXPECT_EQ(kit::models_line(path, "tt"), ".lib \"" + path.string() + "\" tt");
}
