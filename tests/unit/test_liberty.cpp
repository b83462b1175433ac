// Liberty reader and writer tests
#include "timing/liberty.h"

#include "scratch_dir.h"

#include <gtest/gtest.h>
#include <zlib.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>

namespace fs = std::filesystem;
using namespace esker::timing;

namespace {

void write_text(const std::string& path, const std::string& text) {
    std::ofstream file(path, std::ios::binary);
    file << text;
    ASSERT_TRUE(file.good()) << "cannot write " << path;
}

void write_gzip(const std::string& path, const std::string& text) {
    gzFile file = gzopen(path.c_str(), "wb");
    ASSERT_NE(file, nullptr) << "cannot open " << path;
    ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())),
              static_cast<int>(text.size()));
    ASSERT_EQ(gzclose(file), Z_OK);
}

std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        std::cout << "  error: " << error.what() << '\n';
        return error.what();
    }
    return {};
}

bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

// Equal within the rounding of a 7-digit number
::testing::AssertionResult near7(double expected, double actual) {
    const double tolerance = 5e-7 * std::max(std::fabs(expected), std::fabs(actual)) + 1e-15;
    if (std::fabs(expected - actual) <= tolerance)
        return ::testing::AssertionSuccess();
    return ::testing::AssertionFailure() << actual << " differs from " << expected;
}

void expect_same_groups(const Group& a, const Group& b) {
    EXPECT_EQ(a.type, b.type);
    EXPECT_EQ(a.names, b.names);
    EXPECT_EQ(a.line, b.line);
    ASSERT_EQ(a.attributes.size(), b.attributes.size()) << "in " << a.type;
    for (std::size_t i = 0; i < a.attributes.size(); ++i) {
        EXPECT_EQ(a.attributes[i].name, b.attributes[i].name);
        EXPECT_EQ(a.attributes[i].values, b.attributes[i].values);
        EXPECT_EQ(a.attributes[i].complex, b.attributes[i].complex);
        EXPECT_EQ(a.attributes[i].line, b.attributes[i].line);
    }
    ASSERT_EQ(a.groups.size(), b.groups.size()) << "in " << a.type;
    for (std::size_t i = 0; i < a.groups.size(); ++i)
        expect_same_groups(a.groups[i], b.groups[i]);
}

void expect_same_table(const Table& expected, const Table& actual, const std::string& what) {
    SCOPED_TRACE(what);
    ASSERT_EQ(expected.index1.size(), actual.index1.size());
    ASSERT_EQ(expected.index2.size(), actual.index2.size());
    ASSERT_EQ(expected.values.rows(), actual.values.rows());
    ASSERT_EQ(expected.values.cols(), actual.values.cols());
    for (std::size_t i = 0; i < expected.index1.size(); ++i)
        EXPECT_TRUE(near7(expected.index1[i], actual.index1[i])) << "index_1 " << i;
    for (std::size_t j = 0; j < expected.index2.size(); ++j)
        EXPECT_TRUE(near7(expected.index2[j], actual.index2[j])) << "index_2 " << j;
    for (Eigen::Index i = 0; i < expected.values.rows(); ++i)
        for (Eigen::Index j = 0; j < expected.values.cols(); ++j)
            EXPECT_TRUE(near7(expected.values(i, j), actual.values(i, j))) << "value " << i << ", " << j;
}

void expect_same_library(const Library& expected, const Library& actual);

std::string pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    return root != nullptr && *root != '\0' ? root : "/opt/pdk";
}

std::string hd_tt_path() {
    return pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

std::string hdll_tt_path() {
    return pdk_root() + "/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz";
}

Library read_kit(const std::string& path) {
    std::cout << "  reading " << path << '\n';
    if (!fs::exists(path))
        throw std::runtime_error("kit file " + path + " is missing");
    return read_library_file(path);
}

// Small library that uses every construct the parser knows
const char* const sample_text = R"lib(/* sample library
   for the parser */
library (sample) {
  define (extra_flag, cell, string) ;
  technology ("cmos") ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  slew_derate_from_library : 0.5 ;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2, 3") ;
  }
  cell (sample_inv) {
    area : 2.5 ;
    extra_flag : "kept but not used" ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "(!A)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_2x3) {
          index_1 ("0.01, \
0.5") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.011, 0.021, 0.12", \
                  "0.052, 0.068, 0.19") ;
        }
      }
    }
  }
}
)lib";

}  // namespace

// Parser

TEST(LibertyParser, ReadsEveryConstruct) {
    const Group library = parse_liberty_text(sample_text, "sample.lib");
    EXPECT_EQ(library.type, "library");
    EXPECT_EQ(library.names, std::vector<std::string>{"sample"});
    EXPECT_EQ(library.line, 3);

    const Attribute* define = library.attribute("define");
    ASSERT_NE(define, nullptr);
    EXPECT_TRUE(define->complex);
    EXPECT_EQ(define->values, (std::vector<std::string>{"extra_flag", "cell", "string"}));

    const Attribute* time = library.attribute("time_unit");
    ASSERT_NE(time, nullptr);
    EXPECT_FALSE(time->complex);
    EXPECT_EQ(time->values, std::vector<std::string>{"1ns"});

    const auto cells = library.children("cell");
    ASSERT_EQ(cells.size(), 1u);
    const auto pins = cells[0]->children("pin");
    ASSERT_EQ(pins.size(), 2u);
    const Group* rise = pins[1]->children("timing")[0]->children("cell_rise")[0];
    EXPECT_EQ(rise->line, 29);
    EXPECT_EQ(rise->attribute("index_1")->values, std::vector<std::string>{"0.01, 0.5"});
    EXPECT_EQ(rise->attribute("values")->values,
              (std::vector<std::string>{"0.011, 0.021, 0.12", "0.052, 0.068, 0.19"}));
    EXPECT_EQ(rise->attribute("values")->line, 33);
    EXPECT_EQ(pins[1]->attribute("function")->values, std::vector<std::string>{"(!A)"});

    const Library model = read_library(library, "sample.lib");
    const Table& table = model.cells.at(0).pin("Y")->timing.at(0).tables.at("cell_rise");
    EXPECT_DOUBLE_EQ(table.values(1, 2), 0.19);
    EXPECT_DOUBLE_EQ(table.index1[1], 0.5);
    EXPECT_DOUBLE_EQ(model.conventions.slew_derate, 0.5);
}

TEST(LibertyParser, GarbledGroupNamesFileAndLine) {
    ScratchDir scratch("esker_liberty");
    const std::string path = scratch.file("garbled.lib");
    write_text(path,
               "library (garbled) {\n"
               "  cell (broken) {\n"
               "    area : 1 ;\n"
               "    pin (A { direction : input ; }\n"
               "  }\n"
               "}\n");

    const std::string message = error_of([&] { parse_liberty_file(path); });
    EXPECT_TRUE(contains(message, path + ":4:")) << message;
}

TEST(LibertyParser, UnclosedGroupFails) {
    const std::string message = error_of([] {
        parse_liberty_text("library (open) {\n  cell (a) {\n    area : 1 ;\n  }\n", "open.lib");
    });
    EXPECT_TRUE(contains(message, "open.lib:1:")) << message;
}

TEST(LibertyParser, TwoAttributesOnOneLineNeedSemicolon) {
    const std::string message = error_of([] {
        parse_liberty_text("library (x) {\n  area : 1 time_unit : \"1ns\" ;\n}\n", "joined.lib");
    });
    EXPECT_TRUE(contains(message, "joined.lib:2:")) << message;
}

TEST(LibertyParser, UnclosedCommentFails) {
    const std::string message = error_of([] {
        parse_liberty_text("library (x) {\n  /* never closed\n}\n", "comment.lib");
    });
    EXPECT_TRUE(contains(message, "comment.lib:2:")) << message;
}

TEST(LibertyParser, EmptyTextFails) {
    EXPECT_THROW(parse_liberty_text("/* nothing */\n", "empty.lib"), std::runtime_error);
}

TEST(LibertyParser, MissingFileFails) {
    ScratchDir scratch("esker_liberty");
    const std::string path = scratch.file("nokit.lib");
    const std::string message = error_of([&] { parse_liberty_file(path); });
    EXPECT_TRUE(contains(message, path)) << message;
    EXPECT_THROW(read_library_file(path), std::runtime_error);
}

TEST(LibertyParser, GzipReadsSameAsPlain) {
    ScratchDir scratch("esker_liberty");
    const std::string plain = scratch.file("sample.lib");
    const std::string packed = scratch.file("sample.lib.gz");
    write_text(plain, sample_text);
    write_gzip(packed, sample_text);

    // Check the packed file really is compressed
    std::ifstream raw(packed, std::ios::binary);
    unsigned char magic[2] = {0, 0};
    raw.read(reinterpret_cast<char*>(magic), 2);
    ASSERT_EQ(magic[0], 0x1f);
    ASSERT_EQ(magic[1], 0x8b);

    const Group from_plain = parse_liberty_file(plain);
    const Group from_packed = parse_liberty_file(packed);
    expect_same_groups(from_plain, from_packed);
    expect_same_library(read_library(from_plain, plain), read_library(from_packed, packed));
}

// Reader

TEST(LibertyReader, ConvertsUnits) {
    const char* text = R"lib(library (units) {
  time_unit : "1ps" ;
  capacitive_load_unit (1, ff) ;
  leakage_power_unit : "1pW" ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  cell (c) {
    cell_leakage_power : 2500 ;
    leakage_power () { when : "A" ; value : 1500 ; }
    pin (A) { direction : input ; capacitance : 4.5 ; max_transition : 1500 ; }
    pin (Y) {
      direction : output ;
      max_capacitance : 200 ;
      timing () {
        related_pin : "A" ;
        cell_fall (delay_2x2) {
          index_1 ("10, 500") ;
          index_2 ("1, 30") ;
          values ("12, 40", "80, 130") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (scalar) { values ("3") ; }
      }
    }
  }
})lib";
    const Library library = read_library(parse_liberty_text(text, "units.lib"), "units.lib");
    const Cell& cell = library.cells.at(0);
    EXPECT_DOUBLE_EQ(*cell.cell_leakage_power, 2.5);
    EXPECT_DOUBLE_EQ(cell.leakage.at(0).value, 1.5);
    EXPECT_DOUBLE_EQ(*cell.pin("A")->capacitance, 0.0045);
    EXPECT_DOUBLE_EQ(*cell.pin("A")->max_transition, 1.5);
    EXPECT_DOUBLE_EQ(*cell.pin("Y")->max_capacitance, 0.2);

    const Table& table = cell.pin("Y")->timing.at(0).tables.at("cell_fall");
    EXPECT_DOUBLE_EQ(table.index1[0], 0.01);
    EXPECT_DOUBLE_EQ(table.index1[1], 0.5);
    EXPECT_DOUBLE_EQ(table.index2[0], 0.001);
    EXPECT_DOUBLE_EQ(table.index2[1], 0.03);
    EXPECT_DOUBLE_EQ(table.values(1, 0), 0.08);

    // fF times V squared is fJ, stored as pJ
    EXPECT_DOUBLE_EQ(*cell.pin("Y")->internal_power.at(0).rise_scalar, 0.003);
}

TEST(LibertyReader, UnknownUnitFails) {
    const std::string message = error_of([] {
        read_library(parse_liberty_text("library (u) {\n  time_unit : \"1furlong\" ;\n}\n", "unit.lib"),
                     "unit.lib");
    });
    EXPECT_TRUE(contains(message, "unit.lib:2:")) << message;
}

TEST(LibertyReader, IndicesFromTemplate) {
    const char* text = R"lib(library (t) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.4") ;
    index_2 ("0.002, 0.02") ;
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("0.001, 0.01, 0.1") ;
    index_2 ("0.05, 0.5") ;
  }
  cell (c) {
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_2x2) { values ("1, 2", "3, 4") ; }
        cell_fall (delay_2x2) { index_2 ("0.005, 0.05") ; values ("1, 2", "3, 4") ; }
        rise_transition (load_first) { values ("1, 2", "3, 4", "5, 6") ; }
      }
    }
  }
})lib";
    const Library library = read_library(parse_liberty_text(text, "template.lib"), "template.lib");
    const TimingArc& arc = library.cells.at(0).pin("Y")->timing.at(0);

    const Table& rise = arc.tables.at("cell_rise");
    EXPECT_EQ(rise.index1, (std::vector<double>{0.1, 0.4}));
    EXPECT_EQ(rise.index2, (std::vector<double>{0.002, 0.02}));

    const Table& fall = arc.tables.at("cell_fall");
    EXPECT_EQ(fall.index1, (std::vector<double>{0.1, 0.4}));
    EXPECT_EQ(fall.index2, (std::vector<double>{0.005, 0.05}));

    // A template indexed by load first is turned so index_1 is the slew
    const Table& turned = arc.tables.at("rise_transition");
    EXPECT_EQ(turned.index1, (std::vector<double>{0.05, 0.5}));
    EXPECT_EQ(turned.index2, (std::vector<double>{0.001, 0.01, 0.1}));
    ASSERT_EQ(turned.values.rows(), 2);
    ASSERT_EQ(turned.values.cols(), 3);
    EXPECT_DOUBLE_EQ(turned.values(0, 2), 5.0);
    EXPECT_DOUBLE_EQ(turned.values(1, 0), 2.0);
}

TEST(LibertyReader, MismatchedValuesNameFileAndLine) {
    const char* text = R"lib(library (bad) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  cell (c) {
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.4") ;
          index_2 ("0.002, 0.02") ;
          values ("1, 2", "3") ;
        }
      }
    }
  }
})lib";
    const std::string message = error_of([&] {
        read_library(parse_liberty_text(text, "short.lib"), "short.lib");
    });
    EXPECT_TRUE(contains(message, "short.lib:16:")) << message;
}

TEST(LibertyReader, DecreasingIndexNamesFileAndLine) {
    const char* text = R"lib(library (bad) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  cell (c) {
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_2x2) {
          index_1 ("0.4, 0.1") ;
          index_2 ("0.002, 0.02") ;
          values ("1, 2", "3, 4") ;
        }
      }
    }
  }
})lib";
    const std::string message = error_of([&] {
        read_library(parse_liberty_text(text, "order.lib"), "order.lib");
    });
    EXPECT_TRUE(contains(message, "order.lib:13:")) << message;
}

TEST(LibertyReader, GarbledNumberFails) {
    const std::string message = error_of([] {
        read_library(parse_liberty_text("library (n) {\n  cell (c) {\n    area : 1.2.3 ;\n  }\n}\n", "number.lib"),
                     "number.lib");
    });
    EXPECT_TRUE(contains(message, "number.lib:3:")) << message;
}

// Writer

namespace {

// 3x4 table with corners that all differ, values given past 7 digits
Table writer_table(double scale) {
    Table table;
    table.index1 = {0.0123456789, 0.0987654321, 0.456789123};
    table.index2 = {0.00051234567, 0.0034567891, 0.0212345678, 0.123456789};
    table.values.resize(3, 4);
    table.values << 0.0111111111, 0.0234567891, 0.0598765432, 0.301234567,
                    0.0256789123, 0.0391234567, 0.0798765431, 0.334567891,
                    0.0812345678, 0.0987654329, 0.146789123, 0.412345678;
    table.values *= scale;
    return table;
}

Library writer_library() {
    Library library;
    library.name = "esker_test__tt_025C_1v80";
    library.header_comment = {"esker-pi round-trip sample", "", "second paragraph"};
    library.operating_conditions = "tt_025C_1v80";
    library.process = 1.0;
    library.temperature = 25.0;
    library.voltage = 1.8;

    // Give every threshold its own value so a swap shows
    Conventions& c = library.conventions;
    c.input_threshold_rise = 48.0;
    c.input_threshold_fall = 52.0;
    c.output_threshold_rise = 47.0;
    c.output_threshold_fall = 53.0;
    c.slew_lower_rise = 10.0;
    c.slew_lower_fall = 30.0;
    c.slew_upper_rise = 90.0;
    c.slew_upper_fall = 70.0;
    c.slew_derate = 0.75;

    Cell cell;
    cell.name = "test_ebuf";
    cell.area = 8.75712345;
    cell.pg_pins = {{"VGND", "primary_ground", "VGND"},
                    {"VNB", "pwell", "VNB"},
                    {"VPB", "nwell", "VPB"},
                    {"VPWR", "primary_power", "VPWR"}};
    cell.leakage = {{"A&!TE_B", 0.0123456789}, {"!A&TE_B", 0.00234567891}};
    cell.cell_leakage_power = 0.00734567891;

    Pin a;
    a.name = "A";
    a.direction = "input";
    a.capacitance = 0.00245678912;
    a.rise_capacitance = 0.00256789123;
    a.fall_capacitance = 0.00234567891;
    a.max_transition = 1.5;
    InternalPower input_power;
    input_power.rise_scalar = 0.00123456789;
    input_power.fall_scalar = -0.000456789123;
    a.internal_power.push_back(input_power);

    Pin enable;
    enable.name = "TE_B";
    enable.direction = "input";
    enable.capacitance = 0.00345678912;
    enable.rise_capacitance = 0.00312345678;
    enable.fall_capacitance = 0.00378912345;

    Pin z;
    z.name = "Z";
    z.direction = "output";
    z.function = "(A)";
    z.three_state = "(TE_B)";
    z.capacitance = 0.00275412345;
    z.max_capacitance = 0.171234567;
    z.max_transition = 1.50123456;

    TimingArc data;
    data.related_pin = "A";
    data.timing_sense = "positive_unate";
    data.tables["cell_rise"] = writer_table(1.0);
    data.tables["cell_fall"] = writer_table(0.9);
    data.tables["rise_transition"] = writer_table(1.3);
    data.tables["fall_transition"] = writer_table(1.1);
    z.timing.push_back(data);

    TimingArc enabling;
    enabling.related_pin = "TE_B";
    enabling.timing_sense = "negative_unate";
    enabling.timing_type = "three_state_enable";
    enabling.when = "A";
    enabling.tables["cell_rise"] = writer_table(1.7);
    enabling.tables["rise_transition"] = writer_table(1.9);
    z.timing.push_back(enabling);

    InternalPower output_power;
    output_power.related_pin = "A";
    output_power.when = "!TE_B";
    output_power.rise_power = writer_table(0.1);
    output_power.fall_power = writer_table(-0.05);
    z.internal_power.push_back(output_power);

    cell.pins = {a, enable, z};
    library.cells.push_back(cell);
    return library;
}

void expect_same_optional(const std::optional<double>& expected, const std::optional<double>& actual,
                          const std::string& what) {
    ASSERT_EQ(expected.has_value(), actual.has_value()) << what;
    if (expected) {
        EXPECT_TRUE(near7(*expected, *actual)) << what;
    }
}

void expect_same_library(const Library& expected, const Library& actual) {
    EXPECT_EQ(expected.name, actual.name);
    EXPECT_EQ(expected.operating_conditions, actual.operating_conditions);
    EXPECT_TRUE(near7(expected.process, actual.process));
    EXPECT_TRUE(near7(expected.temperature, actual.temperature));
    EXPECT_TRUE(near7(expected.voltage, actual.voltage));

    const Conventions& a = expected.conventions;
    const Conventions& b = actual.conventions;
    EXPECT_TRUE(near7(a.input_threshold_rise, b.input_threshold_rise)) << "input rise";
    EXPECT_TRUE(near7(a.input_threshold_fall, b.input_threshold_fall)) << "input fall";
    EXPECT_TRUE(near7(a.output_threshold_rise, b.output_threshold_rise)) << "output rise";
    EXPECT_TRUE(near7(a.output_threshold_fall, b.output_threshold_fall)) << "output fall";
    EXPECT_TRUE(near7(a.slew_lower_rise, b.slew_lower_rise)) << "slew lower rise";
    EXPECT_TRUE(near7(a.slew_lower_fall, b.slew_lower_fall)) << "slew lower fall";
    EXPECT_TRUE(near7(a.slew_upper_rise, b.slew_upper_rise)) << "slew upper rise";
    EXPECT_TRUE(near7(a.slew_upper_fall, b.slew_upper_fall)) << "slew upper fall";
    EXPECT_TRUE(near7(a.slew_derate, b.slew_derate)) << "slew derate";

    ASSERT_EQ(expected.cells.size(), actual.cells.size());
    for (std::size_t c = 0; c < expected.cells.size(); ++c) {
        const Cell& x = expected.cells[c];
        const Cell& y = actual.cells[c];
        SCOPED_TRACE("cell " + x.name);
        EXPECT_EQ(x.name, y.name);
        EXPECT_TRUE(near7(x.area, y.area));
        expect_same_optional(x.cell_leakage_power, y.cell_leakage_power, "cell_leakage_power");

        ASSERT_EQ(x.pg_pins.size(), y.pg_pins.size());
        for (std::size_t i = 0; i < x.pg_pins.size(); ++i) {
            EXPECT_EQ(x.pg_pins[i].name, y.pg_pins[i].name);
            EXPECT_EQ(x.pg_pins[i].pg_type, y.pg_pins[i].pg_type);
            EXPECT_EQ(x.pg_pins[i].voltage_name, y.pg_pins[i].voltage_name);
        }

        ASSERT_EQ(x.leakage.size(), y.leakage.size());
        for (std::size_t i = 0; i < x.leakage.size(); ++i) {
            EXPECT_EQ(x.leakage[i].when, y.leakage[i].when);
            EXPECT_TRUE(near7(x.leakage[i].value, y.leakage[i].value));
        }

        ASSERT_EQ(x.pins.size(), y.pins.size());
        for (std::size_t p = 0; p < x.pins.size(); ++p) {
            const Pin& m = x.pins[p];
            const Pin& n = y.pins[p];
            SCOPED_TRACE("pin " + m.name);
            EXPECT_EQ(m.name, n.name);
            EXPECT_EQ(m.direction, n.direction);
            EXPECT_EQ(m.function, n.function);
            EXPECT_EQ(m.three_state, n.three_state);
            EXPECT_EQ(m.related_power_pin, n.related_power_pin);
            EXPECT_EQ(m.related_ground_pin, n.related_ground_pin);
            expect_same_optional(m.capacitance, n.capacitance, "capacitance");
            expect_same_optional(m.rise_capacitance, n.rise_capacitance, "rise_capacitance");
            expect_same_optional(m.fall_capacitance, n.fall_capacitance, "fall_capacitance");
            expect_same_optional(m.max_capacitance, n.max_capacitance, "max_capacitance");
            expect_same_optional(m.max_transition, n.max_transition, "max_transition");

            ASSERT_EQ(m.timing.size(), n.timing.size());
            for (std::size_t t = 0; t < m.timing.size(); ++t) {
                const TimingArc& u = m.timing[t];
                const TimingArc& v = n.timing[t];
                EXPECT_EQ(u.related_pin, v.related_pin);
                EXPECT_EQ(u.timing_sense, v.timing_sense);
                EXPECT_EQ(u.timing_type, v.timing_type);
                EXPECT_EQ(u.when, v.when);
                ASSERT_EQ(u.tables.size(), v.tables.size());
                for (const auto& [name, table] : u.tables) {
                    ASSERT_EQ(v.tables.count(name), 1u) << name;
                    expect_same_table(table, v.tables.at(name), u.related_pin + " " + name);
                }
            }

            ASSERT_EQ(m.internal_power.size(), n.internal_power.size());
            for (std::size_t k = 0; k < m.internal_power.size(); ++k) {
                const InternalPower& u = m.internal_power[k];
                const InternalPower& v = n.internal_power[k];
                EXPECT_EQ(u.related_pin, v.related_pin);
                EXPECT_EQ(u.when, v.when);
                expect_same_optional(u.rise_scalar, v.rise_scalar, "rise_power scalar");
                expect_same_optional(u.fall_scalar, v.fall_scalar, "fall_power scalar");
                ASSERT_EQ(u.rise_power.has_value(), v.rise_power.has_value());
                ASSERT_EQ(u.fall_power.has_value(), v.fall_power.has_value());
                if (u.rise_power) {
                    expect_same_table(*u.rise_power, *v.rise_power, "rise_power");
                }
                if (u.fall_power) {
                    expect_same_table(*u.fall_power, *v.fall_power, "fall_power");
                }
            }
        }
    }
}

}  // namespace

TEST(LibertyWriter, RoundTripKeepsEveryField) {
    const Library original = writer_library();
    const std::string text = write_library(original);
    std::cout << "  wrote " << text.size() << " bytes\n";

    const Library again = read_library(parse_liberty_text(text, "written.lib"), "written.lib");
    expect_same_library(original, again);
}

TEST(LibertyWriter, RoundTripLookupsMatch) {
    const Library original = writer_library();
    const Library again =
        read_library(parse_liberty_text(write_library(original), "written.lib"), "written.lib");
    const TimingArc& before = original.cells[0].pin("Z")->timing[0];
    const TimingArc& after = again.cells.at(0).pin("Z")->timing.at(0);

    // Off the grid in both axes, then inside the last interval of both
    const std::pair<double, double> points[] = {{0.05, 0.01}, {0.3, 0.08}};
    for (const auto& [slew, load] : points) {
        for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
            const Lookup x = lookup_arc(original.conventions, before, name, slew, load);
            const Lookup y = lookup_arc(again.conventions, after, name, slew, load);
            std::cout << "  " << name << " at " << slew << " ns, " << load << " pF: " << x.value
                      << " then " << y.value << '\n';
            EXPECT_NEAR(x.value, y.value, 1e-6 * std::fabs(x.value)) << name;
            EXPECT_FALSE(x.extrapolated);
            EXPECT_FALSE(y.extrapolated);
        }
    }
}

TEST(LibertyWriter, RiseAndFallCapacitanceKeepTheirPlaces) {
    const Library again =
        read_library(parse_liberty_text(write_library(writer_library()), "written.lib"), "written.lib");

    // A has rise above fall, TE_B the other way round
    const Pin* a = again.cells.at(0).pin("A");
    ASSERT_NE(a, nullptr);
    EXPECT_TRUE(near7(0.00256789123, a->rise_capacitance.value_or(0.0)));
    EXPECT_TRUE(near7(0.00234567891, a->fall_capacitance.value_or(0.0)));

    const Pin* enable = again.cells.at(0).pin("TE_B");
    ASSERT_NE(enable, nullptr);
    EXPECT_TRUE(near7(0.00312345678, enable->rise_capacitance.value_or(0.0)));
    EXPECT_TRUE(near7(0.00378912345, enable->fall_capacitance.value_or(0.0)));
}

TEST(LibertyWriter, OutputIsStable) {
    const Library library = writer_library();
    const std::string first = write_library(library);
    const std::string second = write_library(library);
    EXPECT_EQ(first, second);

    // Rewrite what was read back
    const Library again = read_library(parse_liberty_text(first, "written.lib"), "written.lib");
    Library reread = again;
    reread.header_comment = library.header_comment;
    EXPECT_EQ(write_library(reread), first);

    EXPECT_EQ(first.rfind("/*\n esker-pi round-trip sample\n", 0), 0u) << first.substr(0, 80);
    EXPECT_TRUE(contains(first, "\n*/\nlibrary (\"esker_test__tt_025C_1v80\") {\n"));
    EXPECT_TRUE(contains(first, "slew_derate_from_library : 0.75 ;"));
    EXPECT_TRUE(contains(first, "capacitive_load_unit (1, pf) ;"));
    EXPECT_TRUE(contains(first, "0.01234568, 0.09876543, 0.4567891"));
}

TEST(LibertyWriter, FileRoundTrip) {
    ScratchDir scratch("esker_liberty");
    const std::string path = scratch.file("esker_test.lib");
    const Library original = writer_library();
    write_library_file(original, path);
    expect_same_library(original, read_library_file(path));
}

TEST(LibertyWriter, RejectsBadTable) {
    Library library = writer_library();
    library.cells[0].pins[2].timing[0].tables["cell_fall"].values.conservativeResize(3, 3);
    const std::string message = error_of([&] { write_library(library); });
    EXPECT_TRUE(contains(message, "cell_fall")) << message;
}

TEST(LibertyWriter, UnwritablePathFails) {
    ScratchDir scratch("esker_liberty");
    EXPECT_THROW(write_library_file(writer_library(), scratch.file("nokit/missing/folder.lib")),
                 std::runtime_error);
}

// Kit libraries

TEST(LibertyKit, HdTtConventions) {
    const Library library = read_kit(hd_tt_path());
    const Conventions& c = library.conventions;
    EXPECT_DOUBLE_EQ(c.slew_derate, 1.0);
    EXPECT_DOUBLE_EQ(c.slew_lower_rise, 20.0);
    EXPECT_DOUBLE_EQ(c.slew_lower_fall, 20.0);
    EXPECT_DOUBLE_EQ(c.slew_upper_rise, 80.0);
    EXPECT_DOUBLE_EQ(c.slew_upper_fall, 80.0);
    EXPECT_DOUBLE_EQ(c.input_threshold_rise, 50.0);
    EXPECT_DOUBLE_EQ(c.output_threshold_fall, 50.0);
    EXPECT_EQ(library.operating_conditions, "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(library.voltage, 1.8);
    EXPECT_DOUBLE_EQ(library.temperature, 25.0);
}

TEST(LibertyKit, HdInv2HasOneNegativeUnateArc) {
    const Library library = read_kit(hd_tt_path());
    const Cell* cell = library.cell("sky130_fd_sc_hd__inv_2");
    ASSERT_NE(cell, nullptr);
    const Pin* y = cell->pin("Y");
    ASSERT_NE(y, nullptr);
    ASSERT_EQ(y->timing.size(), 1u);

    const TimingArc& arc = y->timing[0];
    EXPECT_EQ(arc.related_pin, "A");
    EXPECT_EQ(arc.timing_sense, "negative_unate");
    EXPECT_EQ(arc.timing_type, "combinational");
    ASSERT_EQ(arc.tables.size(), 4u);
    for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        ASSERT_EQ(arc.tables.count(name), 1u) << name;
        const Table& table = arc.tables.at(name);
        EXPECT_EQ(table.index1.size(), 7u) << name;
        EXPECT_EQ(table.index2.size(), 7u) << name;
        EXPECT_EQ(table.values.rows(), 7) << name;
        EXPECT_EQ(table.values.cols(), 7) << name;
    }
}

TEST(LibertyKit, HdllTtDerate) {
    const Library library = read_kit(hdll_tt_path());
    EXPECT_DOUBLE_EQ(library.conventions.slew_derate, 0.75);
    EXPECT_DOUBLE_EQ(library.conventions.slew_lower_rise, 20.0);
    EXPECT_DOUBLE_EQ(library.conventions.slew_upper_fall, 80.0);
}

TEST(LibertyKit, HdllInv2RiseAtRealSlew) {
    const Library library = read_kit(hdll_tt_path());
    const Cell* cell = library.cell("sky130_fd_sc_hdll__inv_2");
    ASSERT_NE(cell, nullptr);
    const Pin* y = cell->pin("Y");
    ASSERT_NE(y, nullptr);
    ASSERT_EQ(y->timing.size(), 1u);
    const TimingArc& arc = y->timing[0];

    // The kit derates slews by 0.75, so a real 0.5 ns input slew is index
    // 0.5 / 0.75 = 0.66667 ns, inside the last interval 0.650743 to 1.5 ns.
    // The load 0.0296793 pF is a grid column, where the kit holds 0.3424381 ns
    // at 0.650743 and 0.5570883 ns at 1.5:
    //   0.3424381 + (0.66667 - 0.650743) / (1.5 - 0.650743) (0.5570883 - 0.3424381)
    //   = 0.3424381 + 0.018750 x 0.2146502 = 0.346463 ns
    // Index 0.5 instead falls between 0.282311 (0.2163718) and 0.650743:
    //   0.2163718 + 0.590853 x 0.1260663 = 0.290859 ns
    const Lookup derated = lookup_arc(library.conventions, arc, "cell_rise", 0.5, 0.0296793);
    const Lookup raw = lookup(arc.tables.at("cell_rise"), 0.5, 0.0296793);
    std::cout << "  cell_rise at a real 0.5 ns slew: " << derated.value << " ns, at index 0.5: "
              << raw.value << " ns\n";

    EXPECT_NEAR(derated.value, 0.346, 0.001);
    EXPECT_FALSE(derated.extrapolated);
    EXPECT_NEAR(raw.value, 0.291, 0.001);
}

TEST(LibertyKit, HdllTransitionComesBackAsRealSlew) {
    const Library library = read_kit(hdll_tt_path());
    const TimingArc& arc = library.cell("sky130_fd_sc_hdll__inv_2")->pin("Y")->timing.at(0);

    // The table holds derated slews, so the real slew is 0.75 of the lookup
    const double index = slew_index(library.conventions, 0.5);
    const Lookup table_value = lookup(arc.tables.at("rise_transition"), index, 0.0296793);
    const Lookup real = lookup_arc(library.conventions, arc, "rise_transition", 0.5, 0.0296793);
    EXPECT_NEAR(real.value, 0.75 * table_value.value, 1e-12);
    EXPECT_DOUBLE_EQ(real_slew(library.conventions, 1.0), 0.75);
    EXPECT_DOUBLE_EQ(slew_index(library.conventions, 0.75), 1.0);
}

TEST(LibertyKit, MissingKitFileFails) {
    EXPECT_THROW(read_kit(pdk_root() + "/nokit/libs.ref/nokit.lib"), std::runtime_error);
}

TEST(LibertyWriter, WrittenValueIsWhatTheReaderGetsBack) {
    // seven significant digits, as every table index and value is printed
    EXPECT_DOUBLE_EQ(written_value(0.0051953312345), 0.005195331);
    EXPECT_DOUBLE_EQ(written_value(1.5), 1.5);
    EXPECT_DOUBLE_EQ(written_value(0.0), 0.0);
    EXPECT_DOUBLE_EQ(written_value(written_value(0.02305058)), written_value(0.02305058));
    EXPECT_THROW(written_value(std::nan("")), std::runtime_error);
}
