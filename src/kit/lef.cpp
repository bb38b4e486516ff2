// LEF macro sizes
#include "kit/lef.hpp"

#include <charconv>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <system_error>
#include <vector>

namespace epoxy::kit {
namespace {

struct Word {
    std::string text;
    int line;
};

// split into words, dropping # comments
std::vector<Word> words(std::istream& input)
{
    std::vector<Word> out;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.resize(hash);
        std::istringstream split(line);
        std::string word;
        while (split >> word)
            out.push_back(Word{word, number});
    }
    return out;
}

double length(const std::filesystem::path& lef, const Word& word)
{
    double value = 0;
    const auto [end, error] = std::from_chars(word.text.data(), word.text.data() + word.text.size(), value);
    if (error != std::errc() || end != word.text.data() + word.text.size() || value <= 0)
        throw std::runtime_error(lef.string() + ":" + std::to_string(word.line) + ": SIZE has '" + word.text +
                                 "' where a positive length belongs");
    return value;
}

}

std::map<std::string, MacroSize> read_lef_sizes(const std::filesystem::path& lef)
{
    std::ifstream input(lef);
    if (!input)
        throw std::runtime_error("cannot open " + lef.string());
    const std::vector<Word> list = words(input);

    std::map<std::string, MacroSize> sizes;
    std::string macro;
    for (std::size_t i = 0; i < list.size(); ++i) {
        const std::string& word = list[i].text;

        // Skip PROPERTYDEFINITIONS because it declares properties with the keyword MACRO.
        if (word == "PROPERTYDEFINITIONS" && macro.empty()) {
            while (i + 1 < list.size() && !(list[i].text == "END" && list[i + 1].text == "PROPERTYDEFINITIONS"))
                ++i;
            ++i;
            continue;
        }

        if (word == "MACRO" && macro.empty()) {
            if (i + 1 >= list.size())
                throw std::runtime_error(lef.string() + ":" + std::to_string(list[i].line) + ": MACRO without a name");
            macro = list[++i].text;
        } else if (word == "END" && !macro.empty() && i + 1 < list.size() && list[i + 1].text == macro) {
            macro.clear();
            ++i;
        } else if (word == "SIZE" && !macro.empty()) {
            if (i + 3 >= list.size() || list[i + 2].text != "BY")
                throw std::runtime_error(lef.string() + ":" + std::to_string(list[i].line) + ": SIZE of " + macro +
                                         " is not of the form SIZE w BY h");
            sizes[macro] = MacroSize{length(lef, list[i + 1]), length(lef, list[i + 3])};
            i += 3;
        }
    }
    if (!macro.empty())
        throw std::runtime_error(lef.string() + ": MACRO " + macro + " has no END");
    return sizes;
}

}
