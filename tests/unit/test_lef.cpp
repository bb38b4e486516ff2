// LEF size reader tests
#include <gtest/gtest.h>

#include "kit/lef.hpp"
#include "kit_library.hpp"

namespace epoxy {
namespace {

TEST(Lef, ReadsToyMacros)
{
    const auto sizes = kit::read_lef_sizes(test::case_file("lef/toy.lef"));
    ASSERT_EQ(sizes.size(), 2u);
    EXPECT_DOUBLE_EQ(sizes.at("toy_inv_1").width, 1.5);
    EXPECT_DOUBLE_EQ(sizes.at("toy_inv_1").height, 3.0);
    EXPECT_DOUBLE_EQ(sizes.at("toy_nand2_2").area(), 7.5);
    EXPECT_EQ(sizes.count("toysite"), 0u);
    EXPECT_EQ(sizes.count("toyProperty"), 0u);
}

TEST(Lef, GarbledSizeGivesLine)
{
    try {
        kit::read_lef_sizes(test::case_file("lef/garbled.lef"));
        FAIL() << "garbled SIZE was accepted";
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("garbled.lef:8:"), std::string::npos) << message;
        EXPECT_NE(message.find("toy_nand2_2"), std::string::npos) << message;
    }
    EXPECT_THROW(kit::read_lef_sizes(test::case_file("lef/absent.lef")), std::runtime_error);
}

TEST(Lef, HdInverterAreaMatchesKit)
{
    const auto sizes = kit::read_lef_sizes(kit::kit("sky130_fd_sc_hd").lef());
    const kit::MacroSize& inverter = sizes.at("sky130_fd_sc_hd__inv_2");
    EXPECT_DOUBLE_EQ(inverter.width, 1.38);
    EXPECT_DOUBLE_EQ(inverter.height, 2.72);
    EXPECT_DOUBLE_EQ(inverter.area(), 1.38 * 2.72);

    // compare with the area the kit Liberty gives
    const liberty::Group& library = test::kit_library("sky130_fd_sc_hd", "tt_025C_1v80");
    EXPECT_NEAR(inverter.area(), library.child("cell", "sky130_fd_sc_hd__inv_2")->number("area"), 1e-9);
    EXPECT_EQ(sizes.size(), 437u);
}

TEST(Lef, HdllMergedLefSkipsPropertyDefinitions)
{
    const auto sizes = kit::read_lef_sizes(kit::kit("sky130_fd_sc_hdll").lef());
    EXPECT_EQ(sizes.size(), 332u);
    EXPECT_EQ(sizes.count("maskLayoutSubType"), 0u);
    EXPECT_GT(sizes.at("sky130_fd_sc_hdll__inv_2").area(), 0.0);
}

}
}
