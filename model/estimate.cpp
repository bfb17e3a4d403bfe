// Error-rate estimate while tracking

#include "estimate.h"

#include <algorithm>
#include <cmath>

namespace rxmodel {

TrackingEstimate::TrackingEstimate(Link& link, const ReceiverOptions& receiver,
                                   const std::vector<double>& scan_ui)
    : link_(link),
      noise_rms_(receiver.noise_rms),
      jitter_rms_(receiver.jitter_rms),
      scan_ui_(scan_ui),
      scan_(scan_ui.size()) {
    for (double offset : scan_ui) shift_.push_back(offset * kUnitInterval);
}

// ln Q(margin / sigma), sigma = sqrt(noise^2 + (jitter * slope)^2)
double TrackingEstimate::log_rate(double value, double slope, double offset, int bit) const {
    const double margin = bit ? value - offset : offset - value;
    const double sigma = std::sqrt(noise_rms_ * noise_rms_ + jitter_rms_ * jitter_rms_ * slope * slope);
    return log_q(margin / sigma);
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

    eye_.add(sample.value, bit);
    earliest_ = std::min(earliest_, deviation);
    latest_ = std::max(latest_, deviation);
    peak_deviation_ = std::max(peak_deviation_, std::fabs(deviation));
    if (sample.decision != bit) ++decision_errors_;
}

}  // namespace rxmodel
