// Link model command

#include <iostream>
#include <string>
#include <vector>

#include "logic_bench.h"
#include "model_bench.h"
#include "transistor_check.h"

int main(int argc, char** argv) {
    const std::vector<std::string> args(argv + 1, argv + argc);
    if (!args.empty() && args[0] == "model") {
        return rxmodel::run_model_bench({args.begin() + 1, args.end()}, std::cout, std::cerr);
    }
    if (!args.empty() && args[0] == "logic") {
        return rxmodel::run_logic_bench({args.begin() + 1, args.end()}, std::cout, std::cerr);
    }
    if (!args.empty() && args[0] == "wave") {
        return rxmodel::run_wave({args.begin() + 1, args.end()}, std::cout, std::cerr);
    }
    if (!args.empty() && args[0] == "words") {
        return rxmodel::run_words({args.begin() + 1, args.end()}, std::cout, std::cerr);
    }
    std::cerr << "usage: rxmodel model --char DIR [--out DIR] [--words N] [--prop-gain N] [--int-gain N]\n"
                 "       rxmodel logic --char DIR [--out DIR]\n"
                 "       rxmodel wave --char DIR --channel short|long --boost B --bits N --out FILE [--step S]\n"
                 "       rxmodel words --in FILE\n";
    return 2;
}
