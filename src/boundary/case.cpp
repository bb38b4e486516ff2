// Boundary pins
#include "boundary/case.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>

#include <toml++/toml.hpp>

#include "kit/kit.hpp"
#include "spice/deck.hpp"

namespace epoxy::boundary {

namespace {

bool is_word(const std::string& text)
{
    return !text.empty() && std::all_of(text.begin(), text.end(), [](char letter) {
        return std::isalnum(static_cast<unsigned char>(letter)) || letter == '_';
    });
}

const char* const pin_keys[] = {"name", "kit", "corner", "spef", "victim", "driver", "receiver", "slew", "load",
                                "aggressor-driver", "aggressor-receiver", "views"};

class Reader {
public:
    explicit Reader(std::filesystem::path path) : path(std::move(path)) {}

    std::vector<PinCase> read()
    {
        if (!std::filesystem::is_regular_file(path))
            throw std::runtime_error(path.string() + ": boundary case file does not exist");
        toml::table document;
        try {
            document = toml::parse_file(path.string());
        } catch (const toml::parse_error& error) {
            throw std::runtime_error(path.string() + ":" + std::to_string(error.source().begin.line)
                                     + ": not TOML: " + std::string(error.description()));
        }
        for (const auto& [key, node] : document)
            if (key.str() != "pin")
                fail(&node, std::string(key.str()), "is not a key of a boundary case file (only [[pin]] tables)");
        const toml::node* node = document.get("pin");
        if (!node)
            throw std::runtime_error(path.string() + ": no [[pin]] table");
        const toml::array* array = node->as_array();
        if (!array || !array->is_array_of_tables())
            fail(node, "pin", "must be an array of tables ([[pin]])");

        std::vector<PinCase> pins;
        std::set<std::string> names;
        for (std::size_t index = 0; index < array->size(); ++index) {
            const toml::table& table = *(*array)[index].as_table();
            PinCase pin = read_pin(table, "pin[" + std::to_string(index + 1) + "]");
            if (!names.insert(pin.name).second)
                fail(table.get("name"), "pin[" + std::to_string(index + 1) + "].name",
                     "'" + pin.name + "' is used by an earlier pin");
            pins.push_back(std::move(pin));
        }
        return pins;
    }

private:
    [[noreturn]] void fail(const toml::node* node, const std::string& key, const std::string& message) const
    {
        std::string where = path.string();
        if (node)
            where += ":" + std::to_string(node->source().begin.line);
        throw std::runtime_error(where + ": " + key + " " + message);
    }

    std::string text(const toml::table& table, const std::string& key, const std::string& label, bool needed) const
    {
        const toml::node* node = table.get(key);
        if (!node) {
            if (needed)
                fail(&table, label + "." + key, "is missing");
            return "";
        }
        const std::optional<std::string> value = node->value_exact<std::string>();
        if (!value || value->empty())
            fail(node, label + "." + key, "must be a non-empty string");
        return *value;
    }

    std::optional<double> number(const toml::table& table, const std::string& key, const std::string& label) const
    {
        const toml::node* node = table.get(key);
        if (!node)
            return std::nullopt;
        if (!node->is_number())
            fail(node, label + "." + key, "must be a number");
        const double value = *node->value<double>();
        if (!std::isfinite(value) || !(value > 0))
            fail(node, label + "." + key, "must be positive and finite, not " + spice::short_number(value));
        return value;
    }

    CellPin cell(const toml::table& table, const std::string& key, const std::string& label, bool needed) const
    {
        std::string value = text(table, key, label, needed);
        if (value.empty())
            return {};
        try {
            return parse_cell_pin(value);
        } catch (const std::invalid_argument& error) {
            fail(table.get(key), label + "." + key, error.what());
        }
    }

    PinCase read_pin(const toml::table& table, const std::string& label) const
    {
        for (const auto& [key, node] : table) {
            const std::string word(key.str());
            if (std::none_of(std::begin(pin_keys), std::end(pin_keys), [&](const char* known) { return word == known; }))
                fail(&node, label + "." + word, "is not a key of a [[pin]] table");
        }

        PinCase pin;
        pin.source = path.string() + ":" + std::to_string(table.source().begin.line);
        pin.name = text(table, "name", label, true);
        if (!is_word(pin.name))
            fail(table.get("name"), label + ".name", "'" + pin.name + "' must be a word of letters, digits and _");
        pin.kit = text(table, "kit", label, true);
        pin.corner = text(table, "corner", label, false);
        std::filesystem::path spef = text(table, "spef", label, true);
        pin.spef = spef.is_absolute() ? spef : path.parent_path() / spef;
        pin.victim = text(table, "victim", label, true);
        pin.driver = cell(table, "driver", label, true);
        pin.receiver = cell(table, "receiver", label, true);
        pin.aggressor_driver = cell(table, "aggressor-driver", label, false);
        pin.aggressor_receiver = cell(table, "aggressor-receiver", label, false);
        if (std::optional<double> slew = number(table, "slew", label))
            pin.slew = *slew * 1e-12;
        if (std::optional<double> load = number(table, "load", label))
            pin.load = *load * 1e-15;

        if (const toml::node* node = table.get("views")) {
            const toml::array* views = node->as_array();
            if (!views || views->empty())
                fail(node, label + ".views", "must be a list of views");
            pin.views.clear();
            for (const toml::node& view : *views) {
                const std::optional<std::string> word = view.value_exact<std::string>();
                if (!word)
                    fail(&view, label + ".views", "must hold strings");
                pin.views.push_back(*word);
            }
        }
        check_case(pin);
        return pin;
    }

    std::filesystem::path path;
};

}

CellPin parse_cell_pin(const std::string& text)
{
    CellPin result;
    std::size_t colon = text.find(':');
    result.cell = text.substr(0, colon);
    if (colon != std::string::npos)
        result.pin = text.substr(colon + 1);
    if (!is_word(result.cell))
        throw std::invalid_argument("'" + text + "' does not name a cell (CELL or CELL:PIN, such as nand2_4:A)");
    if (colon != std::string::npos && !is_word(result.pin))
        throw std::invalid_argument("'" + text + "' does not name a pin (CELL or CELL:PIN, such as nand2_4:A)");
    return result;
}

std::string cell_pin_text(const CellPin& cell)
{
    return cell.pin.empty() ? cell.cell : cell.cell + ":" + cell.pin;
}

const std::vector<std::string>& known_views()
{
    static const std::vector<std::string> views = {"model", "reference", "static"};
    return views;
}

void check_case(const PinCase& pin)
{
    const std::string where = pin.source + ": pin " + pin.name + ": ";
    try {
        kit::kit(pin.kit);
    } catch (const kit::UnknownKit& error) {
        throw std::runtime_error(where + error.what());
    }
    if (!pin.corner.empty()) {
        try {
            kit::corner(pin.corner);
        } catch (const std::invalid_argument& error) {
            throw std::runtime_error(where + error.what());
        }
    }
    if (pin.spef.empty())
        throw std::runtime_error(where + "no SPEF is named");
    if (pin.victim.empty())
        throw std::runtime_error(where + "no victim net is named");
    if (pin.driver.cell.empty() || pin.receiver.cell.empty())
        throw std::runtime_error(where + "a pin needs a driver and a receiver cell");
    if (!(pin.slew > 0) || !std::isfinite(pin.slew))
        throw std::runtime_error(where + "slew of " + spice::short_number(pin.slew * 1e12) + " ps");
    if (!(pin.load >= 0) || !std::isfinite(pin.load))
        throw std::runtime_error(where + "load of " + spice::short_number(pin.load * 1e15) + " fF");
    if (pin.views.empty())
        throw std::runtime_error(where + "no view is asked for");
    std::set<std::string> seen;
    for (const std::string& view : pin.views) {
        if (std::find(known_views().begin(), known_views().end(), view) == known_views().end())
            throw std::runtime_error(where + "unknown view '" + view + "' (model, reference or static)");
        if (view == "static")
            throw std::runtime_error(where + "the static view is not built yet (signoff/pending row "
                                             "epoxy:sta:static_view)");
        if (!seen.insert(view).second)
            throw std::runtime_error(where + "view " + view + " is asked for twice");
    }
}

std::vector<PinCase> read_cases(const std::filesystem::path& path)
{
    return Reader(path).read();
}

}
