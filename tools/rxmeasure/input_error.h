// Input errors
#pragma once

#include <stdexcept>
#include <string>

namespace rxmeasure {

// Every input that cannot be used ends the run with exit code 2.
class InputError : public std::runtime_error {
public:
    explicit InputError(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace rxmeasure
