// Channel tool commands

#include "tool.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <stdexcept>

#include "compare.h"
#include "channels.h"
#include "ladder.h"
#include "response.h"
#include "stripline.h"

namespace channel {

namespace {

namespace fs = std::filesystem;

const char* kUsage =
    "usage: channel OUTPUT_FOLDER\n"
    "       channel compare REFERENCE TEST [PEAK_PERCENT SHIFT_PS]\n";

fs::path output_folder(const std::string& text) {
    if (text.empty()) throw std::invalid_argument("output folder is empty");
    for (unsigned char c : text) {
        if (c < 0x20 || c == 0x7f) throw std::invalid_argument("output folder has a control character");
    }
    const fs::path folder(text);
    std::error_code error;
    if (fs::exists(folder, error) && !fs::is_directory(folder, error)) {
        throw std::invalid_argument(text + " exists and is not a folder");
    }
    fs::create_directories(folder, error);
    if (error || !fs::is_directory(folder)) {
        throw std::invalid_argument("cannot make folder " + text);
    }
    return folder;
}

std::ofstream open_output(const fs::path& path) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path.string());
    return out;
}

void write_s21(const fs::path& path, const Stripline& line, double length) {
    std::ofstream out = open_output(path);
    out << "# S21 of one line between 50 ohm ports (equal to Sdd21 of the pair)\n";
    out << "# freq_hz mag_db phase_deg re im\n";
    double unwrapped = 0;
    double previous = 0;
    char text[160];
    for (int i = 0; i <= kS21Points; ++i) {
        const double f = i * kS21Step;
        const Complex s21 = line_s21(line, length, f);
        const double phase = std::arg(s21);
        if (i > 0) {
            double step = phase - previous;
            step -= 2.0 * kPi * std::round(step / (2.0 * kPi));
            unwrapped += step;
        } else {
            unwrapped = phase;
        }
        previous = phase;
        std::snprintf(text, sizeof text, "%.6e %.6f %.4f %.9e %.9e\n", f,
                      20.0 * std::log10(std::abs(s21)), unwrapped * 180.0 / kPi, s21.real(),
                      s21.imag());
        out << text;
    }
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

void write_pulse(const fs::path& path, const Stripline& line, double length, double delay) {
    const Bit bit;
    const Waveform wave = pulse_response(line, length, bit);
    std::ofstream out = open_output(path);
    out << "# Load voltage for one bit: 0 to " << bit.amplitude << " V EMF behind 50 ohm, "
        << "rise starts at " << bit.start * 1e12 << " ps, " << bit.width * 1e12
        << " ps between 50 % points, " << bit.edge * 1e12 << " ps edges, 50 ohm load\n";
    out << "# time_s volt\n";
    char text[80];
    const double end = delay + kPulseTail;
    for (std::size_t n = 0; n < wave.time.size() && wave.time[n] <= end; ++n) {
        std::snprintf(text, sizeof text, "%.6e %.9e\n", wave.time[n], wave.value[n]);
        out << text;
    }
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

int generate(const std::string& folder_text, std::ostream& out, std::ostream& log) {
    const fs::path folder = output_folder(folder_text);
    const Stripline line;
    out << "stripline: Z0 " << nominal_impedance(line) << " ohm, Rdc "
              << dc_resistance(line) << " ohm/m, R(1 GHz) " << skin_resistance(line, 1e9)
              << " ohm/m\n";

    std::ofstream table = open_output(folder / "channels.txt");
    table << "# name length_m delay_ns loss_1ghz_db z0_ohm\n";
    int status = 0;
    for (const ChannelTarget& target : channel_targets()) {
        const double length = length_for_loss(line, target.loss_db, 1e9);
        const double delay = group_delay(line, length, 1e9);
        const double loss = loss_db(line, length, 1e9);
        out << target.name << ": " << length << " m, " << delay * 1e9 << " ns, " << loss
                  << " dB at 1 GHz\n";

        // fit and check the ladder
        const Ladder ladder = design_ladder(line, target, length);
        const double error = ladder_error_db(line, ladder, 1e6, kCheckTop, 300);
        out << target.name << ": " << ladder.sections << " sections, T line "
                  << ladder.line_delay * 1e9 << " ns, worst |S21| error " << error
                  << " dB to " << kCheckTop / 1e9 << " GHz\n";
        if (error > kLadderTolerance) {
            log << target.name << ": ladder misses the line by " << error << " dB\n";
            status = 1;
        }

        // write the netlist and responses
        std::ofstream deck = open_output(folder / ("chan_" + target.name + ".sp"));
        char text[200];
        std::snprintf(text, sizeof text,
                      "* Stripline channel, %.2f m, %.1f dB at 1 GHz\n"
                      "* Lossless T line for the flight time, then an RLGC ladder for the loss\n",
                      length, loss);
        deck << text << ladder_netlist(ladder);
        if (!deck) throw std::runtime_error("cannot write the " + target.name + " deck");
        write_s21(folder / ("s21_" + target.name + ".txt"), line, length);
        write_pulse(folder / ("pulse_" + target.name + ".txt"), line, length, delay);

        std::snprintf(text, sizeof text, "%s %.6f %.4f %.4f %.3f\n", target.name.c_str(), length,
                      delay * 1e9, loss, nominal_impedance(line));
        table << text;
    }
    if (!table) throw std::runtime_error("cannot write channels.txt");
    out << "wrote " << folder.string() << "\n";
    return status;
}

double parse_limit(const std::string& text) {
    std::size_t used = 0;
    const double value = std::stod(text, &used);
    if (used != text.size() || !(value > 0)) throw std::invalid_argument("bad limit " + text);
    return value;
}

int compare(const std::vector<std::string>& args, std::ostream& out) {
    const Waveform reference = read_waveform(args[1]);
    const Waveform test = read_waveform(args[2]);
    const double peak_limit = args.size() > 3 ? parse_limit(args[3]) : 3.0;
    const double shift_limit = args.size() > 4 ? parse_limit(args[4]) : 5.0;
    const PulseDifference d = compare_pulses(reference, test);
    char text[200];
    std::snprintf(text, sizeof text,
                  "peak_error_pct = %.3f\npeak_shift_ps = %.3f\nedge_shift_ps = %.3f\n"
                  "worst_error_pct = %.3f\n",
                  100.0 * d.peak_error, 1e12 * d.peak_shift, 1e12 * d.edge_shift,
                  100.0 * d.worst_error);
    out << text;
    const bool pass = std::fabs(100.0 * d.peak_error) <= peak_limit
                   && std::fabs(1e12 * d.peak_shift) <= shift_limit
                   && std::fabs(1e12 * d.edge_shift) <= shift_limit;
    return pass ? 0 : 1;
}

}  // namespace

int run_tool(const std::vector<std::string>& args, std::ostream& out, std::ostream& log) {
    try {
        if (args.size() == 1 && args[0] != "compare") return generate(args[0], out, log);
        if (!args.empty() && args[0] == "compare" && (args.size() == 3 || args.size() == 5)) {
            return compare(args, out);
        }
        log << kUsage;
        return 2;
    } catch (const std::exception& error) {
        log << "channel: " << error.what() << "\n";
        return 2;
    }
}

}  // namespace channel
