// Sampling instants of the four slicers

#include "sampling.h"

#include <stdexcept>

namespace rxmodel {

int wrap_code(long code) {
    const long wrapped = code % kCodes;
    return static_cast<int>(wrapped < 0 ? wrapped + kCodes : wrapped);
}

double PhaseTable::instant(Slicer slicer, long code, long period) const {
    const int wrapped = wrap_code(code);
    const long turns = (code - wrapped) / kCodes;
    return kPhaseOrigin + table_.instant[wrapped][slicer] + static_cast<double>(turns + period) * kClockPeriod;
}

long unwrap_code(long previous, int code) {
    if (code < 0 || code >= kCodes) throw std::out_of_range("PI code outside 0..63");
    int step = code - wrap_code(previous);
    if (step >= kCodes / 2) step -= kCodes;
    if (step < -kCodes / 2) step += kCodes;
    return previous + step;
}

}  // namespace rxmodel
