// Liberty function strings
#include "characterise/function.hpp"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace epoxy::characterise {

struct Function::Node {
    char op = 0;   // v name, 0/1 constant, ! not, & and, | or, ^ xor
    std::string name;
    std::shared_ptr<Node> left, right;
};

namespace {

using NodePtr = std::shared_ptr<Function::Node>;

NodePtr make(char op, NodePtr left, NodePtr right = nullptr)
{
    auto node = std::make_shared<Function::Node>();
    node->op = op;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

// recursive descent: or < xor < and < not, with juxtaposition as and
class Parser {
public:
    Parser(const std::string& text, std::vector<std::string>& names) : text(text), names(names) {}

    NodePtr parse()
    {
        NodePtr node = parse_or();
        skip();
        if (position != text.size())
            fail("unexpected '" + std::string(1, text[position]) + "'");
        return node;
    }

private:
    const std::string& text;
    std::vector<std::string>& names;
    std::size_t position = 0;

    [[noreturn]] void fail(const std::string& what) const
    {
        throw std::invalid_argument("function \"" + text + "\": " + what + " at character " +
                                    std::to_string(position));
    }

    void skip()
    {
        while (position < text.size() && std::isspace(static_cast<unsigned char>(text[position])))
            ++position;
    }

    bool starts_factor()
    {
        skip();
        if (position >= text.size())
            return false;
        char c = text[position];
        return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    }

    NodePtr parse_or()
    {
        NodePtr node = parse_xor();
        for (skip(); position < text.size() && (text[position] == '|' || text[position] == '+'); skip()) {
            ++position;
            node = make('|', node, parse_xor());
        }
        return node;
    }

    NodePtr parse_xor()
    {
        NodePtr node = parse_and();
        for (skip(); position < text.size() && text[position] == '^'; skip()) {
            ++position;
            node = make('^', node, parse_and());
        }
        return node;
    }

    NodePtr parse_and()
    {
        NodePtr node = parse_unary();
        while (true) {
            skip();
            if (position < text.size() && (text[position] == '&' || text[position] == '*')) {
                ++position;
                node = make('&', node, parse_unary());
            } else if (starts_factor()) {
                node = make('&', node, parse_unary());
            } else {
                return node;
            }
        }
    }

    NodePtr parse_unary()
    {
        skip();
        if (position < text.size() && text[position] == '!') {
            ++position;
            return make('!', parse_unary());
        }
        NodePtr node = parse_primary();
        for (skip(); position < text.size() && text[position] == '\''; skip()) {
            ++position;
            node = make('!', node);
        }
        return node;
    }

    NodePtr parse_primary()
    {
        skip();
        if (position >= text.size())
            fail("unexpected end");
        if (text[position] == '(') {
            ++position;
            NodePtr node = parse_or();
            skip();
            if (position >= text.size() || text[position] != ')')
                fail("missing ')'");
            ++position;
            return node;
        }
        std::size_t start = position;
        while (position < text.size() &&
               (std::isalnum(static_cast<unsigned char>(text[position])) || text[position] == '_'))
            ++position;
        if (start == position)
            fail("expected a pin name");
        std::string name = text.substr(start, position - start);
        auto node = std::make_shared<Function::Node>();
        if (name == "0" || name == "1") {
            node->op = name[0];
            return node;
        }
        node->op = 'v';
        node->name = name;
        if (std::find(names.begin(), names.end(), name) == names.end())
            names.push_back(name);
        return node;
    }
};

bool evaluate_node(const Function::Node& node, const std::map<std::string, bool>& inputs)
{
    switch (node.op) {
    case '0': return false;
    case '1': return true;
    case '!': return !evaluate_node(*node.left, inputs);
    case '&': return evaluate_node(*node.left, inputs) && evaluate_node(*node.right, inputs);
    case '|': return evaluate_node(*node.left, inputs) || evaluate_node(*node.right, inputs);
    case '^': return evaluate_node(*node.left, inputs) != evaluate_node(*node.right, inputs);
    default: {
        auto found = inputs.find(node.name);
        if (found == inputs.end())
            throw std::invalid_argument("function input " + node.name + " has no value");
        return found->second;
    }
    }
}

}

Function::Function(const std::string& text)
{
    root = Parser(text, names).parse();
    std::sort(names.begin(), names.end());
}

bool Function::evaluate(const std::map<std::string, bool>& inputs) const
{
    return evaluate_node(*root, inputs);
}

}
