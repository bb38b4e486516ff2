// Liberty reader
#include "liberty/group.hpp"

#include <zlib.h>

#include <charconv>
#include <memory>
#include <system_error>
#include <utility>

namespace epoxy::liberty {
namespace {

enum class Kind { word, string, colon, semicolon, open_paren, close_paren, open_brace, close_brace, comma, end };

struct Token {
    Kind kind = Kind::end;
    std::string_view text;
    int line = 0;
    bool escaped = false;   // string holds a backslash continuation to drop
};

const char* describe(Kind kind)
{
    switch (kind) {
    case Kind::word: return "a word";
    case Kind::string: return "a string";
    case Kind::colon: return "':'";
    case Kind::semicolon: return "';'";
    case Kind::open_paren: return "'('";
    case Kind::close_paren: return "')'";
    case Kind::open_brace: return "'{'";
    case Kind::close_brace: return "'}'";
    case Kind::comma: return "','";
    case Kind::end: return "the end of the file";
    }
    return "a token";
}

bool is_space(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v';
}

bool ends_word(char c)
{
    switch (c) {
    case ':': case ';': case '(': case ')': case '{': case '}': case ',': case '"': case '\\':
        return true;
    default:
        return is_space(c);
    }
}

class Lexer {
public:
    Lexer(std::string_view text, const std::string& source) : text_(text), source_(source) {}

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw ParseError(source_ + ":" + std::to_string(line) + ": " + message);
    }

    Token next()
    {
        skip();
        Token token;
        token.line = line_;
        if (at_ >= text_.size())
            return token;

        const char c = text_[at_];
        switch (c) {
        case ':': return single(token, Kind::colon);
        case ';': return single(token, Kind::semicolon);
        case '(': return single(token, Kind::open_paren);
        case ')': return single(token, Kind::close_paren);
        case '{': return single(token, Kind::open_brace);
        case '}': return single(token, Kind::close_brace);
        case ',': return single(token, Kind::comma);
        case '"': return quoted(token);
        default: break;
        }

        // Let a bus range such as din[31:0] keep its colon inside the word.
        const std::size_t start = at_;
        while (at_ < text_.size() && !ends_word(text_[at_]) && !comment_starts(at_)) {
            if (text_[at_] == '[') {
                const std::size_t close = text_.find_first_of("]\n", at_);
                if (close != std::string_view::npos && text_[close] == ']')
                    at_ = close;
            }
            ++at_;
        }
        token.kind = Kind::word;
        token.text = text_.substr(start, at_ - start);
        return token;
    }

private:
    bool comment_starts(std::size_t at) const
    {
        return text_[at] == '/' && at + 1 < text_.size() && (text_[at + 1] == '*' || text_[at + 1] == '/');
    }

    // find the end of a backslash continuation, npos if there is none
    std::size_t continuation(std::size_t at) const
    {
        std::size_t end = at + 1;
        while (end < text_.size() && (text_[end] == ' ' || text_[end] == '\t' || text_[end] == '\r'))
            ++end;
        if (end < text_.size() && text_[end] == '\n')
            return end + 1;
        return std::string_view::npos;
    }

    void skip()
    {
        while (at_ < text_.size()) {
            const char c = text_[at_];
            if (c == '\n') {
                ++line_;
                ++at_;
            } else if (is_space(c)) {
                ++at_;
            } else if (c == '\\') {
                const std::size_t after = continuation(at_);
                if (after == std::string_view::npos)
                    fail(line_, "stray backslash");
                ++line_;
                at_ = after;
            } else if (c == '/' && comment_starts(at_)) {
                if (text_[at_ + 1] == '/') {
                    while (at_ < text_.size() && text_[at_] != '\n')
                        ++at_;
                } else {
                    block_comment();
                }
            } else {
                return;
            }
        }
    }

    void block_comment()
    {
        const int start = line_;
        const std::size_t close = text_.find("*/", at_ + 2);
        if (close == std::string_view::npos)
            fail(start, "unterminated comment");
        for (std::size_t i = at_; i < close; ++i)
            line_ += text_[i] == '\n';
        at_ = close + 2;
    }

    Token single(Token& token, Kind kind)
    {
        token.kind = kind;
        token.text = text_.substr(at_, 1);
        ++at_;
        return token;
    }

    Token quoted(Token& token)
    {
        const std::size_t start = ++at_;
        while (at_ < text_.size()) {
            const char c = text_[at_];
            if (c == '"') {
                token.kind = Kind::string;
                token.text = text_.substr(start, at_ - start);
                ++at_;
                return token;
            }
            if (c == '\n') {
                ++line_;
            } else if (c == '\\') {
                const std::size_t after = continuation(at_);
                if (after != std::string_view::npos) {
                    token.escaped = true;
                    ++line_;
                    at_ = after;
                    continue;
                }
                ++at_;   // keep the escaped character, which may be a quote
            }
            ++at_;
        }
        fail(token.line, "unterminated string");
    }

    std::string_view text_;
    const std::string& source_;
    std::size_t at_ = 0;
    int line_ = 1;
};

// drop backslash continuations from a string token
std::string unescape(const Token& token)
{
    if (!token.escaped)
        return std::string(token.text);

    std::string out;
    out.reserve(token.text.size());
    const std::string_view text = token.text;
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] == '\\') {
            std::size_t end = i + 1;
            while (end < text.size() && (text[end] == ' ' || text[end] == '\t' || text[end] == '\r'))
                ++end;
            if (end < text.size() && text[end] == '\n') {
                i = end;
                continue;
            }
            out += text[i++];
            if (i < text.size())
                out += text[i];
            continue;
        }
        out += text[i];
    }
    return out;
}

class Parser {
public:
    Parser(std::string_view text, const std::string& source) : lexer_(text, source) { advance(); }

    Group library()
    {
        if (token_.kind != Kind::word)
            expected("a library group");
        Group root;
        const Token name = token_;
        advance();
        if (token_.kind != Kind::open_paren)
            lexer_.fail(name.line, "expected a group at the top level, found '" + std::string(name.text) + "'");
        statement_tail(name, root);
        if (root.groups.size() != 1 || !root.attributes.empty())
            lexer_.fail(name.line, "expected a group at the top level, found attribute '" + std::string(name.text) + "'");
        if (token_.kind != Kind::end)
            lexer_.fail(token_.line, "unexpected text after the '" + root.groups.front().type + "' group");
        return std::move(root.groups.front());
    }

private:
    // name the innermost open group in a lexical error, so a truncated table says whose it is
    void advance()
    {
        try {
            token_ = lexer_.next();
        } catch (const ParseError& error) {
            throw ParseError(error.what() + inside());
        }
    }

    std::string inside() const
    {
        if (open_.empty())
            return "";
        return " inside group '" + open_.back().first + "' opened at line " + std::to_string(open_.back().second);
    }

    [[noreturn]] void expected(const std::string& what) const
    {
        std::string found = describe(token_.kind);
        if (token_.kind == Kind::word || token_.kind == Kind::string)
            found += " '" + std::string(token_.text) + "'";
        lexer_.fail(token_.line, "expected " + what + ", found " + found + inside());
    }

    void body(Group& group)
    {
        open_.push_back({group.type, group.line});
        while (token_.kind != Kind::close_brace) {
            if (token_.kind == Kind::end)
                lexer_.fail(group.line, "group '" + group.type + "' opened here is not closed by the end of the file");
            if (token_.kind == Kind::semicolon) {
                advance();
                continue;
            }
            if (token_.kind != Kind::word)
                expected("an attribute or group name");
            const Token name = token_;
            advance();
            statement_tail(name, group);
        }
        open_.pop_back();
        advance();
    }

    // parse what follows a statement's name and add it to parent
    void statement_tail(const Token& name, Group& parent)
    {
        if (token_.kind == Kind::colon) {
            advance();
            if (token_.kind != Kind::word && token_.kind != Kind::string)
                expected("a value for '" + std::string(name.text) + "'");
            Attribute attribute{std::string(name.text), {unescape(token_)}, false, name.line};
            const int value_line = token_.line;
            advance();
            finish(name, value_line);
            parent.attributes.push_back(std::move(attribute));
            return;
        }

        if (token_.kind != Kind::open_paren)
            expected("':' or '(' after '" + std::string(name.text) + "'");
        advance();
        std::vector<std::string> values = list(name);
        const int close_line = token_.line;
        advance();

        if (token_.kind == Kind::open_brace) {
            advance();
            Group& group = parent.groups.emplace_back();
            group.type = std::string(name.text);
            group.names = std::move(values);
            group.line = name.line;
            body(group);
            return;
        }

        finish(name, close_line);
        parent.attributes.push_back(Attribute{std::string(name.text), std::move(values), true, name.line});
    }

    std::vector<std::string> list(const Token& name)
    {
        std::vector<std::string> values;
        if (token_.kind == Kind::close_paren)
            return values;
        while (true) {
            if (token_.kind != Kind::word && token_.kind != Kind::string)
                expected("a value in the list of '" + std::string(name.text) + "'");
            values.push_back(unescape(token_));
            advance();
            if (token_.kind == Kind::close_paren)
                return values;
            if (token_.kind != Kind::comma)
                expected("',' or ')' in the list of '" + std::string(name.text) + "'");
            advance();
        }
    }

    // Accept a missing semicolon when the next statement starts on a later line, as other Liberty readers do.
    void finish(const Token& name, int last_line)
    {
        if (token_.kind == Kind::semicolon) {
            advance();
            return;
        }
        if (token_.kind == Kind::close_brace || (token_.kind == Kind::word && token_.line > last_line))
            return;
        expected("';' after '" + std::string(name.text) + "'");
    }

    Lexer lexer_;
    Token token_;
    std::vector<std::pair<std::string, int>> open_;   // type and line of each group being read
};

std::string where(const Group& group)
{
    std::string out = group.type;
    if (!group.names.empty())
        out += " '" + group.names.front() + "'";
    if (!group.source.empty())
        out += " in " + group.source;
    return out + " (line " + std::to_string(group.line) + ")";
}

bool parse_double(std::string_view text, double& value)
{
    while (!text.empty() && is_space(text.front()))
        text.remove_prefix(1);
    while (!text.empty() && is_space(text.back()))
        text.remove_suffix(1);
    if (!text.empty() && text.front() == '+')
        text.remove_prefix(1);
    if (text.empty())
        return false;
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    return error == std::errc() && end == text.data() + text.size();
}

}

const Attribute* Group::attribute(std::string_view name) const
{
    for (const Attribute& attribute : attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

std::string Group::text(std::string_view name) const
{
    const Attribute* found = attribute(name);
    if (!found)
        throw std::runtime_error(where(*this) + ": missing attribute '" + std::string(name) + "'");
    if (found->values.size() != 1)
        throw std::runtime_error(where(*this) + ": attribute '" + std::string(name) + "' has " +
                                 std::to_string(found->values.size()) + " values, expected one");
    return found->values.front();
}

double Group::number(std::string_view name) const
{
    const std::string value = text(name);
    double result = 0;
    if (!parse_double(value, result))
        throw std::runtime_error(where(*this) + ": attribute '" + std::string(name) + "' is not a number: '" +
                                 value + "'");
    return result;
}

std::vector<const Group*> Group::children(std::string_view group_type) const
{
    std::vector<const Group*> found;
    for (const Group& group : groups)
        if (group.type == group_type)
            found.push_back(&group);
    return found;
}

const Group* Group::child(std::string_view group_type, std::string_view name) const
{
    for (const Group& group : groups)
        if (group.type == group_type && !group.names.empty() && group.names.front() == name)
            return &group;
    return nullptr;
}

Group parse(std::string_view text, const std::string& source)
{
    Parser parser(text, source);
    Group library = parser.library();
    library.source = source;
    return library;
}

std::string read_text(const std::filesystem::path& path)
{
    // open the file, compressed or not
    const std::unique_ptr<gzFile_s, int (*)(gzFile)> file(gzopen(path.c_str(), "rb"), gzclose);
    if (!file)
        throw std::runtime_error("cannot open " + path.string());
    gzbuffer(file.get(), 1 << 20);

    // read it in large chunks
    std::string text;
    std::error_code error;
    const auto size = std::filesystem::file_size(path, error);
    if (!error)
        text.reserve(static_cast<std::size_t>(size));
    constexpr unsigned chunk = 1 << 20;
    while (true) {
        const std::size_t have = text.size();
        text.resize(have + chunk);
        const int got = gzread(file.get(), text.data() + have, chunk);
        if (got < 0) {
            int code = 0;
            throw std::runtime_error("cannot read " + path.string() + ": " + gzerror(file.get(), &code));
        }
        text.resize(have + static_cast<std::size_t>(got));
        if (got == 0)
            break;
    }
    return text;
}

Group read_file(const std::filesystem::path& path)
{
    return parse(read_text(path), path.string());
}

std::vector<double> numbers(std::string_view list)
{
    std::vector<double> values;
    if (list.find_first_not_of(" \t\r\n") == std::string_view::npos)
        return values;

    std::size_t at = 0;
    while (true) {
        const std::size_t comma = list.find(',', at);
        const std::size_t end = comma == std::string_view::npos ? list.size() : comma;
        const std::string_view item = list.substr(at, end - at);

        // split each entry on spaces too
        bool empty = true;
        std::size_t start = 0;
        while (start < item.size()) {
            while (start < item.size() && is_space(item[start]))
                ++start;
            std::size_t stop = start;
            while (stop < item.size() && !is_space(item[stop]))
                ++stop;
            if (stop == start)
                break;
            double value = 0;
            if (!parse_double(item.substr(start, stop - start), value))
                throw ParseError("not a number: '" + std::string(item.substr(start, stop - start)) + "' in \"" +
                                 std::string(list) + "\"");
            values.push_back(value);
            empty = false;
            start = stop;
        }
        if (empty)
            throw ParseError("empty entry in \"" + std::string(list) + "\"");

        if (comma == std::string_view::npos)
            return values;
        at = comma + 1;
    }
}

}
