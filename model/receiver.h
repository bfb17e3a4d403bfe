// Pads, CTLE and slicers
#pragma once

#include <array>
#include <map>
#include <memory>
#include <random>

#include "channel_path.h"
#include "ctle.h"
#include "pulse.h"
#include "stimulus.h"
#include "tables.h"

namespace rxmodel {

// Sigma of a slicer's random offset. The slicer_offset bench gave mean +- 3 sigma of -15.2 to
// +19.35 mV over its 40 samples at tt_027C_1v80 in the release run of 9dd3fd4.
constexpr double kSlicerOffsetSigma = 5.76e-3;

struct ReceiverOptions {
    double extra_offset = 0;        // V, added to every slicer's own offset
    std::array<double, kSlicers> drawn_offset{};    // V, each slicer's random part
    bool keep_trim = false;         // trim codes shift the thresholds after cal falls too
    double noise_rms = 2e-3;        // V at the slicer input
    double jitter_rms = 5e-12;      // s on every sampling instant
    unsigned long seed = 1;
};

struct Sample {
    double instant = 0;     // without random jitter
    double value = 0;       // noiseless, at that instant
    double slope = 0;       // dV/dt there
    int decision = 0;       // with noise and jitter
};

struct StaticEye {
    double centre = 0;      // s after a bit's boundary
    double height = 0;      // V at the centre
    double width = 0;       // s, open at the zero threshold
};

// Random offsets of the four slicers, normal with the given sigma, from a stream of their own
std::array<double, kSlicers> draw_offsets(unsigned long seed, double sigma);

// Transfer from the EMF to the slicer inputs without the coupling high-pass, on
// bins k * kGridStep for k = 0..kGridPoints
std::vector<Complex> flat_transfer(const Characterisation& data, const ChannelPath& path, int boost);

// Eye of the periodic PRBS7 through a pulse response and limiter, no jitter and no noise
StaticEye static_eye(const PulseResponse& pulse, const Limiter& limiter, long prbs_seed = 0x7f);

// One channel's responses at every boost setting, each built on first use and
// shared by every link on that channel
class ChannelResponses {
public:
    ChannelResponses(const Characterisation& data, const ChannelPath& path);

    struct Boosted {
        Coupling coupling;
        PulseResponse pulse;
        const Limiter* limiter = nullptr;
        bool have_eye = false;
        StaticEye eye;
    };

    const Boosted& at(int boost);
    const StaticEye& eye(int boost);
    const ChannelPath& path() const { return path_; }

private:
    const Characterisation& data_;
    ChannelPath path_;
    Limiter limiter_long_, limiter_short_;
    std::map<int, std::unique_ptr<Boosted>> boosted_;
};

class Receiver {
public:
    Receiver(const Characterisation& data, std::shared_ptr<ChannelResponses> responses,
             const ReceiverOptions& options);

    void set_boost(int boost);
    int boost() const { return boost_; }
    ChannelResponses& responses() { return *responses_; }
    double offset(Slicer slicer) const { return offset_[slicer]; }
    double trim_shift(Slicer slicer, int code) const { return trim_.at(slicer, code); }

    // Threshold in force outside calibration, with the trim's shift only under keep_trim
    double threshold(Slicer slicer) const { return threshold_[slicer]; }
    void set_trim(const std::array<int, kSlicers>& codes);

    // Noiseless slicer input and its slope at a time
    void evaluate(const Transmitter& transmitter, double time, double& value, double& slope);
    double value(const Transmitter& transmitter, double time);

    // The same at time + shift[i] for each of count shifts (s), in one pass over the bits
    void evaluate_shifted(const Transmitter& transmitter, double time, const std::vector<double>& shift,
                          std::vector<double>& value, std::vector<double>& slope);

    // A decision at the nominal instant plus random jitter, with input noise
    Sample sample(const Transmitter& transmitter, Slicer slicer, double instant);

    // A decision at zero differential input while cal is high, with the trim code's shift
    // added to the slicer's offset and noise from the calibration's own stream
    int calibration_decision(Slicer slicer, int code);

private:
    std::shared_ptr<ChannelResponses> responses_;
    ReceiverOptions options_;
    TrimData trim_;
    std::array<double, kSlicers> offset_{};
    std::array<double, kSlicers> threshold_{};
    int boost_ = -1;
    const ChannelResponses::Boosted* current_ = nullptr;

    // coupling high-pass as a per-bit first-order low-pass taken away
    long baseline_bit_ = -1;
    double baseline_ = 0;

    std::mt19937_64 random_;
    std::normal_distribution<double> normal_{0.0, 1.0};
    std::mt19937_64 calibration_random_;
    std::normal_distribution<double> calibration_normal_{0.0, 1.0};

    void advance_baseline(const Transmitter& transmitter, double time);
};

}  // namespace rxmodel
