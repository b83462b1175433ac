// Cell functions and sensitised arcs
#include "characterise/logic.h"

#include <algorithm>
#include <cctype>
#include <set>
#include <stdexcept>

namespace esker::characterise {

struct Function::Node {
    enum Kind { Variable, Constant, Not, And, Or, Xor } kind = Constant;
    std::string name;
    bool value = false;
    std::shared_ptr<Node> left;
    std::shared_ptr<Node> right;
};

namespace {

using NodePtr = std::shared_ptr<Function::Node>;

NodePtr make(Function::Node::Kind kind, NodePtr left, NodePtr right = nullptr) {
    auto node = std::make_shared<Function::Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

// Recursive descent: or < xor < and < unary
class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePtr parse() {
        NodePtr node = parse_or();
        skip_space();
        if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
        return node;
    }

private:
    const std::string& text_;
    std::size_t position_ = 0;

    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error("function \"" + text_ + "\": " + what + " at column " +
                                 std::to_string(position_ + 1));
    }

    void skip_space() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    bool accept(char symbol) {
        skip_space();
        if (position_ < text_.size() && text_[position_] == symbol) {
            ++position_;
            return true;
        }
        return false;
    }

    bool starts_operand() {
        skip_space();
        if (position_ >= text_.size()) return false;
        char symbol = text_[position_];
        return symbol == '(' || symbol == '!' || std::isalnum(static_cast<unsigned char>(symbol)) ||
               symbol == '_';
    }

    NodePtr parse_or() {
        NodePtr node = parse_xor();
        while (accept('|') || accept('+')) node = make(Node::Or, node, parse_xor());
        return node;
    }

    NodePtr parse_xor() {
        NodePtr node = parse_and();
        while (accept('^')) node = make(Node::Xor, node, parse_and());
        return node;
    }

    NodePtr parse_and() {
        NodePtr node = parse_unary();
        for (;;) {
            if (accept('&') || accept('*')) {
                node = make(Node::And, node, parse_unary());
            } else if (starts_operand()) {
                node = make(Node::And, node, parse_unary());
            } else {
                return node;
            }
        }
    }

    NodePtr parse_unary() {
        NodePtr node;
        if (accept('!')) {
            node = make(Node::Not, parse_unary());
        } else if (accept('(')) {
            node = parse_or();
            if (!accept(')')) fail("missing ')'");
        } else {
            node = parse_name();
        }
        while (accept('\'')) node = make(Node::Not, node);
        return node;
    }

    NodePtr parse_name() {
        skip_space();
        std::size_t start = position_;
        while (position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            ++position_;
        if (start == position_) fail("expected a pin name");
        auto node = std::make_shared<Node>();
        std::string word = text_.substr(start, position_ - start);
        if (word == "0" || word == "1") {
            node->kind = Node::Constant;
            node->value = word == "1";
        } else {
            node->kind = Node::Variable;
            node->name = word;
        }
        return node;
    }

    using Node = Function::Node;
};

bool evaluate_node(const Function::Node& node, const Assignment& inputs) {
    using Node = Function::Node;
    switch (node.kind) {
    case Node::Constant:
        return node.value;
    case Node::Variable: {
        auto found = inputs.find(node.name);
        if (found == inputs.end()) throw std::runtime_error("function needs pin " + node.name);
        return found->second;
    }
    case Node::Not:
        return !evaluate_node(*node.left, inputs);
    case Node::And:
        return evaluate_node(*node.left, inputs) && evaluate_node(*node.right, inputs);
    case Node::Or:
        return evaluate_node(*node.left, inputs) || evaluate_node(*node.right, inputs);
    case Node::Xor:
        return evaluate_node(*node.left, inputs) != evaluate_node(*node.right, inputs);
    }
    return false;
}

void collect(const Function::Node& node, std::set<std::string>& names) {
    if (node.kind == Function::Node::Variable) names.insert(node.name);
    if (node.left) collect(*node.left, names);
    if (node.right) collect(*node.right, names);
}

}  // namespace

Function::Function(const std::string& text) : text_(text) {
    root_ = Parser(text_).parse();
}

bool Function::evaluate(const Assignment& inputs) const {
    return evaluate_node(*root_, inputs);
}

std::vector<std::string> Function::variables() const {
    std::set<std::string> names;
    collect(*root_, names);
    return {names.begin(), names.end()};
}

std::string Arc::timing_sense() const {
    if (type != "combinational") return acts_on_rise ? "positive_unate" : "negative_unate";
    bool positive = false;
    bool negative = false;
    for (const auto& state : states) (state.output_follows ? positive : negative) = true;
    if (positive && negative) return "non_unate";
    return positive ? "positive_unate" : "negative_unate";
}

std::string Arc::name() const {
    return input + "->" + output + " " + (type == "combinational" ? timing_sense() : type);
}

std::vector<Assignment> all_states(const std::vector<std::string>& inputs) {
    std::vector<Assignment> states;
    std::size_t count = std::size_t{1} << inputs.size();
    for (std::size_t code = 0; code < count; ++code) {
        Assignment state;
        for (std::size_t bit = 0; bit < inputs.size(); ++bit)
            state[inputs[bit]] = (code >> (inputs.size() - 1 - bit)) & 1u;
        states.push_back(state);
    }
    return states;
}

std::vector<Arc> sensitised_arcs(const Function& function, const std::vector<std::string>& inputs,
                                 const std::string& output, const std::string& three_state) {
    std::vector<Function> conditions{function};
    if (!three_state.empty()) conditions.emplace_back(three_state);
    for (const auto& condition : conditions)
        for (const auto& name : condition.variables())
            if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
                throw std::runtime_error("function of " + output + " names " + name + ", which is not an input");
    auto off = [&](const Assignment& state) { return !three_state.empty() && conditions[1].evaluate(state); };

    std::vector<Arc> arcs;
    for (const auto& input : inputs) {
        std::vector<std::string> others;
        for (const auto& name : inputs)
            if (name != input) others.push_back(name);

        // combinational: the output on at both levels and different between them, one arc per sense
        Arc positive{input, output, "combinational", {}, false};
        Arc negative = positive;
        Arc enable{input, output, "three_state_enable", {}, false};
        Arc disable{input, output, "three_state_disable", {}, false};
        for (auto side : all_states(others)) {
            Assignment low = side;
            Assignment high = side;
            low[input] = false;
            high[input] = true;
            bool off_low = off(low);
            bool off_high = off(high);
            if (!off_low && !off_high) {
                bool output_low = function.evaluate(low);
                bool output_high = function.evaluate(high);
                if (output_low != output_high) (output_high ? positive : negative).states.push_back({side, output_high});
                continue;
            }

            // enable and disable: the output leaves the other rail for its value when on
            if (off_low == off_high) continue;
            bool on_level = off_low;
            Assignment on = on_level ? high : low;
            bool value = function.evaluate(on);
            bool input_rises_to_enable = on_level;
            enable.acts_on_rise = input_rises_to_enable;
            disable.acts_on_rise = !input_rises_to_enable;
            enable.states.push_back({side, value == input_rises_to_enable});
            disable.states.push_back({side, value != input_rises_to_enable});
        }
        for (Arc* arc : {&positive, &negative, &enable, &disable})
            if (!arc->states.empty()) arcs.push_back(*arc);
    }
    return arcs;
}

std::vector<Arc> cell_arcs(const CellSetup& cell) {
    std::vector<Arc> arcs;
    for (const auto& [output, function] : cell.outputs) {
        auto off = cell.three_state.find(output);
        auto found = sensitised_arcs(Function(function), cell.inputs, output,
                                     off == cell.three_state.end() ? "" : off->second);
        arcs.insert(arcs.end(), found.begin(), found.end());
    }
    return arcs;
}

std::string when_text(const Assignment& state, const std::vector<std::string>& order) {
    std::string text;
    for (const auto& name : order) {
        auto found = state.find(name);
        if (found == state.end()) continue;
        if (!text.empty()) text += "&";
        text += (found->second ? "" : "!") + name;
    }
    return text;
}

std::size_t slowest(const std::vector<double>& values) {
    if (values.empty()) throw std::runtime_error("no side state to pick the slowest from");
    std::size_t best = 0;
    for (std::size_t index = 1; index < values.size(); ++index)
        if (values[index] > values[best]) best = index;
    return best;
}

}  // namespace esker::characterise
