// Liberty syntax tree
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

namespace epoxy::liberty {

struct ParseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// simple attributes have one value (name : value;), complex ones a list (name(a, b);)
struct Attribute {
    std::string name;
    std::vector<std::string> values;
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;
    std::vector<std::string> names;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;
    std::string source;                                      // file it was read from, set on the root only

    const Attribute* attribute(std::string_view name) const;
    std::string text(std::string_view name) const;           // throws when missing
    double number(std::string_view name) const;              // throws when missing or not numeric
    std::vector<const Group*> children(std::string_view type) const;
    const Group* child(std::string_view type, std::string_view name) const;
};

Group parse(std::string_view text, const std::string& source = "<text>");
Group read_file(const std::filesystem::path& path);          // plain or gzip
std::string read_text(const std::filesystem::path& path);    // plain or gzip

// split "1.0, 2.0, 3.0" into numbers
std::vector<double> numbers(std::string_view list);

}
