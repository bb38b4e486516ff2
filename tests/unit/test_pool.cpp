// ngspice worker pool tests
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <iostream>

#include "spice/output.hpp"
#include "kit_library.hpp"
#include "spice/pool.hpp"

using namespace epoxy::spice;
namespace fs = std::filesystem;

namespace {

fs::path scratch(const std::string& name)
{
    fs::path folder = fs::temp_directory_path() / ("epoxy-pool-" + name);
    fs::remove_all(folder);
    return folder;
}

const char* divider = "* divider\n"
                      "v1 a 0 1.8\n"
                      "r1 a b 1k\n"
                      "r2 b 0 3k\n"
                      ".control\n"
                      "op\n"
                      "let half = v(b)\n"
                      "echo \"vb = $&half\"\n"
                      ".endc\n"
                      ".end\n";

}

TEST(Pool, RunsDeckInItsFolderAndCounts)
{
    std::cout << "running a divider deck" << std::endl;
    Pool pool(2);
    fs::path folder = scratch("divider");
    RunResult result = pool.run(folder, divider, 3);
    EXPECT_EQ(result.exit_code, 0) << result.output;
    EXPECT_TRUE(fs::exists(folder / "deck.sp"));
    EXPECT_TRUE(fs::exists(folder / ".spiceinit"));

    // hand value: 1.8 V * 3k / (1k + 3k)
    EXPECT_NE(result.output.find("vb = 1.35"), std::string::npos) << result.output;
    EXPECT_EQ(pool.decks(), 1);
    EXPECT_EQ(pool.points(), 3);
    fs::remove_all(folder);
}

TEST(Pool, GarbledDeckIsNotASuccess)
{
    std::cout << "running a garbled deck" << std::endl;
    Pool pool(1);
    fs::path folder = scratch("garbled");
    RunResult result = pool.run(folder, "* garbled\nq1 nowhere\n.control\nop\nlet x = v(nowhere)\necho \"x = $&x\"\n.endc\n.end\n");
    bool reported = result.exit_code != 0 || result.output.find("rror") != std::string::npos;
    EXPECT_TRUE(reported) << result.output;
    EXPECT_EQ(result.output.find("x = "), std::string::npos) << result.output;
    fs::remove_all(folder);
}

TEST(Pool, TalliesCountDecksByKindWithLoadingApart)
{
    std::cout << "running decks of two kinds, two of them loading the same models" << std::endl;
    Pool pool(2);
    fs::path folder = scratch("tallies");
    std::string models = ".lib \"" + epoxy::test::section_models("tt").string() + "\" tt";
    std::string loading = "* loads models\n" + models + "\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n";
    Work first{"cell", 3, models};
    Work second{"cell", 4, models};
    Work plain{"bench", 2, ""};
    EXPECT_EQ(pool.run(folder / "first", loading, first).exit_code, 0);
    EXPECT_EQ(pool.run(folder / "second", loading, second).exit_code, 0);
    EXPECT_EQ(pool.run(folder / "plain", divider, plain).exit_code, 0);

    // one probe for the models line, charged to both decks that name it
    auto probes = pool.load_probes();
    ASSERT_EQ(probes.size(), 1u);
    double probe = probes.at(models);
    EXPECT_GT(probe, 0.05);
    EXPECT_TRUE(fs::exists(folder / "first_load_probe" / "run.log"));
    EXPECT_FALSE(fs::exists(folder / "second_load_probe"));

    auto tallies = pool.tallies();
    ASSERT_EQ(tallies.size(), 2u);
    EXPECT_EQ(tallies.at("cell").decks, 2);
    EXPECT_EQ(tallies.at("cell").analyses, 7);
    EXPECT_DOUBLE_EQ(tallies.at("cell").loading, 2 * probe);
    EXPECT_GT(tallies.at("cell").seconds, 0.05);
    EXPECT_EQ(tallies.at("bench").decks, 1);
    EXPECT_EQ(tallies.at("bench").loading, 0.0);
    EXPECT_EQ(pool.decks(), 3);
    EXPECT_EQ(pool.points(), 9);

    std::string text = format_tallies(tallies);
    EXPECT_NE(text.find("ngspice cell: 2 decks, 7 analyses"), std::string::npos) << text;
    EXPECT_NE(text.find("ngspice bench: 1 decks, 2 analyses"), std::string::npos) << text;
    fs::remove_all(folder);
}

TEST(Pool, MissingNgspiceFails)
{
    std::cout << "running a deck with no ngspice on PATH" << std::endl;
    std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
    ::setenv("PATH", "/nonexistent", 1);
    Pool pool(1);
    fs::path folder = scratch("no-ngspice");
    EXPECT_THROW(pool.run(folder, divider), std::runtime_error);
    ::setenv("PATH", path.c_str(), 1);
    EXPECT_EQ(pool.decks(), 0);
    fs::remove_all(folder);
}

TEST(Pool, FailedProbeFailsTheDeck)
{
    std::cout << "running a deck whose models line names no file" << std::endl;
    Pool pool(1);
    fs::path folder = scratch("bad-models");
    Work work{"cell", 1, ".lib \"/nonexistent/models.lib\" tt"};
    EXPECT_THROW(pool.run(folder, divider, work), std::runtime_error);
    fs::remove_all(folder);
}
