// Pads, CTLE and slicers

#include "receiver.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <utility>

#include "prbs.h"

namespace rxmodel {

namespace {

constexpr int kEyeSteps = 200;     // a UI
constexpr double kTwoPi = 6.283185307179586;

// Second words of the calibration's and the offset draw's seeds, so neither shares the sampling's draws
constexpr unsigned long kCalibrationStream = 0x63616c;
constexpr unsigned long kDrawStream = 0x647277;

}  // namespace

std::array<double, kSlicers> draw_offsets(unsigned long seed, double sigma) {
    std::seed_seq sequence{seed, kDrawStream};
    std::mt19937_64 random(sequence);
    std::normal_distribution<double> normal(0.0, 1.0);
    std::array<double, kSlicers> offsets{};
    for (double& offset : offsets) offset = sigma * normal(random);
    return offsets;
}

// At 0 Hz the pads are taken at the first grid point's impedance, where the
// termination alone sets it.
std::vector<Complex> flat_transfer(const Characterisation& data, const ChannelPath& path, int boost) {
    const std::vector<Complex>& ctle = data.ctle_ac.response.at(static_cast<std::size_t>(boost));
    const Coupling coupling = fit_coupling(ctle);

    std::vector<Complex> transfer(kGridPoints + 1);
    transfer[0] = pad_transfer(path, data.term_zin.impedance[0], 0.0) * coupling.dc_gain.real();
    for (int k = 1; k <= kGridPoints; ++k) {
        const double f = k * kGridStep;
        transfer[k] = pad_transfer(path, data.term_zin.impedance[k - 1], f)
                    * flat_response(ctle, coupling, k);
    }
    return transfer;
}

ChannelResponses::ChannelResponses(const Characterisation& data, const ChannelPath& path)
    : data_(data),
      path_(path),
      limiter_long_(data.ctle_dc.input_long, data.ctle_dc.output_long),
      limiter_short_(data.ctle_dc.input_short, data.ctle_dc.output_short) {}

const ChannelResponses::Boosted& ChannelResponses::at(int boost) {
    if (boost < 0 || boost >= kBoostSettings) throw std::out_of_range("boost setting outside 0..31");
    auto& slot = boosted_[boost];
    if (!slot) {
        slot = std::make_unique<Boosted>();
        slot->coupling = fit_coupling(data_.ctle_ac.response[boost]);
        slot->pulse = pulse_response(flat_transfer(data_, path_, boost), kGridStep, kUnitInterval, kTxEdge);
        slot->limiter = boost >= kBoostSettings / 2 ? &limiter_long_ : &limiter_short_;
    }
    return *slot;
}

const StaticEye& ChannelResponses::eye(int boost) {
    at(boost);
    Boosted& boosted = *boosted_[boost];
    if (!boosted.have_eye) {
        boosted.eye = static_eye(boosted.pulse, *boosted.limiter);
        boosted.have_eye = true;
    }
    return boosted.eye;
}

Receiver::Receiver(const Characterisation& data, std::shared_ptr<ChannelResponses> responses,
                   const ReceiverOptions& options)
    : responses_(std::move(responses)), options_(options), trim_(data.trim), random_(options.seed) {
    std::seed_seq calibration_seed{options.seed, kCalibrationStream};
    calibration_random_.seed(calibration_seed);
    for (int s = 0; s < kSlicers; ++s) {
        offset_[s] = data.slicers.offset[s] + options.drawn_offset[s] + options.extra_offset;
    }
    threshold_ = offset_;
}

void Receiver::set_trim(const std::array<int, kSlicers>& codes) {
    if (!options_.keep_trim) return;
    for (int s = 0; s < kSlicers; ++s) threshold_[s] = offset_[s] + trim_.at(static_cast<Slicer>(s), codes[s]);
}

void Receiver::set_boost(int boost) {
    current_ = &responses_->at(boost);
    boost_ = boost;
}

// B_k = B_(k-1) + alpha (G_dc a_k - B_(k-1)), one step a bit as each bit's main cursor arrives
void Receiver::advance_baseline(const Transmitter& transmitter, double time) {
    const PulseResponse& pulse = current_->pulse;
    const double tau = 1.0 / (kTwoPi * current_->coupling.corner);
    const double alpha = 1.0 - std::exp(-transmitter.unit_interval() / tau);
    while (transmitter.boundary(baseline_bit_ + 1) + pulse.peak_time <= time) {
        ++baseline_bit_;
        baseline_ += alpha * (pulse.dc_gain * transmitter.level(baseline_bit_) - baseline_);
    }
}

// v(t) = sum_k a_k p(t - tau_k) over the bits whose pulse covers t, and its slope
void Receiver::evaluate(const Transmitter& transmitter, double time, double& value, double& slope) {
    if (!current_) throw std::logic_error("receiver has no boost setting");
    const PulseResponse& pulse = current_->pulse;
    double sum = 0, slope_sum = 0;
    for (long k = transmitter.first_at_or_after(time - pulse.start - pulse.duration());; ++k) {
        const double age = time - transmitter.boundary(k);
        if (age < pulse.start) break;
        double value_here, slope_here;
        pulse.at(age, value_here, slope_here);
        const double level = transmitter.level(k);
        sum += level * value_here;
        slope_sum += level * slope_here;
    }
    advance_baseline(transmitter, time);
    const Limiter& limit = *current_->limiter;
    value = limit(sum - baseline_);
    slope = limit.slope(sum - baseline_) * slope_sum;
}

double Receiver::value(const Transmitter& transmitter, double time) {
    double value, slope;
    evaluate(transmitter, time, value, slope);
    return value;
}

void Receiver::evaluate_shifted(const Transmitter& transmitter, double time, const std::vector<double>& shift,
                                std::vector<double>& value, std::vector<double>& slope) {
    if (!current_) throw std::logic_error("receiver has no boost setting");
    const PulseResponse& pulse = current_->pulse;
    const std::size_t count = shift.size();
    value.assign(count, 0.0);
    slope.assign(count, 0.0);
    if (count == 0) return;
    const auto [earliest, latest] = std::minmax_element(shift.begin(), shift.end());
    for (long k = transmitter.first_at_or_after(time + *earliest - pulse.start - pulse.duration());; ++k) {
        const double age = time - transmitter.boundary(k);
        if (age + *latest < pulse.start) break;
        const double level = transmitter.level(k);
        for (std::size_t i = 0; i < count; ++i) {
            double value_here, slope_here;
            pulse.at(age + shift[i], value_here, slope_here);
            value[i] += level * value_here;
            slope[i] += level * slope_here;
        }
    }

    const Limiter& limit = *current_->limiter;
    for (std::size_t i = 0; i < count; ++i) {
        const double linear = value[i] - baseline_;
        value[i] = limit(linear);
        slope[i] = limit.slope(linear) * slope[i];
    }
}

// Jitter moves the sample along the local slope, which holds for a few ps
Sample Receiver::sample(const Transmitter& transmitter, Slicer slicer, double instant) {
    Sample result;
    result.instant = instant;
    evaluate(transmitter, instant, result.value, result.slope);
    const double jitter = options_.jitter_rms * normal_(random_);
    const double noise = options_.noise_rms * normal_(random_);
    result.decision = result.value + result.slope * jitter + noise > threshold_[slicer] ? 1 : 0;
    return result;
}

int Receiver::calibration_decision(Slicer slicer, int code) {
    const double noise = options_.noise_rms * calibration_normal_(calibration_random_);
    return noise > offset_[slicer] + trim_.at(slicer, code) ? 1 : 0;
}

StaticEye static_eye(const PulseResponse& pulse, const Limiter& limiter, long prbs_seed) {
    const std::vector<int> pattern = rxmeasure::prbs7(rxmeasure::prbs7_period, prbs_seed);
    const long period = rxmeasure::prbs7_period;
    const double step = kUnitInterval / kEyeSteps;

    // worst one and worst zero at a phase after the bit's boundary
    auto margins = [&](double phase, double& lowest_one, double& highest_zero) {
        lowest_one = std::numeric_limits<double>::infinity();
        highest_zero = -lowest_one;
        for (long k = 0; k < period; ++k) {
            double sum = 0;
            for (long m = static_cast<long>(std::floor((pulse.start - phase) / kUnitInterval));
                 phase + m * kUnitInterval < pulse.start + pulse.duration(); ++m) {
                const long j = ((k - m) % period + period) % period;
                sum += (pattern[static_cast<std::size_t>(j)] ? kTxLevel : -kTxLevel)
                     * pulse.at(phase + m * kUnitInterval);
            }
            const double v = limiter(sum);
            if (pattern[static_cast<std::size_t>(k)]) lowest_one = std::min(lowest_one, v);
            else highest_zero = std::max(highest_zero, v);
        }
    };

    // scan one UI either side of the peak
    const int count = 2 * kEyeSteps + 1;
    std::vector<double> margin(count), opening(count);
    for (int i = 0; i < count; ++i) {
        double one, zero;
        margins(pulse.peak_time + (i - kEyeSteps) * step, one, zero);
        margin[i] = std::min(one, -zero);
        opening[i] = one - zero;
    }

    // take the longest open run, its ends interpolated
    int best_first = -1, best_last = -1;
    for (int i = 0; i < count;) {
        if (margin[i] <= 0) {
            ++i;
            continue;
        }
        int j = i;
        while (j + 1 < count && margin[j + 1] > 0) ++j;
        if (best_first < 0 || j - i > best_last - best_first) {
            best_first = i;
            best_last = j;
        }
        i = j + 1;
    }
    StaticEye eye;
    if (best_first < 0) {
        int widest = 0;
        for (int i = 1; i < count; ++i) {
            if (opening[i] > opening[widest]) widest = i;
        }
        eye.centre = pulse.peak_time + (widest - kEyeSteps) * step;
        eye.height = opening[widest];
        return eye;
    }
    double left = best_first, right = best_last;
    if (best_first > 0) left -= margin[best_first] / (margin[best_first] - margin[best_first - 1]);
    if (best_last + 1 < count) right += margin[best_last] / (margin[best_last] - margin[best_last + 1]);
    eye.width = (right - left) * step;
    eye.centre = pulse.peak_time + (0.5 * (left + right) - kEyeSteps) * step;
    double one, zero;
    margins(eye.centre, one, zero);
    eye.height = one - zero;
    return eye;
}

}  // namespace rxmodel
