// Driver check report tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>

#include "driver/report.hpp"
#include "kit/pending.hpp"
#include "kit_library.hpp"

using namespace epoxy;

namespace {

driver::ReportRow row(const std::string& related, double share)
{
    driver::ReportRow made;
    made.related = related;
    made.output = "Y";
    made.share = share;
    made.outcome = driver::outcome_of(share);
    made.detail = "slew 0.07 ns, load 0.012 pF: delay rise";
    return made;
}

// one arc A to Y, passing unless given a share, with its library stage
driver::CellEvidence evidence(double share, bool listed, std::optional<bool> stage_in_library)
{
    driver::CellEvidence made;
    made.key = "sky130_fd_sc_hd/tt_025C_1v80/sky130_fd_sc_hd__inv_2";
    made.rows = {row("A", share)};
    made.arcs = {{{"A", "Y"}, true}};
    if (listed)
        made.pending["A"] = "left out: unseen-point share 1.0001";
    if (stage_in_library)
        made.library = driver::TimingStages{{{"A", "Y"}, *stage_in_library}};
    return made;
}

std::string problems(const std::vector<driver::ArcVerdict>& verdicts)
{
    std::string text;
    for (const driver::ArcVerdict& verdict : verdicts)
        for (const std::string& problem : verdict.problems)
            text += verdict.related + " to " + verdict.output + ": " + problem + "\n";
    return text;
}

std::string parse_failure(const std::string& text)
{
    try {
        driver::parse_report(text, "cell.drivers");
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

}

TEST(DriverReport, ShareJustPastTheLimitMisses)
{
    EXPECT_EQ(driver::outcome_of(1.0), driver::Outcome::pass);
    EXPECT_EQ(driver::outcome_of(1.0001), driver::Outcome::miss);
    EXPECT_EQ(driver::outcome_of(0.0), driver::Outcome::pass);
    EXPECT_EQ(driver::outcome_of(NAN), driver::Outcome::failed);
}

TEST(DriverReport, WrittenReportReadsBack)
{
    std::vector<driver::ReportRow> rows = {row("A", 0.42), row("B", 1.0001), row("C", NAN)};
    rows[2].detail = "ngspice did not converge";
    std::string text = driver::format_report(rows);
    EXPECT_EQ(text.substr(0, text.find('\n')), "A\tY\tpass\t0.42\tslew 0.07 ns, load 0.012 pF: delay rise");
    std::vector<driver::ReportRow> read = driver::parse_report(text, "cell.drivers");
    ASSERT_EQ(read.size(), 3u);
    EXPECT_EQ(read[1].outcome, driver::Outcome::miss);
    EXPECT_DOUBLE_EQ(read[1].share, 1.0001);
    EXPECT_EQ(read[2].outcome, driver::Outcome::failed);
    EXPECT_TRUE(std::isnan(read[2].share));
    EXPECT_EQ(read[2].detail, "ngspice did not converge");
    EXPECT_EQ(read[2].line, 3);

    // an outcome that disagrees with its share is not written
    rows[0].outcome = driver::Outcome::miss;
    EXPECT_THROW(driver::format_report(rows), std::invalid_argument);
}

TEST(DriverReport, GarbledLinesFailWithTheirLine)
{
    const std::string good = "A\tY\tpass\t0.5\tslew 0.07 ns, load 0.012 pF: delay rise\n";
    struct Case {
        std::string line;
        std::string message;
    };
    const std::vector<Case> cases = {
        {"B\tY\tpass\t0.5", "expected 5 tab-separated fields"},
        {"B Y pass 0.5 detail", "expected 5 tab-separated fields"},
        {"B\tY\tpassed\t0.5\tdetail", "outcome 'passed' is none of pass, miss and failed"},
        {"B\tY\tpass\t0.5x\tdetail", "share '0.5x' is neither a number"},
        {"B\tY\tpass\t-0.1\tdetail", "share '-0.1' is neither a number"},
        {"B\tY\tpass\tinf\tdetail", "share 'inf' is neither a number"},
        {"B\tY\tpass\t1.0001\tdetail", "pass disagrees with share 1.0001, which is miss"},
        {"B\tY\tmiss\t1\tdetail", "miss disagrees with share 1, which is pass"},
        {"B\tY\tfailed\t0.3\tdetail", "failed disagrees with share 0.3, which is pass"},
        {"B\tY\tmiss\tnan\tdetail", "miss disagrees with share nan, which is failed"},
        {"B\tY\tpass\t0.5\t", "no detail"},
        {"A\tY\tpass\t0.7\tdetail", "arc A to Y stands twice"},
        {"", "expected 5 tab-separated fields"},
    };
    for (const Case& garble : cases) {
        std::string message = parse_failure(good + garble.line + "\n");
        EXPECT_EQ(message.rfind("cell.drivers:2: ", 0), 0u) << garble.line << ": " << message;
        EXPECT_NE(message.find(garble.message), std::string::npos) << garble.line << ": " << message;
    }
    EXPECT_EQ(parse_failure(""), "cell.drivers: no arc in the report");
    EXPECT_THROW(driver::read_report(test::case_file("pending/absent.drivers")), std::runtime_error);
}

TEST(DriverReport, JudgesListedAndUnlistedArcs)
{
    std::cout << "a passing stage in the library, and a miss just past the limit, listed and not" << std::endl;
    EXPECT_EQ(problems(driver::judge_cell(evidence(1.0, false, true))), "");
    EXPECT_EQ(problems(driver::judge_cell(evidence(1.0001, true, false))), "");
    EXPECT_EQ(problems(driver::judge_cell(evidence(NAN, true, false))), "");

    std::string unlisted = problems(driver::judge_cell(evidence(1.0001, false, false)));
    EXPECT_NE(unlisted.find("the stage misses and signoff/pending has no row "
                            "epoxy:driver:sky130_fd_sc_hd/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A"),
              std::string::npos)
        << unlisted;
    std::string failed = problems(driver::judge_cell(evidence(NAN, false, false)));
    EXPECT_NE(failed.find("the stage failed and signoff/pending has no row"), std::string::npos) << failed;
}

TEST(DriverReport, StaleRowsFail)
{
    std::string stale = problems(driver::judge_cell(evidence(1.0, true, false)));
    EXPECT_NE(stale.find("stale row epoxy:driver:sky130_fd_sc_hd/tt_025C_1v80/sky130_fd_sc_hd__inv_2/A: the stage "
                         "passes with share 1"),
              std::string::npos)
        << stale;

    // a row for an arc the report lacks
    driver::CellEvidence other = evidence(0.5, false, true);
    other.pending["B"] = "left out: unseen-point share 2";
    std::string missing = problems(driver::judge_cell(other));
    EXPECT_NE(missing.find("B to ?: stale row epoxy:driver:sky130_fd_sc_hd/tt_025C_1v80/sky130_fd_sc_hd__inv_2/B"),
              std::string::npos)
        << missing;
}

TEST(DriverReport, LibraryMustHoldExactlyThePassingStages)
{
    std::string lacking = problems(driver::judge_cell(evidence(0.5, false, false)));
    EXPECT_NE(lacking.find("lacks the passing stage"), std::string::npos) << lacking;
    std::string holding = problems(driver::judge_cell(evidence(1.0001, true, true)));
    EXPECT_NE(holding.find("holds a stage that is left out"), std::string::npos) << holding;
    std::string failed = problems(driver::judge_cell(evidence(NAN, true, true)));
    EXPECT_NE(failed.find("holds a stage that is left out"), std::string::npos) << failed;

    driver::CellEvidence absent = evidence(0.5, false, true);
    absent.library = driver::TimingStages{};
    EXPECT_NE(problems(driver::judge_cell(absent)).find("the written library has no timing group"), std::string::npos);
}

TEST(DriverReport, ReportAndTimingGroupsMustAgree)
{
    driver::CellEvidence extra = evidence(0.5, false, std::nullopt);
    extra.arcs[{"B", "Y"}] = false;
    EXPECT_NE(problems(driver::judge_cell(extra)).find("B to Y: the report has no row for this arc"), std::string::npos);

    driver::CellEvidence unknown = evidence(0.5, false, std::nullopt);
    unknown.rows.push_back(row("C", 0.3));
    EXPECT_NE(problems(driver::judge_cell(unknown)).find("C to Y: the report names an arc that the characterised cell"),
              std::string::npos);
}

TEST(DriverReport, TimingStagesOfACellGroup)
{
    liberty::Group cell = liberty::parse("cell (x) {\n"
                                         "  pin (A) { direction : input; timing () { related_pin : CLK; } }\n"
                                         "  pin (Y) { direction : output;\n"
                                         "    timing () { related_pin : A; ccsn_first_stage () { } }\n"
                                         "    timing () { related_pin : B; }\n"
                                         "  }\n"
                                         "}\n");
    driver::TimingStages found = driver::timing_stages(cell);
    EXPECT_EQ(found, (driver::TimingStages{{{"A", "Y"}, true}, {{"B", "Y"}, false}}));
    EXPECT_THROW(driver::timing_stages(liberty::parse("cell (x) { pin (Y) { timing () { } } }")), std::runtime_error);
}

TEST(DriverReport, PendingDriverRows)
{
    auto rows = kit::left_out_stages(test::case_file("pending/drivers"));
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows.at("sky130_fd_sc_hd/tt_025C_1v80/sky130_fd_sc_hd__nand2_4/B"),
              "left out: unseen-point share 1.31 (delay fall)");
    EXPECT_EQ(rows.count("sky130_fd_sc_hdll/ff_100C_1v95/sky130_fd_sc_hdll__inv_2/A"), 1u);
    EXPECT_THROW(kit::left_out_stages(test::case_file("pending/drivers_garbled")), std::runtime_error);
    EXPECT_EQ(kit::left_out_cells(test::case_file("pending/drivers")).size(), 1u);
}
