// Error-rate estimate while tracking

#include "estimate.h"

#include <algorithm>
#include <cmath>

namespace rxmodel {

TrackingEstimate::TrackingEstimate(Link& link, const ReceiverOptions& receiver,
                                   const std::vector<double>& scan_ui, const std::vector<double>& bathtub_ui)
    : link_(link),
      noise_rms_(receiver.noise_rms),
      jitter_rms_(receiver.jitter_rms),
      direction_(receiver.extra_offset < 0 ? -1.0 : 1.0),
      scan_ui_(scan_ui),
      bathtub_ui_(bathtub_ui),
      scan_(scan_ui.size()),
      bathtub_(bathtub_ui.size()) {
    for (double offset : scan_ui) shift_.push_back(offset * kUnitInterval);
    for (double offset : bathtub_ui) bathtub_shift_.push_back(offset * kUnitInterval);
}

// sqrt(noise^2 + (jitter * slope)^2)
double TrackingEstimate::sigma(double slope) const {
    return std::sqrt(noise_rms_ * noise_rms_ + jitter_rms_ * jitter_rms_ * slope * slope);
}

// ln Q(margin / sigma)
double TrackingEstimate::log_rate(double value, double slope, double offset, int bit) const {
    const double margin = bit ? value - offset : offset - value;
    return log_q(margin / sigma(slope));
}

std::vector<double> TrackingEstimate::bathtub_decades() const {
    std::vector<double> decades;
    for (const LogMean& rate : bathtub_) decades.push_back(rate.decades());
    return decades;
}

void TrackingEstimate::observe(const DataObservation& observation) {
    Receiver& receiver = link_.receiver();
    const Transmitter& transmitter = link_.transmitter();

    const double centre = receiver.responses().eye(receiver.boost()).centre;

    // pair the decision with the bit whose centre is nearest
    const Sample& sample = observation.sample;
    const long k = transmitter.first_at_or_after(sample.instant - centre - 0.5 * kUnitInterval);
    const int bit = transmitter.bit(k);
    const double deviation = (sample.instant - transmitter.boundary(k) - centre) / kUnitInterval;

    // score it at its own instant and at each forced offset
    rate_.add(log_rate(sample.value, sample.slope, observation.offset, bit));
    if (!shift_.empty() && observation.bit % kScanStride == 0) {
        receiver.evaluate_shifted(transmitter, sample.instant, shift_, scan_value_, scan_slope_);
        for (std::size_t i = 0; i < scan_ui_.size(); ++i) {
            scan_[i].add(log_rate(scan_value_[i], scan_slope_[i], observation.offset, bit));
        }
    }
    if (!bathtub_shift_.empty() && observation.bit % kBathtubStride == 0) {
        receiver.evaluate_shifted(transmitter, sample.instant, bathtub_shift_, scan_value_, scan_slope_);
        for (std::size_t i = 0; i < bathtub_ui_.size(); ++i) {
            bathtub_[i].add(log_rate(scan_value_[i], scan_slope_[i], observation.offset, bit));
        }
    }

    // keep the decision for the vertical margin
    const double distance = bit ? sample.value - observation.offset : observation.offset - sample.value;
    decisions_.push_back({distance, sigma(sample.slope), bit ? direction_ : -direction_});

    eye_.add(sample.value, bit);
    earliest_ = std::min(earliest_, deviation);
    latest_ = std::max(latest_, deviation);
    peak_deviation_ = std::max(peak_deviation_, std::fabs(deviation));
    if (sample.decision != bit) ++decision_errors_;
}

}  // namespace rxmodel
