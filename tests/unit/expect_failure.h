// Failure expectations shared by the unit tests
#pragma once

#include <gtest/gtest.h>

#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

// Runs the action, which must throw std::runtime_error with every part in its message
inline void expect_failure(const std::function<void()>& action, const std::vector<std::string>& parts) {
    try {
        action();
        ADD_FAILURE() << "no error was raised";
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        std::cout << "  " << message << '\n';
        for (const std::string& part : parts)
            EXPECT_NE(message.find(part), std::string::npos) << "message lacks '" << part << "'";
    }
}
