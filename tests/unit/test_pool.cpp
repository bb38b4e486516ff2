// ngspice worker pool tests
#include <gtest/gtest.h>

#include <filesystem>

#include "spice/output.hpp"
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
