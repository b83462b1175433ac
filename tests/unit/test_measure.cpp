// ngspice measure parsing
#include "characterise/measure.h"

#include <gtest/gtest.h>

using namespace esker::characterise;

namespace {

const char* good_log =
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
    "p00000_d1           =  4.561470e-11 targ=  1.980000e-10 trig=  1.500000e-10\n"
    "p00000_s1           =  3.015458e-11 targ=  2.095570e-10 trig=  1.794025e-10\n"
    "leak_s0 = 6.890000e-12\n";

std::string message_of(const std::string& log, const std::vector<std::string>& names) {
    try {
        require_measures(log, names, "build/char/hd/tt/inv_2/round0/deck.sp");
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(Measures, ReadsExpectedNames) {
    auto values = require_measures(good_log, {"p00000_d1", "P00000_S1", "leak_s0"}, "deck.sp");
    EXPECT_DOUBLE_EQ(values.at("p00000_d1"), 4.561470e-11);
    EXPECT_DOUBLE_EQ(values.at("p00000_s1"), 3.015458e-11);
    EXPECT_DOUBLE_EQ(values.at("leak_s0"), 6.89e-12);
}

TEST(Measures, FailedMeasureNamesDeckAndMeasure) {
    std::string log = std::string(good_log) +
                      "Error: measure  p00001_d2  trig : out of interval\n"
                      " meas tran p00001_d2 trig v(in_a) val=0.9 fall=1 failed!\n";
    std::string message = message_of(log, {"p00000_d1", "p00001_d2"});
    EXPECT_NE(message.find("round0/deck.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("p00001_d2 failed"), std::string::npos) << message;
}

TEST(Measures, MissingMeasureFails) {
    std::string message = message_of(good_log, {"p00000_d1", "p00000_e1"});
    EXPECT_NE(message.find("p00000_e1 is missing"), std::string::npos) << message;
}

TEST(Measures, GarbledNumberFails) {
    std::string log = "p00000_d1 = 4.56.1e-11 targ= 1e-10\n";
    EXPECT_NE(message_of(log, {"p00000_d1"}).find("no number"), std::string::npos);
    EXPECT_NE(message_of("p00000_d1 = nan\n", {"p00000_d1"}).find("no number"), std::string::npos);
    EXPECT_NE(message_of("p00000_d1 =\n", {"p00000_d1"}).find("no number"), std::string::npos);
    EXPECT_NE(message_of("p00000_d1 = failed\n", {"p00000_d1"}).find("failed"), std::string::npos);
}

TEST(Measures, RepeatedMeasureFails) {
    std::string log = "p00000_d1 = 1e-11\np00000_d1 = 2e-11\n";
    EXPECT_NE(message_of(log, {"p00000_d1"}).find("twice"), std::string::npos);
}

TEST(Measures, EmptyLogFails) {
    EXPECT_THROW(require_measures("", {"p00000_d1"}, "deck.sp"), std::runtime_error);
}

TEST(Numbers, WholeTokenOnly) {
    double value = 0.0;
    EXPECT_TRUE(parse_number("1.90944E-11", value));
    EXPECT_DOUBLE_EQ(value, 1.90944e-11);
    EXPECT_FALSE(parse_number("1.9e-11s", value));
    EXPECT_FALSE(parse_number("", value));
    EXPECT_FALSE(parse_number("inf", value));
}
