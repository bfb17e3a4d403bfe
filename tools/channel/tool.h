// Channel tool commands
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace channel {

// Runs the command line without the program name; returns the exit status
int run_tool(const std::vector<std::string>& args, std::ostream& out, std::ostream& log);

}  // namespace channel
