// Driver check reports
#include "driver/report.hpp"

#include <charconv>
#include <cstdio>
#include <set>
#include <sstream>
#include <stdexcept>
#include <system_error>

#include "spice/deck.hpp"

namespace epoxy::driver {

namespace {

std::vector<std::string> split_tabs(const std::string& line)
{
    std::vector<std::string> fields;
    std::size_t at = 0;
    while (true) {
        std::size_t tab = line.find('\t', at);
        fields.push_back(line.substr(at, tab == std::string::npos ? std::string::npos : tab - at));
        if (tab == std::string::npos)
            return fields;
        at = tab + 1;
    }
}

std::string share_text(double share)
{
    if (std::isnan(share))
        return "nan";
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", share);
    return text;
}

// a share as the report writes it: a number of at least 0, or nan
bool parse_share(const std::string& text, double& share)
{
    if (text == "nan") {
        share = NAN;
        return true;
    }
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), share);
    return error == std::errc() && end == text.data() + text.size() && std::isfinite(share) && share >= 0;
}

std::string pending_key(const std::string& key, const std::string& related)
{
    return "epoxy:driver:" + key + "/" + related;
}

}

Outcome outcome_of(double share)
{
    if (std::isnan(share))
        return Outcome::failed;
    return share <= 1 ? Outcome::pass : Outcome::miss;
}

std::string outcome_name(Outcome outcome)
{
    switch (outcome) {
    case Outcome::pass: return "pass";
    case Outcome::miss: return "miss";
    case Outcome::failed: return "failed";
    }
    return "failed";
}

std::string format_report(const std::vector<ReportRow>& rows)
{
    std::ostringstream out;
    for (const ReportRow& row : rows) {
        if (row.outcome != outcome_of(row.share))
            throw std::invalid_argument(row.related + " to " + row.output + ": outcome " + outcome_name(row.outcome) +
                                        " disagrees with share " + share_text(row.share));
        for (const std::string& field : {row.related, row.output, row.detail})
            if (field.find_first_of("\t\n\r") != std::string::npos)
                throw std::invalid_argument(row.related + " to " + row.output + ": a field holds a tab or a line break");
        if (row.related.empty() || row.output.empty())
            throw std::invalid_argument("a report row without its pins");
        out << row.related << '\t' << row.output << '\t' << outcome_name(row.outcome) << '\t' << share_text(row.share)
            << '\t' << row.detail << '\n';
    }
    return out.str();
}

std::vector<ReportRow> parse_report(const std::string& text, const std::string& source)
{
    std::vector<ReportRow> rows;
    std::set<std::pair<std::string, std::string>> seen;
    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        auto fail = [&](const std::string& message) {
            throw std::runtime_error(source + ":" + std::to_string(number) + ": " + message);
        };
        std::vector<std::string> fields = split_tabs(line);
        if (fields.size() != 5)
            fail("expected 5 tab-separated fields (RELATED OUTPUT pass|miss|failed SHARE DETAIL), found " +
                 std::to_string(fields.size()));
        ReportRow row;
        row.related = fields[0];
        row.output = fields[1];
        row.detail = fields[4];
        row.line = number;
        if (row.related.empty() || row.output.empty() || row.related.find(' ') != std::string::npos ||
            row.output.find(' ') != std::string::npos)
            fail("pins '" + row.related + "' and '" + row.output + "' are not two pin names");
        if (fields[2] == "pass")
            row.outcome = Outcome::pass;
        else if (fields[2] == "miss")
            row.outcome = Outcome::miss;
        else if (fields[2] == "failed")
            row.outcome = Outcome::failed;
        else
            fail("outcome '" + fields[2] + "' is none of pass, miss and failed");
        if (!parse_share(fields[3], row.share))
            fail("share '" + fields[3] + "' is neither a number of at least 0 nor nan");
        if (row.outcome != outcome_of(row.share))
            fail(fields[2] + " disagrees with share " + fields[3] + ", which is " + outcome_name(outcome_of(row.share)));
        if (row.detail.empty())
            fail("no detail");
        if (!seen.insert({row.related, row.output}).second)
            fail("arc " + row.related + " to " + row.output + " stands twice");
        rows.push_back(std::move(row));
    }
    if (rows.empty())
        throw std::runtime_error(source + ": no arc in the report");
    return rows;
}

std::vector<ReportRow> read_report(const std::filesystem::path& path)
{
    return parse_report(spice::read_text(path), path.string());
}

TimingStages timing_stages(const liberty::Group& cell)
{
    TimingStages found;
    for (const liberty::Group* pin : cell.children("pin")) {
        const liberty::Attribute* direction = pin->attribute("direction");
        if (direction && !direction->values.empty() && direction->values.front() == "input")
            continue;
        for (const liberty::Group* timing : pin->children("timing")) {
            const liberty::Attribute* related = timing->attribute("related_pin");
            if (!related || related->values.size() != 1 || pin->names.size() != 1)
                throw std::runtime_error("timing group at line " + std::to_string(timing->line) + " of cell " +
                                         (cell.names.empty() ? cell.type : cell.names.front()) +
                                         " has no single related_pin or pin name");
            bool stage = !timing->children("ccsn_first_stage").empty() || !timing->children("ccsn_last_stage").empty();
            auto [entry, added] = found.insert({{related->values.front(), pin->names.front()}, stage});
            if (!added)
                entry->second = entry->second || stage;
        }
    }
    return found;
}

std::vector<ArcVerdict> judge_cell(const CellEvidence& evidence)
{
    std::vector<ArcVerdict> verdicts;
    std::set<std::string> related_seen;
    std::set<std::pair<std::string, std::string>> arcs_seen;

    // judge each arc of the report
    for (const ReportRow& row : evidence.rows) {
        ArcVerdict verdict;
        verdict.related = row.related;
        verdict.output = row.output;
        verdict.outcome = row.outcome;
        verdict.share = row.share;
        verdict.detail = row.detail;
        related_seen.insert(row.related);
        arcs_seen.insert({row.related, row.output});
        auto listed = evidence.pending.find(row.related);
        verdict.listed = listed != evidence.pending.end();
        const std::string key = pending_key(evidence.key, row.related);

        if (!evidence.arcs.count({row.related, row.output}))
            verdict.problems.push_back("the report names an arc that the characterised cell has no timing group for");
        if (row.outcome == Outcome::pass && verdict.listed)
            verdict.problems.push_back("stale row " + key + ": the stage passes with share " + share_text(row.share));
        if (row.outcome != Outcome::pass && !verdict.listed)
            verdict.problems.push_back("the stage " + std::string(row.outcome == Outcome::miss ? "misses" : "failed") +
                                       " and signoff/pending has no row " + key);

        // the written library holds exactly the passing, unlisted stages
        if (evidence.library) {
            auto timing = evidence.library->find({row.related, row.output});
            if (timing == evidence.library->end()) {
                verdict.problems.push_back("the written library has no timing group for this arc");
            } else {
                verdict.in_library = timing->second;
                bool wanted = row.outcome == Outcome::pass && !verdict.listed;
                if (wanted && !timing->second)
                    verdict.problems.push_back("the written library's timing group lacks the passing stage");
                if (!wanted && timing->second)
                    verdict.problems.push_back("the written library holds a stage that is left out");
            }
        }
        verdicts.push_back(std::move(verdict));
    }

    // account for every timing group and every pending row
    for (const auto& [arc, stage] : evidence.arcs) {
        if (arcs_seen.count(arc))
            continue;
        ArcVerdict verdict;
        verdict.related = arc.first;
        verdict.output = arc.second;
        verdict.detail = "no row in the report";
        verdict.problems.push_back("the report has no row for this arc");
        verdicts.push_back(std::move(verdict));
    }
    for (const auto& [related, reason] : evidence.pending) {
        if (related_seen.count(related))
            continue;
        ArcVerdict verdict;
        verdict.related = related;
        verdict.output = "?";
        verdict.detail = "pending: " + reason;
        verdict.listed = true;
        verdict.problems.push_back("stale row " + pending_key(evidence.key, related) + ": the report has no arc from " +
                                   related);
        verdicts.push_back(std::move(verdict));
    }
    return verdicts;
}

}
