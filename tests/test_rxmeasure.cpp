// rxmeasure tests
#include "commands.h"
#include "prbs.h"
#include "check.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using rxmeasure::prbs7;
using rxmeasure::run_rxmeasure;

namespace {

std::string folder;

struct Result {
    int code = 0;
    std::string out;
    std::string log;
    std::map<std::string, double> figures;

    double figure(const std::string& name) const {
        auto found = figures.find(name);
        return found == figures.end() ? NAN : found->second;
    }
};

Result run(const std::vector<std::string>& args) {
    std::ostringstream out, log;
    Result result;
    result.code = run_rxmeasure(args, out, log);
    result.out = out.str();
    result.log = log.str();
    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        size_t equals = line.find(" = ");
        if (equals != std::string::npos)
            result.figures[line.substr(0, equals)] = std::atof(line.c_str() + equals + 3);
    }
    return result;
}

using check::report;

// Checks each figure against its expected value and tolerance
void expect(const std::string& name, const Result& result,
            const std::vector<std::tuple<std::string, double, double>>& expected) {
    if (result.code != 0) {
        report(name, false, "exit " + std::to_string(result.code) + ": " + result.log);
        return;
    }
    std::string detail;
    for (const auto& [figure, value, tolerance] : expected) {
        double got = result.figure(figure);
        if (!(std::fabs(got - value) <= tolerance))
            detail += figure + " = " + std::to_string(got) + " (want " + std::to_string(value) + ") ";
    }
    report(name, detail.empty(), detail);
}

void expect_exit_2(const std::string& name, const std::vector<std::string>& args) {
    Result result = run(args);
    bool one_line = !result.log.empty() && result.log.find("rxmeasure") != std::string::npos;
    report(name, result.code == 2 && result.figures.empty() && one_line,
           "exit " + std::to_string(result.code) + ", output '" + result.out + "'");
}

std::string path_of(const std::string& file) { return folder + "/" + file; }

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

void write_text(const std::string& file, const std::string& text) {
    std::ofstream output(path_of(file));
    output << text;
}

// Writes a wrdata file sampled at the given times
void write_wave(const std::string& file, const std::vector<std::string>& names, const std::vector<double>& times,
                const std::vector<std::function<double(double)>>& columns) {
    std::ofstream output(path_of(file));
    output << "time";
    for (const std::string& name : names)
        output << " " << name;
    output << "\n";
    char text[40];
    for (double t : times) {
        std::snprintf(text, sizeof text, " %.15e", t);
        output << text;
        for (const auto& column : columns) {
            std::snprintf(text, sizeof text, " %.15e", column(t));
            output << text;
        }
        output << "\n";
    }
}

// Alternates short and long steps so that nothing relies on a uniform step
std::vector<double> uneven_times(double stop, double short_step, double long_step) {
    std::vector<double> times;
    bool odd = false;
    for (double t = 0; t <= stop; t += odd ? long_step : short_step, odd = !odd)
        times.push_back(t);
    return times;
}

// Trapezoid NRZ of the PRBS7 with centred linear edges, idle before the start
double nrz(double t, double start, double ui, double edge, double one, double zero, double idle) {
    static const std::vector<int> bits = prbs7(100000);
    auto level = [&](long k) { return k < 0 ? idle : (bits[static_cast<size_t>(k)] ? one : zero); };
    double position = (t - start) / ui;
    long nearest = std::lround(position);
    double distance = (position - static_cast<double>(nearest)) * ui;
    if (std::fabs(distance) < edge / 2) {
        double before = level(nearest - 1), after = level(nearest);
        return before + (after - before) * (distance + edge / 2) / edge;
    }
    return level(static_cast<long>(std::floor(position)));
}

// Square clock of period and duty, rising through its midpoint at first + n * period
double square(double t, double first, double period, double duty, double edge, double high) {
    double x = std::fmod(t - first + 10 * period, period);
    if (x < edge / 2)
        return high * (0.5 + x / edge);
    if (x < duty * period - edge / 2)
        return high;
    if (x < duty * period + edge / 2)
        return high * (0.5 - (x - duty * period) / edge);
    if (x < period - edge / 2)
        return 0;
    return high * (0.5 + (x - period) / edge);
}

// PRBS tests
void test_prbs() {
    std::vector<int> bits = prbs7(254);
    int ones = 0;
    bool periodic = true, recurrence = true;
    for (int n = 0; n < 127; ++n) {
        ones += bits[n];
        periodic = periodic && bits[n] == bits[n + 127];
    }
    for (int n = 7; n < 254; ++n)
        recurrence = recurrence && bits[n] == (bits[n - 7] ^ bits[n - 6]);
    report("prbs_ones_per_period", ones == 64, std::to_string(ones) + " ones");
    report("prbs_period_127", periodic, "sequence does not repeat after 127 bits");
    report("prbs_recurrence", recurrence, "b[n] != b[n-7] xor b[n-6]");

    // Step the register by hand from all ones
    std::string first;
    for (int n = 0; n < 14; ++n)
        first += static_cast<char>('0' + bits[n]);
    report("prbs_first_bits", first == "00000010000011", first);

    // Check that no shorter period exists
    bool shorter = false;
    for (int shift = 1; shift < 127 && !shorter; ++shift) {
        bool same = true;
        for (int n = 0; n < 127 && same; ++n)
            same = bits[n] == bits[n + shift];
        shorter = same;
    }
    report("prbs_no_shorter_period", !shorter, "a shift below 127 repeats the sequence");

    Result result = run({"prbs", "--bits", "127", "--seed", "5"});
    std::vector<int> seeded = prbs7(127, 5);
    std::string want;
    for (int bit : seeded)
        want += std::to_string(bit) + "\n";
    report("prbs_command_seeded", result.code == 0 && result.out == want, "output differs from prbs7(127, 5)");
    expect_exit_2("prbs_seed_zero", {"prbs", "--bits", "10", "--seed", "0"});
    expect_exit_2("prbs_seed_too_large", {"prbs", "--bits", "10", "--seed", "128"});
    expect_exit_2("prbs_bits_garbled", {"prbs", "--bits", "10x"});
}

// PWL tests
double pwl_value(const std::vector<std::pair<double, double>>& points, double t) {
    if (t <= points.front().first)
        return points.front().second;
    for (size_t i = 1; i < points.size(); ++i)
        if (t <= points[i].first) {
            const auto& a = points[i - 1];
            const auto& b = points[i];
            return a.second + (b.second - a.second) * (t - a.first) / (b.first - a.first);
        }
    return points.back().second;
}

std::vector<std::pair<double, double>> pwl_points(const std::string& text) {
    std::vector<std::pair<double, double>> points;
    std::istringstream lines(text);
    double t, v;
    while (lines >> t >> v)
        points.emplace_back(t, v);
    return points;
}

void test_pwl() {
    const double ui = 500e-12, edge = 20e-12, start = 1e-9;
    const int count = 200;
    std::vector<int> bits = prbs7(count);
    for (bool invert : {false, true}) {
        std::vector<std::string> args{"pwl", "--bits", std::to_string(count), "--ui", "500e-12", "--edge", "20e-12",
                                      "--one", "1.3", "--zero", "0.5", "--idle", "0.9", "--start", "1e-9"};
        if (invert)
            args.push_back("--invert");
        Result result = run(args);
        auto points = pwl_points(result.out);
        std::string name = invert ? "pwl_inverted" : "pwl_levels";
        if (result.code != 0 || points.size() < 3) {
            report(name, false, "no points");
            continue;
        }
        double one = invert ? 0.5 : 1.3, zero = invert ? 1.3 : 0.5;
        std::string detail;
        for (size_t i = 1; i < points.size(); ++i)
            if (!(points[i].first > points[i - 1].first))
                detail = "times do not increase at point " + std::to_string(i);
        if (std::fabs(pwl_value(points, start - edge / 2) - 0.9) > 1e-9 || std::fabs(pwl_value(points, 0) - 0.9) > 1e-9)
            detail += " idle level wrong";
        for (int k = 0; k < count; ++k) {
            double centre = start + (k + 0.5) * ui;
            double want = bits[k] ? one : zero;
            if (std::fabs(pwl_value(points, centre) - want) > 1e-9)
                detail += " bit " + std::to_string(k) + " wrong";
            double before = k == 0 ? 0.9 : (bits[k - 1] ? one : zero);
            double boundary = start + k * ui;
            if (std::fabs(pwl_value(points, boundary) - 0.5 * (before + want)) > 1e-9 ||
                std::fabs(pwl_value(points, boundary + edge / 2) - want) > 1e-9)
                detail += " edge " + std::to_string(k) + " not centred";
        }
        report(name, detail.empty(), detail);
    }
    expect_exit_2("pwl_edge_longer_than_ui", {"pwl", "--bits", "8", "--ui", "500e-12", "--edge", "600e-12", "--one", "1",
                                              "--zero", "0", "--idle", "0.5", "--start", "1e-9"});
    expect_exit_2("pwl_missing_level", {"pwl", "--bits", "8", "--ui", "500e-12", "--edge", "20e-12", "--one", "1",
                                        "--idle", "0.5", "--start", "1e-9"});
}

// Eye tests
void test_eye() {
    const double ui = 500e-12, start = 2e-9, edge = 200e-12;
    const double stop = start + 200 * ui;
    std::vector<double> times = uneven_times(stop, 0.7e-12, 1.3e-12);

    // Levels +0.3 and -0.1 with 200 ps edges cross zero 50 ps early on rising
    // and 50 ps late on falling edges, which leaves 0.8 UI of width at zero.
    auto make = [&](const std::string& file, double shift) {
        double arrival = start + shift * ui;
        auto x = [=](double t) { return nrz(t, arrival, ui, edge, 0.2, -0.2, 0.0); };
        double clock_first = arrival + 0.6 * ui;
        write_wave(file, {"slp", "sln", "dck", "dckb"}, times,
                   {[=](double t) { return 1.05 + x(t) / 2; }, [=](double t) { return 0.95 - x(t) / 2; },
                    [=](double t) { return square(t, clock_first, 2 * ui, 0.3, 20e-12, 1.8); },
                    [=](double t) { return 1.8 - square(t, clock_first, 2 * ui, 0.3, 20e-12, 1.8); }});
    };
    make("eye_a.txt", 3.3);
    make("eye_b.txt", 3.7);
    std::vector<std::string> common{"--pos", "slp", "--neg", "sln", "--ui", "500e-12", "--start", "2e-9",
                                    "--from", number(start + 10 * ui), "--to", number(start + 190 * ui)};
    auto eye = [&](const std::string& file, std::vector<std::string> extra) {
        std::vector<std::string> args{"eye", "--wave", path_of(file)};
        args.insert(args.end(), common.begin(), common.end());
        args.insert(args.end(), extra.begin(), extra.end());
        return run(args);
    };

    // The dck column rises 0.1 UI after the centre, and dckb at 0.6 UI of the 2 UI period later
    Result a = eye("eye_a.txt", {"--clock", "dck", "--clock", "dckb"});
    expect("eye_trapezoid_height_width", a, {{"eye_height_mv", 400, 1}, {"eye_width_ui", 0.8, 0.01}});
    expect("eye_trapezoid_centre", a, {{"delay_ui", 3, 0}, {"eye_centre_ui", 0.8, 0.006}});
    // Bits 7 to 186 have their centres inside the window
    std::vector<int> sent = prbs7(200);
    int window_ones = 0;
    for (int k = 7; k <= 186; ++k)
        window_ones += sent[k];
    expect("eye_counts", a, {{"eye_ones", window_ones, 0}, {"eye_zeros", 180 - window_ones, 0}});
    expect("eye_clock_rising_edge", a, {{"sample_offset_ui_dck", 0.1, 0.006}});
    expect("eye_clock_swapped_edge", a, {{"sample_offset_ui_dckb", -0.3, 0.006}});

    Result b = eye("eye_b.txt", {"--clock", "dck"});
    expect("eye_centre_across_ui_boundary", b,
           {{"delay_ui", 4, 0}, {"eye_centre_ui", 0.2, 0.006}, {"eye_height_mv", 400, 1}, {"eye_width_ui", 0.8, 0.01},
            {"sample_offset_ui_dck", 0.1, 0.006}});

    // A first-order eye with a 0.1 V offset keeps rising to the end of each bit, so its tallest phase sits at the
    // bit's end. A zero after a one crosses zero tau*ln4 after its boundary, and a zero before a one crosses it
    // tau*ln(4/3) after the next boundary, so the opening is UI - tau*ln3 wide with its middle between the two.
    const double tau = 50e-12, arrival = start + 3.0 * ui;
    static const std::vector<int> rc_bits = prbs7(400);
    std::vector<double> boundary_value(rc_bits.size() + 1, 0.0);
    for (size_t k = 0; k < rc_bits.size(); ++k) {
        double level = rc_bits[k] ? 0.2 : -0.2;
        boundary_value[k + 1] = level + (boundary_value[k] - level) * std::exp(-ui / tau);
    }
    auto rc = [=](double t) {
        if (t < arrival)
            return 0.0;
        size_t k = static_cast<size_t>((t - arrival) / ui);
        double level = rc_bits[k] ? 0.2 : -0.2;
        return level + (boundary_value[k] - level) * std::exp(-(t - arrival - static_cast<double>(k) * ui) / tau);
    };
    write_wave("eye_rc.txt", {"slp", "sln"}, times,
               {[=](double t) { return 1.05 + rc(t) / 2; }, [=](double t) { return 0.95 - rc(t) / 2; }});
    const double rc_centre = (tau * std::log(4.0) + ui + tau * std::log(4.0 / 3.0)) / 2;
    Result c = eye("eye_rc.txt", {});
    expect("eye_centre_is_middle_of_opening", c,
           {{"delay_ui", 3, 0}, {"eye_centre_ui", rc_centre / ui, 0.006},
            {"eye_width_ui", (ui - tau * std::log(3.0)) / ui, 0.01},
            {"eye_height_mv", (0.4 - 0.8 * std::exp(-rc_centre / tau)) * 1e3, 1}});

    // An inverted signal must read as closed, never be flipped back
    std::vector<std::string> swapped = common;
    swapped[1] = "sln";
    swapped[3] = "slp";
    std::vector<std::string> args{"eye", "--wave", path_of("eye_a.txt")};
    args.insert(args.end(), swapped.begin(), swapped.end());
    Result inverted = run(args);
    report("eye_inverted_is_closed",
           inverted.code == 0 && inverted.figure("eye_height_mv") < -100 && inverted.figure("eye_width_ui") == 0,
           "height " + std::to_string(inverted.figure("eye_height_mv")) + " mV, width " +
               std::to_string(inverted.figure("eye_width_ui")));

    // Errors
    expect_exit_2("eye_missing_file", {"eye", "--wave", path_of("none.txt"), "--pos", "slp", "--neg", "sln", "--ui",
                                       "500e-12", "--start", "2e-9", "--from", "5e-9", "--to", "90e-9"});
    Result missing_column = eye("eye_a.txt", {"--clock", "eck"});
    report("eye_missing_column", missing_column.code == 2 && missing_column.figures.empty(),
           "exit " + std::to_string(missing_column.code));
    std::vector<std::string> outside{"eye", "--wave", path_of("eye_a.txt"), "--pos", "slp", "--neg", "sln", "--ui",
                                     "500e-12", "--start", "2e-9", "--from", "5e-9", "--to", "200e-9"};
    expect_exit_2("eye_window_outside_file", outside);
    std::vector<std::string> empty{"eye", "--wave", path_of("eye_a.txt"), "--pos", "slp", "--neg", "sln", "--ui",
                                   "500e-12", "--start", "2e-9", "--from", "50e-9", "--to", "50e-9"};
    expect_exit_2("eye_empty_window", empty);
    write_wave("eye_flat_clock.txt", {"slp", "sln", "dck"}, times,
               {[](double) { return 1.0; }, [](double) { return 0.9; }, [](double) { return 0.0; }});
    std::vector<std::string> flat{"eye", "--wave", path_of("eye_flat_clock.txt"), "--pos", "slp", "--neg", "sln",
                                  "--ui", "500e-12", "--start", "2e-9", "--from", "5e-9", "--to", "90e-9",
                                  "--clock", "dck", "--threshold", "0.9"};
    expect_exit_2("eye_clock_without_edges", flat);
}

// Bits tests
struct BitsCase {
    std::vector<int> data;
    std::vector<int> edge;
    std::vector<std::string> data_names;
    bool inverted_clock = false;
};

const double word_period = 4e-9, first_word = 1e-9;
const int word_count = 40, lanes = 8, latency = 37;

std::vector<int> sent_stream(int length) {
    std::vector<int> bits = prbs7(127);
    std::vector<int> stream;
    for (int n = 0; n < length; ++n)
        stream.push_back(bits[(n + latency) % 127]);
    return stream;
}

// Each data and edge column changes 100 ps after the ck4 rising edge
void write_bits(const std::string& file, const BitsCase& c) {
    std::vector<std::string> names{"ck4"};
    std::vector<std::function<double(double)>> columns;
    columns.push_back([](double t) { return square(t, first_word, word_period, 0.5, 20e-12, 1.8); });
    auto lane_column = [](const std::vector<int>* stream, int lane) {
        return [stream, lane](double t) {
            double x = (t - first_word - 100e-12) / word_period;
            long word = static_cast<long>(std::floor(x));
            double into = (x - static_cast<double>(word)) * word_period;
            auto level = [&](long w) {
                return w < 0 || w >= word_count ? 0.0 : 1.8 * (*stream)[static_cast<size_t>(w * lanes + lane)];
            };
            if (into < 20e-12)
                return level(word - 1) + (level(word) - level(word - 1)) * into / 20e-12;
            return level(word);
        };
    };
    for (int lane = 0; lane < lanes; ++lane) {
        names.push_back(c.data_names.empty() ? "d" + std::to_string(lane) : c.data_names[static_cast<size_t>(lane)]);
        columns.push_back(lane_column(&c.data, lane));
    }
    for (int lane = 0; lane < lanes; ++lane) {
        names.push_back("e" + std::to_string(lane));
        columns.push_back(lane_column(&c.edge, lane));
    }
    std::vector<double> times = uneven_times(first_word + word_count * word_period + 0.5e-9, 4e-12, 6e-12);
    write_wave(file, names, times, columns);
}

Result run_bits(const std::string& file, std::vector<std::string> extra = {}) {
    std::vector<std::string> args{"bits", "--wave", path_of(file), "--clock", "ck4", "--delay", "2e-9", "--threshold",
                                  "0.9", "--data", "d0,d1,d2,d3,d4,d5,d6,d7", "--edge", "e0,e1,e2,e3,e4,e5,e6,e7",
                                  "--from", "0.5e-9"};
    args.insert(args.end(), extra.begin(), extra.end());
    return run(args);
}

void test_bits() {
    const int length = word_count * lanes;
    std::vector<int> stream = sent_stream(length + 1);

    // Give equal neighbours their own value and a transition either one, by a fixed rule
    std::vector<int> edges(length);
    for (int n = 0; n < length; ++n)
        edges[n] = stream[n] == stream[n + 1] ? stream[n] : (n % 3 == 0 ? stream[n + 1] : stream[n]);
    stream.pop_back();
    int equal_pairs = 0;
    for (int n = 0; n + 1 < length; ++n)
        equal_pairs += stream[n] == stream[n + 1];

    BitsCase clean{stream, edges, {}};
    write_bits("bits_clean.txt", clean);
    Result result = run_bits("bits_clean.txt");
    expect("bits_clean", result,
           {{"bit_errors", 0, 0}, {"data_errors", 0, 0}, {"edge_errors", 0, 0}, {"bits_checked", length, 0},
            {"words", word_count, 0}, {"latency_bits", latency, 0}, {"aligned", 1, 0},
            {"edge_checked", equal_pairs, 0}});

    // Written words repeat the samples in column order, d0 first
    Result listed = run_bits("bits_clean.txt", {"--words", path_of("bits_words.txt")});
    std::ifstream words_file(path_of("bits_words.txt"));
    std::string header, time, data_text, edge_text;
    std::getline(words_file, header);
    int words_read = 0, words_wrong = 0;
    while (words_file >> time >> data_text >> edge_text) {
        std::string want_data, want_edge;
        for (int lane = 0; lane < lanes; ++lane) {
            want_data += static_cast<char>('0' + stream[static_cast<size_t>(words_read * lanes + lane)]);
            want_edge += static_cast<char>('0' + edges[static_cast<size_t>(words_read * lanes + lane)]);
        }
        words_wrong += data_text != want_data || edge_text != want_edge;
        ++words_read;
    }
    report("bits_words_header", header == "# time d0,d1,d2,d3,d4,d5,d6,d7 e0,e1,e2,e3,e4,e5,e6,e7", header);
    report("bits_words_written", listed.code == 0 && words_read == word_count && words_wrong == 0,
           std::to_string(words_read) + " words, " + std::to_string(words_wrong) + " wrong");

    BitsCase flipped = clean;
    flipped.data[100] ^= 1;
    write_bits("bits_flipped.txt", flipped);
    expect("bits_one_flipped_data_bit", run_bits("bits_flipped.txt"),
           {{"bit_errors", 1, 0}, {"data_errors", 1, 0}, {"edge_errors", 0, 0}, {"aligned", 1, 0}});

    // Shift the edge stream one bit late
    BitsCase late = clean;
    late.edge.insert(late.edge.begin(), 0);
    late.edge.pop_back();
    int late_errors = 0;
    for (int n = 0; n + 1 < length; ++n)
        late_errors += stream[n] == stream[n + 1] && late.edge[n] != stream[n];
    write_bits("bits_late_edge.txt", late);
    Result late_result = run_bits("bits_late_edge.txt");
    expect("bits_edge_one_late", late_result,
           {{"edge_errors", late_errors, 0}, {"data_errors", 0, 0}, {"bit_errors", late_errors, 0}});
    report("bits_edge_one_late_counts", late_errors >= 20, std::to_string(late_errors) + " late edges expected");

    // Swap two data columns in the file
    BitsCase swapped = clean;
    swapped.data_names = {"d0", "d1", "d3", "d2", "d4", "d5", "d6", "d7"};
    int swap_errors = 0;
    for (int w = 0; w < word_count; ++w)
        swap_errors += 2 * (stream[w * lanes + 2] != stream[w * lanes + 3]);
    write_bits("bits_swapped_columns.txt", swapped);
    Result swap_result = run_bits("bits_swapped_columns.txt");
    expect("bits_swapped_columns", swap_result, {{"data_errors", swap_errors, 0}, {"latency_bits", latency, 0}});
    report("bits_swapped_columns_counts", swap_errors >= 20, std::to_string(swap_errors) + " errors expected");

    // An inverted stream must not be aligned
    BitsCase inverted = clean;
    for (int& bit : inverted.data)
        bit ^= 1;
    write_bits("bits_inverted.txt", inverted);
    Result inverted_result = run_bits("bits_inverted.txt");
    report("bits_inverted_not_aligned",
           inverted_result.code == 0 && inverted_result.figure("aligned") == 0 &&
               inverted_result.figure("data_errors") > length / 4,
           "aligned " + std::to_string(inverted_result.figure("aligned")) + ", data_errors " +
               std::to_string(inverted_result.figure("data_errors")));

    expect("bits_window_to", run_bits("bits_clean.txt", {"--to", number(first_word + 9.5 * word_period)}),
           {{"words", 10, 0}, {"bits_checked", 80, 0}, {"bit_errors", 0, 0}});
    expect("bits_one_word_not_aligned", run_bits("bits_clean.txt", {"--to", number(first_word + 0.5 * word_period)}),
           {{"words", 1, 0}, {"aligned", 0, 0}});

    // Errors
    expect_exit_2("bits_missing_file", {"bits", "--wave", path_of("none.txt"), "--clock", "ck4", "--delay", "2e-9",
                                        "--threshold", "0.9", "--data", "d0", "--from", "0"});
    expect_exit_2("bits_missing_column", {"bits", "--wave", path_of("bits_clean.txt"), "--clock", "ck4", "--delay",
                                          "2e-9", "--threshold", "0.9", "--data", "d0,d9", "--from", "0"});
    expect_exit_2("bits_no_clock_edge", {"bits", "--wave", path_of("bits_clean.txt"), "--clock", "d0", "--delay",
                                         "2e-9", "--threshold", "2.5", "--data", "d0", "--from", "0"});
    expect_exit_2("bits_edge_count_mismatch", {"bits", "--wave", path_of("bits_clean.txt"), "--clock", "ck4", "--delay",
                                               "2e-9", "--threshold", "0.9", "--data", "d0,d1", "--edge", "e0",
                                               "--from", "0"});
}

// Energy tests
void test_energy() {
    // Sample densely while the current is high, so a plain average would read high
    std::vector<double> times;
    for (double t = 0; t <= 10e-9 + 1e-15;) {
        times.push_back(t);
        double x = std::fmod(t, 1e-9);
        t += x < 0.3e-9 ? 0.5e-12 : 5e-12;
    }
    write_wave("energy.txt", {"ivdd", "iflat", "ineg"}, times,
               {[](double t) { return std::fmod(t, 1e-9) < 0.25e-9 ? 15e-3 : 5e-3; }, [](double) { return 10e-3; },
                [](double) { return -1e-3; }});
    auto energy = [](const std::string& column, const std::string& from, const std::string& to) {
        return run({"energy", "--wave", path_of("energy.txt"), "--current", column, "--vdd", "1.8", "--from", from,
                    "--to", to, "--bitrate", "2e9"});
    };
    expect("energy_constant", energy("iflat", "1.23e-9", "7.89e-9"),
           {{"current_ma", 10, 1e-9}, {"power_mw", 18, 1e-9}, {"energy_pj_per_bit", 9, 1e-9}});

    // A quarter-duty pulse of 15 mA on 5 mA averages 7.5 mA over whole periods,
    // up to the sampled edges, which are 0.5 ps and 5 ps long.
    expect("energy_square_wave", energy("ivdd", "2e-9", "8e-9"),
           {{"current_ma", 7.5, 0.03}, {"power_mw", 13.5, 0.06}, {"energy_pj_per_bit", 6.75, 0.03}});

    expect_exit_2("energy_negative_current", {"energy", "--wave", path_of("energy.txt"), "--current", "ineg", "--vdd",
                                              "1.8", "--from", "1e-9", "--to", "2e-9"});
    expect_exit_2("energy_window_outside_file", {"energy", "--wave", path_of("energy.txt"), "--current", "iflat",
                                                 "--vdd", "1.8", "--from", "1e-9", "--to", "20e-9"});
    expect_exit_2("energy_missing_column", {"energy", "--wave", path_of("energy.txt"), "--current", "i_vdd", "--vdd",
                                            "1.8", "--from", "1e-9", "--to", "2e-9"});
    expect_exit_2("energy_missing_file", {"energy", "--wave", path_of("none.txt"), "--current", "ivdd", "--vdd", "1.8",
                                          "--from", "1e-9", "--to", "2e-9"});
}

// Waveform file format tests
void test_wave_format() {
    auto energy = [](const std::string& file) {
        return std::vector<std::string>{"energy", "--wave", path_of(file), "--current", "ivdd", "--vdd", "1.8",
                                        "--from", "0.1e-9", "--to", "0.2e-9"};
    };
    write_text("good.txt", "time ivdd\n0 1e-3\n1e-10 1e-3\n3e-10 1e-3\n");
    expect("wave_good_file", run(energy("good.txt")), {{"current_ma", 1, 1e-12}});
    write_text("garbled.txt", "time ivdd\n0 1e-3\n1e-10 1e-3x\n3e-10 1e-3\n");
    expect_exit_2("wave_garbled_line", energy("garbled.txt"));
    write_text("short_row.txt", "time ivdd\n0 1e-3\n1e-10\n3e-10 1e-3\n");
    expect_exit_2("wave_short_row", energy("short_row.txt"));
    write_text("no_names.txt", "0 1e-3\n1e-10 1e-3\n3e-10 1e-3\n");
    expect_exit_2("wave_header_without_names", energy("no_names.txt"));
    write_text("two_scales.txt", "time ivdd time ibias\n0 1e-3 0 1e-4\n3e-10 1e-3 3e-10 1e-4\n");
    expect_exit_2("wave_without_single_scale", energy("two_scales.txt"));
    write_text("backwards.txt", "time ivdd\n0 1e-3\n3e-10 1e-3\n2e-10 1e-3\n");
    expect_exit_2("wave_time_goes_back", energy("backwards.txt"));
    write_text("empty.txt", "");
    expect_exit_2("wave_empty_file", energy("empty.txt"));
    write_text("nan.txt", "time ivdd\n0 nan\n3e-10 1e-3\n");
    expect_exit_2("wave_not_a_number", energy("nan.txt"));
}

// PI tests
const double period_ps = 1000;
const double pi = std::acos(-1.0);

std::string pi_table(const std::function<double(int)>& data_deg, const std::function<double(int)>& edge_deg,
                     const std::vector<int>& order) {
    std::string text = "# code data_ps edge_ps\n";
    for (int c : order) {
        double data = std::fmod(data_deg(c) / 360 * period_ps + 10 * period_ps, period_ps);
        double edge = std::fmod(edge_deg(c) / 360 * period_ps + 10 * period_ps, period_ps);
        text += std::to_string(c) + " " + number(data) + " " + number(edge) + "\n";
    }
    return text;
}

Result run_pi(const std::string& file, const std::string& text) {
    write_text(file, text);
    return run({"pi", "--phases", path_of(file)});
}

void test_pi() {
    std::vector<int> order;
    for (int c = 0; c < 64; ++c)
        order.push_back((c * 37) % 64);
    const double step = 5.625;
    auto ideal = [=](int c) { return 324.0 + c * step; };
    auto lagging = [=](int c) { return ideal(c) + 90; };

    expect("pi_ideal_wrapping_table", run_pi("pi_ideal.txt", pi_table(ideal, lagging, order)),
           {{"inl_deg", 0, 1e-6}, {"dnl_deg", 0, 1e-6}, {"rising_steps", 64, 0}, {"spacing_error_deg", 0, 1e-6},
            {"spacing_min_deg", 90, 1e-6}, {"spacing_max_deg", 90, 1e-6}});

    // Sinusoidal INL of 8 and 4 degrees, worse in each PI in turn
    auto bowed = [=](double amplitude, double shift) {
        return [=](int c) { return ideal(c) + shift + amplitude * std::sin(2 * pi * c / 64); };
    };
    expect("pi_inl_data_worse", run_pi("pi_inl_a.txt", pi_table(bowed(8, 0), bowed(4, 90), order)),
           {{"inl_deg", 8, 1e-6}, {"inl_data_deg", 8, 1e-6}, {"inl_edge_deg", 4, 1e-6}, {"rising_steps", 64, 0}});
    expect("pi_inl_edge_worse", run_pi("pi_inl_b.txt", pi_table(bowed(4, 0), bowed(8, 90), order)),
           {{"inl_deg", 8, 1e-6}, {"inl_data_deg", 4, 1e-6}, {"inl_edge_deg", 8, 1e-6}});

    // Pull codes back by 10 degrees, so each one makes a falling step
    auto dented = [=](std::set<int> codes, double shift) {
        return [=](int c) { return ideal(c) + shift - (codes.count(c) ? 10.0 : 0.0); };
    };
    expect("pi_falling_step_edge", run_pi("pi_mono_a.txt", pi_table(dented({}, 0), dented({20}, 90), order)),
           {{"rising_steps", 63, 0}, {"rising_steps_edge", 63, 0}, {"rising_steps_data", 64, 0}, {"dnl_deg", 10, 1e-6}});
    expect("pi_falling_step_data", run_pi("pi_mono_b.txt", pi_table(dented({20}, 0), dented({}, 90), order)),
           {{"rising_steps", 63, 0}, {"rising_steps_data", 63, 0}, {"rising_steps_edge", 64, 0}});
    expect("pi_falling_steps_data_worse", run_pi("pi_mono_c.txt", pi_table(dented({20, 40}, 0), dented({20}, 90), order)),
           {{"rising_steps", 62, 0}});
    expect("pi_falling_steps_edge_worse", run_pi("pi_mono_d.txt", pi_table(dented({20}, 0), dented({20, 40}, 90), order)),
           {{"rising_steps", 62, 0}});
    expect("pi_falling_step_at_wrap", run_pi("pi_mono_e.txt", pi_table(dented({0}, 0), dented({}, 90), order)),
           {{"rising_steps", 63, 0}});

    // Move one edge code late, then early
    auto moved = [=](double shift) { return [=](int c) { return lagging(c) + (c == 30 ? shift : 0.0); }; };
    expect("pi_spacing_late", run_pi("pi_space_a.txt", pi_table(ideal, moved(7), order)),
           {{"spacing_error_deg", 7, 1e-6}, {"spacing_max_deg", 97, 1e-6}, {"spacing_min_deg", 90, 1e-6}});
    expect("pi_spacing_early", run_pi("pi_space_b.txt", pi_table(ideal, moved(-7), order)),
           {{"spacing_error_deg", 7, 1e-6}, {"spacing_max_deg", 90, 1e-6}, {"spacing_min_deg", 83, 1e-6}});

    // A data clock that lags the edge clock is 270 degrees off, not 90
    expect("pi_spacing_reversed", run_pi("pi_space_c.txt", pi_table(lagging, ideal, order)),
           {{"spacing_error_deg", 180, 1e-6}, {"spacing_min_deg", 270, 1e-6}});

    // Read with a 500 ps period, the same table turns twice, so the INL is
    // half of 63 extra steps of 5.625 degrees and the spacing is 180 degrees
    write_text("pi_period.txt", pi_table(ideal, lagging, order));
    expect("pi_period_option", run({"pi", "--phases", path_of("pi_period.txt"), "--period-ps", "500"}),
           {{"spacing_error_deg", 90, 1e-6}, {"inl_deg", 177.1875, 1e-3}, {"dnl_deg", 5.625, 1e-6}});

    // Errors
    std::string full = pi_table(ideal, lagging, order);
    std::string missing = full.substr(0, full.rfind('\n', full.size() - 2) + 1);
    expect_exit_2("pi_missing_code", {"pi", "--phases", (write_text("pi_missing.txt", missing), path_of("pi_missing.txt"))});
    write_text("pi_duplicate.txt", full + "5 1.0 251.0\n");
    expect_exit_2("pi_duplicate_code", {"pi", "--phases", path_of("pi_duplicate.txt")});
    write_text("pi_garbled.txt", full + "64 1.0 251.0\n");
    expect_exit_2("pi_code_out_of_range", {"pi", "--phases", path_of("pi_garbled.txt")});
    std::string garbled = full;
    garbled.replace(garbled.find('\n') + 1, 0, "12 1.0ps 251.0\n");
    write_text("pi_unit.txt", garbled);
    expect_exit_2("pi_garbled_line", {"pi", "--phases", path_of("pi_unit.txt")});
    write_text("pi_fields.txt", full + "# trailing comment\n3 1.0\n");
    expect_exit_2("pi_short_line", {"pi", "--phases", path_of("pi_fields.txt")});
    expect_exit_2("pi_missing_file", {"pi", "--phases", path_of("none.txt")});
}

// Command-line tests
void test_command_line() {
    expect_exit_2("cli_no_command", {});
    expect_exit_2("cli_unknown_command", {"eyes"});
    expect_exit_2("cli_unknown_option", {"prbs", "--bits", "8", "--sead", "3"});
    expect_exit_2("cli_option_without_value", {"prbs", "--bits"});
}

}  // namespace

int main() {
    // Make a scratch folder for the synthetic files
    const char* base = std::getenv("TMPDIR");
    std::string pattern = std::string(base && *base ? base : "/tmp") + "/test_rxmeasure.XXXXXX";
    std::vector<char> buffer(pattern.begin(), pattern.end());
    buffer.push_back('\0');
    if (!mkdtemp(buffer.data())) {
        std::printf("FAIL setup: cannot make a scratch folder\n");
        return 1;
    }
    folder = buffer.data();

    std::printf("rxmeasure tests in %s\n", folder.c_str());
    test_prbs();
    test_pwl();
    test_eye();
    test_bits();
    test_energy();
    test_wave_format();
    test_pi();
    test_command_line();

    std::filesystem::remove_all(folder);
    std::printf("%d failed\n", check::failures);
    return check::failures == 0 ? 0 : 1;
}
