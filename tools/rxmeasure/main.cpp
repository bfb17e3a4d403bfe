// rxmeasure entry point
#include "commands.h"

#include <iostream>

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    return rxmeasure::run_rxmeasure(args, std::cout, std::cerr);
}
