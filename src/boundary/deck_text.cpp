// Deck text the references share
#include "boundary/deck_text.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "spice/deck.hpp"

namespace epoxy::boundary {

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

std::optional<double> whole_number(const std::string& word)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(value))
        return std::nullopt;
    return value;
}

std::string trimmed(std::string text)
{
    text.erase(0, text.find_first_not_of(" \n"));
    text.erase(text.find_last_not_of(" \n") + 1);
    return text;
}

std::string ramp_parameters(const std::string& tag, const solver::Ramp& ramp)
{
    return " vfrom" + tag + "=" + spice::number(ramp.from) + " vto" + tag + "=" + spice::number(ramp.to) + " tstart"
           + tag + "=" + spice::number(ramp.start) + " tend" + tag + "=" + spice::number(ramp.start + ramp.duration);
}

std::string ramp_alters(const std::string& tag, const solver::Ramp& ramp)
{
    return "alterparam vfrom" + tag + "=" + spice::number(ramp.from) + "\nalterparam vto" + tag + "="
           + spice::number(ramp.to) + "\nalterparam tstart" + tag + "=" + spice::number(ramp.start)
           + "\nalterparam tend" + tag + "=" + spice::number(ramp.start + ramp.duration) + "\n";
}

std::string ramp_pwl(const std::string& tag, bool delayed)
{
    return delayed ? "pwl(0 {vfrom" + tag + "} {tstart" + tag + "} {vfrom" + tag + "} {tend" + tag + "} {vto" + tag
                         + "})"
                   : "pwl(0 {vfrom" + tag + "} {tend" + tag + "} {vto" + tag + "})";
}

std::string ramp_points(const solver::Ramp& ramp)
{
    std::string points = "0 " + spice::number(ramp.from);
    if (ramp.start > 0)
        points += " " + spice::number(ramp.start) + " " + spice::number(ramp.from);
    return points + " " + spice::number(ramp.start + ramp.duration) + " " + spice::number(ramp.to);
}

std::string initial_line(const std::string& tag, const std::vector<std::string>& nodes)
{
    std::string line = ".ic";
    for (const std::string& node : nodes)
        line += " v(" + node + ")={vinit" + tag + "}";
    return line + "\n";
}

std::string measure_prefix(std::size_t which, std::size_t index)
{
    return "c" + std::to_string(which) + "n" + std::to_string(index);
}

double time_step(double stop, double shortest_ramp)
{
    return std::min(stop / 2500, shortest_ramp / 50);
}

double bench_step(double stop, double shortest_ramp)
{
    return std::min(stop / 500, shortest_ramp / 50);
}

void check_deck_case(const ReferenceCase& entry, const ReferenceCase& first, const std::set<std::string>& known,
                     std::string (*conflict)(const solver::Stimulus&, const solver::Stimulus&))
{
    const std::string reason = conflict(first.stimulus, entry.stimulus);
    if (!reason.empty())
        throw std::runtime_error("case " + entry.name + " cannot share a deck with case " + first.name + ": " + reason);
    for (const auto& [net, level] : entry.stimulus.initial)
        if (!known.count(net))
            throw std::runtime_error("case " + entry.name + " sets the level of unknown net " + net);
}

}
