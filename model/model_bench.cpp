// Model bench

#include "model_bench.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>

#include "channel_path.h"
#include "error_rate.h"
#include "estimate.h"
#include "link.h"
#include "sampling.h"
#include "tables.h"

namespace rxmodel {

namespace {

namespace fs = std::filesystem;

constexpr long kResetWords = 4;
constexpr long kTrainingLimit = 120000;     // words, beyond the sequencer's own worst case
constexpr long kSettledWords = 512;
constexpr long kTrackingWords = 65536;      // 1,048,576 data bits
constexpr double kOffsetBound = 36e-3;      // untrimmed 3 sigma
constexpr double kPpm = 200;
constexpr double kSjAmplitude = 0.1;        // 0.2 UIpp
const std::vector<double> kScanUi = {-0.15, -0.10, -0.05, 0.0, 0.05, 0.10, 0.15};
constexpr int kBathtubSteps = 16;           // 1/32 UI each, out to 0.5 UI on each side
constexpr double kTargetDecades = 12;
constexpr double kVerticalBound = 0.5;      // V beyond the added offset, past any slicer input
constexpr double kVerticalStep = 0.5e-3;
constexpr unsigned long kDrawSeed = 1;
constexpr unsigned long kCalibrationSeed = 1000;
constexpr long kCalibrationLimit = 1000;    // words, beyond the search's 262
const char* kSlicerNames[kSlicers] = {"sd0", "sd1", "se0", "se1"};

const char* kUsage =
    "usage: rxmodel model --char DIR [--out DIR] [--words N] [--prop-gain N] [--int-gain N]\n";

struct TraceRow {
    long word;
    int boost;
    int code;
    bool prbs_lock, trained, timeout;
};

struct Training {
    bool trained = false;
    bool timed_out = false;
    long words = 0;
    int boost = 0;
    int code = 0;
};

struct Tracking {
    std::string name;
    std::string channel;
    Training training;
    bool lost_lock = false;
    long lost_word = -1;
    std::unique_ptr<TrackingEstimate> estimate;
    Bathtub bathtub;
    VerticalMargin vertical;
    std::vector<double> bathtub_decades;
    double seconds = 0;
};

std::vector<double> bathtub_offsets() {
    std::vector<double> offsets;
    for (int step = -kBathtubSteps; step <= kBathtubSteps; ++step) offsets.push_back(step / (2.0 * kBathtubSteps));
    return offsets;
}

double cpu_seconds() {
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string scan_name(double offset) {
    if (offset == 0) return "scan_0.00_decades";
    return (offset < 0 ? "scan_m" : "scan_p") + format("%.2f", std::fabs(offset)) + "_decades";
}

// Loop gains written after reset, or the logic's own defaults when negative
struct Gains {
    long proportional = -1;
    long integral = -1;
};

// Hold reset for a few words with the clocks running, then release it
void reset_link(Link& link, const Gains& gains) {
    link.logic().set_reset(true);
    link.run_words(kResetWords);
    link.logic().set_reset(false);
    if (gains.proportional >= 0) {
        link.logic().queue_write(kProportionalGain, static_cast<std::uint16_t>(gains.proportional));
    }
    if (gains.integral >= 0) {
        link.logic().queue_write(kIntegralGain, static_cast<std::uint16_t>(gains.integral));
    }
}

// Run from reset until the sequencer ends, then take the median code of the settled loop
Training train(Link& link, const Gains& gains, std::vector<TraceRow>* trace) {
    Training result;
    reset_link(link, gains);
    const long start = link.words();
    auto record = [&](const WordReport& report) {
        const LogicOutputs& logic = report.logic;
        if (trace) {
            trace->push_back({report.word - start, logic.boost, logic.pi_code, logic.prbs_lock,
                              logic.trained, logic.timeout});
        }
        result.trained = logic.trained;
        result.timed_out = logic.timeout;
        result.boost = logic.boost;
    };
    while (!result.trained && !result.timed_out && link.words() - start < kTrainingLimit) {
        link.run_words(1, record);
    }
    result.words = link.words() - start;
    if (!result.trained) return result;

    // unwrap the dithering code so a median across 63 and 0 stays whole
    std::vector<long> codes;
    long unwrapped = -1;
    link.run_words(kSettledWords, [&](const WordReport& report) {
        record(report);
        unwrapped = unwrapped < 0 ? report.logic.pi_code : unwrap_code(unwrapped, report.logic.pi_code);
        codes.push_back(unwrapped);
    });
    std::nth_element(codes.begin(), codes.begin() + codes.size() / 2, codes.end());
    result.code = wrap_code(codes[codes.size() / 2]);
    return result;
}

// Offsets of a tracking run: the specification's untrimmed bound added to every slicer, or the
// drawn offsets trimmed by the logic's own calibration
struct Offsets {
    double bound = 0;
    bool trimmed = false;
    std::array<double, kSlicers> drawn{};
};

Tracking track(const Characterisation& data, std::shared_ptr<ChannelResponses> responses, const Offsets& offsets,
               double ppm, long words, const Gains& gains, unsigned long seed, std::ostream& log) {
    const std::string& channel = responses->path().name;
    Tracking run;
    run.channel = channel;
    const double offset = offsets.bound;
    run.name = channel + (offsets.trimmed ? std::string(" trimmed") : (offset > 0 ? " +" : " ") + format("%.0f mV", offset * 1e3))
             + (ppm > 0 ? " +" : " ") + format("%.0f ppm", ppm);
    const double start = cpu_seconds();

    LinkOptions options;
    options.stimulus.ppm = ppm;
    options.stimulus.sj_amplitude_ui = kSjAmplitude;
    options.receiver.extra_offset = offset;
    options.receiver.drawn_offset = offsets.drawn;
    options.receiver.keep_trim = offsets.trimmed;
    options.receiver.seed = seed;
    Link link(data, responses, options);

    // train under the tracking stimulus
    run.training = train(link, gains, nullptr);
    if (!run.training.trained) {
        run.seconds = cpu_seconds() - start;
        log << "rxmodel: " << run.name << ": training ended without lock after " << run.training.words
            << " words\n";
        return run;
    }

    // score every data decision while the loop tracks
    run.estimate = std::make_unique<TrackingEstimate>(link, options.receiver, kScanUi, bathtub_offsets());
    link.set_data_observer([&](const DataObservation& observation) { run.estimate->observe(observation); });
    link.run_words(words, [&](const WordReport& report) {
        if (!run.lost_lock && !(report.logic.prbs_lock && report.logic.trained)) {
            run.lost_lock = true;
            run.lost_word = report.word;
        }
    });

    // find the bathtub and the vertical margin, then free the decisions
    TrackingEstimate& e = *run.estimate;
    if (e.bits() > 0) {
        run.bathtub_decades = e.bathtub_decades();
        run.bathtub = bathtub(e.bathtub_offsets(), run.bathtub_decades, kTargetDecades);
        run.vertical = vertical_margin(e.decisions(), kTargetDecades, kVerticalBound, kVerticalStep);
    }
    e.drop_decisions();
    run.seconds = cpu_seconds() - start;

    char text[280];
    std::snprintf(text, sizeof text,
                  "rxmodel: %s: boost %d, %ld bits, %.2f decades, eye SNR %.2f, deviation %+.3f to %+.3f UI, "
                  "%ld decision errors%s (%.1f s)\n",
                  run.name.c_str(), run.training.boost, e.bits(), e.decades(), e.eye_snr(), e.earliest_ui(),
                  e.latest_ui(), e.decision_errors(),
                  run.lost_lock ? (", lost lock at word " + std::to_string(run.lost_word)).c_str() : "",
                  run.seconds);
    log << text;
    std::snprintf(text, sizeof text, "rxmodel: %s: 1e-12 at %+.3f%s and %+.3f%s UI, vertical margin %.1f%s mV\n",
                  run.name.c_str(), run.bathtub.left, run.bathtub.left_open ? " (open)" : "", run.bathtub.right,
                  run.bathtub.right_open ? " (open)" : "", run.vertical.volts * 1e3,
                  run.vertical.reached ? "" : " (not reached)");
    log << text;
    return run;
}

struct Calibration {
    bool ended = false;
    std::array<int, kSlicers> codes{};
    std::array<double, kSlicers> residual{};    // V, offset plus the shift of its code
};

// Run the logic from reset until cal falls, with the slicers at their systematic offsets plus drawn
Calibration calibrate(const Characterisation& data, std::shared_ptr<ChannelResponses> responses,
                      const std::array<double, kSlicers>& drawn, const Gains& gains) {
    LinkOptions options;
    options.receiver.drawn_offset = drawn;
    options.receiver.seed = kCalibrationSeed;
    Link link(data, responses, options);
    reset_link(link, gains);
    Calibration result;
    bool seen = false;
    for (long word = 0; word < kCalibrationLimit && !result.ended; ++word) {
        link.run_words(1, [&](const WordReport& report) {
            seen = seen || report.logic.cal;
            result.ended = seen && !report.logic.cal;
            for (int s = 0; s < kSlicers; ++s) result.codes[s] = signed_trim(report.logic.trim[s]);
        });
    }
    for (int s = 0; s < kSlicers; ++s) {
        const Slicer slicer = static_cast<Slicer>(s);
        result.residual[s] = link.receiver().offset(slicer) + link.receiver().trim_shift(slicer, result.codes[s]);
    }
    return result;
}

void write_trace(const fs::path& path, const std::vector<TraceRow>& trace) {
    std::ofstream file(path);
    file << "word,boost,pi_code,prbs_lock,trained,timeout\n";
    for (const TraceRow& row : trace) {
        file << row.word << ',' << row.boost << ',' << row.code << ',' << row.prbs_lock << ','
             << row.trained << ',' << row.timeout << '\n';
    }
    if (!file) throw std::runtime_error("cannot write " + path.string());
}

void print(std::ostream& out, const std::string& name, double value, const char* pattern = "%.4g") {
    out << name << " = " << format(pattern, value) << "\n";
}

// Print the narrowest opening and write the scan of its run, at 0 decades for a failed run
bool write_bathtub(const fs::path& path, const std::vector<Tracking>& runs, const std::vector<Figure>& openings,
                   std::ostream& out, std::ostream& log) {
    const Figure worst = worst_of(openings);
    const auto run = std::find_if(runs.begin(), runs.end(), [&](const Tracking& r) { return r.name == worst.name; });
    const std::vector<double> offsets = bathtub_offsets();
    Bathtub edges;
    std::vector<double> decades(offsets.size(), 0.0);
    if (run != runs.end() && !run->bathtub_decades.empty()) {
        edges = run->bathtub;
        decades = run->bathtub_decades;
    }
    log << "rxmodel: narrowest bathtub in " << worst.name << "\n";
    if (edges.left_open || edges.right_open) {
        const char* sides = edges.left_open && edges.right_open ? "both sides" : edges.left_open ? "the early side"
                                                                                                 : "the late side";
        log << "rxmodel: its rate stays below 1e-12 out to 0.5 UI on " << sides
            << ", so the opening is taken to the scan's end\n";
    }
    print(out, "bathtub_ui", edges.opening());
    print(out, "bathtub_left_ui", edges.left);
    print(out, "bathtub_right_ui", edges.right);

    std::ofstream table(path);
    table << "offset_ui,decades\n";
    for (std::size_t i = 0; i < offsets.size(); ++i) {
        table << format("%.5f", offsets[i]) << ',' << format("%.4g", decades[i]) << '\n';
    }
    if (!table) log << "rxmodel: cannot write the bathtub\n";
    return static_cast<bool>(table);
}

}  // namespace

int run_model_bench(const std::vector<std::string>& args, std::ostream& out, std::ostream& log) {
    const double start = cpu_seconds();

    // read the options
    std::string char_folder, out_folder = ".";
    long words = kTrackingWords;
    Gains gains;
    auto whole = [&](const std::string& text, long low, long high, long& value) {
        char* end = nullptr;
        value = std::strtol(text.c_str(), &end, 10);
        return !text.empty() && !*end && value >= low && value <= high;
    };
    for (std::size_t i = 0; i < args.size(); ++i) {
        const bool has_value = i + 1 < args.size();
        if (args[i] == "--char" && has_value) {
            char_folder = args[++i];
        } else if (args[i] == "--out" && has_value) {
            out_folder = args[++i];
        } else if (args[i] == "--words" && has_value) {
            if (!whole(args[++i], 1, 1L << 30, words)) {
                log << "rxmodel: --words must be a positive whole number\n";
                return 2;
            }
        } else if ((args[i] == "--prop-gain" || args[i] == "--int-gain") && has_value) {
            long& gain = args[i] == "--prop-gain" ? gains.proportional : gains.integral;
            if (!whole(args[i + 1], 0, 65535, gain)) {
                log << "rxmodel: " << args[i] << " must be a register value from 0 to 65535\n";
                return 2;
            }
            ++i;
        } else {
            log << kUsage;
            return 2;
        }
    }
    if (char_folder.empty()) {
        log << kUsage;
        return 2;
    }

    // read the corner's tables
    std::unique_ptr<Characterisation> data = load_characterisation(char_folder, log);
    if (!data) return 2;

    int status = 0;
    std::vector<Tracking> runs;
    std::vector<TraceRow> trace;
    std::vector<Tracking> trimmed_runs;
    std::map<std::string, std::shared_ptr<ChannelResponses>> channels;
    std::vector<std::pair<std::string, double>> figures;
    unsigned long seed = 1;
    try {
        fs::create_directories(out_folder);
        for (const std::string name : {"long", "short"}) {
            auto responses = std::make_shared<ChannelResponses>(*data, project_channel(name));
            channels[name] = responses;

            // train from reset with no frequency offset or jitter
            log << "rxmodel: " << name << ": training from reset\n";
            const double training_start = cpu_seconds();
            LinkOptions options;
            options.receiver.seed = seed++;
            Link link(*data, responses, options);
            const Training training = train(link, gains, name == "long" ? &trace : nullptr);
            figures.push_back({"trained_" + name, training.trained ? 1.0 : 0.0});
            if (!training.trained) {
                log << "rxmodel: " << name << ": training "
                    << (training.timed_out ? "timed out" : "did not end") << " after " << training.words
                    << " words\n";
            }
            if (!training.trained) {
                for (double offset : {kOffsetBound, -kOffsetBound}) {
                    for (double ppm : {kPpm, -kPpm}) {
                        runs.push_back(track(*data, responses, {offset}, ppm, words, gains, seed++, log));
                    }
                }
                continue;
            }
            const StaticEye eye = responses->eye(training.boost);
            char text[200];
            std::snprintf(text, sizeof text,
                          "rxmodel: %s: trained in %ld words, boost %d, code %d, static eye %.0f mV "
                          "and %.2f UI (%.1f s)\n",
                          name.c_str(), training.words, training.boost, training.code, eye.height * 1e3,
                          eye.width / kUnitInterval, cpu_seconds() - training_start);
            log << text;
            figures.push_back({"trained_boost_" + name, training.boost});
            figures.push_back({"trained_code_" + name, training.code});
            figures.push_back({"train_words_" + name, static_cast<double>(training.words)});
            figures.push_back({"eye_height_" + name + "_mv", eye.height * 1e3});
            figures.push_back({"eye_width_" + name + "_ui", eye.width / kUnitInterval});

            // track both frequency offsets with each offset direction
            for (double offset : {kOffsetBound, -kOffsetBound}) {
                for (double ppm : {kPpm, -kPpm}) {
                    runs.push_back(track(*data, responses, {offset}, ppm, words, gains, seed++, log));
                }
            }
        }

        // calibrate with the systematic offsets alone, for the transistor lane, and with the draw
        log << "rxmodel: calibrating with the systematic offsets alone and with the drawn offsets\n";
        const std::array<double, kSlicers> drawn = draw_offsets(kDrawSeed, kSlicerOffsetSigma);
        const Calibration systematic = calibrate(*data, channels["short"], {}, gains);
        const Calibration trimmed = calibrate(*data, channels["short"], drawn, gains);
        if (!systematic.ended || !trimmed.ended) {
            log << "rxmodel: a calibration did not end within " << kCalibrationLimit << " words\n";
            status = 1;
        }
        double worst_residual = 0;
        for (int s = 0; s < kSlicers; ++s) {
            figures.push_back({std::string("trim_code_") + kSlicerNames[s], systematic.codes[s]});
        }
        for (int s = 0; s < kSlicers; ++s) {
            figures.push_back({std::string("trim_code_drawn_") + kSlicerNames[s], trimmed.codes[s]});
            figures.push_back({std::string("drawn_offset_mv_") + kSlicerNames[s], drawn[s] * 1e3});
            worst_residual = std::max(worst_residual, std::fabs(trimmed.residual[s]));
            char text[160];
            std::snprintf(text, sizeof text, "rxmodel: %s: drawn %+.2f mV, code %+d, residual %+.2f mV\n",
                          kSlicerNames[s], drawn[s] * 1e3, trimmed.codes[s], trimmed.residual[s] * 1e3);
            log << text;
        }
        figures.push_back({"trimmed_residual_mv", worst_residual * 1e3});

        // track each channel at the drawn offsets, trimmed by the calibration of each run
        Offsets offsets;
        offsets.trimmed = true;
        offsets.drawn = drawn;
        for (const std::string name : {"long", "short"}) {
            for (double ppm : {kPpm, -kPpm}) {
                trimmed_runs.push_back(track(*data, channels[name], offsets, ppm, words, gains, seed++, log));
            }
        }
        if (!trace.empty()) write_trace(fs::path(out_folder) / "training_long.csv", trace);
    } catch (const TableError& error) {
        log << "rxmodel: " << error.what() << "\n";
        return 2;
    }

    // gather the worst of every run
    std::vector<Figure> all, per_channel[2];
    std::vector<std::vector<Figure>> scan(kScanUi.size());
    std::vector<Figure> openings, verticals;
    double deviation = 0, snr_long = INFINITY;
    long fewest_bits = -1, decision_errors = 0;
    long failed_runs = 0;
    for (const Tracking& run : runs) {
        // A lane that does not train, or that loses lock while tracking, carries no data, so
        // its run counts as an error rate of 1 (0 decades) whatever the sampled eye shows.
        if (!run.training.trained || run.lost_lock || !run.estimate || run.estimate->bits() == 0) {
            log << "rxmodel: " << run.name << ": counted as 0 decades, since it "
                << (run.training.trained ? "lost lock" : "did not train") << "\n";
            const Figure failed{run.name, 0.0};
            all.push_back(failed);
            per_channel[run.channel == "long" ? 0 : 1].push_back(failed);
            for (std::size_t i = 0; i < kScanUi.size(); ++i) scan[i].push_back(failed);
            openings.push_back(failed);
            verticals.push_back(failed);
            ++failed_runs;
            continue;
        }
        const TrackingEstimate& e = *run.estimate;
        const Figure figure{run.name, e.decades()};
        all.push_back(figure);
        per_channel[run.channel == "long" ? 0 : 1].push_back(figure);
        for (std::size_t i = 0; i < kScanUi.size(); ++i) scan[i].push_back({run.name, e.scan_decades(i)});
        openings.push_back({run.name, run.bathtub.opening()});
        verticals.push_back({run.name, run.vertical.volts});
        deviation = std::max(deviation, e.peak_deviation_ui());
        if (run.channel == "long") snr_long = std::min(snr_long, e.eye_snr());
        fewest_bits = fewest_bits < 0 ? e.bits() : std::min(fewest_bits, e.bits());
        decision_errors += e.decision_errors();
    }

    // print the figures
    for (const auto& [name, value] : figures) print(out, name, value, "%.6g");
    if (runs.size() != 8 || all.size() != runs.size()) {
        log << "rxmodel: " << all.size() << " of 8 tracking runs gave a figure\n";
        status = 1;
    }
    print(out, "failed_runs", static_cast<double>(failed_runs), "%.0f");
    if (!all.empty()) {
        const Figure worst = worst_of(all);
        log << "rxmodel: worst run " << worst.name << "\n";
        print(out, "ber_decades", worst.value);
        if (!per_channel[0].empty()) print(out, "ber_decades_long", worst_of(per_channel[0]).value);
        if (!per_channel[1].empty()) print(out, "ber_decades_short", worst_of(per_channel[1]).value);
        if (std::isfinite(snr_long)) print(out, "eye_snr_long", snr_long);
        if (fewest_bits >= 0) {
            print(out, "deviation_ui", deviation);
            print(out, "tracking_bits", static_cast<double>(fewest_bits), "%.0f");
            print(out, "decision_errors", static_cast<double>(decision_errors), "%.0f");
        }

        std::ofstream table(fs::path(out_folder) / "margin_scan.csv");
        table << "offset_ui,decades\n";
        for (std::size_t i = 0; i < kScanUi.size(); ++i) {
            const double value = worst_of(scan[i]).value;
            print(out, scan_name(kScanUi[i]), value);
            table << format("%.2f", kScanUi[i]) << ',' << format("%.4g", value) << '\n';
        }
        if (!table) {
            log << "rxmodel: cannot write the margin scan\n";
            status = 1;
        }
        if (!write_bathtub(fs::path(out_folder) / "bathtub.csv", runs, openings, out, log)) status = 1;

        const Figure vertical = worst_of(verticals);
        log << "rxmodel: least vertical margin in " << vertical.name << "\n";
        print(out, "vertical_margin_mv", vertical.value * 1e3);
    }

    // the trimmed bathtub, a run that did not train or lost lock counting as closed
    std::vector<Figure> trimmed_openings;
    for (const Tracking& run : trimmed_runs) {
        const bool carried = run.training.trained && !run.lost_lock && run.estimate && run.estimate->bits() > 0;
        if (!carried) log << "rxmodel: " << run.name << ": counted as closed\n";
        trimmed_openings.push_back({run.name, carried ? run.bathtub.opening() : 0.0});
    }
    if (trimmed_runs.size() != 4) {
        log << "rxmodel: " << trimmed_runs.size() << " of 4 trimmed runs gave a figure\n";
        status = 1;
    } else {
        const Figure narrowest = worst_of(trimmed_openings);
        log << "rxmodel: narrowest trimmed bathtub in " << narrowest.name << "\n";
        print(out, "bathtub_trimmed_ui", narrowest.value);
    }
    print(out, "model_cpu_s", cpu_seconds() - start, "%.1f");
    return status;
}

}  // namespace rxmodel
