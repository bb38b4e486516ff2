// Liberty function strings
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace epoxy::characterise {

class Function {
public:
    explicit Function(const std::string& text);   // throws std::invalid_argument on bad syntax
    bool evaluate(const std::map<std::string, bool>& inputs) const;
    const std::vector<std::string>& inputs() const { return names; }

    struct Node;

private:
    std::shared_ptr<Node> root;
    std::vector<std::string> names;
};

}
