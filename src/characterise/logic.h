// Cell functions and sensitised arcs
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace esker::characterise {

using Assignment = std::map<std::string, bool>;

// Liberty function syntax: ! and postfix ' for not, & * or a space for and,
// | + for or, ^ for xor, 0 and 1, parentheses
class Function {
public:
    explicit Function(const std::string& text);
    bool evaluate(const Assignment& inputs) const;
    std::vector<std::string> variables() const;
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::shared_ptr<Node> root_;
};

// One way of switching an output through one input: the other inputs held at
// side, the input rising first and falling back
struct SideState {
    Assignment side;
    bool output_follows = true;  // output rises when the input rises
};

struct Arc {
    std::string input;
    std::string output;
    std::vector<SideState> states;
    std::string timing_sense() const;  // positive_unate, negative_unate, non_unate
};

// Every input that can switch the output, with every side state that lets it
std::vector<Arc> sensitised_arcs(const Function& function,
                                 const std::vector<std::string>& inputs,
                                 const std::string& output);

// Every assignment of the inputs, the first input as the most significant bit
std::vector<Assignment> all_states(const std::vector<std::string>& inputs);

// Liberty `when` text of an assignment: "A&!B"
std::string when_text(const Assignment& state, const std::vector<std::string>& order);

// Index of the greatest value; the first one wins a tie. Throws on an empty list.
std::size_t slowest(const std::vector<double>& values);

}  // namespace esker::characterise
