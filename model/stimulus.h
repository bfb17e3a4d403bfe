// Transmitter bit timing
#pragma once

#include <vector>

namespace rxmodel {

// The lane bench's transmitter: 1.3 V and 0.5 V per side about 0.9 V
constexpr double kUnitInterval = 500e-12;
constexpr double kTxStart = 2e-9;
constexpr double kTxEdge = 20e-12;
constexpr double kTxLevel = 0.8;     // differential EMF of a one, V

struct StimulusOptions {
    double ppm = 0;                  // transmitter bit rate above nominal
    double sj_amplitude_ui = 0;      // peak, so 0.2 UIpp is 0.1
    double sj_frequency = 2e6;
    long prbs_seed = 0x7f;
    long bit_count = 0;              // bits sent, the last held after them; 0 sends without end
};

// PRBS7 bits with their boundaries, bit k starting at tau_k
class Transmitter {
public:
    explicit Transmitter(const StimulusOptions& options);

    // 50 % crossing that starts bit k, and the differential EMF during it (0 before the first)
    double boundary(long k) const { return entry(k).time; }
    double level(long k) const { return entry(k).level; }
    int bit(long k) const;
    double unit_interval() const { return unit_interval_; }

    // Lowest k whose boundary is at or after the time, bounded below by 0
    long first_at_or_after(double time) const;

private:
    struct CachedBit {
        long k = -1;
        double time = 0;
        double level = 0;
    };
    static constexpr long kCacheSize = 4096;

    StimulusOptions options_;
    double unit_interval_;
    std::vector<int> pattern_;
    mutable std::vector<CachedBit> cache_;

    // Keep recent bits, since every sample sums over some 40 of them
    const CachedBit& entry(long k) const {
        CachedBit& slot = cache_[static_cast<std::size_t>(k & (kCacheSize - 1))];
        if (slot.k != k) fill(slot, k);
        return slot;
    }
    void fill(CachedBit& slot, long k) const;
};

}  // namespace rxmodel
