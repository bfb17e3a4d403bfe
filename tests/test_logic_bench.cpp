// Logic bench checks

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

#include "check.h"
#include "logic_bench.h"
#include "prbs.h"

using namespace rxmodel;
namespace fs = std::filesystem;

namespace {

using check::report;

const fs::path kSynthetic = "build/model/synthetic";
const char* kCommand = "build/bin/rxmodel";

void check_near(const std::string& name, double got, double want, double tolerance) {
    char detail[160];
    std::snprintf(detail, sizeof detail, "got %.9g, want %.9g within %.3g", got, want, tolerance);
    report(name, std::fabs(got - want) <= tolerance, detail);
}

void check_equal(const std::string& name, long got, long want) {
    report(name, got == want, "got " + std::to_string(got) + ", want " + std::to_string(want));
}

// PRBS7 words, bit 0 earliest, from bit `first` of the pattern
std::vector<std::uint16_t> prbs_words(long count, long first = 0, long seed = 0x7f) {
    const std::vector<int> bits = rxmeasure::prbs7(first + 16 * count, seed);
    std::vector<std::uint16_t> words(static_cast<std::size_t>(count), 0);
    for (long i = 0; i < 16 * count; ++i) {
        if (bits[static_cast<std::size_t>(first + i)]) words[static_cast<std::size_t>(i / 16)] |= 1u << (i % 16);
    }
    return words;
}

WordChecker checked(const std::vector<std::uint16_t>& words) {
    WordChecker checker;
    for (std::uint16_t word : words) checker.add(word);
    return checker;
}

std::uint16_t reversed(std::uint16_t word) {
    std::uint16_t out = 0;
    for (int k = 0; k < 16; ++k) {
        if (word & (1u << k)) out |= 1u << (15 - k);
    }
    return out;
}

void test_bound() {
    std::printf("training bound\n");
    check_equal("bound_reset_values", training_bound(256, 1024, 4096), 54440);
    check_equal("bound_settle_counts_33_times", training_bound(257, 1024, 4096) - training_bound(256, 1024, 4096), 33);
    check_equal("bound_lock_counts_32_times", training_bound(256, 1025, 4096) - training_bound(256, 1024, 4096), 32);
    check_equal("bound_check_counts_once", training_bound(256, 1024, 4097) - training_bound(256, 1024, 4096), 1);
    check_equal("bound_zero_registers", training_bound(0, 0, 0), 32 * 277 + 264);
    check_equal("bound_top_registers", training_bound(65535, 65535, 65535), 4334438);
}

void test_code_distance() {
    std::printf("code distance\n");
    check_equal("distance_one_up", code_distance(8, 9), 1);
    check_equal("distance_one_down", code_distance(9, 8), 1);
    check_equal("distance_across_the_wrap", code_distance(63, 0), 1);
    check_equal("distance_across_the_wrap_down", code_distance(1, 62), 3);
    check_equal("distance_half_turn", code_distance(40, 8), 32);
    check_equal("distance_none", code_distance(17, 17), 0);
}

void test_drift() {
    std::printf("code drift\n");
    check_near("drift_plus_200ppm", code_drift_per_word(200), -0.1024, 1e-12);
    check_near("drift_minus_200ppm", code_drift_per_word(-200), 0.1024, 1e-12);
    check_near("drift_three_turns_words", 3 * 64 / std::fabs(code_drift_per_word(200)), 1875, 1e-6);
}

void test_checker() {
    std::printf("word checker\n");
    const std::vector<std::uint16_t> clean = prbs_words(100);
    const WordChecker good = checked(clean);
    check_equal("checker_clean_errors", good.errors(), 0);
    check_equal("checker_clean_bits", good.bits_checked(), 1600 - 7);
    check_equal("checker_other_phase", checked(prbs_words(100, 45, 0x15)).errors(), 0);

    // one flipped bit mismatches its own prediction and those 6 and 7 bits later
    std::vector<std::uint16_t> flipped = clean;
    flipped[40] ^= 1u << 5;
    check_equal("checker_one_flip", checked(flipped).errors(), 3);
    flipped[70] ^= 1u << 12;
    check_equal("checker_two_flips", checked(flipped).errors(), 6);

    // bit order and word order
    std::vector<std::uint16_t> mirrored;
    for (std::uint16_t word : clean) mirrored.push_back(reversed(word));
    const long mirrored_errors = checked(mirrored).errors();
    report("checker_reversed_bits", mirrored_errors > 100, std::to_string(mirrored_errors) + " errors");
    std::vector<std::uint16_t> swapped;
    for (std::uint16_t word : clean) swapped.push_back(static_cast<std::uint16_t>((word << 8) | (word >> 8)));
    const long swapped_errors = checked(swapped).errors();
    report("checker_swapped_halves", swapped_errors > 100, std::to_string(swapped_errors) + " errors");

    // a dropped bit and a repeated word
    const std::vector<int> bits = rxmeasure::prbs7(1601);
    std::vector<std::uint16_t> slipped(100, 0);
    for (long i = 0; i < 1600; ++i) {
        const long source = i < 800 ? i : i + 1;
        if (bits[static_cast<std::size_t>(source)]) slipped[static_cast<std::size_t>(i / 16)] |= 1u << (i % 16);
    }
    const long slip_errors = checked(slipped).errors();
    report("checker_dropped_bit", slip_errors > 0, std::to_string(slip_errors) + " errors");
    std::vector<std::uint16_t> repeated = clean;
    repeated.insert(repeated.begin() + 50, repeated[49]);
    const long repeat_errors = checked(repeated).errors();
    report("checker_repeated_word", repeat_errors > 0, std::to_string(repeat_errors) + " errors");

    // a dead lane
    const WordChecker zeros = checked(std::vector<std::uint16_t>(100, 0));
    check_equal("checker_stuck_at_zero", zeros.errors(), zeros.bits_checked());
    const WordChecker ones = checked(std::vector<std::uint16_t>(100, 0xffff));
    check_equal("checker_stuck_at_one", ones.errors(), ones.bits_checked());
}

void test_watch() {
    std::printf("training watch\n");
    auto run = [](long bound, long trained_at, long timeout_at, long steps) {
        TrainingWatch watch(bound);
        for (long word = 1; word <= steps; ++word) watch.step(word >= trained_at, word >= timeout_at);
        return watch;
    };
    const TrainingWatch trained = run(100, 40, 1000, 200);
    report("watch_trained", trained.ending() == Ending::kTrained, ending_name(trained.ending()));
    check_equal("watch_trained_words", trained.words(), 40);
    const TrainingWatch flagged = run(100, 1000, 60, 200);
    report("watch_timeout", flagged.ending() == Ending::kTimedOut, ending_name(flagged.ending()));
    check_equal("watch_timeout_words", flagged.words(), 60);
    const TrainingWatch at_bound = run(100, 1000, 100, 200);
    report("watch_flag_on_bound", at_bound.ending() == Ending::kTimedOut, ending_name(at_bound.ending()));
    const TrainingWatch hung = run(100, 1000, 101, 200);
    report("watch_hang", hung.ending() == Ending::kBoundReached, ending_name(hung.ending()));
    check_equal("watch_hang_words", hung.words(), 100);
    const TrainingWatch both = run(100, 30, 30, 200);
    report("watch_both_flags", both.ending() == Ending::kBothFlags, ending_name(both.ending()));
    const TrainingWatch still = run(100, 1000, 1000, 50);
    report("watch_running", still.running() && still.words() == 50, ending_name(still.ending()));
}

void test_trend() {
    std::printf("code trend\n");
    std::vector<long> rising, falling, dithered;
    for (long i = 0; i < 2000; ++i) {
        rising.push_back(3 * i + 7);
        falling.push_back(40 - 2 * i);
        dithered.push_back(i + (i % 4 < 2 ? 2 : -2));
    }
    check_near("trend_rising_slope", code_trend(rising).slope, 3.0, 1e-9);
    check_near("trend_rising_swing", code_trend(rising).swing, 0.0, 1e-6);
    check_near("trend_falling_slope", code_trend(falling).slope, -2.0, 1e-9);
    check_near("trend_dither_slope", code_trend(dithered).slope, 1.0, 1e-4);
    check_near("trend_dither_swing", code_trend(dithered).swing, 4.0, 0.05);
}

void test_tone() {
    std::printf("tone amplitude\n");
    const double frequency = 2e6;
    std::vector<double> times, codes, other, noisy;
    unsigned state = 12345;
    for (long i = 0; i < 2500; ++i) {
        const double t = 8e-9 * static_cast<double>(i) + 1.3e-9;
        times.push_back(t);
        codes.push_back(3.2 * std::sin(6.283185307179586 * frequency * t + 0.7) - 0.1024 * static_cast<double>(i));
        other.push_back(3.2 * std::sin(6.283185307179586 * 5e6 * t));
        state = state * 1103515245u + 12345u;
        noisy.push_back(std::round(codes.back() + ((state >> 16) % 5) - 2.0));
    }
    check_near("tone_known_amplitude", tone_amplitude(codes, times, frequency), 3.2, 0.01);
    check_near("tone_other_frequency", tone_amplitude(other, times, frequency), 0.0, 0.05);
    check_near("tone_whole_codes_and_dither", tone_amplitude(noisy, times, frequency), 3.2, 0.15);
    std::vector<double> doubled;
    for (double value : codes) doubled.push_back(2 * value);
    check_near("tone_doubled", tone_amplitude(doubled, times, frequency), 6.4, 0.02);
    report("tone_too_few_values", std::isnan(tone_amplitude({1.0, 2.0}, {0.0, 1.0}, frequency)), "");
}

void test_case_log() {
    std::printf("case log\n");
    long failures = 0;
    std::ostringstream text;
    CaseLog failing("failing", text, failures);
    failing.check(true, "fine");
    failing.check(false, "first");
    failing.check(false, "second");
    failing.finish();
    CaseLog passing("passing", text, failures);
    passing.check(true, "fine");
    passing.finish();
    CaseLog unfinished("unfinished", text, failures);
    check_equal("case_log_failures", failures, 2);
    check_equal("case_log_case_failures", failing.failed(), 2);
    const std::string log = text.str();
    report("case_log_lines",
           log == "FAIL failing: first\nFAIL failing: second\nPASS passing\n", "printed:\n" + log);
    report("case_log_ended", failing.ended() && passing.ended() && !unfinished.ended(), "");
}

// The command must refuse missing and garbled tables and options with exit status 2
void test_command() {
    std::printf("command\n");
    if (!fs::exists(kCommand)) {
        report("command_present", false, std::string(kCommand) + " is missing; run make test");
        return;
    }
    if (!fs::exists(kSynthetic / "slicers.txt")) {
        report("command_tables_present", false, kSynthetic.string() + " is missing; run make test");
        return;
    }
    auto status = [](const std::string& arguments) {
        const std::string command = std::string(kCommand) + " " + arguments + " > /dev/null 2>&1";
        const int raw = std::system(command.c_str());
        return WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    };
    check_equal("command_missing_folder", status("logic --char build/model/no_such_folder"), 2);
    check_equal("command_no_char_option", status("logic"), 2);
    check_equal("command_unknown_option", status("logic --char " + kSynthetic.string() + " --words 10"), 2);

    // copy the synthetic tables with one garbled line
    std::string pattern = (fs::temp_directory_path() / "test_logic_bench_XXXXXX").string();
    if (!mkdtemp(pattern.data())) {
        report("command_garbled_table", false, "cannot make a scratch folder");
        return;
    }
    const fs::path folder(pattern);
    for (const auto& entry : fs::directory_iterator(kSynthetic)) fs::copy(entry.path(), folder / entry.path().filename());
    std::ofstream(folder / "slicers.txt") << "0 1.5 25.0\n1 -2.0 25.0\n2 0.8 x\n3 -1.2 25.0\n";
    check_equal("command_garbled_table", status("logic --char " + folder.string()), 2);
    fs::remove(folder / "sample_instants.txt");
    check_equal("command_missing_table", status("logic --char " + folder.string()), 2);
    fs::remove_all(folder);
}

}  // namespace

int main() {
    std::printf("logic bench tests\n");
    try {
        test_bound();
        test_code_distance();
        test_drift();
        test_checker();
        test_watch();
        test_trend();
        test_tone();
        test_case_log();
        test_command();
    } catch (const std::exception& error) {
        report("unexpected_error", false, error.what());
    }
    std::printf("%d failed\n", check::failures);
    return check::failures == 0 ? 0 : 1;
}
