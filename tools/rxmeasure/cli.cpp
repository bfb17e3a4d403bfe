// rxmeasure command line
#include "commands.h"

#include "input_error.h"

#include <cmath>
#include <cstdio>
#include <exception>

namespace rxmeasure {

namespace {

const char* usage =
    "usage: rxmeasure COMMAND OPTIONS\n"
    "  prbs   --bits N [--seed S]\n"
    "  pwl    --bits N --ui T --edge T --one V --zero V --idle V --start T [--seed S] [--invert]\n"
    "  eye    --wave F --pos NAME [--neg NAME] --ui T --start T --from T --to T [--seed S]\n"
    "         [--clock NAME ...] [--threshold V]\n"
    "  bits   --wave F --clock NAME --delay T --threshold V --data NAMES [--edge NAMES]\n"
    "         --from T [--to T] [--seed S]\n"
    "  energy --wave F --current NAME --vdd V --from T --to T [--bitrate R]\n"
    "  pi     --phases F [--period-ps P]\n";

}  // namespace

void print_figure(std::ostream& out, const std::string& name, double value) {
    char text[64];
    if (std::fabs(value) < 1e15 && value == std::floor(value))
        std::snprintf(text, sizeof text, "%lld", static_cast<long long>(value));
    else
        std::snprintf(text, sizeof text, "%.6g", value);
    out << name << " = " << text << "\n";
}

int run_rxmeasure(const std::vector<std::string>& args, std::ostream& out, std::ostream& log) {
    if (args.empty()) {
        log << usage;
        return 2;
    }
    const std::string& command = args.front();
    std::vector<std::string> rest(args.begin() + 1, args.end());
    try {
        if (command == "prbs")
            command_prbs(rest, out, log);
        else if (command == "pwl")
            command_pwl(rest, out, log);
        else if (command == "eye")
            command_eye(rest, out, log);
        else if (command == "bits")
            command_bits(rest, out, log);
        else if (command == "energy")
            command_energy(rest, out, log);
        else if (command == "pi")
            command_pi(rest, out, log);
        else if (command == "help" || command == "--help") {
            out << usage;
            return 0;
        } else
            throw InputError("unknown command '" + command + "'");
    } catch (const InputError& error) {
        log << "rxmeasure " << command << ": " << error.what() << "\n";
        return 2;
    } catch (const std::exception& error) {
        log << "rxmeasure " << command << ": " << error.what() << "\n";
        return 2;
    }
    out.flush();
    if (!out) {
        log << "rxmeasure " << command << ": cannot write the output\n";
        return 2;
    }
    return 0;
}

}  // namespace rxmeasure
