// ngspice output and deck tests
#include <gtest/gtest.h>

#include "spice/deck.hpp"
#include "spice/output.hpp"

using namespace epoxy::spice;

TEST(Output, ReadsMeasurements)
{
    std::string log = "d_0                 =  4.893066e-11 targ=  1.989307e-10 trig=  1.500000e-10\n"
                      "q_1                 =  -1.82720e-14 from=  0.00000e+00 to=  1.00000e-09\n"
                      "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n";
    auto values = measurements(log);
    EXPECT_DOUBLE_EQ(require(values, "d_0", log), 4.893066e-11);
    EXPECT_DOUBLE_EQ(require(values, "q_1", log), -1.82720e-14);
    EXPECT_EQ(values.count("doing"), 0u);
}

TEST(Output, FailedMeasurementFailsWithNgspiceReason)
{
    std::string log = "Error: measure  d_3  trig(TRIG) : out of interval\n"
                      " meas tran d_3 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1 failed!\n";
    auto values = measurements(log);
    try {
        require(values, "d_3", log);
        FAIL() << "a failed measurement must throw";
    } catch (const RunFailed& failure) {
        EXPECT_NE(std::string(failure.what()).find("out of interval"), std::string::npos);
    }
}

TEST(Output, MissingMeasurementFails)
{
    EXPECT_THROW(require(measurements(""), "d_0", ""), RunFailed);
}

TEST(Output, GarbledValueIsNotRead)
{
    auto values = measurements("d_0 = nan\nd_1 = 1.2.3e\n");
    EXPECT_EQ(values.count("d_0"), 0u);
}

TEST(Deck, RendersFields)
{
    EXPECT_EQ(render("v1 {{node}} 0 {{level}}", {{"node", "a"}, {"level", "1.8"}}), "v1 a 0 1.8");
}

TEST(Deck, UnknownOrUnusedFieldFails)
{
    EXPECT_THROW(render("v1 {{node}} 0", {}), std::invalid_argument);
    EXPECT_THROW(render("v1 a 0", {{"node", "a"}}), std::invalid_argument);
    EXPECT_THROW(render("v1 {{node 0", {{"node", "a"}}), std::invalid_argument);
}

TEST(Deck, TemplatesAreFound)
{
    std::string text = read_template("arc");
    EXPECT_NE(text.find("{{runs}}"), std::string::npos);
}
