// Transmitter bit timing

#include "stimulus.h"

#include <algorithm>
#include <cmath>

#include "prbs.h"

namespace rxmodel {

namespace {

constexpr double kTwoPi = 6.283185307179586;

}  // namespace

Transmitter::Transmitter(const StimulusOptions& options)
    : options_(options),
      unit_interval_(kUnitInterval / (1.0 + options.ppm * 1e-6)),
      pattern_(rxmeasure::prbs7(rxmeasure::prbs7_period, options.prbs_seed)),
      cache_(kCacheSize) {}

// tau_k = t_k + A UI sin(2 pi f_sj t_k), with t_k on the transmitter's own clock
void Transmitter::fill(CachedBit& slot, long k) const {
    const double nominal = kTxStart + static_cast<double>(k) * unit_interval_;
    slot.k = k;
    slot.time = nominal + options_.sj_amplitude_ui * kUnitInterval
                              * std::sin(kTwoPi * options_.sj_frequency * nominal);
    const long sent = options_.bit_count > 0 ? std::min(k, options_.bit_count - 1) : k;
    slot.level = k < 0 ? 0.0 : (bit(sent) ? kTxLevel : -kTxLevel);
}

int Transmitter::bit(long k) const {
    return k < 0 ? 0 : pattern_[static_cast<std::size_t>(k % rxmeasure::prbs7_period)];
}

long Transmitter::first_at_or_after(double time) const {
    const double margin = options_.sj_amplitude_ui * kUnitInterval + unit_interval_;
    long k = static_cast<long>(std::floor((time - kTxStart - margin) / unit_interval_));
    if (k < 0) k = 0;
    while (boundary(k) < time) ++k;
    return k;
}

}  // namespace rxmodel
