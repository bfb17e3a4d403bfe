// Channel tool entry point

#include <iostream>
#include <string>
#include <vector>

#include "tool.h"

int main(int argc, char** argv) {
    return channel::run_tool(std::vector<std::string>(argv + 1, argv + argc), std::cout,
                             std::cerr);
}
