// SPEF totals against OpenSTA
#include "boundary/spef_totals.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <optional>
#include <regex>
#include <sstream>

#include "spice/deck.hpp"
#include "spice/shell.hpp"

namespace fs = std::filesystem;
using epoxy::spice::on_path;
using epoxy::spice::shell_quoted;

namespace epoxy::boundary {
namespace {

constexpr int expected_digits = 6;

struct Line {
    int number = 0;
    std::string text;
};

class Parser {
public:
    Parser(const std::string& text, std::string source) : source_(std::move(source))
    {
        std::istringstream stream(text);
        std::string line;
        int number = 0;
        while (std::getline(stream, line)) {
            ++number;
            if (!line.empty() && line.back() == '\r')
                line.pop_back();
            lines_.push_back({number, line});
        }
    }

    StaReport parse();

private:
    [[noreturn]] void fail(const Line& line, const std::string& message) const
    {
        throw StaReportError(source_ + ":" + std::to_string(line.number) + ": " + message + " ('" + line.text + "')");
    }

    [[noreturn]] void fail_at_end(const std::string& message) const
    {
        throw StaReportError(source_ + ": " + message);
    }

    const Line& next(const std::string& wanted)
    {
        if (position_ >= lines_.size())
            fail_at_end("output ends where " + wanted + " was expected");
        const Line& line = lines_[position_++];
        check_message(line);
        return line;
    }

    void expect_blank()
    {
        const Line& line = next("a blank line");
        if (!line.text.empty())
            fail(line, "expected a blank line");
    }

    void check_message(const Line& line) const;
    void parse_units(const Line& line);
    StaNet parse_net(const Line& header);
    CapacitanceRange parse_capacitance(const Line& line, const std::string& caption, StaNet& net);
    CapacitanceRange parse_range(const Line& line, const std::string& text, StaNet& net);
    int parse_count(const std::string& caption);
    std::vector<std::string> parse_pins(const std::string& header, const std::string& direction, int count,
                                        bool with_capacitance, StaNet& net);

    std::string source_;
    std::vector<Line> lines_;
    std::size_t position_ = 0;
    std::optional<double> farads_per_unit_;
};

// say outright what OpenSTA warned of, before any line is called unparsed
void Parser::check_message(const Line& line) const
{
    static const std::regex message(R"(^\s*(Warning|Error)\b.*)", std::regex::icase);
    if (std::regex_match(line.text, message))
        fail(line, "OpenSTA reports a warning or error");
    if (line.text.rfind("spef_totals: error", 0) == 0)
        fail(line, "the script failed");
}

void Parser::parse_units(const Line& line)
{
    static const std::regex capacitance(R"(^ capacitance ([0-9]+(?:\.[0-9]+)?)([munpf]?)F$)");
    std::smatch match;
    if (!std::regex_match(line.text, match, capacitance))
        fail(line, "capacitance unit not understood");
    static const std::map<std::string, double> prefixes = {{"", 1},     {"m", 1e-3},  {"u", 1e-6},
                                                           {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
    farads_per_unit_ = std::stod(match[1].str()) * prefixes.at(match[2].str());
    if (*farads_per_unit_ <= 0)
        fail(line, "capacitance unit must be positive");
}

CapacitanceRange Parser::parse_range(const Line& line, const std::string& text, StaNet& net)
{
    if (!farads_per_unit_)
        fail(line, "a capacitance comes before report_units gave its unit");
    static const std::regex range(R"(^(-?[0-9]+\.([0-9]+))(?:-(-?[0-9]+\.([0-9]+)))?$)");
    std::smatch match;
    if (!std::regex_match(text, match, range))
        fail(line, "capacitance '" + text + "' not understood");
    for (int group : {2, 4})
        if (match[group].matched && match[group].length() != expected_digits)
            fail(line, "capacitance printed with " + std::to_string(match[group].length()) + " digits, not " +
                           std::to_string(expected_digits));

    CapacitanceRange parsed;
    parsed.min = std::stod(match[1].str()) * *farads_per_unit_;
    parsed.max = match[3].matched ? std::stod(match[3].str()) * *farads_per_unit_ : parsed.min;
    if (parsed.min > parsed.max)
        fail(line, "range runs from a larger to a smaller value");
    net.resolution = std::pow(10.0, -expected_digits) * *farads_per_unit_;
    return parsed;
}

CapacitanceRange Parser::parse_capacitance(const Line& line, const std::string& caption, StaNet& net)
{
    const std::string prefix = " " + caption + " capacitance: ";
    if (line.text.rfind(prefix, 0) != 0)
        fail(line, "expected '" + prefix.substr(1) + "'");
    return parse_range(line, line.text.substr(prefix.size()), net);
}

int Parser::parse_count(const std::string& caption)
{
    const Line& line = next("'" + caption + "'");
    const std::string prefix = " " + caption + ": ";
    static const std::regex count(R"(^[0-9]+$)");
    if (line.text.rfind(prefix, 0) != 0 || !std::regex_match(line.text.substr(prefix.size()), count))
        fail(line, "expected '" + caption + ": N'");
    return std::stoi(line.text.substr(prefix.size()));
}

// " d_a/Y output (CELL)" for a driver, " r_a/A input (CELL) CAP" for a load
std::vector<std::string> Parser::parse_pins(const std::string& header, const std::string& direction, int count,
                                            bool with_capacitance, StaNet& net)
{
    std::vector<std::string> pins;
    if (count == 0)
        return pins;
    const Line& title = next("'" + header + "'");
    if (title.text != header)
        fail(title, "expected '" + header + "'");

    static const std::regex pin(R"(^ (\S+/\S+) (\S+) \((\S+)\)(?: (\S+))?$)");
    for (int index = 0; index < count; ++index) {
        const Line& line = next("a pin of " + header);
        std::smatch match;
        if (!std::regex_match(line.text, match, pin) || match[2].str() != direction)
            fail(line, "expected an instance pin '" + direction + "' of " + header);
        if (match[4].matched) {
            if (!with_capacitance)
                fail(line, "unexpected text after the cell");
            parse_range(line, match[4].str(), net);
        }
        pins.push_back(match[1].str());
    }
    expect_blank();
    return pins;
}

StaNet Parser::parse_net(const Line& header)
{
    StaNet net;
    net.name = header.text.substr(4);
    if (net.name.empty() || net.name.find(' ') != std::string::npos)
        fail(header, "net name not understood");

    // read the three capacitance lines
    const Line& pin = next("'Pin capacitance'");
    net.pin = parse_capacitance(pin, "Pin", net);
    const Line& wire = next("'Wire capacitance'");
    net.wire = parse_capacitance(wire, "Wire", net);
    const Line& total = next("'Total capacitance'");
    net.total = parse_capacitance(total, "Total", net);

    // check total as pin plus wire, to within the printed digits
    const double tolerance = 1.5 * net.resolution * (1 + 1e-9);
    if (std::abs(net.total.min - net.pin.min - net.wire.min) > tolerance ||
        std::abs(net.total.max - net.pin.max - net.wire.max) > tolerance)
        fail(total, "total capacitance is not pin plus wire capacitance");

    // read the counts and the pins
    const int drivers = parse_count("Number of drivers");
    const int loads = parse_count("Number of loads");
    const int pins = parse_count("Number of pins");
    if (pins != drivers + loads)
        fail(lines_[position_ - 1], "pins are not drivers plus loads");
    expect_blank();
    net.drivers = parse_pins("Driver pins", "output", drivers, false, net);
    net.loads = parse_pins("Load pins", "input", loads, true, net);
    return net;
}

StaReport Parser::parse()
{
    static const std::regex other_unit(R"(^ (time|resistance|voltage|current|power|distance) \S+$)");
    static const std::regex done(R"(^spef_totals: done, ([0-9]+) nets$)");

    StaReport report;
    bool finished = false;
    while (position_ < lines_.size()) {
        const Line& line = lines_[position_++];
        check_message(line);
        if (finished)
            fail(line, "text after the end of the report");

        std::smatch match;
        if (line.text.empty() || std::regex_match(line.text, other_unit))
            continue;
        if (line.text.rfind(" capacitance ", 0) == 0)
            parse_units(line);
        else if (line.text.rfind("Net ", 0) == 0)
            report.nets.push_back(parse_net(line));
        else if (std::regex_match(line.text, match, done)) {
            if (std::stoul(match[1].str()) != report.nets.size())
                fail(line, "the script reports " + match[1].str() + " nets, the output holds " +
                               std::to_string(report.nets.size()));
            finished = true;
        } else if (line.text.rfind("spef_totals: ", 0) == 0)
            continue;
        else
            fail(line, "line not understood");
    }

    if (!finished)
        fail_at_end("output ends before 'spef_totals: done'; truncated or the script stopped");
    if (!farads_per_unit_)
        fail_at_end("no capacitance unit from report_units");
    report.farads_per_unit = *farads_per_unit_;
    return report;
}

std::string last_lines(const std::string& text, int count)
{
    std::size_t start = text.size();
    for (int found = 0; start > 0 && found <= count;)
        if (text[--start] == '\n')
            ++found;
    return text.substr(start == 0 ? 0 : start + 1);
}

}

const StaNet& StaReport::net(const std::string& name) const
{
    for (const StaNet& net : nets)
        if (net.name == name)
            return net;
    throw StaReportError("OpenSTA's report has no net " + name);
}

StaReport parse_spef_totals(const std::string& text, const std::string& source)
{
    return Parser(text, source).parse();
}

double route_farads(const wire::Route& route, const std::string& line)
{
    const wire::Line& found = route.line(line);
    double farads = found.ground_farads_per_um * found.length_um;
    for (const wire::Coupling& coupling : route.couplings)
        if (coupling.first == line || coupling.second == line)
            farads += coupling.farads_per_um * (coupling.end_um - coupling.start_um);
    return farads;
}

double deviation(double value, double reference)
{
    if (reference == 0)
        throw std::invalid_argument("deviation from a zero reference");
    return (value - reference) / reference;
}

bool within(double value, double reference, double fraction)
{
    return std::abs(deviation(value, reference)) <= fraction;
}

double farther(const CapacitanceRange& range, double reference)
{
    return std::abs(range.max - reference) > std::abs(range.min - reference) ? range.max : range.min;
}

std::string run_spef_totals(const fs::path& liberty, const fs::path& verilog, const std::string& design,
                            const fs::path& spef, const std::vector<std::string>& nets, const fs::path& folder)
{
    if (!on_path("sta"))
        throw std::runtime_error("sta (OpenSTA) is not on PATH");
    for (const fs::path& input : {liberty, verilog, spef})
        if (!fs::is_regular_file(input))
            throw std::runtime_error("cannot read " + input.string());
    const fs::path script = spice::project_root() / "tcl" / "spef_totals.tcl";
    if (!fs::is_regular_file(script))
        throw std::runtime_error("cannot read " + script.string());

    // run OpenSTA with its output in the folder
    fs::create_directories(folder);
    const fs::path log = folder / "sta.log";
    std::string list;
    for (const std::string& net : nets)
        list += (list.empty() ? "" : " ") + net;
    const std::string command =
        "SPEF_LIBERTY=" + shell_quoted(fs::absolute(liberty).string()) + " SPEF_VERILOG=" +
        shell_quoted(fs::absolute(verilog).string()) + " SPEF_DESIGN=" + shell_quoted(design) + " SPEF_FILE=" +
        shell_quoted(fs::absolute(spef).string()) + " SPEF_NETS=" + shell_quoted(list) + " sta -no_init -no_splash -exit " +
        shell_quoted(script.string()) + " >" + shell_quoted(log.string()) + " 2>&1 </dev/null";
    const int status = std::system(command.c_str());

    const std::string text = spice::read_text(log);
    if (status != 0)
        throw std::runtime_error("sta failed (status " + std::to_string(status) + ", log " + log.string() +
                                 "):\n" + last_lines(text, 5));
    return text;
}

double route_ohms(const wire::Route& route, const std::string& line)
{
    const wire::Line& found = route.line(line);
    return found.ohms_per_um * found.length_um;
}

NetVerdict judge(const NetTotals& totals, double fraction)
{
    NetVerdict verdict;
    verdict.reader_deviation = deviation(totals.reader, totals.route);
    verdict.sta_deviation = deviation(farther(totals.sta, totals.route), totals.route);
    verdict.reader_sta_deviation = deviation(totals.reader, farther(totals.sta, totals.reader));
    verdict.resistance_deviation = deviation(totals.reader_ohms, totals.route_ohms);
    verdict.pass = within(totals.reader, totals.route, fraction) &&
                   within(farther(totals.sta, totals.route), totals.route, fraction) &&
                   within(totals.reader, farther(totals.sta, totals.reader), fraction) &&
                   within(totals.reader_ohms, totals.route_ohms, fraction);
    return verdict;
}

}
