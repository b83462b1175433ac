// Cell functions and sensitised arcs
#pragma once

#include "characterise/setup.h"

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
// side. output_follows is true when the output moves the way the input does.
struct SideState {
    Assignment side;
    bool output_follows = true;
};

// A combinational arc holds one timing sense, so an input that can move the
// output either way (xor) gives two arcs. A three-state enable arc is timed
// from the input's enabling edge, with the output leaving the other rail; its
// disable twin has no output crossing and is only listed.
struct Arc {
    std::string input;
    std::string output;
    std::string type = "combinational";  // three_state_enable, three_state_disable
    std::vector<SideState> states;
    bool acts_on_rise = false;            // enable and disable arcs: the input edge that acts
    std::string timing_sense() const;     // positive_unate, negative_unate, non_unate
    std::string name() const;             // A->Y negative_unate, TE_B->Z three_state_enable
};

// Every input that can switch the output, with every side state that lets it.
// With a three_state condition (true when the output is off), combinational
// arcs keep only side states in which the output is on, and every input of the
// condition gives an enable and a disable arc.
std::vector<Arc> sensitised_arcs(const Function& function,
                                 const std::vector<std::string>& inputs,
                                 const std::string& output,
                                 const std::string& three_state = "");

// The sensitised arcs of every output of a cell, in the order of its outputs
std::vector<Arc> cell_arcs(const CellSetup& cell);

// Every assignment of the inputs, the first input as the most significant bit
std::vector<Assignment> all_states(const std::vector<std::string>& inputs);

// Liberty `when` text of an assignment: "A&!B"
std::string when_text(const Assignment& state, const std::vector<std::string>& order);

// Index of the greatest value; the first one wins a tie. Throws on an empty list.
std::size_t slowest(const std::vector<double>& values);

}  // namespace esker::characterise
