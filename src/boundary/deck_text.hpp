// Deck text the references share
#pragma once

#include <optional>
#include <set>
#include <string>
#include <vector>

#include "boundary/reference.hpp"
#include "solver/solver.hpp"

namespace epoxy::boundary {

// the words of a line, split at white space
std::vector<std::string> words_of(const std::string& line);

// a whole word as a finite number, or nothing
std::optional<double> whole_number(const std::string& word);

// the one drive of `net` among `drives` (ideal or table drives), or null; throws naming the
// net and `kind` ("drives", "table drives") when there are two
template <class Drive>
const Drive* drive_of_net(const std::vector<Drive>& drives, const std::string& net, const std::string& kind)
{
    const Drive* found = nullptr;
    for (const Drive& drive : drives)
        if (drive.net == net) {
            if (found)
                throw std::runtime_error("net " + net + " has two " + kind);
            found = &drive;
        }
    return found;
}

// the text without leading and trailing spaces and newlines
std::string trimmed(std::string text);

// the deck parameters of net TAG's ramp, each after a space, and the alterparam lines that set
// them for one case
std::string ramp_parameters(const std::string& tag, const solver::Ramp& ramp);
std::string ramp_alters(const std::string& tag, const solver::Ramp& ramp);

// the pwl source of net TAG's ramp; a ramp that starts later holds its first level until then
std::string ramp_pwl(const std::string& tag, bool delayed);

// the points of a ramp's pwl source, for the source line and for "alter @V[pwl] = [ ... ]"
std::string ramp_points(const solver::Ramp& ramp);

// an .ic line that starts every node of a net at vinitTAG
std::string initial_line(const std::string& tag, const std::vector<std::string>& nodes);

// the measurement prefix of a case and net, by their indices
std::string measure_prefix(std::size_t which, std::size_t index);

// 2500 steps over the window, or 50 over the fastest ramp where that is finer
double time_step(double stop, double shortest_ramp);

// the step of the solver benches' references: 500 steps over the window, or 50 over the
// fastest ramp where that is finer (the convergence check is BenchReference.*)
double bench_step(double stop, double shortest_ramp);

// throws naming the case when it cannot share the deck of `first` or sets the level of a net
// that is not `known`
void check_deck_case(const ReferenceCase& entry, const ReferenceCase& first, const std::set<std::string>& known,
                     std::string (*conflict)(const solver::Stimulus&, const solver::Stimulus&));

}
