// Length of diffusion of extracted transistors
#include "kit/lod.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace epoxy::kit {

namespace {

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

double number(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !std::isfinite(value))
        throw std::runtime_error("garbled number '" + text + "' in " + where);
    return value;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string format(double value)
{
    std::ostringstream out;
    out.precision(4);
    out << std::fixed << value;
    return out.str();
}

}

std::vector<LodRow> parse_lod_report(const std::string& text, const std::string& source)
{
    std::vector<LodRow> rows;
    std::istringstream stream(text);
    int number_of_line = 0;
    for (std::string line; std::getline(stream, line);) {
        ++number_of_line;
        std::vector<std::string> words = words_of(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        std::string where = source + " line " + std::to_string(number_of_line);
        if (words.size() != 8 || (words[4] != "x" && words[4] != "y"))
            throw std::runtime_error("garbled row in " + where + ": " + line);
        LodRow row;
        row.device = words[0];
        row.model = words[1];
        row.x = number(words[2], where);
        row.y = number(words[3], where);
        row.axis = words[4][0];
        row.sa = number(words[5], where);
        row.sb = number(words[6], where);
        row.sd = number(words[7], where);
        rows.push_back(row);
    }
    if (rows.empty())
        throw std::runtime_error(source + " has no device row");
    return rows;
}

std::vector<LodRow> read_lod_report(const std::filesystem::path& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path.string());
    std::stringstream text;
    text << file.rdbuf();
    return parse_lod_report(text.str(), path.string());
}

std::map<std::string, Lod> parse_netlist_lod(const std::string& text, const std::string& source)
{
    std::map<std::string, Lod> devices;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        std::vector<std::string> words = words_of(line);
        if (words.empty() || std::toupper(static_cast<unsigned char>(words[0][0])) != 'X')
            continue;
        std::map<std::string, double> found;
        for (const std::string& word : words) {
            std::size_t equals = word.find('=');
            if (equals == std::string::npos)
                continue;
            std::string key = lower(word.substr(0, equals));
            if (key == "sa" || key == "sb" || key == "sd")
                found[key] = number(word.substr(equals + 1), source + ", " + words[0]);
        }
        if (found.size() != 3)
            throw std::runtime_error(source + ": " + words[0] + " lacks sa, sb or sd");
        devices[words[0]] = {found["sa"], found["sb"], found["sd"]};
    }
    if (devices.empty())
        throw std::runtime_error(source + " has no device line");
    return devices;
}

std::vector<MagicMeasure> parse_magic_measures(const std::string& text)
{
    std::vector<MagicMeasure> measures;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        std::vector<std::string> words = words_of(line);
        if (words.empty() || (words[0] != "hand:" && words[0] != "row:" && words[0] != "spacing:" &&
                              words[0] != "done:"))
            continue;
        std::string where = "Magic's line '" + line + "'";
        if (words.size() < 4)
            throw std::runtime_error("garbled " + where);
        double x = number(words[2], where);
        double y = number(words[3], where);
        if (words[0] == "hand:") {
            MagicMeasure measure;
            measure.cell = words[1];
            measure.x = x;
            measure.y = y;
            if (words.size() == 5 && words[4] == "none") {
                measures.push_back(measure);
                continue;
            }
            if (words.size() != 9 || words[4] != "gate")
                throw std::runtime_error("garbled " + where);
            measure.gate_left = number(words[5], where);
            measure.gate_bottom = number(words[6], where);
            measure.gate_right = number(words[7], where);
            measure.gate_top = number(words[8], where);
            measure.found = true;
            measures.push_back(measure);
            continue;
        }

        // rows, spacing and end belong to the device measured last
        if (measures.empty() || measures.back().cell != words[1] || measures.back().x != x || measures.back().y != y ||
            !measures.back().found || measures.back().done)
            throw std::runtime_error(where + " follows no gate of that device");
        MagicMeasure& measure = measures.back();
        if (words[0] == "row:") {
            if (words.size() != 6)
                throw std::runtime_error("garbled " + where);
            measure.low.push_back(number(words[4], where));
            measure.high.push_back(number(words[5], where));
        } else if (words[0] == "spacing:") {
            if (words.size() != 5)
                throw std::runtime_error("garbled " + where);
            measure.spacing = number(words[4], where);
        } else {
            if (words.size() != 4)
                throw std::runtime_error("garbled " + where);
            measure.done = true;
        }
    }
    return measures;
}

double effective_lod(const std::vector<double>& rows, double length)
{
    if (rows.empty())
        throw std::runtime_error("no diffusion row to average");
    double inverse = 0;
    for (double row : rows)
        inverse += 1 / (row + length / 2);
    return rows.size() / inverse - length / 2;
}

LodCheck check_lod(const std::string& cell, const LodRow& row, const std::vector<MagicMeasure>& measures,
                   const std::map<std::string, Lod>& netlist, double tolerance_um)
{
    LodCheck check;
    check.device = row.device;
    check.sa = row.sa;
    check.sb = row.sb;
    check.sd = row.sd;
    const std::string at = "(" + format(row.x) + ", " + format(row.y) + ")";

    // find Magic's walk at the row's position
    const MagicMeasure* measure = nullptr;
    for (const MagicMeasure& candidate : measures)
        if (candidate.cell == cell && std::abs(candidate.x - row.x) <= tolerance_um &&
            std::abs(candidate.y - row.y) <= tolerance_um)
            measure = &candidate;
    if (measure == nullptr) {
        check.detail = "Magic measured nothing at " + at;
        return check;
    }
    if (!measure->found) {
        check.detail = "Magic found no gate at " + at;
        return check;
    }
    if (!measure->done) {
        check.detail = "Magic's walk at " + at + " ends before its last row";
        return check;
    }
    if (row.axis != 'x') {
        check.detail = "the hand check walks along x only, and the channel runs along " + std::string(1, row.axis);
        return check;
    }
    const double width = measure->gate_top - measure->gate_bottom;
    const double rows_wanted = width / 0.005;
    if (measure->low.empty() || std::abs(rows_wanted - measure->low.size()) > 1e-6 ||
        measure->high.size() != measure->low.size()) {
        check.detail = "Magic walked " + std::to_string(measure->low.size()) + " rows across a gate " + format(width) +
                       " um wide";
        return check;
    }
    const double length = measure->gate_right - measure->gate_left;
    check.hand_sa = effective_lod(measure->low, length);
    check.hand_sb = effective_lod(measure->high, length);
    check.hand_sd = measure->spacing;

    // compare with the report and the netlist
    auto device = netlist.find(row.device);
    if (device == netlist.end()) {
        check.detail = row.device + " is not in the netlist";
        return check;
    }
    const Lod& line = device->second;
    if (std::abs(line.sa - row.sa) > tolerance_um || std::abs(line.sb - row.sb) > tolerance_um ||
        std::abs(line.sd - row.sd) > tolerance_um) {
        check.detail = "the netlist has sa=" + format(line.sa) + " sb=" + format(line.sb) + " sd=" + format(line.sd) +
                       " but the report sa=" + format(row.sa) + " sb=" + format(row.sb) + " sd=" + format(row.sd);
        return check;
    }
    if (std::abs(measure->gate_left - row.x) > tolerance_um || std::abs(measure->gate_bottom - row.y) > tolerance_um) {
        check.detail = "Magic's gate starts at (" + format(measure->gate_left) + ", " + format(measure->gate_bottom) +
                       "), not at the device's position";
        return check;
    }
    check.pass = std::abs(check.hand_sa - row.sa) <= tolerance_um && std::abs(check.hand_sb - row.sb) <= tolerance_um &&
                 std::abs(check.hand_sd - row.sd) <= tolerance_um;
    check.detail = "Magic sa=" + format(check.hand_sa) + " sb=" + format(check.hand_sb) + " sd=" +
                   format(check.hand_sd) + " over " + std::to_string(measure->low.size()) + " rows, written sa=" +
                   format(row.sa) + " sb=" + format(row.sb) + " sd=" + format(row.sd);
    return check;
}

}
