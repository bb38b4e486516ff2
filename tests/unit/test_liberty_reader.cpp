// Liberty reader tests
#include <gtest/gtest.h>
#include <zlib.h>

#include <unistd.h>

#include <functional>
#include <iostream>

#include "kit_library.hpp"
#include "liberty/group.hpp"

namespace epoxy {
namespace {

using liberty::Group;
using liberty::ParseError;

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

TEST(LibertyReader, ReadsGroupsAndAttributes)
{
    const Group library = liberty::read_file(test::case_file("liberty/toy.lib"));
    EXPECT_EQ(library.type, "library");
    ASSERT_EQ(library.names.size(), 1u);
    EXPECT_EQ(library.names[0], "toy_cells_typical");
    EXPECT_EQ(library.line, 3);
    EXPECT_EQ(library.source, test::case_file("liberty/toy.lib").string());

    // check simple attributes
    EXPECT_EQ(library.text("delay_model"), "table_lookup");
    EXPECT_EQ(library.text("time_unit"), "10ps");
    EXPECT_FALSE(library.attribute("time_unit")->complex);
    EXPECT_DOUBLE_EQ(library.number("nom_voltage"), 1.2);

    // check complex attributes
    const liberty::Attribute* load = library.attribute("capacitive_load_unit");
    ASSERT_NE(load, nullptr);
    EXPECT_TRUE(load->complex);
    EXPECT_EQ(load->values, (std::vector<std::string>{"2", "ff"}));
    const liberty::Attribute* define = library.attribute("define");
    ASSERT_NE(define, nullptr);
    EXPECT_TRUE(define->complex);
    EXPECT_EQ(define->values, (std::vector<std::string>{"drive_note", "cell", "string"}));

    // check nested groups
    EXPECT_EQ(library.children("cell").size(), 2u);
    const Group* inverter = library.child("cell", "toy_inv_1");
    ASSERT_NE(inverter, nullptr);
    EXPECT_EQ(inverter->line, 35);
    EXPECT_EQ(inverter->text("drive_note"), "weak");
    const Group* output = inverter->child("pin", "ZN");
    ASSERT_NE(output, nullptr);
    const Group& timing = output->groups.at(0);
    EXPECT_EQ(timing.type, "timing");
    EXPECT_TRUE(timing.names.empty());
    const Group* rise = timing.child("cell_rise", "toy_2x2");
    ASSERT_NE(rise, nullptr);
    EXPECT_EQ(rise->attribute("values")->values, (std::vector<std::string>{"0.5, 0.75", "1.25, 1.5"}));
    EXPECT_EQ(library.child("cell", "toy_missing"), nullptr);
}

TEST(LibertyReader, JoinsContinuedLinesInsideStrings)
{
    const Group library = liberty::parse("library (x) {\n"
                                         "  table : \"H L : - : L, \\\n"
                                         "L H : - : H\";\n"
                                         "  // whole-line comment\n"
                                         "  next : 1; /* one\n"
                                         "  two */ last : \"a/b\";\n"
                                         "}\n");
    EXPECT_EQ(library.text("table"), "H L : - : L, L H : - : H");
    EXPECT_EQ(library.number("next"), 1.0);
    EXPECT_EQ(library.text("last"), "a/b");
    EXPECT_EQ(library.attributes.size(), 3u);
}

TEST(LibertyReader, KeepsBusRangesInNames)
{
    const Group library = liberty::parse("library (x) { cell (y) { pin (D[31:0]) { direction : input; } } }");
    EXPECT_NE(library.groups.at(0).child("pin", "D[31:0]"), nullptr);
}

TEST(LibertyReader, AcceptsMissingSemicolonOnlyAtLineEnd)
{
    EXPECT_NO_THROW(liberty::parse("library (x) {\n  a : 1\n  b (2, 3)\n  c : 4\n}\n"));
    EXPECT_THROW(liberty::parse("library (x) {\n  a : 1 b : 2;\n}\n"), ParseError);
}

TEST(LibertyReader, GarbledFileGivesLine)
{
    const std::string garbled = error_of([] { liberty::read_file(test::case_file("liberty/garbled.lib")); });
    EXPECT_NE(garbled.find("garbled.lib:6:"), std::string::npos) << garbled;
    EXPECT_NE(garbled.find("'area'"), std::string::npos) << garbled;
    EXPECT_THROW(liberty::read_file(test::case_file("liberty/garbled.lib")), ParseError);

    const std::string truncated = error_of([] { liberty::read_file(test::case_file("liberty/truncated.lib")); });
    EXPECT_NE(truncated.find("truncated.lib:5:"), std::string::npos) << truncated;
    EXPECT_NE(truncated.find("not closed"), std::string::npos) << truncated;
}

TEST(LibertyReader, LexicalErrorsGiveLine)
{
    const std::string string = error_of([] { liberty::parse("library (x) {\n\n  a : \"open;\n}\n", "s.lib"); });
    EXPECT_NE(string.find("s.lib:3: unterminated string"), std::string::npos) << string;

    const std::string comment = error_of([] { liberty::parse("library (x) {\n /* open\n}\n", "c.lib"); });
    EXPECT_NE(comment.find("c.lib:2: unterminated comment"), std::string::npos) << comment;

    const std::string backslash = error_of([] { liberty::parse("library (x) {\n a : 1; \\ b : 2;\n}\n", "b.lib"); });
    EXPECT_NE(backslash.find("b.lib:2: stray backslash"), std::string::npos) << backslash;

    const std::string extra = error_of([] { liberty::parse("library (x) {\n}\n}\n", "e.lib"); });
    EXPECT_NE(extra.find("e.lib:3:"), std::string::npos) << extra;

    EXPECT_THROW(liberty::parse("time_unit : \"1ns\";"), ParseError);
    EXPECT_THROW(liberty::parse(""), ParseError);
}

TEST(LibertyReader, TextAndNumberThrowWhenMissingOrGarbled)
{
    const Group library = liberty::parse("library (x) { word : abc; pair (1, 2); }", "t.lib");
    const std::string missing = error_of([&] { library.text("absent"); });
    EXPECT_NE(missing.find("'absent'"), std::string::npos) << missing;
    EXPECT_NE(missing.find("t.lib"), std::string::npos) << missing;
    EXPECT_THROW(library.number("word"), std::runtime_error);
    EXPECT_THROW(library.text("pair"), std::runtime_error);
}

TEST(LibertyReader, ReadsGzipLikePlain)
{
    const std::filesystem::path plain = test::case_file("liberty/toy.lib");
    const std::string text = liberty::read_text(plain);

    // write a gzip copy
    const std::filesystem::path packed =
        std::filesystem::temp_directory_path() / ("epoxy_toy_" + std::to_string(::getpid()) + ".lib.gz");
    gzFile file = gzopen(packed.c_str(), "wb");
    ASSERT_NE(file, nullptr);
    ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
    ASSERT_EQ(gzclose(file), Z_OK);
    ASSERT_NE(std::filesystem::file_size(packed), text.size());

    EXPECT_EQ(liberty::read_text(packed), text);
    EXPECT_EQ(liberty::read_file(packed).names.at(0), "toy_cells_typical");
    std::filesystem::remove(packed);
}

TEST(LibertyReader, MissingFileThrows)
{
    EXPECT_THROW(liberty::read_text(test::case_file("liberty/absent.lib")), std::runtime_error);
}

TEST(LibertyReader, NumbersSplitsList)
{
    EXPECT_EQ(liberty::numbers("0.1, 0.2"), (std::vector<double>{0.1, 0.2}));
    EXPECT_EQ(liberty::numbers(" -1.5e-3,+2 ,3"), (std::vector<double>{-1.5e-3, 2, 3}));
    EXPECT_EQ(liberty::numbers("1 2"), (std::vector<double>{1, 2}));
    EXPECT_TRUE(liberty::numbers("  ").empty());
    EXPECT_THROW(liberty::numbers("0.1, abc"), ParseError);
    EXPECT_THROW(liberty::numbers("0.1,,0.2"), ParseError);
    EXPECT_THROW(liberty::numbers("0.1,"), ParseError);
}

TEST(LibertyReader, ParsesWholeHdLibrary)
{
    const Group library = liberty::read_file(kit::kit("sky130_fd_sc_hd").liberty(kit::corner("tt_025C_1v80")));
    EXPECT_EQ(library.names.at(0), "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(library.children("cell").size(), 428u);
    EXPECT_NE(library.child("cell", "sky130_fd_sc_hd__inv_2"), nullptr);
}

TEST(LibertyReader, ParsesGzippedHdllLibrary)
{
    const Group& library = test::kit_library("sky130_fd_sc_hdll", "tt_025C_1v80");
    EXPECT_EQ(library.names.at(0), "sky130_fd_sc_hdll__tt_025C_1v80");
    EXPECT_EQ(library.children("cell").size(), 324u);

    // read a table row
    const Group* cell = library.child("cell", "sky130_fd_sc_hdll__inv_2");
    ASSERT_NE(cell, nullptr);
    const Group* output = cell->child("pin", "Y");
    ASSERT_NE(output, nullptr);
    const Group* timing = output->children("timing").at(0);
    const Group* rise = timing->children("cell_rise").at(0);
    const std::vector<double> index = liberty::numbers(rise->attribute("index_1")->values.at(0));
    EXPECT_EQ(index.size(), 7u);
    EXPECT_EQ(rise->attribute("values")->values.size(), index.size());
}

}
}
