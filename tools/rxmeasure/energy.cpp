// Supply energy per bit
#include "commands.h"

#include "input_error.h"
#include "waveform.h"

namespace rxmeasure {

void command_energy(const std::vector<std::string>& args, std::ostream& out, std::ostream& log) {
    Options options(args, {"wave", "current", "vdd", "from", "to", "bitrate"}, {});
    std::string current = options.text("current");
    double vdd = options.number("vdd");
    double from = options.number("from");
    double to = options.number("to");
    double bitrate = options.number("bitrate", 2e9);
    if (!(vdd > 0) || !(bitrate > 0))
        throw InputError("--vdd and --bitrate must be above zero");
    if (!(to > from))
        throw InputError("empty window: --from must be below --to");

    Waveform wave(options.text("wave"), {current});
    log << "rxmeasure energy: " << wave.rows() << " rows from " << options.text("wave") << "\n";
    if (from < wave.first_time() || to > wave.last_time())
        throw InputError("window --from/--to reaches outside the file");

    // Average the current over the window
    double mean = wave.integral(current, from, to) / (to - from);
    if (mean < 0)
        throw InputError("mean of '" + current + "' is negative (it must be the current drawn from the supply)");

    double power = mean * vdd;
    print_figure(out, "energy_pj_per_bit", power / bitrate * 1e12);
    print_figure(out, "power_mw", power * 1e3);
    print_figure(out, "current_ma", mean * 1e3);
}

}  // namespace rxmeasure
