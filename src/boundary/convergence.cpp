// Convergence of a reference deck's time step
#include "boundary/convergence.hpp"

#include <cmath>
#include <regex>
#include <stdexcept>

#include "boundary/bench_linear.hpp"
#include "boundary/deck_text.hpp"
#include "spice/deck.hpp"

namespace epoxy::boundary {

std::string scale_steps(const std::string& deck, double factor)
{
    if (!(factor > 0) || !std::isfinite(factor))
        throw std::invalid_argument("step factor of " + spice::short_number(factor));
    static const std::regex tran(R"((^|\n)tran (\S+) )");
    std::string scaled;
    auto begin = std::sregex_iterator(deck.begin(), deck.end(), tran);
    std::size_t copied = 0;
    int found = 0;
    for (auto match = begin; match != std::sregex_iterator(); ++match) {
        std::optional<double> step = whole_number((*match)[2].str());
        if (!step || !(*step > 0))
            throw std::runtime_error("tran line with a step of '" + (*match)[2].str() + "'");
        scaled += deck.substr(copied, match->position() - copied);
        scaled += (*match)[1].str() + "tran " + spice::number(*step * factor) + " ";
        copied = match->position() + match->length();
        ++found;
    }
    if (found == 0)
        throw std::runtime_error("the deck has no tran line");
    return scaled + deck.substr(copied);
}

Convergence compare_readings(const std::vector<std::vector<ReferenceNet>>& coarse,
                             const std::vector<std::vector<ReferenceNet>>& fine,
                             const std::vector<ReferenceCase>& cases, double vdd)
{
    if (coarse.size() != cases.size() || fine.size() != cases.size())
        throw std::runtime_error("readings of " + std::to_string(coarse.size()) + " and " + std::to_string(fine.size())
                                 + " cases for " + std::to_string(cases.size()) + " cases");
    Convergence result;
    for (std::size_t which = 0; which < cases.size(); ++which) {
        if (coarse[which].size() != fine[which].size())
            throw std::runtime_error("case " + cases[which].name + ": the readings hold other nets");
        for (std::size_t index = 0; index < fine[which].size(); ++index) {
            const ReferenceNet& first = coarse[which][index];
            const ReferenceNet& second = fine[which][index];
            const std::string where = "case " + cases[which].name + ", net " + second.net;
            if (first.net != second.net || first.switching != second.switching)
                throw std::runtime_error(where + ": the readings hold other nets");

            // hold one figure to its bound
            auto add = [&](Figure figure, double value, double reference) {
                if (!std::isfinite(value) || !std::isfinite(reference))
                    throw std::runtime_error(where + ": " + figure_name(figure) + " is missing from a reading");
                double share = std::fabs(value - reference) / error_bound(figure, reference, vdd);
                ++result.figures;
                if (result.figures == 1 || share > result.worst_share) {
                    result.worst_share = share;
                    result.worst = where + ", " + figure_name(figure);
                }
            };
            if (second.switching) {
                add(Figure::Delay, first.delay, second.delay);
                add(Figure::Slew, first.slew, second.slew);
                continue;
            }
            add(Figure::Height, first.height, second.height);
            add(Figure::FinalLevel, first.final_level - first.initial, second.final_level - second.initial);
            if (std::isfinite(first.width) != std::isfinite(second.width))
                throw std::runtime_error(where + ": glitch width in one reading only");
            if (std::isfinite(second.width))
                add(Figure::Width, first.width, second.width);
        }
    }
    return result;
}

bool converged(const Convergence& convergence)
{
    if (!(convergence.worst_share >= 0) || convergence.figures == 0)
        throw std::runtime_error("a convergence check that compared no figure");
    return convergence.worst_share <= convergence_limit;
}

}
