// Logic bench

#include "logic_bench.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <exception>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <memory>

#include "channel_path.h"
#include "link.h"
#include "sampling.h"
#include "tables.h"

namespace rxmodel {

namespace {

namespace fs = std::filesystem;

constexpr long kResetWords = 4;
constexpr long kCheckedWords = 8192;
constexpr long kTrackedWords = 6250;        // 100 cycles of 2 MHz, 640 codes at 200 ppm
constexpr long kThreeTurns = 3 * kCodes;
constexpr double kPpm = 200;
constexpr double kSjAmplitude = 0.1;        // UI peak
constexpr double kSjFrequency = 2e6;
constexpr double kDriftTolerance = 0.05;
constexpr double kToneTolerance = 0.25;
constexpr int kCodesPerUi = 32;
constexpr long kSkewExtraWords = 256;
constexpr int kDividerStates = 8;
constexpr long kManualWords = 2000;
constexpr long kManualLatency = 4;
constexpr int kForcedBoost = 27;
constexpr long kFreezeDelay = 20;
constexpr int kResetAtBoost = 4;
constexpr std::uint16_t kChangedCheckTimeout = 5000;
constexpr std::uint16_t kChangedCode = 17;
constexpr long kManualArrival = kCodes / 2 + kManualLatency;   // words, a half turn at one code a word
constexpr int kFirstManualCode = 40;
constexpr int kSecondManualCode = 8;
constexpr double kCalOffset = 20e-3;        // V added to every slicer, within the trim's range
constexpr double kBeyondTrim = 60e-3;       // V, beyond the 31 codes of the trim
constexpr double kCalTolerance = 2.25e-3;   // V, one and a half steps of the trim
constexpr double kTrimmedLimit = 5e-3;      // V, the trimmed offset row
constexpr unsigned long kWideDrawSeed = 3;
constexpr std::uint16_t kManualTrimData = (0x25 << 8) | 0x0b;  // sd1 -5, sd0 +11
constexpr std::uint16_t kManualTrimEdge = (0x1f << 8) | 0x3f;  // se1 +31, se0 -31

// CONTROL values
constexpr std::uint16_t kControlReset = 0x5;
constexpr std::uint16_t kControlManual = 0x7;
constexpr std::uint16_t kControlRestart = 0xd;
constexpr std::uint16_t kControlManualTrim = 0x15;

// Register values after reset ("Lane logic registers")
const std::map<int, std::uint16_t> kResetValues = {
    {kControl, kControlReset}, {kManualBoost, 0}, {kManualCode, 0}, {kStatus, 0},
    {kErrorCount, 0}, {kProportionalGain, 2048}, {kIntegralGain, 128}, {kLockTimeout, 1024},
    {kCheckTimeout, 4096}, {kSettleWords, 256}, {kQualifiedShort, 0}, {kQualifiedLong, 0},
    {kTrimData, 0}, {kTrimEdge, 0},
};

const char* kUsage = "usage: rxmodel logic --char DIR [--out DIR]\n";
const char* kSlicerNames[kSlicers] = {"sd0", "sd1", "se0", "se1"};

double cpu_seconds() {
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string hex(unsigned value) {
    char text[16];
    std::snprintf(text, sizeof text, "0x%04x", value);
    return text;
}

struct CaseRow {
    std::string name;
    bool ended = false;
    long failed = 0;
    double seconds = 0;
};

struct Bench {
    Bench(const Characterisation& tables, std::ostream& stream) : data(tables), log(stream) {}

    const Characterisation& data;
    std::ostream& log;
    long failures = 0;
    bool crashed = false;
    unsigned long seed = 1;
    std::map<std::string, std::shared_ptr<ChannelResponses>> responses;
    std::vector<std::pair<std::string, double>> figures;
    std::vector<CaseRow> rows;
    std::vector<std::vector<std::string>> traces;

    std::shared_ptr<ChannelResponses> channel(const std::string& name) {
        auto& slot = responses[name];
        if (!slot) slot = std::make_shared<ChannelResponses>(data, project_channel(name));
        return slot;
    }

    void figure(const std::string& name, double value) { figures.push_back({name, value}); }
};

struct Training {
    Ending ending = Ending::kRunning;
    long words = 0;
    int boost = 0;
    int code = 0;
};

struct Checked {
    long words = 0;
    long bits = 0;
    long checker_errors = 0;
    long register_errors = 0;
    long unlocked_words = 0;
    std::vector<long> codes;
    std::vector<double> times;
};

// Hold reset for a few words with the clocks running, then release it
void reset_link(Link& link) {
    link.logic().set_reset(true);
    link.run_words(kResetWords);
    link.logic().set_reset(false);
}

long bound_from_registers(Link& link) {
    Logic& logic = link.logic();
    return training_bound(logic.read(kSettleWords), logic.read(kLockTimeout), logic.read(kCheckTimeout));
}

// Run word by word to the first flag, or to the bound without one
Training run_training(Link& link, long bound, std::vector<std::uint16_t>* words = nullptr) {
    TrainingWatch watch(bound);
    Training training;
    while (watch.running()) {
        link.run_words(1, [&](const WordReport& report) {
            if (words) words->push_back(report.logic.word);
            watch.step(report.logic.trained, report.logic.timeout);
            training.boost = report.logic.boost;
            training.code = report.logic.pi_code;
        });
    }
    training.ending = watch.ending();
    training.words = watch.words();
    return training;
}

// Check every recovered word after training, and the logic's own count
Checked run_checked(Link& link, long count, bool keep_codes) {
    Checked checked;
    WordChecker checker;
    link.logic().queue_write(kErrorCount, 0);
    link.run_words(count, [&](const WordReport& report) {
        checker.add(report.logic.word);
        ++checked.words;
        if (!report.logic.prbs_lock || !report.logic.trained || report.logic.timeout) ++checked.unlocked_words;
        if (keep_codes) {
            checked.codes.push_back(report.code);
            checked.times.push_back(report.time);
        }
    });
    checked.bits = checker.bits_checked();
    checked.checker_errors = checker.errors();
    checked.register_errors = link.logic().read(kErrorCount);
    return checked;
}

bool check_trained(CaseLog& log, const Training& training, const std::string& when) {
    return log.check(training.ending == Ending::kTrained,
                     when + " ended in " + ending_name(training.ending) + " after "
                         + std::to_string(training.words) + " words");
}

void check_mode(CaseLog& log, const Training& training, bool long_mode) {
    if (long_mode) {
        log.check(training.boost >= 16, "trained boost " + std::to_string(training.boost) + " is below 16");
    } else {
        log.check(training.boost <= 15, "trained boost " + std::to_string(training.boost) + " is above 15");
    }
}

void check_clean(CaseLog& log, const Checked& checked) {
    log.check(checked.bits == 16 * checked.words - 7,
              "checker saw " + std::to_string(checked.bits) + " bits in " + std::to_string(checked.words)
                  + " words");
    log.check(checked.checker_errors == 0,
              std::to_string(checked.checker_errors) + " PRBS7 errors in the words after training");
    log.check(checked.register_errors == 0,
              "ERROR_COUNT reads " + std::to_string(checked.register_errors) + " after training");
    log.check(checked.unlocked_words == 0,
              std::to_string(checked.unlocked_words) + " words after training without lock and trained");
}

void record_training(Bench& bench, const std::string& tag, const Training& training) {
    bench.figure("train_words_" + tag, static_cast<double>(training.words));
    bench.figure("trained_boost_" + tag, training.boost);
    bench.figure("trained_code_" + tag, training.code);
}

LinkOptions plain_options(Bench& bench) {
    LinkOptions options;
    options.receiver.seed = bench.seed++;
    return options;
}

// Train from reset on one channel, then check the words that follow
void case_from_reset(Bench& bench, CaseLog& log, const std::string& channel) {
    const bool long_mode = channel == "long";
    Link link(bench.data, bench.channel(channel), plain_options(bench));
    reset_link(link);
    const Training training = run_training(link, bound_from_registers(link));
    record_training(bench, channel, training);
    log.note("trained boost " + std::to_string(training.boost) + ", code " + std::to_string(training.code)
             + " after " + std::to_string(training.words) + " words");
    if (!check_trained(log, training, "training")) return;
    check_mode(log, training, long_mode);
    check_clean(log, run_checked(link, kCheckedWords, false));
    log.finish();
}

// Train under a frequency offset, with or without jitter, and track it over several turns of the code
void case_tracking(Bench& bench, CaseLog& log, const std::string& tag, double ppm, double sj_amplitude) {
    LinkOptions options = plain_options(bench);
    options.stimulus.ppm = ppm;
    options.stimulus.sj_amplitude_ui = sj_amplitude;
    options.stimulus.sj_frequency = kSjFrequency;
    Link link(bench.data, bench.channel("long"), options);
    reset_link(link);
    const Training training = run_training(link, bound_from_registers(link));
    record_training(bench, tag, training);
    if (!check_trained(log, training, "training")) return;
    check_mode(log, training, true);

    const Checked checked = run_checked(link, kTrackedWords, true);
    check_clean(log, checked);

    // check the code's drift and its turns
    const CodeTrend trend = code_trend(checked.codes);
    const double expected = code_drift_per_word(ppm);
    const long moved = checked.codes.back() - checked.codes.front();
    bench.figure("drift_codes_per_word_" + tag, trend.slope);
    bench.figure("code_turns_" + tag, static_cast<double>(moved) / kCodes);
    log.note("code moved " + std::to_string(moved) + " codes, " + format("%+.4f", trend.slope)
             + " a word against " + format("%+.4f", expected) + ", swing " + format("%.1f", trend.swing)
             + " codes");
    log.check(std::labs(moved) >= kThreeTurns,
              "code moved " + std::to_string(moved) + " codes, fewer than three turns");
    log.check(std::fabs(trend.slope - expected) <= kDriftTolerance * std::fabs(expected),
              "code drift " + format("%+.4f", trend.slope) + " a word, expected " + format("%+.4f", expected));

    // check that the code follows the jitter
    if (sj_amplitude > 0) {
        std::vector<double> codes(checked.codes.begin(), checked.codes.end());
        const double amplitude = tone_amplitude(codes, checked.times, kSjFrequency);
        const double wanted = sj_amplitude * kCodesPerUi;
        bench.figure("sj_code_amplitude_" + tag, amplitude);
        log.note("code follows the jitter with " + format("%.2f", amplitude) + " codes peak against "
                 + format("%.2f", wanted));
        log.check(std::fabs(amplitude - wanted) <= kToneTolerance * wanted,
                  "code amplitude at 2 MHz " + format("%.2f", amplitude) + " codes, expected "
                      + format("%.2f", wanted));
    }

    // keep the code trace
    for (std::size_t i = 0; i < checked.codes.size(); ++i) {
        bench.traces.push_back({tag, std::to_string(i), format("%.4f", checked.times[i] * 1e9),
                                std::to_string(checked.codes[i])});
    }
    log.finish();
}

// Run until the logic's code reaches a target, checking that neither the logic's code nor the
// code at the slicers moves by more than one code in a word; returns the words taken or -1
long follow_code(Link& link, CaseLog& log, int target, long limit, int& largest_step) {
    int logic_code = link.logic().outputs().pi_code;
    int slicer_code = wrap_code(link.code());
    long words = 0;
    bool arrived = logic_code == target;
    while (!arrived && words < limit) {
        link.run_words(1, [&](const WordReport& report) {
            const int logic_step = code_distance(logic_code, report.logic.pi_code);
            const int slicer_step = code_distance(slicer_code, wrap_code(report.code));
            largest_step = std::max({largest_step, logic_step, slicer_step});
            log.check(logic_step <= 1 && slicer_step <= 1,
                      "word " + std::to_string(report.word) + ": the code stepped from " + std::to_string(logic_code)
                          + " to " + std::to_string(report.logic.pi_code) + " in the logic and from "
                          + std::to_string(slicer_code) + " to " + std::to_string(wrap_code(report.code))
                          + " at the slicers");
            logic_code = report.logic.pi_code;
            slicer_code = wrap_code(report.code);
            arrived = logic_code == target;
        });
        ++words;
    }
    return arrived ? words : -1;
}

// Enter manual mode in the middle of training, leave it, then restart
void case_manual(Bench& bench, CaseLog& log) {
    Link link(bench.data, bench.channel("long"), plain_options(bench));
    Logic& logic = link.logic();
    reset_link(link);
    const long bound = bound_from_registers(link);

    // wait for the first boost step, which starts a settling interval
    TrainingWatch first_step(bound);
    int boost = 0;
    while (first_step.running() && boost == 0) {
        link.run_words(1, [&](const WordReport& report) {
            first_step.step(report.logic.trained, report.logic.timeout);
            boost = report.logic.boost;
        });
    }
    if (!log.check(boost != 0, "boost never left 0 (" + std::string(ending_name(first_step.ending())) + ")")) {
        return;
    }
    link.run_words(kFreezeDelay);
    const int frozen_boost = boost;
    const std::uint16_t qualified_short = logic.read(kQualifiedShort);
    const std::uint16_t qualified_long = logic.read(kQualifiedLong);

    // write manual settings far from the loop's own code
    const int manual_code = (logic.outputs().pi_code + kCodes / 2) % kCodes;
    logic.queue_write(kManualBoost, kForcedBoost);
    logic.queue_write(kManualCode, static_cast<std::uint16_t>(manual_code));
    logic.queue_write(kControl, kControlManual);
    int largest_step = 0;
    const long arrival = follow_code(link, log, manual_code, kManualArrival, largest_step);
    log.check(arrival >= 0, "the code did not reach " + std::to_string(manual_code) + " within "
                                + std::to_string(kManualArrival) + " words");
    link.run_words(kManualLatency);
    log.note("manual boost " + std::to_string(kForcedBoost) + " and code " + std::to_string(manual_code)
             + " written at boost " + std::to_string(frozen_boost) + ", code there after " + std::to_string(arrival)
             + " words");

    // hold them while the sequencer would otherwise have moved on
    long wrong_outputs = 0, wrong_slicers = 0, flags = 0, wrong_status = 0;
    std::string first_wrong;
    link.run_words(kManualWords, [&](const WordReport& report) {
        const LogicOutputs& out = report.logic;
        if (out.boost != kForcedBoost || out.pi_code != manual_code || !out.ctle_long) {
            if (first_wrong.empty()) {
                first_wrong = "word " + std::to_string(report.word) + " has boost " + std::to_string(out.boost)
                            + " and code " + std::to_string(out.pi_code);
            }
            ++wrong_outputs;
        }
        if (wrap_code(report.code) != manual_code || link.receiver().boost() != kForcedBoost) ++wrong_slicers;
        if (out.trained || out.timeout) ++flags;
        const std::uint16_t status = logic.read(kStatus);
        if (((status >> 4) & 0x1f) != kForcedBoost || ((status >> 9) & 0x3f) != manual_code || (status & 0x3)) {
            ++wrong_status;
        }
    });
    log.check(wrong_outputs == 0, std::to_string(wrong_outputs) + " words off the manual values, " + first_wrong);
    log.check(wrong_slicers == 0, std::to_string(wrong_slicers) + " words with other settings at the slicers");
    log.check(wrong_status == 0, std::to_string(wrong_status) + " STATUS reads without the manual values");
    log.check(flags == 0, std::to_string(flags) + " words with a training flag in manual mode");
    log.check(logic.read(kManualBoost) == kForcedBoost && logic.read(kManualCode) == manual_code,
              "manual registers read " + std::to_string(logic.read(kManualBoost)) + " and "
                  + std::to_string(logic.read(kManualCode)));
    log.check(logic.read(kControl) == kControlManual, "CONTROL reads " + hex(logic.read(kControl)));
    log.check(logic.read(kQualifiedShort) == qualified_short && logic.read(kQualifiedLong) == qualified_long,
              "qualified settings changed in manual mode");

    // leave manual mode: the sequencer resumes at its own boost
    logic.queue_write(kControl, kControlReset);
    int resumed_boost = -1;
    link.run_words(2, [&](const WordReport& report) { resumed_boost = report.logic.boost; });
    log.check(resumed_boost == frozen_boost, "boost " + std::to_string(resumed_boost)
                                                 + " on leaving manual mode, expected "
                                                 + std::to_string(frozen_boost));
    const Training resumed = run_training(link, bound);
    record_training(bench, "manual_resumed", resumed);
    if (!check_trained(log, resumed, "training after manual mode")) return;
    check_mode(log, resumed, true);

    // restart clears the flags and trains again from setting 0
    logic.queue_write(kControl, kControlRestart);
    bool cleared = false;
    link.run_words(kManualLatency, [&](const WordReport& report) {
        if (!report.logic.trained && !report.logic.timeout && report.logic.boost == 0) cleared = true;
    });
    log.check(cleared, "restart left trained " + std::to_string(logic.outputs().trained) + ", boost "
                           + std::to_string(logic.outputs().boost));
    log.check(logic.read(kQualifiedShort) == 0 && logic.read(kQualifiedLong) == 0,
              "restart left qualified settings");
    const Training restarted = run_training(link, bound);
    record_training(bench, "manual_restart", restarted);
    if (!check_trained(log, restarted, "training after restart")) return;
    check_mode(log, restarted, true);
    check_clean(log, run_checked(link, kCheckedWords, false));
    log.finish();
}

// Reset in the middle of training on the long channel
void case_reset(Bench& bench, CaseLog& log) {
    Link link(bench.data, bench.channel("long"), plain_options(bench));
    Logic& logic = link.logic();
    reset_link(link);
    const long bound = bound_from_registers(link);
    const LogicOutputs initial = logic.outputs();

    // train until a middle setting, and change two registers
    TrainingWatch watch(bound);
    int boost = 0;
    while (watch.running() && boost < kResetAtBoost) {
        link.run_words(1, [&](const WordReport& report) {
            watch.step(report.logic.trained, report.logic.timeout);
            boost = report.logic.boost;
        });
    }
    if (!log.check(boost >= kResetAtBoost, "training ended in " + std::string(ending_name(watch.ending()))
                                               + " before boost " + std::to_string(kResetAtBoost))) {
        return;
    }
    logic.queue_write(kCheckTimeout, kChangedCheckTimeout);
    logic.queue_write(kManualCode, kChangedCode);
    link.run_words(kManualLatency);
    log.check(logic.read(kCheckTimeout) == kChangedCheckTimeout && logic.read(kManualCode) == kChangedCode,
              "register writes before the reset did not land");
    log.note("reset at boost " + std::to_string(logic.outputs().boost) + ", code "
             + std::to_string(logic.outputs().pi_code) + ", word " + std::to_string(watch.words()));

    // every output and register returns to its reset value
    logic.set_reset(true);
    long wrong = 0;
    std::string first_wrong;
    link.run_words(kResetWords, [&](const WordReport& report) {
        const LogicOutputs& out = report.logic;
        const bool at_reset = out.word == 0 && out.pi_code == 0 && out.boost == 0 && !out.prbs_lock
                           && !out.trained && !out.timeout && out.ctle_long == initial.ctle_long
                           && out.rs1 == initial.rs1 && out.cs1 == initial.cs1 && out.rs2 == initial.rs2
                           && out.cs2 == initial.cs2 && !out.cal && out.trim == std::array<int, 4>{};
        if (!at_reset && first_wrong.empty()) {
            first_wrong = ", first at word " + std::to_string(report.word) + " (boost " + std::to_string(out.boost)
                        + ", code " + std::to_string(out.pi_code) + ", word " + hex(out.word) + ")";
        }
        wrong += !at_reset;
    });
    log.check(wrong == 0, std::to_string(wrong) + " words in reset with outputs off their reset values" + first_wrong);
    for (const auto& [address, value] : kResetValues) {
        const std::uint16_t read = logic.read(address);
        log.check(read == value, "register " + std::to_string(address) + " reads " + hex(read) + " in reset, expected "
                                     + hex(value));
    }
    logic.set_reset(false);

    // training then completes
    const Training training = run_training(link, bound_from_registers(link));
    record_training(bench, "after_reset", training);
    if (!check_trained(log, training, "training after reset")) return;
    check_mode(log, training, true);
    check_clean(log, run_checked(link, kCheckedWords, false));
    log.finish();
}

// Every divider power-up state, with ck8 a little early and a little late
void case_clock_skew(Bench& bench, CaseLog& log) {
    const unsigned long seed = bench.seed++;

    // A count of 0 trains and runs 256 words more, as the reference does
    auto run = [&](int state, ClockSkew skew, long count, std::vector<std::uint16_t>& words, Training& training) {
        LinkOptions options;
        options.receiver.seed = seed;
        options.divider_state = state;
        options.skew = skew;
        Link link(bench.data, bench.channel("short"), options);
        reset_link(link);
        if (count == 0) {
            training = run_training(link, bound_from_registers(link), &words);
            if (training.ending == Ending::kTrained) {
                link.run_words(kSkewExtraWords, [&](const WordReport& report) { words.push_back(report.logic.word); });
            }
        } else {
            link.run_words(count, [&](const WordReport& report) {
                words.push_back(report.logic.word);
                training.ending = report.logic.trained ? Ending::kTrained : Ending::kRunning;
                training.boost = report.logic.boost;
            });
        }
    };

    long longest = 0;
    for (int state = 0; state < kDividerStates; ++state) {
        const std::string label = "divider state " + std::to_string(state);
        std::vector<std::uint16_t> reference;
        Training together;
        run(state, ClockSkew::kTogether, 0, reference, together);
        longest = std::max(longest, together.words);
        log.note(label + ": " + ending_name(together.ending) + " after " + std::to_string(together.words)
                 + " words, comparing " + std::to_string(reference.size()) + " words");
        if (!check_trained(log, together, label + " with coincident clocks")) continue;

        for (ClockSkew skew : {ClockSkew::kCk8Early, ClockSkew::kCk8Late}) {
            const std::string name = label + (skew == ClockSkew::kCk8Early ? ", ck8 early" : ", ck8 late");
            std::vector<std::uint16_t> words;
            Training skewed;
            run(state, skew, static_cast<long>(reference.size()), words, skewed);
            long differ = 0, first = -1;
            for (std::size_t i = 0; i < words.size(); ++i) {
                if (words[i] == reference[i]) continue;
                if (first < 0) first = static_cast<long>(i);
                ++differ;
            }
            log.check(skewed.ending == Ending::kTrained, name + ": not trained after "
                                                             + std::to_string(words.size()) + " words");
            log.check(differ == 0, name + ": " + std::to_string(differ) + " of " + std::to_string(words.size())
                                       + " words differ from coincident clocks, first at word "
                                       + std::to_string(first));
        }
    }
    bench.figure("train_words_skew_longest", static_cast<double>(longest));
    log.finish();
}

// The channel beyond the CTLE's reach must end in the time-out flag within the bound
void case_beyond(Bench& bench, CaseLog& log, bool& flagged) {
    Link link(bench.data, bench.channel("beyond"), plain_options(bench));
    reset_link(link);
    const long bound = bound_from_registers(link);
    const Training training = run_training(link, bound);
    bench.figure("beyond_end_words", static_cast<double>(training.words));
    bench.figure("training_bound_words", static_cast<double>(bound));
    log.note(std::string(ending_name(training.ending)) + " after " + std::to_string(training.words) + " of "
             + std::to_string(bound) + " words, boost " + std::to_string(training.boost));
    flagged = training.ending == Ending::kTimedOut;
    log.check(flagged, "ended in " + std::string(ending_name(training.ending)) + " after "
                           + std::to_string(training.words) + " words");
    log.note("qualified settings " + hex(link.logic().read(kQualifiedLong)) + " (long) and "
             + hex(link.logic().read(kQualifiedShort)) + " (short)");
    log.finish();
}

// Write MANUAL_CODE 40 and then 8 in manual mode: the code walks there one code a word
void case_manual_code_step(Bench& bench, CaseLog& log) {
    Link link(bench.data, bench.channel("short"), plain_options(bench));
    Logic& logic = link.logic();
    reset_link(link);
    link.run_words(kResetWords);
    logic.queue_write(kManualCode, kFirstManualCode);
    logic.queue_write(kControl, kControlManual);
    int largest_step = 0;
    const long first = follow_code(link, log, kFirstManualCode, kCalibrationWords + kManualArrival, largest_step);
    if (!log.check(first >= 0, "the code did not reach " + std::to_string(kFirstManualCode))) return;
    link.run_words(kManualLatency);

    logic.queue_write(kManualCode, kSecondManualCode);
    const long second = follow_code(link, log, kSecondManualCode, kManualArrival, largest_step);
    log.note("code at " + std::to_string(kFirstManualCode) + " after " + std::to_string(first) + " words, then at "
             + std::to_string(kSecondManualCode) + " after " + std::to_string(second) + " words, largest step "
             + std::to_string(largest_step) + " code");
    log.check(second >= 0, "the code did not reach " + std::to_string(kSecondManualCode) + " within "
                               + std::to_string(kManualArrival) + " words");
    bench.figure("manual_walk_words", static_cast<double>(second));
    bench.figure("pi_step_largest_codes", largest_step);

    // the code then stays there
    long moved = 0;
    link.run_words(kManualArrival, [&](const WordReport& report) {
        moved += report.logic.pi_code != kSecondManualCode || wrap_code(report.code) != kSecondManualCode;
    });
    log.check(moved == 0, std::to_string(moved) + " words off code " + std::to_string(kSecondManualCode)
                              + " after it arrived");
    log.finish();
}

struct Calibration {
    long words = -1;                // from the reset's release to cal falling
    long cal_words = 0;             // words reported with cal high
    long trim_changes = 0;          // largest number of changes of one slicer's code
    std::array<int, kSlicers> codes{};
    std::uint16_t status = 0;
    std::uint16_t trim_data = 0;
    std::uint16_t trim_edge = 0;
};

// Run from reset to the end of the offset search
Calibration run_calibration(Link& link) {
    Calibration result;
    reset_link(link);
    std::array<int, kSlicers> previous{};
    std::array<long, kSlicers> changes{};
    long words = 0;
    bool ended = false;
    while (!ended && words < 2 * kCalibrationWords) {
        link.run_words(1, [&](const WordReport& report) {
            ++words;
            if (report.logic.cal) ++result.cal_words;
            for (int s = 0; s < kSlicers; ++s) {
                changes[s] += report.logic.trim[s] != previous[s];
                previous[s] = report.logic.trim[s];
            }
            ended = !report.logic.cal && result.cal_words > 0;
        });
    }
    if (ended) result.words = words;
    for (int s = 0; s < kSlicers; ++s) {
        result.codes[s] = signed_trim(previous[s]);
        result.trim_changes = std::max(result.trim_changes, changes[s]);
    }
    result.status = link.logic().read(kStatus);
    result.trim_data = link.logic().read(kTrimData);
    result.trim_edge = link.logic().read(kTrimEdge);
    return result;
}

std::string codes_text(const std::array<int, kSlicers>& codes) {
    std::string text;
    for (int s = 0; s < kSlicers; ++s) text += (s ? ", " : "") + std::to_string(codes[s]);
    return text;
}

// Search the trim codes with an offset within the range, read them back, override them by hand,
// then train with the untrimmed slicers
void case_calibration(Bench& bench, CaseLog& log) {
    LinkOptions options = plain_options(bench);
    options.receiver.extra_offset = kCalOffset;
    Link link(bench.data, bench.channel("short"), options);
    Logic& logic = link.logic();
    const Calibration cal = run_calibration(link);
    bench.figure("calibration_words", static_cast<double>(cal.words));
    log.note("codes " + codes_text(cal.codes) + " after " + std::to_string(cal.words) + " words, cal high for "
             + std::to_string(cal.cal_words));
    log.check(cal.words >= 0 && cal.words <= kCalibrationWords,
              "cal fell after " + std::to_string(cal.words) + " words, bound " + std::to_string(kCalibrationWords));
    log.check(cal.trim_changes <= 6, "a code changed " + std::to_string(cal.trim_changes) + " times in six steps");

    // each code cancels its slicer's offset within the tolerance
    double worst = 0;
    for (int s = 0; s < kSlicers; ++s) {
        const Slicer slicer = static_cast<Slicer>(s);
        const double residual = link.receiver().offset(slicer) + link.receiver().trim_shift(slicer, cal.codes[s]);
        worst = std::max(worst, std::fabs(residual));
        bench.figure(std::string("cal_code_") + kSlicerNames[s], cal.codes[s]);
    }
    bench.figure("cal_residual_mv", worst * 1e3);
    log.check(worst <= kCalTolerance, "a slicer is left " + format("%.2f", worst * 1e3) + " mV from its threshold");
    log.check((cal.status & 0x8000) == 0, "STATUS " + hex(cal.status) + " flags cal_range within the range");

    // the registers read back the codes that the slicers get
    const LogicOutputs out = logic.outputs();
    const std::uint16_t expected_data = static_cast<std::uint16_t>((out.trim[kSd1] << 8) | out.trim[kSd0]);
    const std::uint16_t expected_edge = static_cast<std::uint16_t>((out.trim[kSe1] << 8) | out.trim[kSe0]);
    log.check(cal.trim_data == expected_data && cal.trim_edge == expected_edge,
              "TRIM_DATA " + hex(cal.trim_data) + " and TRIM_EDGE " + hex(cal.trim_edge) + ", expected "
                  + hex(expected_data) + " and " + hex(expected_edge));

    // manual trim drives the written codes, and clearing it restores the searched ones
    logic.queue_write(kTrimData, kManualTrimData);
    logic.queue_write(kTrimEdge, kManualTrimEdge);
    logic.queue_write(kControl, kControlManualTrim);
    link.run_words(kManualLatency);
    const std::array<int, 4> manual = logic.outputs().trim;
    log.check(manual == std::array<int, 4>{0x0b, 0x25, 0x3f, 0x1f} && logic.read(kTrimData) == kManualTrimData
                  && logic.read(kTrimEdge) == kManualTrimEdge && logic.read(kControl) == kControlManualTrim,
              "manual trim gives codes " + codes_text(manual) + ", TRIM_DATA " + hex(logic.read(kTrimData))
                  + ", CONTROL " + hex(logic.read(kControl)));
    logic.queue_write(kControl, kControlReset);
    link.run_words(kManualLatency);
    log.check(logic.outputs().trim == out.trim, "the searched codes did not return after manual trim");

    // training goes on with the untrimmed slicers
    const Training training = run_training(link, bound_from_registers(link));
    record_training(bench, "calibrated", training);
    if (!check_trained(log, training, "training after calibration")) return;
    check_clean(log, run_checked(link, kCheckedWords, false));
    log.finish();
}

// An offset beyond the trim's range runs the codes to full scale and sets cal_range, and training
// goes on
void case_cal_range(Bench& bench, CaseLog& log, bool& flagged) {
    for (const double offset : {kBeyondTrim, -kBeyondTrim}) {
        const std::string sign = offset > 0 ? "+" : "-";
        LinkOptions options = plain_options(bench);
        options.receiver.extra_offset = offset;
        Link link(bench.data, bench.channel("short"), options);
        const Calibration cal = run_calibration(link);
        const int full_scale = offset > 0 ? -31 : 31;
        log.note(sign + "60 mV: codes " + codes_text(cal.codes) + ", STATUS " + hex(cal.status));
        log.check(cal.codes == std::array<int, 4>{full_scale, full_scale, full_scale, full_scale},
                  sign + "60 mV gives codes " + codes_text(cal.codes));
        const bool set = (cal.status & 0x8000) != 0;
        log.check(set, sign + "60 mV leaves cal_range clear, STATUS " + hex(cal.status));
        flagged = flagged || set;
        if (offset < 0) continue;

        // the training still runs to its end
        TrainingWatch watch(bound_from_registers(link));
        while (watch.running()) {
            link.run_words(1, [&](const WordReport& report) { watch.step(report.logic.trained, report.logic.timeout); });
        }
        log.check(watch.ending() == Ending::kTrained || watch.ending() == Ending::kTimedOut,
                  "training after cal_range ended in " + std::string(ending_name(watch.ending())));
    }
    log.finish();
}

// Offsets drawn at three times the slicer_offset bench's sigma, each left within the trimmed row
void case_cal_wide_draw(Bench& bench, CaseLog& log) {
    LinkOptions options = plain_options(bench);
    options.receiver.drawn_offset = draw_offsets(kWideDrawSeed, 3 * kSlicerOffsetSigma);
    Link link(bench.data, bench.channel("short"), options);
    const Calibration cal = run_calibration(link);
    log.check(cal.words >= 0 && cal.words <= kCalibrationWords,
              "cal fell after " + std::to_string(cal.words) + " words, bound " + std::to_string(kCalibrationWords));

    double worst = 0;
    for (int s = 0; s < kSlicers; ++s) {
        const Slicer slicer = static_cast<Slicer>(s);
        const double offset = link.receiver().offset(slicer);
        const double residual = offset + link.receiver().trim_shift(slicer, cal.codes[s]);
        log.note(std::string(kSlicerNames[s]) + ": offset " + format("%+.2f", offset * 1e3) + " mV, code "
                 + std::to_string(cal.codes[s]) + ", residual " + format("%+.2f", residual * 1e3) + " mV");
        worst = std::max(worst, std::fabs(residual));
    }
    bench.figure("wide_draw_residual_mv", worst * 1e3);
    log.check(worst <= kTrimmedLimit, "a slicer is left " + format("%.2f", worst * 1e3) + " mV from its threshold");
    log.check((cal.status & 0x8000) == 0, "STATUS " + hex(cal.status) + " flags cal_range within the range");
    log.finish();
}

// One slicer beyond the trim's range sets cal_range, and the lane still trains on its trimmed slicers
void case_cal_one_beyond(Bench& bench, CaseLog& log) {
    LinkOptions options = plain_options(bench);
    options.receiver.drawn_offset[kSd1] = kBeyondTrim;
    options.receiver.keep_trim = true;
    Link link(bench.data, bench.channel("short"), options);
    const Calibration cal = run_calibration(link);
    log.note("sd1 at +60 mV: codes " + codes_text(cal.codes) + ", STATUS " + hex(cal.status));
    log.check(cal.codes[kSd1] == -31, "sd1 ends at code " + std::to_string(cal.codes[kSd1]) + ", not -31");
    log.check((cal.status & 0x8000) != 0, "cal_range is clear, STATUS " + hex(cal.status));

    const Training training = run_training(link, bound_from_registers(link));
    record_training(bench, "one_beyond", training);
    if (!check_trained(log, training, "training with sd1 beyond the range")) return;
    check_clean(log, run_checked(link, kCheckedWords, false));
    log.finish();
}

// Run one case, counting a crash as a failed check
void run_case(Bench& bench, const std::string& name, const std::function<void(CaseLog&)>& body) {
    CaseLog log(name, bench.log, bench.failures);
    const double start = cpu_seconds();
    bench.log << "logic: " << name << "\n";
    bench.log.flush();
    try {
        body(log);
    } catch (const std::exception& error) {
        log.check(false, std::string("crashed: ") + error.what());
        bench.crashed = true;
    }
    const double seconds = cpu_seconds() - start;
    bench.log << "logic: " << name << ": " << format("%.1f", seconds) << " CPU s\n";
    bench.rows.push_back({name, log.ended(), log.failed(), seconds});
}

void write_csv(const fs::path& path, const std::string& header, const std::vector<std::vector<std::string>>& rows) {
    std::ofstream file(path);
    file << header << "\n";
    for (const auto& row : rows) {
        for (std::size_t i = 0; i < row.size(); ++i) file << (i ? "," : "") << row[i];
        file << "\n";
    }
    if (!file) throw std::runtime_error("cannot write " + path.string());
}

}  // namespace

int run_logic_bench(const std::vector<std::string>& args, std::ostream& out, std::ostream& log) {
    const double start = cpu_seconds();

    // read the options
    std::string char_folder, out_folder = ".";
    for (std::size_t i = 0; i < args.size(); ++i) {
        const bool has_value = i + 1 < args.size();
        if (args[i] == "--char" && has_value) {
            char_folder = args[++i];
        } else if (args[i] == "--out" && has_value) {
            out_folder = args[++i];
        } else {
            log << kUsage;
            return 2;
        }
    }
    if (char_folder.empty()) {
        log << kUsage;
        return 2;
    }

    // read the tables
    std::unique_ptr<Characterisation> data = load_characterisation(char_folder, log);
    if (!data) return 2;

    // run the cases
    Bench bench(*data, log);
    bool flagged = false;
    bool range_flagged = false;
    run_case(bench, "short_from_reset", [&](CaseLog& c) { case_from_reset(bench, c, "short"); });
    run_case(bench, "long_from_reset", [&](CaseLog& c) { case_from_reset(bench, c, "long"); });
    run_case(bench, "ppm_plus_200", [&](CaseLog& c) { case_tracking(bench, c, "ppm_plus", kPpm, 0); });
    run_case(bench, "ppm_minus_200", [&](CaseLog& c) { case_tracking(bench, c, "ppm_minus", -kPpm, 0); });
    run_case(bench, "sj_ppm_plus_200", [&](CaseLog& c) { case_tracking(bench, c, "sj_plus", kPpm, kSjAmplitude); });
    run_case(bench, "sj_ppm_minus_200",
             [&](CaseLog& c) { case_tracking(bench, c, "sj_minus", -kPpm, kSjAmplitude); });
    run_case(bench, "manual_mode", [&](CaseLog& c) { case_manual(bench, c); });
    run_case(bench, "reset_mid_training", [&](CaseLog& c) { case_reset(bench, c); });
    run_case(bench, "clock_skew", [&](CaseLog& c) { case_clock_skew(bench, c); });
    run_case(bench, "beyond_reach", [&](CaseLog& c) { case_beyond(bench, c, flagged); });
    run_case(bench, "manual_code_step", [&](CaseLog& c) { case_manual_code_step(bench, c); });
    run_case(bench, "calibration", [&](CaseLog& c) { case_calibration(bench, c); });
    run_case(bench, "cal_range", [&](CaseLog& c) { case_cal_range(bench, c, range_flagged); });
    run_case(bench, "cal_wide_draw", [&](CaseLog& c) { case_cal_wide_draw(bench, c); });
    run_case(bench, "cal_one_beyond", [&](CaseLog& c) { case_cal_one_beyond(bench, c); });

    // write the case table and code traces
    int status = bench.crashed ? 1 : 0;
    try {
        fs::create_directories(out_folder);
        std::vector<std::vector<std::string>> rows;
        for (const CaseRow& row : bench.rows) {
            rows.push_back({row.name, row.ended ? "1" : "0", std::to_string(row.failed), format("%.2f", row.seconds)});
        }
        write_csv(fs::path(out_folder) / "logic_cases.csv", "case,ended,failed_checks,cpu_s", rows);
        write_csv(fs::path(out_folder) / "logic_codes.csv", "case,word,time_ns,code", bench.traces);
    } catch (const std::exception& error) {
        log << "rxmodel: " << error.what() << "\n";
        status = 1;
    }

    // print the figures
    long ended = 0;
    for (const CaseRow& row : bench.rows) ended += row.ended;
    out << "failures = " << bench.failures << "\n";
    out << "cases = " << ended << "\n";
    out << "timeout_flagged = " << (flagged ? 1 : 0) << "\n";
    out << "cal_range_flagged = " << (range_flagged ? 1 : 0) << "\n";
    for (const auto& [name, value] : bench.figures) out << name << " = " << format("%.6g", value) << "\n";
    out << "logic_cpu_s = " << format("%.1f", cpu_seconds() - start) << "\n";
    return status;
}

}  // namespace rxmodel
