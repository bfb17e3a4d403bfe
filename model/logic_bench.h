// Logic bench
#pragma once

#include <cmath>
#include <cstdint>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

namespace rxmodel {

// rxmodel logic --char DIR [--out DIR]; returns the exit status
int run_logic_bench(const std::vector<std::string>& args, std::ostream& out, std::ostream& log);

// Words from the reset's release to the fall of cal ("Lane logic registers", Calibration)
constexpr long kCalibrationWords = 262;

// Most words from the reset's release to trained or time-out, for the settle, lock and
// check time-out registers ("Lane logic registers", Training)
constexpr long training_bound(long settle_words, long lock_timeout, long check_timeout) {
    return 32 * (settle_words + lock_timeout + 277) + settle_words + check_timeout + 264;
}

// Codes between two PI codes, the shorter way round
constexpr int code_distance(int from, int to) {
    const int step = ((to - from) % 64 + 64) % 64;
    return step > 32 ? 64 - step : step;
}

// Code movement of a transmitter offset: 16 UI a word at 32 codes a UI. A
// faster transmitter needs earlier samples, which are lower codes.
constexpr double code_drift_per_word(double ppm) {
    return -ppm * 1e-6 * 16 * 32;
}

// Self-synchronising PRBS7 check of recovered words, bit 0 earliest. Each bit
// after the first seven is predicted as b[n-7] xor b[n-6], so one flipped bit
// gives three errors. A zero after seven zeros also counts, because the
// predictor accepts a lane stuck at zero and PRBS7 never has that run.
class WordChecker {
public:
    void add(std::uint16_t word) {
        for (int k = 0; k < 16; ++k) {
            const unsigned bit = (word >> k) & 1u;
            if (known_ >= 7) {
                const unsigned predicted = ((history_ >> 6) ^ (history_ >> 5)) & 1u;
                errors_ += predicted != bit || (history_ == 0 && bit == 0);
                ++checked_;
            } else {
                ++known_;
            }
            history_ = ((history_ << 1) | bit) & 0x7fu;
        }
    }
    long errors() const { return errors_; }
    long bits_checked() const { return checked_; }

private:
    unsigned history_ = 0;
    int known_ = 0;
    long errors_ = 0;
    long checked_ = 0;
};

// How a training run ended
enum class Ending { kRunning, kTrained, kTimedOut, kBothFlags, kBoundReached };

inline const char* ending_name(Ending ending) {
    switch (ending) {
        case Ending::kRunning: return "still running";
        case Ending::kTrained: return "trained";
        case Ending::kTimedOut: return "time-out flag";
        case Ending::kBothFlags: return "trained and time-out together";
        case Ending::kBoundReached: return "no flag within the bound";
    }
    return "unknown";
}

// Watches trained and timeout once a word and stops a training at its first
// flag, or when the bound has passed with neither
class TrainingWatch {
public:
    explicit TrainingWatch(long bound) : bound_(bound) {}

    Ending step(bool trained, bool timeout) {
        if (ending_ != Ending::kRunning) return ending_;
        ++words_;
        if (trained && timeout) {
            ending_ = Ending::kBothFlags;
        } else if (trained) {
            ending_ = Ending::kTrained;
        } else if (timeout) {
            ending_ = Ending::kTimedOut;
        } else if (words_ >= bound_) {
            ending_ = Ending::kBoundReached;
        }
        return ending_;
    }

    bool running() const { return ending_ == Ending::kRunning; }
    Ending ending() const { return ending_; }
    long words() const { return words_; }
    long bound() const { return bound_; }

private:
    long bound_;
    long words_ = 0;
    Ending ending_ = Ending::kRunning;
};

// Straight-line fit of the unwrapped code against the word index, and the
// peak-to-peak of the code about that line
struct CodeTrend {
    double slope = 0;   // codes a word
    double swing = 0;   // codes peak to peak
};

inline CodeTrend code_trend(const std::vector<long>& codes) {
    CodeTrend trend;
    const std::size_t count = codes.size();
    if (count < 2) return trend;
    double mean_x = 0, mean_y = 0;
    for (std::size_t i = 0; i < count; ++i) {
        mean_x += static_cast<double>(i);
        mean_y += static_cast<double>(codes[i]);
    }
    mean_x /= static_cast<double>(count);
    mean_y /= static_cast<double>(count);
    double sxy = 0, sxx = 0;
    for (std::size_t i = 0; i < count; ++i) {
        const double dx = static_cast<double>(i) - mean_x;
        sxy += dx * (static_cast<double>(codes[i]) - mean_y);
        sxx += dx * dx;
    }
    trend.slope = sxy / sxx;
    double low = INFINITY, high = -INFINITY;
    for (std::size_t i = 0; i < count; ++i) {
        const double residual = static_cast<double>(codes[i]) - mean_y
                              - trend.slope * (static_cast<double>(i) - mean_x);
        low = std::fmin(low, residual);
        high = std::fmax(high, residual);
    }
    trend.swing = high - low;
    return trend;
}

// Peak amplitude of the tone at a frequency in values taken at the given times,
// after a straight line in time is removed. The times should span whole cycles.
inline double tone_amplitude(const std::vector<double>& values, const std::vector<double>& times,
                             double frequency) {
    const std::size_t count = values.size();
    if (count < 3 || times.size() != count) return NAN;
    double mean_t = 0, mean_v = 0;
    for (std::size_t i = 0; i < count; ++i) {
        mean_t += times[i];
        mean_v += values[i];
    }
    mean_t /= static_cast<double>(count);
    mean_v /= static_cast<double>(count);
    double stv = 0, stt = 0;
    for (std::size_t i = 0; i < count; ++i) {
        stv += (times[i] - mean_t) * (values[i] - mean_v);
        stt += (times[i] - mean_t) * (times[i] - mean_t);
    }
    const double slope = stv / stt;

    // Project the residual on a sine and a cosine
    const double omega = 6.283185307179586 * frequency;
    double in_phase = 0, quadrature = 0;
    for (std::size_t i = 0; i < count; ++i) {
        const double residual = values[i] - mean_v - slope * (times[i] - mean_t);
        in_phase += residual * std::cos(omega * times[i]);
        quadrature += residual * std::sin(omega * times[i]);
    }
    return 2.0 * std::hypot(in_phase, quadrature) / static_cast<double>(count);
}

// One case's checks: each failed check prints a FAIL line and counts once, and
// the case prints PASS at its end when none failed
class CaseLog {
public:
    CaseLog(std::string name, std::ostream& log, long& failures)
        : name_(std::move(name)), log_(log), failures_(failures) {}

    bool check(bool passed, const std::string& reason) {
        if (!passed) {
            log_ << "FAIL " << name_ << ": " << reason << "\n";
            log_.flush();
            ++failed_;
            ++failures_;
        }
        return passed;
    }

    void note(const std::string& text) {
        log_ << "logic: " << name_ << ": " << text << "\n";
        log_.flush();
    }

    // Marks the case as run to its end
    void finish() {
        ended_ = true;
        if (failed_ == 0) log_ << "PASS " << name_ << "\n";
        log_.flush();
    }

    const std::string& name() const { return name_; }
    long failed() const { return failed_; }
    bool ended() const { return ended_; }

private:
    std::string name_;
    std::ostream& log_;
    long& failures_;
    long failed_ = 0;
    bool ended_ = false;
};

}  // namespace rxmodel
