// Channel tool tests

#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "channels.h"
#include "compare.h"
#include "fft.h"
#include "ladder.h"
#include "response.h"
#include "stripline.h"
#include "tool.h"
#include "check.h"

using namespace channel;
namespace fs = std::filesystem;

namespace {


using check::report;

void check_near(const std::string& name, double got, double want, double tolerance) {
    char detail[160];
    std::snprintf(detail, sizeof detail, "got %.6g, want %.6g within %.3g", got, want, tolerance);
    report(name, std::fabs(got - want) <= tolerance, detail);
}

// Runs a case that must throw
void check_throws(const std::string& name, const std::function<void()>& body) {
    try {
        body();
        report(name, false, "no error raised");
    } catch (const std::exception&) {
        report(name, true, "");
    }
}

int run(const std::vector<std::string>& args, std::string* out_text = nullptr) {
    std::ostringstream out, log;
    const int code = run_tool(args, out, log);
    if (out_text) *out_text = out.str();
    return code;
}

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream(path) << text;
}

fs::path scratch() {
    static const fs::path folder = [] {
        fs::path base = fs::temp_directory_path() / "test_channel_XXXXXX";
        std::string pattern = base.string();
        if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a scratch folder");
        return fs::path(pattern);
    }();
    return folder;
}

// Complete elliptic integral of the first kind by the arithmetic-geometric mean
double elliptic_k(double k) {
    double a = 1.0;
    double b = std::sqrt(1.0 - k * k);
    for (int i = 0; i < 30; ++i) {
        const double mean = 0.5 * (a + b);
        b = std::sqrt(a * b);
        a = mean;
    }
    return kPi / (2.0 * a);
}

Waveform sampled(const std::function<double(double)>& shape, double step, int count) {
    Waveform wave;
    for (int i = 0; i < count; ++i) {
        wave.time.push_back(i * step);
        wave.value.push_back(shape(i * step));
    }
    return wave;
}

double crossing(const Waveform& wave, double level, bool rising) {
    for (std::size_t i = 1; i < wave.value.size(); ++i) {
        const double a = wave.value[i - 1] - level;
        const double b = wave.value[i] - level;
        if ((rising && a < 0 && b >= 0) || (!rising && a > 0 && b <= 0)) {
            return wave.time[i - 1] + (wave.time[i] - wave.time[i - 1]) * a / (a - b);
        }
    }
    return NAN;
}

void test_stripline() {
    const Stripline line;

    // compare Wheeler with Cohn's exact thin-strip result
    Stripline thin = line;
    thin.thickness = 1e-9;
    const double k = 1.0 / std::cosh(kPi * thin.width / (2.0 * thin.plane_spacing));
    const double exact = 30.0 * kPi * elliptic_k(k) / elliptic_k(std::sqrt(1.0 - k * k));
    check_near("z0_thin_strip_matches_cohn", air_impedance(thin), exact, 0.01 * exact);

    check_near("z0_near_50_ohm", nominal_impedance(line), 50.0, 1.5);
    check_near("z0_falls_with_width", nominal_impedance(Stripline{230e-6}), 36.0, 3.0);

    // check the copper cross-section and the skin law
    check_near("dc_resistance_cross_section", dc_resistance(line),
               1.0 / (5.8e7 * 115e-6 * 17e-6), 1e-9);
    check_near("internal_impedance_dc_floor", internal_impedance(line, 1e3).real(),
               dc_resistance(line), 0.001 * dc_resistance(line));
    check_near("surface_resistance_1ghz", surface_resistance(line, 1e9), 8.25e-3, 0.05e-3);
    const double r1 = line_constants(line, 1e9).resistance;
    const double r10 = line_constants(line, 10e9).resistance;
    check_near("skin_resistance_sqrt_f", r10 / r1, std::sqrt(10.0), 0.03);
    check_near("skin_reactance_equals_resistance",
               internal_impedance(line, 10e9).imag() / internal_impedance(line, 10e9).real(), 1.0,
               0.02);

    // check G against tan delta and the line's L and C
    const LineConstants at1 = line_constants(line, 1e9);
    check_near("g_from_tan_delta_1ghz", at1.conductance,
               2.0 * kPi * 1e9 * at1.capacitance * 0.02, 1e-9 * at1.conductance);
    const LineConstants at3 = line_constants(line, 3e9);
    check_near("tan_delta_flat_3ghz", at3.conductance / (2.0 * kPi * 3e9 * at3.capacitance), 0.02,
               0.001);
    check_near("permittivity_1ghz", at1.capacitance / air_capacitance(line), 4.8, 1e-9);
    check_near("delay_per_metre_ns", 1e9 * std::sqrt(at1.inductance * at1.capacitance),
               std::sqrt(4.8) / kLightSpeed * 1e9, 0.15);
    check_near("dc_s21", std::abs(line_s21(line, 1.0, 0.0)),
               2.0 / (2.0 + dc_resistance(line) / 50.0), 1e-12);
}

void test_lengths() {
    const Stripline line;
    const auto& targets = channel_targets();
    report("two_channels", targets.size() == 2 && targets[0].name == "short" &&
                               targets[1].name == "long", "expected short then long");

    const double short_length = length_for_loss(line, 4.0, 1e9);
    const double long_length = length_for_loss(line, 14.0, 1e9);
    check_near("short_loss_4db", loss_db(line, short_length, 1e9), 4.0, 0.05);
    check_near("long_loss_14db", loss_db(line, long_length, 1e9), 14.0, 0.05);
    check_near("loss_doubles_with_length",
               loss_db(line, 2.0 * short_length, 1e9) / loss_db(line, short_length, 1e9), 2.0, 0.05);
    check_near("length_ratio_follows_loss", long_length / short_length, 3.5, 0.1);
    report("loss_grows_with_frequency",
           loss_db(line, long_length, 2e9) > loss_db(line, long_length, 1e9) + 5.0,
           "2 GHz loss not above 1 GHz loss");

    // check flight time against the lossless line
    const double flight = long_length * std::sqrt(4.8) / kLightSpeed;
    check_near("long_group_delay_ns", 1e9 * group_delay(line, long_length, 1e9), 1e9 * flight,
               0.05 * 1e9 * flight);
    check_throws("unreachable_loss_fails", [&] { length_for_loss(line, 1e4, 1e9); });
}

void test_fft() {
    // transform an impulse and a cosine
    std::vector<Complex> impulse(16, 0.0);
    impulse[0] = 1.0;
    fft(impulse, false);
    double worst = 0;
    for (const Complex& value : impulse) worst = std::max(worst, std::abs(value - 1.0));
    check_near("fft_impulse_is_flat", worst, 0.0, 1e-12);

    std::vector<Complex> wave(64);
    for (int n = 0; n < 64; ++n) wave[n] = std::cos(2.0 * kPi * 5.0 * n / 64.0);
    fft(wave, false);
    check_near("fft_cosine_bin_5", wave[5].real(), 32.0, 1e-9);
    check_near("fft_cosine_bin_59", wave[59].real(), 32.0, 1e-9);
    check_near("fft_cosine_bin_6", std::abs(wave[6]), 0.0, 1e-9);

    // transform a delayed impulse both ways
    std::vector<Complex> shifted(8, 0.0);
    shifted[3] = 2.0;
    std::vector<Complex> copy = shifted;
    fft(copy, false);
    check_near("fft_delay_phase", std::arg(copy[1]), -2.0 * kPi * 3.0 / 8.0, 1e-12);
    fft(copy, true);
    check_near("fft_round_trip", std::abs(copy[3] - 2.0) + std::abs(copy[2]), 0.0, 1e-12);

    check_throws("fft_rejects_length_12", [] {
        std::vector<Complex> bad(12);
        fft(bad, false);
    });
}

void test_pulse() {
    const Stripline line;
    const Bit bit;

    // send the bit through 1 mm of line
    const Waveform near = pulse_response(line, 1e-3, bit, 1e-12, 1 << 14);
    check_near("pulse_peak_half_emf", find_peak(near).value, 0.5, 0.01);
    const double delay = 1e-3 * std::sqrt(4.8) / kLightSpeed;
    check_near("pulse_rise_50pct_ps", 1e12 * crossing(near, 0.25, true),
               1e12 * (bit.start + 0.5 * bit.edge + delay), 1.0);
    check_near("pulse_fall_50pct_ps", 1e12 * crossing(near, 0.25, false),
               1e12 * (bit.start + 0.5 * bit.edge + bit.width + delay), 1.0);

    // check the long line's flight time and area
    const double length = length_for_loss(line, 14.0, 1e9);
    const Waveform far = pulse_response(line, length, bit);
    const Peak peak = find_peak(far);
    const double flight = group_delay(line, length, 1e9);
    report("long_pulse_arrives_after_flight",
           peak.time > flight && peak.time < flight + 1e-9,
           "peak at " + std::to_string(peak.time * 1e9) + " ns, flight " +
               std::to_string(flight * 1e9) + " ns");
    report("long_pulse_below_half_emf", peak.value > 0.05 && peak.value < 0.4,
           "peak " + std::to_string(peak.value) + " V");
    double area = 0;
    for (double v : far.value) area += v * 1e-12;
    check_near("long_pulse_area_from_dc_s21", area,
               0.5 * std::abs(line_s21(line, length, 0.0)) * bit.width, 0.01 * bit.width);
    check_throws("pulse_rejects_odd_record", [&] { pulse_response(line, length, bit, 1e-12, 1000); });
}

void test_ladder() {
    const Stripline line;
    for (const ChannelTarget& target : channel_targets()) {
        const double length = length_for_loss(line, target.loss_db, 1e9);
        const Ladder ladder = design_ladder(line, target, length);
        check_near(target.name + "_ladder_error_db",
                   ladder_error_db(line, ladder, 1e6, 3e9, 300), 0.0, 0.3);
        check_near(target.name + "_ladder_loss_1ghz",
                   -20.0 * std::log10(std::abs(ladder_s21(ladder, 1e9))), target.loss_db, 0.05);
        check_near(target.name + "_ladder_dc", std::abs(ladder_s21(ladder, 0.0)),
                   std::abs(line_s21(line, length, 0.0)), 1e-9);

        // compare the phase, which sets where the pulse lands
        double worst = 0;
        for (double f = 50e6; f <= 2e9; f += 50e6) {
            worst = std::max(worst, std::fabs(std::arg(ladder_s21(ladder, f) /
                                                       line_s21(line, length, f))));
        }
        check_near(target.name + "_ladder_phase_rad", worst, 0.0, 0.03);

        // look for an echo in the T line as ripple in the group delay
        double ripple = 0;
        for (double f = 0.9e9; f <= 1.1e9; f += 2e6) {
            const double step = 1e5;
            const double delay = -std::arg(ladder_s21(ladder, f + step) /
                                           ladder_s21(ladder, f - step)) / (4.0 * kPi * step);
            ripple = std::max(ripple, std::fabs(delay - group_delay(line, length, f)));
        }
        check_near(target.name + "_ladder_group_delay_ps", 1e12 * ripple, 0.0, 10.0);

        // check the netlist text
        const std::string text = ladder_netlist(ladder);
        const std::string header = ".subckt chan_" + target.name + " inp inn outp outn gnd";
        report(target.name + "_netlist_ports", text.find(header) == 0, "first line is not " + header);
        report(target.name + "_netlist_t_line",
               text.find("Tp inp gnd p0 gnd") != std::string::npos &&
                   text.find("Tn inn gnd n0 gnd") != std::string::npos &&
                   text.find("rel=10") != std::string::npos,
               "T lines missing");
        bool values_ok = true;
        int elements = 0;
        std::istringstream lines(text);
        std::string row;
        while (std::getline(lines, row)) {
            if (row.empty() || row[0] == '.' || row[0] == 'T') continue;
            std::istringstream fields(row);
            std::string name, a, b;
            double value = -1;
            fields >> name >> a >> b >> value;
            values_ok = values_ok && std::isfinite(value) && value > 0;
            ++elements;
        }
        report(target.name + "_netlist_values_positive", values_ok && elements > 20,
               std::to_string(elements) + " elements, a value is not positive");
        for (const char* banned : {"LTRA", "ltra", "TXL", "txl", "CPL", "cpl"}) {
            if (text.find(banned) != std::string::npos) {
                report(target.name + "_netlist_no_lossy_models", false, banned);
            }
        }
    }
}

void test_compare() {
    // build a Gaussian pulse with shifted and scaled copies
    const auto bump = [](double centre, double height) {
        return [=](double t) { return height * std::exp(-std::pow((t - centre) / 100e-12, 2)); };
    };
    const Waveform reference = sampled(bump(1.0003e-9, 0.2), 1e-12, 3000);
    const Waveform late = sampled(bump(1.0103e-9, 0.2), 1e-12, 3000);
    const Waveform double_height = sampled(bump(1.0003e-9, 0.4), 2e-12, 1500);

    const PulseDifference same = compare_pulses(reference, reference);
    check_near("compare_identical", std::fabs(same.peak_error) + std::fabs(same.peak_shift), 0.0,
               1e-12);
    check_near("compare_peak_time_between_samples", find_peak(reference).time * 1e12, 1000.3, 0.01);
    check_near("compare_shift_later_ps", 1e12 * compare_pulses(reference, late).peak_shift, 10.0,
               0.05);
    check_near("compare_shift_earlier_ps", 1e12 * compare_pulses(late, reference).peak_shift, -10.0,
               0.05);
    check_near("compare_edge_later_ps", 1e12 * compare_pulses(reference, late).edge_shift, 10.0,
               0.05);
    check_near("compare_edge_earlier_ps", 1e12 * compare_pulses(late, reference).edge_shift, -10.0,
               0.05);
    check_near("compare_double_peak_pct", 100.0 * compare_pulses(reference, double_height).peak_error,
               100.0, 0.5);
    const Waveform taller = sampled(bump(1.0003e-9, 0.3), 1e-12, 3000);
    check_near("compare_lower_peak_pct", 100.0 * compare_pulses(taller, reference).peak_error,
               -100.0 / 3.0, 0.5);
    check_near("compare_worst_error_pct", 100.0 * compare_pulses(reference, double_height).worst_error,
               100.0, 0.5);

    // read good and bad files
    const fs::path folder = scratch();
    write_text(folder / "good.txt", "# time volt\n0 0\n1e-12 0.1 \n2e-12 0.3\n3e-12 0.2\n");
    write_text(folder / "words.txt", "0 0\n1e-12 high\n2e-12 0.3\n");
    write_text(folder / "backwards.txt", "0 0\n2e-12 0.1\n1e-12 0.3\n");
    write_text(folder / "short.txt", "0 0\n1e-12 0.1\n");
    write_text(folder / "one_column.txt", "0\n1e-12\n2e-12\n");
    report("read_good_file", read_waveform((folder / "good.txt").string()).time.size() == 4,
           "expected 4 samples");
    check_throws("compare_never_rises", [&] {
        compare_pulses(reference, sampled([](double) { return 0.0; }, 1e-12, 100));
    });
    check_throws("read_missing_file", [&] { read_waveform((folder / "absent.txt").string()); });
    check_throws("read_word_in_data", [&] { read_waveform((folder / "words.txt").string()); });
    check_throws("read_time_goes_back", [&] { read_waveform((folder / "backwards.txt").string()); });
    check_throws("read_too_short", [&] { read_waveform((folder / "short.txt").string()); });
    check_throws("read_one_column", [&] { read_waveform((folder / "one_column.txt").string()); });
}

void test_command_line() {
    const fs::path folder = scratch();
    write_text(folder / "plain_file", "x\n");

    // refuse bad output folders
    report("cli_no_arguments", run({}) != 0, "exit 0");
    report("cli_empty_folder", run({""}) != 0, "exit 0");
    report("cli_folder_is_a_file", run({(folder / "plain_file").string()}) != 0, "exit 0");
    report("cli_folder_under_a_file", run({(folder / "plain_file" / "out").string()}) != 0, "exit 0");
    report("cli_folder_with_newline", run({(folder / "bad\nname").string()}) != 0, "exit 0");
    report("cli_two_folders", run({(folder / "a").string(), (folder / "b").string()}) != 0,
           "exit 0");
    report("cli_compare_missing", run({"compare", (folder / "x").string(), (folder / "y").string()}) != 0,
           "exit 0");

    // write every file
    const fs::path out = folder / "made" / "channel";
    const int code = run({out.string()});
    bool all_there = code == 0;
    for (const char* name : {"chan_short.sp", "chan_long.sp", "s21_short.txt", "s21_long.txt",
                             "pulse_short.txt", "pulse_long.txt", "channels.txt"}) {
        all_there = all_there && fs::exists(out / name) && fs::file_size(out / name) > 0;
    }
    report("cli_writes_every_file", all_there, "exit " + std::to_string(code) + " or a file missing");

    // read the table back
    std::ifstream table(out / "channels.txt");
    std::string row;
    int rows = 0;
    bool sane = true;
    while (std::getline(table, row)) {
        if (row.empty() || row[0] == '#') continue;
        std::istringstream fields(row);
        std::string name;
        double length = 0, delay = 0, loss = 0, z0 = 0;
        fields >> name >> length >> delay >> loss >> z0;
        const double want = name == "short" ? 4.0 : 14.0;
        sane = sane && fields && std::fabs(loss - want) < 0.05 && z0 > 48 && z0 < 53 &&
               delay > length * 7.0 && delay < length * 7.7;
        ++rows;
    }
    report("cli_channel_table", rows == 2 && sane, std::to_string(rows) + " rows, or a value off");

    // compare the pulse file with itself
    const std::string pulse = (out / "pulse_long.txt").string();
    std::string text;
    report("cli_compare_self", run({"compare", pulse, pulse}, &text) == 0 &&
                                   text.find("peak_shift_ps = 0.000") != std::string::npos,
           text);
    report("cli_compare_bad_limit", run({"compare", pulse, pulse, "three", "5"}) != 0, "exit 0");
}

}  // namespace

int main() {
    std::printf("channel tests\n");
    try {
        test_stripline();
        test_lengths();
        test_fft();
        test_pulse();
        test_ladder();
        test_compare();
        test_command_line();
    } catch (const std::exception& error) {
        report("unexpected_error", false, error.what());
    }
    fs::remove_all(scratch());
    std::printf("%d failed\n", check::failures);
    return check::failures == 0 ? 0 : 1;
}
