// Link model tests

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

#include "channel_path.h"
#include "compare.h"
#include "ctle.h"
#include "error_rate.h"
#include "prbs.h"
#include "pulse.h"
#include "receiver.h"
#include "response.h"
#include "sampling.h"
#include "stimulus.h"
#include "tables.h"
#include "check.h"

using namespace rxmodel;
namespace fs = std::filesystem;

namespace {

using check::report;

const fs::path kSynthetic = "build/model/synthetic";
const fs::path kChannels = "build/channel";
const char* kCommand = "build/bin/rxmodel";

void check_near(const std::string& name, double got, double want, double tolerance) {
    char detail[160];
    std::snprintf(detail, sizeof detail, "got %.9g, want %.9g within %.3g", got, want, tolerance);
    report(name, std::fabs(got - want) <= tolerance, detail);
}

// Runs a case that must throw a table error
void check_table_error(const std::string& name, const std::function<void()>& body) {
    try {
        body();
        report(name, false, "no error raised");
    } catch (const TableError&) {
        report(name, true, "");
    } catch (const std::exception& error) {
        report(name, false, std::string("wrong error: ") + error.what());
    }
}

// Runs a case that must refuse its input
void check_refused(const std::string& name, const std::function<void()>& body) {
    try {
        body();
        report(name, false, "no error raised");
    } catch (const std::exception&) {
        report(name, true, "");
    }
}

fs::path scratch() {
    static const fs::path folder = [] {
        std::string pattern = (fs::temp_directory_path() / "test_model_XXXXXX").string();
        if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a scratch folder");
        return fs::path(pattern);
    }();
    return folder;
}

std::string read_text(const fs::path& path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream(path) << text;
}

// A copy of the synthetic tables with one file replaced or removed
fs::path variant(const std::string& name, const std::string& file, const std::string* text) {
    const fs::path folder = scratch() / name;
    fs::create_directories(folder);
    for (const auto& entry : fs::directory_iterator(kSynthetic)) {
        fs::copy_file(entry.path(), folder / entry.path().filename(), fs::copy_options::overwrite_existing);
    }
    if (text) write_text(folder / file, *text);
    else fs::remove(folder / file);
    return folder;
}

// First time the sampled pulse crosses a level, rising or falling
double crossing(const PulseResponse& pulse, double level, bool rising) {
    for (std::size_t i = 1; i < pulse.value.size(); ++i) {
        const double a = pulse.value[i - 1] - level;
        const double b = pulse.value[i] - level;
        if ((rising && a < 0 && b >= 0) || (!rising && a > 0 && b <= 0)) {
            return pulse.start + pulse.step * (static_cast<double>(i - 1) + a / (a - b));
        }
    }
    return NAN;
}

void test_pulse() {
    std::printf("pulse responses\n");

    // a flat transfer must give back the transmitter's bit
    const std::vector<Complex> flat(kPulsePoints / 2 + 1, Complex(1.0, 0.0));
    const PulseResponse bit = pulse_response(flat, kGridStep, 500e-12, 20e-12);
    check_near("pulse_flat_top", bit.at(250e-12), 1.0, 1e-3);
    check_near("pulse_flat_before", bit.at(-50e-12), 0.0, 1e-3);
    check_near("pulse_flat_after", bit.at(560e-12), 0.0, 1e-3);
    check_near("pulse_flat_rising_half", crossing(bit, 0.5, true), 0.0, 1e-12);
    check_near("pulse_flat_falling_half", crossing(bit, 0.5, false), 500e-12, 1e-12);
    check_near("pulse_flat_edge_10_90", crossing(bit, 0.9, true) - crossing(bit, 0.1, true), 16e-12, 1e-12);
    double value, slope;
    bit.at(0.0, value, slope);
    check_near("pulse_flat_edge_slope", slope, 1.0 / 20e-12, 0.02 / 20e-12);

    // a single pole at 1 GHz: 1 - exp(-t/tau) while the bit lasts, then its decay
    const double tau = 1.0 / (2.0 * M_PI * 1e9);
    std::vector<Complex> pole(kPulsePoints / 2 + 1);
    for (std::size_t k = 0; k < pole.size(); ++k) pole[k] = 1.0 / Complex(1.0, k * kGridStep / 1e9);
    const PulseResponse lowpass = pulse_response(pole, kGridStep, 500e-12, 20e-12);
    const double top = 1.0 - std::exp(-490e-12 / tau);
    check_near("pulse_pole_rise", lowpass.at(200e-12), 1.0 - std::exp(-200e-12 / tau), 2e-3);
    check_near("pulse_pole_top", lowpass.at(490e-12), top, 2e-3);
    check_near("pulse_pole_decay", lowpass.at(810e-12),
               (1.0 - std::exp(-500e-12 / tau)) * std::exp(-310e-12 / tau), 2e-3);

    // the output peaks where the falling input meets it, 1 ps into the falling edge
    check_near("pulse_pole_peak_time", lowpass.peak_time, 491e-12, 2e-12);
    check_near("pulse_pole_dc_gain", lowpass.dc_gain, 1.0, 1e-12);
}

void test_channel() {
    std::printf("channels\n");
    if (!fs::exists(kChannels / "channels.txt")) {
        report("channel_table_present", false, "build/channel/channels.txt is missing; run make channels");
        return;
    }

    // length and group delay at 1 GHz against the channel tool's table
    std::ifstream table(kChannels / "channels.txt");
    std::string line;
    int found = 0;
    while (std::getline(table, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string name;
        double length, delay_ns, loss;
        fields >> name >> length >> delay_ns >> loss;
        const ChannelPath path = project_channel(name);
        ++found;
        check_near("channel_length_" + name, path.length, length, 1e-6);

        // Into 100 ohm the pad voltage is S21 / 2 of one line. The ladder's group delay at
        // 1 GHz sits within 5 ps of the line's, and its pulse edge is checked below.
        const double f = 1e9, delta = 1e5;
        const Complex ratio = pad_transfer(path, 100.0, f + delta) / pad_transfer(path, 100.0, f - delta);
        const double group_delay = -std::arg(ratio) / (2.0 * M_PI * 2.0 * delta);
        check_near("channel_delay_" + name, group_delay, delay_ns * 1e-9, 10e-12);
        check_near("channel_loss_" + name,
                   -20.0 * std::log10(2.0 * std::abs(pad_transfer(path, 100.0, f))), loss, 0.3);
    }
    report("channel_table_rows", found == 2, std::to_string(found) + " rows in channels.txt");

    const ChannelPath beyond = project_channel("beyond");
    check_near("channel_loss_beyond", -20.0 * std::log10(2.0 * std::abs(pad_transfer(beyond, 100.0, 1e9))),
               kBeyondLossDb, 0.05);

    // the long pulse into 50 ohm against the channel tool's, without re-aligning it
    const ChannelPath path = project_channel("long");
    std::vector<Complex> transfer(kGridPoints + 1);
    for (int k = 0; k <= kGridPoints; ++k) transfer[k] = pad_transfer(path, 100.0, k * kGridStep);
    PulseResponse pulse = pulse_response(transfer, kGridStep, 500e-12, 20e-12);
    const channel::Waveform reference = channel::read_waveform((kChannels / "pulse_long.txt").string());
    channel::Waveform model;
    const channel::Bit tool_bit;
    const double shift = tool_bit.start + 0.5 * tool_bit.edge;
    for (std::size_t i = 0; i < pulse.value.size(); ++i) {
        model.time.push_back(pulse.start + i * pulse.step + shift);
        model.value.push_back(pulse.value[i]);
    }
    const channel::PulseDifference difference = channel::compare_pulses(reference, model);
    check_near("channel_pulse_edge_long", difference.edge_shift, 0.0, 5e-12);
    check_near("channel_pulse_peak_long", difference.peak_error, 0.0, 0.03);
}

void test_sampling() {
    std::printf("sampling instants\n");
    SampleInstants table;
    for (int c = 0; c < kCodes; ++c) {
        for (int s = 0; s < kSlicers; ++s) table.instant[c][s] = (100.0 + 15.625 * c + 250.0 * s) * 1e-12;
    }
    const PhaseTable phases(table);

    // step the code up by one 128 times: two turns through 63 -> 0
    long code = 0;
    for (int i = 1; i <= 128; ++i) code = unwrap_code(code, (i % 64));
    report("unwrap_two_turns_code", code == 128, "unwrapped code " + std::to_string(code));
    check_near("unwrap_two_turns_moves_4_ui", phases.instant(kSd0, code, 0) - phases.instant(kSd0, 0, 0),
               2000e-12, 1e-15);
    check_near("unwrap_same_as_later_period", phases.instant(kSe1, 64 + 5, 3), phases.instant(kSe1, 5, 4), 1e-18);

    // the shorter way round, either direction
    report("unwrap_down_through_zero", unwrap_code(0, 63) == -1, std::to_string(unwrap_code(0, 63)));
    report("unwrap_up_31", unwrap_code(10, 41) == 41, std::to_string(unwrap_code(10, 41)));
    report("unwrap_down_32", unwrap_code(10, 42) == -22, std::to_string(unwrap_code(10, 42)));
    report("wrap_negative", wrap_code(-1) == 63 && wrap_code(-64) == 0 && wrap_code(130) == 2, "");
    check_near("instant_below_zero_code", phases.instant(kSd0, -1, 0), (10.0 + 100.0 + 15.625 * 63 - 1000.0) * 1e-12,
               1e-18);
    check_near("instant_from_bench_origin", phases.instant(kSe0, 0, 2), (10.0 + 100.0 + 250.0 * kSe0 + 2000.0) * 1e-12,
               1e-18);
}

void test_error_rate() {
    std::printf("error-rate estimate\n");
    check_near("q_of_7", std::exp(log_q(7.0)), 1.279812543885835e-12, 1e-15);
    check_near("q_of_0", log_q(0.0), std::log(0.5), 1e-12);
    check_near("q_of_minus_3", log_q(-3.0), std::log(0.9986501019683699), 1e-12);
    check_near("q_of_8", log_q(8.0), -35.0134371599145499, 1e-9);
    check_near("q_of_12_series", log_q(12.0), -75.4106730015687959, 1e-7);
    check_near("q_continuous_at_series", log_q(10.0) - log_q(9.9999999), -1.0098093184e-6, 2e-8);
    check_near("q_of_30", log_q(30.0), -454.3212439563431, 1e-6);
    check_near("q_of_40", log_q(40.0), -804.608442013753788, 1e-6);

    // a mean of two rates far below 1e-300, in both orders
    LogMean low;
    low.add(-1000.0);
    low.add(-1000.0 - std::log(3.0));
    check_near("mean_far_below_1e-300", low.log_mean(), -1000.0 + std::log(2.0 / 3.0), 1e-9);
    check_near("mean_decades", low.decades(), (1000.0 - std::log(2.0 / 3.0)) / std::log(10.0), 1e-9);
    LogMean reversed;
    reversed.add(-1000.0 - std::log(3.0));
    reversed.add(-1000.0);
    check_near("mean_either_order", reversed.log_mean(), low.log_mean(), 1e-12);

    // one bad decision among a million dominates the mean
    LogMean mixed;
    for (int i = 0; i < 1000000; ++i) mixed.add(log_q(40.0));
    mixed.add(log_q(7.0));
    check_near("mean_one_in_a_million", mixed.decades(), -std::log10(1.279812543885835e-12 / 1000001.0), 1e-6);
    LogMean tiny;
    for (int i = 0; i < 10; ++i) tiny.add(log_q(40.0));
    check_near("mean_stays_finite", tiny.decades(), 804.608442013753788 / std::log(10.0), 1e-6);

    // eye SNR of a known two-level set: (1 - -1) / (0.1 + 0.2)
    EyeStatistics eye;
    for (int i = 0; i < 1000; ++i) {
        eye.add(i % 2 ? 1.1 : 0.9, 1);
        eye.add(i % 2 ? -0.8 : -1.2, 0);
    }
    check_near("eye_snr_two_levels", eye.snr(), 2.0 / 0.3, 1e-9);

    // the worst is the lowest, in both orders
    report("worst_of_first", worst_of({{"long", 12.0}, {"short", 14.0}}).name == "long", "");
    report("worst_of_second", worst_of({{"short", 14.0}, {"long", 12.0}}).name == "long", "");
    report("worst_of_equal", worst_of({{"a", 13.0}, {"b", 13.0}}).name == "a", "");
}

// Offsets of the bench's bathtub, -0.5 to 0.5 UI in 1/32 UI
std::vector<double> bathtub_grid() {
    std::vector<double> offsets;
    for (int step = -16; step <= 16; ++step) offsets.push_back(step / 32.0);
    return offsets;
}

// A curve linear in decades on each side, at 12 decades at the given edges
std::vector<double> linear_tub(double left, double right) {
    std::vector<double> decades;
    for (double offset : bathtub_grid()) {
        decades.push_back(offset <= 0 ? 12 + 100 * (offset - left) : 12 + 80 * (right - offset));
    }
    return decades;
}

void test_margins() {
    std::printf("bathtub and vertical margin\n");
    const std::vector<double> grid = bathtub_grid();

    // known edges, narrower early than late
    const Bathtub known = bathtub(grid, linear_tub(-0.25, 0.34), 12);
    check_near("bathtub_left_edge", known.left, -0.25, 1e-9);
    check_near("bathtub_right_edge", known.right, 0.34, 1e-9);
    check_near("bathtub_opening", known.opening(), 0.59, 1e-9);
    report("bathtub_closed_sides", !known.left_open && !known.right_open, "");

    // the same mirrored, so the sides must swap
    const Bathtub mirrored = bathtub(grid, linear_tub(-0.34, 0.25), 12);
    check_near("bathtub_mirrored_left", mirrored.left, -0.34, 1e-9);
    check_near("bathtub_mirrored_right", mirrored.right, 0.25, 1e-9);

    // crossing placed linearly in decades between two steps: 18 / 24 of a step
    const Bathtub short_scan = bathtub({-1 / 32.0, 0.0, 1 / 32.0}, {20, 30, 6}, 12);
    check_near("bathtub_linear_in_decades", short_scan.right, 0.75 / 32, 1e-12);
    report("bathtub_open_side_flagged", short_scan.left_open && !short_scan.right_open, "");
    check_near("bathtub_open_side_at_end", short_scan.left, -1 / 32.0, 1e-12);

    // a curve that never comes down to the target is open to the scan's ends
    const Bathtub wide = bathtub(grid, std::vector<double>(grid.size(), 40.0), 12);
    check_near("bathtub_never_crosses", wide.opening(), 1.0, 1e-12);
    report("bathtub_never_crosses_flagged", wide.left_open && wide.right_open, "");

    // a closed centre gives no opening
    std::vector<double> closed = linear_tub(-0.25, 0.34);
    closed[16] = 11.0;
    check_near("bathtub_closed_centre", bathtub(grid, closed, 12).opening(), 0.0, 0.0);

    // the narrower opening is the worst, in both orders
    const Bathtub narrow = bathtub(grid, linear_tub(-0.30, 0.20), 12);
    const Figure worst_first = worst_of({{"narrow", narrow.opening()}, {"known", known.opening()}});
    const Figure worst_second = worst_of({{"known", known.opening()}, {"narrow", narrow.opening()}});
    report("bathtub_worst_first", worst_first.name == "narrow", worst_first.name);
    report("bathtub_worst_second", worst_second.name == "narrow", worst_second.name);
    check_near("bathtub_worst_value", worst_second.value, 0.50, 1e-9);

    // garbled scans are refused
    std::vector<double> with_nan = linear_tub(-0.25, 0.34);
    with_nan[20] = std::nan("");
    check_refused("bathtub_nan", [&] { bathtub(grid, with_nan, 12); });
    check_refused("bathtub_empty", [] { bathtub({}, {}, 12); });
    check_refused("bathtub_sizes_differ", [&] { bathtub(grid, {12, 13}, 12); });
    check_refused("bathtub_no_centre", [] { bathtub({-0.1, 0.1}, {20, 20}, 12); });
    check_refused("bathtub_offsets_fall", [] { bathtub({0.1, 0.0, -0.1}, {20, 20, 20}, 12); });

    // A one at 100 mV and a zero at 60 mV, 2 mV rms, with the offset moving toward the one:
    // the mean of the two Q values reaches 1e-12 at 86.13 mV, and at 46.13 mV if the sign is lost.
    const std::vector<Decision> pair = {{0.100, 0.002, 1.0}, {0.060, 0.002, -1.0}};
    const VerticalMargin margin = vertical_margin(pair, 12, 0.5, 0.5e-3);
    report("vertical_margin_reached", margin.reached, "");
    report("vertical_margin_known", margin.volts <= 0.0861256 && margin.volts > 0.0861256 - 0.5e-3,
           std::to_string(margin.volts));
    const std::vector<Decision> reversed = {{0.060, 0.002, 1.0}, {0.100, 0.002, -1.0}};
    report("vertical_margin_other_side",
           std::fabs(vertical_margin(reversed, 12, 0.5, 0.5e-3).volts - 0.0461256) < 0.5e-3, "");

    // the worst margin, in both orders
    const Figure low_first = worst_of({{"reversed", 0.0461}, {"pair", margin.volts}});
    const Figure low_second = worst_of({{"pair", margin.volts}, {"reversed", 0.0461}});
    report("vertical_worst_either_order", low_first.name == "reversed" && low_second.name == "reversed", "");

    // never reached within the bound, and already reached at no added offset
    const VerticalMargin far = vertical_margin({{2.0, 0.002, 1.0}}, 12, 0.5, 0.5e-3);
    report("vertical_margin_bound", !far.reached && far.volts == 0.5, std::to_string(far.volts));
    check_near("vertical_margin_closed", vertical_margin({{0.005, 0.002, 1.0}}, 12, 0.5, 0.5e-3).volts, 0.0, 0.0);

    // terms far below the largest are left out without moving the mean
    std::vector<Decision> many(100000, Decision{0.2, 0.01, 1.0});
    many.insert(many.end(), 1000, Decision{0.016, 0.002, 1.0});
    many.push_back({0.014, 0.002, 1.0});
    check_near("vertical_mean_of_many", decades_with_offset(many, 0.0), 16.72513603118901, 1e-6);
    const std::vector<Decision> nearest_first(many.rbegin(), many.rend());
    check_near("vertical_mean_nearest_first", decades_with_offset(nearest_first, 0.0), 16.72513603118901, 1e-6);
    check_near("vertical_mean_with_offset", decades_with_offset({{0.114, 0.002, 1.0}}, 0.1),
               -std::log10(1.279812543885835e-12), 1e-6);

    // no decisions, or a garbled one, are refused
    check_refused("vertical_no_decisions", [] { vertical_margin({}, 12, 0.5, 0.5e-3); });
    check_refused("vertical_nan", [] { vertical_margin({{std::nan(""), 0.002, 1.0}}, 12, 0.5, 0.5e-3); });
    check_refused("vertical_zero_sigma", [] { vertical_margin({{0.1, 0.0, 1.0}}, 12, 0.5, 0.5e-3); });
    check_refused("vertical_nan_in_many", [&] {
        std::vector<Decision> spoiled = many;
        spoiled[5].sigma = std::nan("");
        decades_with_offset(spoiled, 0.0);
    });
}

// Shift of the synthetic sweep (tests/cases/model/synthetic_tables.py), V
double synthetic_trim(double step_mv, int code) {
    return (step_mv * code + 0.1 * code * std::abs(code) / 31.0) * 1e-3;
}

void test_trim_table(const Characterisation& data) {
    // swept codes read back in volts and with their sign, within the table's 1e-6 mV
    check_near("trim_sd0_plus_31", data.trim.at(kSd0, 31), synthetic_trim(1.6, 31), 1e-9);
    check_near("trim_sd0_minus_31", data.trim.at(kSd0, -31), synthetic_trim(1.6, -31), 1e-9);
    check_near("trim_se1_plus_8", data.trim.at(kSe1, 8), synthetic_trim(1.5, 8), 1e-9);
    check_near("trim_code_0", data.trim.at(kSe0, 0), 0.0, 0.0);

    // codes between the swept ones lie on the chord
    const double chord = synthetic_trim(1.6, 8) + (synthetic_trim(1.6, 16) - synthetic_trim(1.6, 8)) * 5.0 / 8.0;
    check_near("trim_between_8_and_16", data.trim.at(kSd1, 13), chord, 1e-9);
    const double chord_low = synthetic_trim(1.5, -4) * 0.75;
    check_near("trim_between_minus_4_and_0", data.trim.at(kSe0, -3), chord_low, 1e-9);
    check_table_error("trim_code_beyond_31", [&] {
        try {
            data.trim.at(kSd0, 32);
        } catch (const std::out_of_range& error) {
            throw TableError(error.what());
        }
    });

    // the receiver's calibration sees the table's shift
    ReceiverOptions options;
    Receiver receiver(data, std::make_shared<ChannelResponses>(data, project_channel("short")), options);
    check_near("receiver_trim_shift", receiver.trim_shift(kSd1, -16), synthetic_trim(1.6, -16), 1e-9);

    // codes move the thresholds after calibration only under keep_trim, on top of the drawn offsets
    receiver.set_trim({10, -10, 4, 0});
    check_near("untrimmed_threshold", receiver.threshold(kSd0), 1.5e-3, 1e-9);
    options.keep_trim = true;
    options.drawn_offset = {1e-3, -2e-3, 0.0, 0.0};
    Receiver trimmed(data, std::make_shared<ChannelResponses>(data, project_channel("short")), options);
    check_near("drawn_offset_added", trimmed.offset(kSd1), -4e-3, 1e-9);
    trimmed.set_trim({10, -10, 4, 0});
    const double ten = synthetic_trim(1.6, 8) + (synthetic_trim(1.6, 16) - synthetic_trim(1.6, 8)) * 2.0 / 8.0;
    check_near("trimmed_threshold_plus", trimmed.threshold(kSd0), 2.5e-3 + ten, 1e-9);
    check_near("trimmed_threshold_minus", trimmed.threshold(kSd1), -4e-3 - ten, 1e-9);
    check_near("trimmed_threshold_edge", trimmed.threshold(kSe0), 0.8e-3 + synthetic_trim(1.5, 4), 1e-9);

    // missing, garbled, falling and incomplete sweeps are refused
    const std::string trim = read_text(kSynthetic / "trim.txt");
    const std::string trim_path = "/trim.txt";
    check_table_error("missing_trim.txt", [&] { read_characterisation(variant("missing", "trim.txt", nullptr).string()); });
    const std::string garbled = trim + "2 5 x\n";
    check_table_error("trim_garbled", [&] { read_trim(variant("tgarble", "trim.txt", &garbled).string() + trim_path); });
    const std::string two_fields = trim + "2 5\n";
    check_table_error("trim_two_fields", [&] { read_trim(variant("tfields", "trim.txt", &two_fields).string() + trim_path); });
    std::string falling;
    for (int s = 0; s < kSlicers; ++s) {
        for (int code : {-31, 0, 31}) falling += std::to_string(s) + " " + std::to_string(code) + " " + std::to_string(-1.5 * code) + "\n";
    }
    check_table_error("trim_falling", [&] { read_trim(variant("tfall", "trim.txt", &falling).string() + trim_path); });
    std::string no_zero, short_range, three_slicers, off_zero;
    for (int s = 0; s < kSlicers; ++s) {
        for (int code : {-31, -8, 8, 31}) no_zero += std::to_string(s) + " " + std::to_string(code) + " " + std::to_string(1.5 * code) + "\n";
        for (int code : {-16, 0, 31}) short_range += std::to_string(s) + " " + std::to_string(code) + " " + std::to_string(1.5 * code) + "\n";
        for (int code : {-31, 0, 31}) off_zero += std::to_string(s) + " " + std::to_string(code) + " " + std::to_string(1.5 * code + 0.2) + "\n";
        if (s < 3) {
            for (int code : {-31, 0, 31}) three_slicers += std::to_string(s) + " " + std::to_string(code) + " " + std::to_string(1.5 * code) + "\n";
        }
    }
    check_table_error("trim_lacks_code_0", [&] { read_trim(variant("tzero", "trim.txt", &no_zero).string() + trim_path); });
    check_table_error("trim_code_0_shifted", [&] { read_trim(variant("toff", "trim.txt", &off_zero).string() + trim_path); });
    check_table_error("trim_short_of_31", [&] { read_trim(variant("trange", "trim.txt", &short_range).string() + trim_path); });
    check_table_error("trim_lacks_a_slicer", [&] { read_trim(variant("tthree", "trim.txt", &three_slicers).string() + trim_path); });
    const std::string repeated = trim + "0 31 50\n";
    check_table_error("trim_repeats_a_code", [&] { read_trim(variant("trepeat", "trim.txt", &repeated).string() + trim_path); });
    const std::string beyond = "0 -32 -48\n" + trim;
    check_table_error("trim_code_beyond_range", [&] { read_trim(variant("tbeyond", "trim.txt", &beyond).string() + trim_path); });
}

void test_offset_draw() {
    std::printf("offset draw\n");

    // the same seed gives the same draw, a new seed another, and the spread follows sigma
    const auto first = draw_offsets(1, kSlicerOffsetSigma);
    report("draw_repeats", first == draw_offsets(1, kSlicerOffsetSigma), "");
    report("draw_differs_by_seed", first != draw_offsets(2, kSlicerOffsetSigma), "");
    const auto doubled = draw_offsets(1, 2 * kSlicerOffsetSigma);
    check_near("draw_scales_with_sigma", doubled[2], 2 * first[2], 1e-15);
    double sum = 0, squares = 0;
    const int seeds = 2000;
    for (int seed = 1; seed <= seeds; ++seed) {
        for (double offset : draw_offsets(static_cast<unsigned long>(seed), kSlicerOffsetSigma)) {
            sum += offset;
            squares += offset * offset;
        }
    }
    const double count = 4.0 * seeds;
    check_near("draw_mean", sum / count, 0.0, 0.2e-3);
    check_near("draw_sigma", std::sqrt(squares / count - (sum / count) * (sum / count)), kSlicerOffsetSigma, 0.15e-3);
}

void test_tables() {
    std::printf("tables\n");
    if (!fs::exists(kSynthetic / "ctle_ac.txt")) {
        report("synthetic_tables_present", false, "build/model/synthetic is missing; run make test");
        return;
    }
    Characterisation data;
    try {
        data = read_characterisation(kSynthetic.string());
        report("tables_read", true, "");
    } catch (const std::exception& error) {
        report("tables_read", false, error.what());
        return;
    }
    check_near("slicer_offset_in_volts", data.slicers.offset[kSd1], -2.0e-3, 1e-12);
    check_near("slicer_aperture_in_seconds", data.slicers.aperture[kSe0], 25e-12, 1e-18);
    check_near("instant_in_seconds", data.instants.instant[0][kSe1], 927e-12, 1e-18);
    check_near("ctle_dc_in_volts", data.ctle_dc.input_long.front(), -0.8, 1e-12);

    // the coupling corner and DC gain of the synthetic CTLE (0.8 MHz, 2 x 0.9)
    const Coupling coupling = fit_coupling(data.ctle_ac.response[0]);
    check_near("coupling_corner", coupling.corner, 0.8e6, 0.008e6);
    check_near("coupling_dc_gain", coupling.dc_gain.real(), 1.8, 0.01);
    check_near("coupling_flat_at_grid", std::abs(flat_response(data.ctle_ac.response[0], coupling, 1)), 1.8, 0.01);

    // missing and garbled files
    const std::string ctle = read_text(kSynthetic / "ctle_ac.txt");
    const std::string instants = read_text(kSynthetic / "sample_instants.txt");
    check_table_error("missing_folder", [] { read_characterisation("build/model/no_such_folder"); });
    for (const char* file : {"ctle_ac.txt", "term_zin.txt", "ctle_dc.txt", "slicers.txt", "sample_instants.txt"}) {
        check_table_error(std::string("missing_") + file,
                          [&] { read_characterisation(variant("missing", file, nullptr).string()); });
    }
    const std::string text_field = ctle.substr(0, ctle.size() / 2) + "\n3 1.5625e+07 nan 0\n";
    check_table_error("ctle_ac_not_a_number", [&] { read_ctle_ac(variant("nan", "ctle_ac.txt", &text_field).string() + "/ctle_ac.txt"); });
    const std::string short_table = ctle.substr(0, ctle.rfind("\n31 "));
    check_table_error("ctle_ac_lacks_a_boost", [&] { read_ctle_ac(variant("cut", "ctle_ac.txt", &short_table).string() + "/ctle_ac.txt"); });
    const std::string off_grid = "# boost freq_hz re im\n0 1.6e7 1 0\n";
    check_table_error("ctle_ac_off_grid", [&] { read_ctle_ac(variant("grid", "ctle_ac.txt", &off_grid).string() + "/ctle_ac.txt"); });
    const std::string extra_field = "0 1.5 25.0 7\n1 -2.0 25.0\n2 0.8 25.0\n3 -1.2 25.0\n";
    check_table_error("slicers_extra_field", [&] { read_slicers(variant("field", "slicers.txt", &extra_field).string() + "/slicers.txt"); });
    const std::string three_slicers = "0 1.5 25.0\n1 -2.0 25.0\n2 0.8 25.0\n";
    check_table_error("slicers_lacks_one", [&] { read_slicers(variant("three", "slicers.txt", &three_slicers).string() + "/slicers.txt"); });
    const std::string empty = "# corner synthetic\n";
    check_table_error("term_zin_empty", [&] { read_term_zin(variant("empty", "term_zin.txt", &empty).string() + "/term_zin.txt"); });
    const std::string falling = "1 -10 -5\n1 10 5\n1 0 0\n0 -10 -5\n0 0 0\n0 10 5\n";
    check_table_error("ctle_dc_not_rising", [&] { read_ctle_dc(variant("dc", "ctle_dc.txt", &falling).string() + "/ctle_dc.txt"); });

    // a table folded into one period must be refused
    std::ostringstream folded;
    for (int c = 0; c < kCodes; ++c) {
        const double sd0 = std::fmod(700.0 + 15.625 * c, 1000.0);
        folded << c << ' ' << sd0 << ' ' << sd0 + 500 << ' ' << sd0 + 250 << ' ' << sd0 + 750 << '\n';
    }
    const std::string folded_text = folded.str();
    check_table_error("instants_folded", [&] { read_sample_instants(variant("fold", "sample_instants.txt", &folded_text).string() + "/sample_instants.txt"); });
    const std::string repeated = instants + "5 240 757 491 1007\n";
    check_table_error("instants_repeat_a_code", [&] { read_sample_instants(variant("repeat", "sample_instants.txt", &repeated).string() + "/sample_instants.txt"); });
    test_trim_table(data);
}

void test_receiver() {
    std::printf("receiver\n");
    if (!fs::exists(kSynthetic / "ctle_ac.txt")) return;
    const Characterisation data = read_characterisation(kSynthetic.string());

    // a tanh limit keeps unit small-signal gain and clips at its swing
    std::vector<double> input, output;
    for (int i = -80; i <= 80; ++i) {
        input.push_back(i * 0.01);
        output.push_back(0.3 * std::tanh(0.5 * i * 0.01 / 0.3));
    }
    const Limiter limit(input, output);
    check_near("limiter_small_signal", limit(0.002), 0.002, 2e-5);
    check_near("limiter_slope_at_zero", limit.slope(0.0), 1.0, 0.01);
    check_near("limiter_compresses", limit(0.3), 0.3 * std::tanh(1.0), 1e-4);
    check_near("limiter_holds_beyond_table", limit(2.0), 0.3 * std::tanh(0.5 * 0.8 / 0.3), 1e-6);
    check_near("limiter_odd", limit(-0.2), -limit(0.2), 1e-9);

    // the eye of a bare bit: 1.6 V high, 1 UI wide, centred half a UI in
    const std::vector<Complex> flat(kPulsePoints / 2 + 1, Complex(1.0, 0.0));
    const PulseResponse bit = pulse_response(flat, kGridStep, kUnitInterval, kTxEdge);
    const StaticEye eye = static_eye(bit, Limiter());
    check_near("static_eye_height", eye.height, 2 * kTxLevel, 0.02);
    check_near("static_eye_width", eye.width, kUnitInterval, 5e-12);
    check_near("static_eye_centre", eye.centre, 0.5 * kUnitInterval, 5e-12);

    // decisions at the short channel's eye centre follow the sent bits
    ReceiverOptions options;
    options.noise_rms = 0;
    options.jitter_rms = 0;
    auto responses = std::make_shared<ChannelResponses>(data, project_channel("short"));
    Receiver receiver(data, responses, options);
    receiver.set_boost(3);
    const Transmitter transmitter(StimulusOptions{});
    const double centre = responses->eye(3).centre;
    int wrong = 0;
    for (long k = 200; k < 200 + 254; ++k) {
        const Sample sample = receiver.sample(transmitter, kSd0, transmitter.boundary(k) + centre);
        wrong += sample.decision != transmitter.bit(k);
    }
    report("receiver_follows_sent_bits", wrong == 0, std::to_string(wrong) + " of 254 wrong");
    report("receiver_eye_centre_after_flight", centre > 3e-9 && centre < 4.5e-9,
           "centre " + std::to_string(centre * 1e12) + " ps");

    // frequency offset and sinusoidal jitter on the transmitter
    StimulusOptions fast;
    fast.ppm = 200;
    const Transmitter offset(fast);
    check_near("transmitter_ppm", offset.boundary(100000) - offset.boundary(0), 100000 * 500e-12 / 1.0002, 1e-15);
    StimulusOptions wobble;
    wobble.sj_amplitude_ui = 0.1;
    const Transmitter jittered(wobble);
    double peak = 0;
    for (long k = 0; k < 2000; ++k) {
        peak = std::max(peak, std::fabs(jittered.boundary(k) - kTxStart - k * kUnitInterval));
    }
    check_near("transmitter_sj_peak", peak, 0.1 * kUnitInterval, 0.5e-12);
    const std::vector<int> sent = rxmeasure::prbs7(300);
    int differ = 0;
    for (long k = 0; k < 300; ++k) differ += transmitter.bit(k) != sent[static_cast<std::size_t>(k)];
    report("transmitter_prbs7_order", differ == 0, std::to_string(differ) + " bits differ from rxmeasure");

    // a finite burst holds its last bit, as the lane bench's source does
    StimulusOptions burst;
    burst.bit_count = 10;
    const Transmitter finite(burst);
    report("transmitter_holds_last_bit", finite.level(15) == finite.level(9) && finite.level(9) != 0
           && finite.level(3) == transmitter.level(3), "");
}

// The command must refuse missing or garbled tables with exit status 2
void test_command() {
    std::printf("command\n");
    if (!fs::exists(kCommand)) {
        report("command_present", false, std::string(kCommand) + " is missing; run make test");
        return;
    }
    auto status = [](const std::string& arguments) {
        const std::string command = std::string(kCommand) + " " + arguments + " > /dev/null 2>&1";
        const int raw = std::system(command.c_str());
        return WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    };
    report("command_missing_folder", status("model --char build/model/no_such_folder") == 2, "");
    const std::string garbled = "0 1.5 25.0\n1 -2.0 25.0\n2 0.8 x\n3 -1.2 25.0\n";
    report("command_garbled_table",
           status("model --char " + variant("command", "slicers.txt", &garbled).string()) == 2, "");
    report("command_no_char_option", status("model") == 2, "");
    report("command_bad_words", status("model --char " + kSynthetic.string() + " --words 0") == 2, "");

    // the written wave must hold the static eye of the same boost at the same phase
    const fs::path wave = fs::temp_directory_path() / "test_model_wave.txt";
    const int written = status("wave --char " + kSynthetic.string() + " --channel short --boost 3 --bits 304 --out "
                               + wave.string());
    report("wave_written", written == 0, "exit " + std::to_string(written));
    if (written != 0) return;
    std::ifstream file(wave);
    std::string header;
    std::getline(file, header);
    std::vector<double> value;
    double time, volts;
    while (file >> time >> volts) value.push_back(volts);
    fs::remove(wave);
    report("wave_header", header == "time vd", header);
    report("wave_length", value.size() == static_cast<std::size_t>((kTxStart + 304 * kUnitInterval) / 1e-12) + 1,
           std::to_string(value.size()) + " points");
    const Characterisation data = read_characterisation(kSynthetic.string());
    auto responses = std::make_shared<ChannelResponses>(data, project_channel("short"));
    const StaticEye eye = responses->eye(3);
    const Transmitter transmitter(StimulusOptions{});
    double lowest_one = 1e9, highest_zero = -1e9;
    for (long k = 40; k < 290; ++k) {
        const std::size_t index = static_cast<std::size_t>(std::lround((transmitter.boundary(k) + eye.centre) / 1e-12));
        if (index >= value.size()) break;
        if (transmitter.bit(k)) lowest_one = std::min(lowest_one, value[index]);
        else highest_zero = std::max(highest_zero, value[index]);
    }
    check_near("wave_eye_height", lowest_one - highest_zero, eye.height, 0.05 * eye.height);
}

}  // namespace

int main() {
    std::printf("link model tests\n");
    try {
        test_pulse();
        test_channel();
        test_sampling();
        test_error_rate();
        test_margins();
        test_tables();
        test_offset_draw();
        test_receiver();
        test_command();
    } catch (const std::exception& error) {
        report("unexpected_error", false, error.what());
    }
    fs::remove_all(scratch());
    std::printf("%d failed\n", check::failures);
    return check::failures == 0 ? 0 : 1;
}
