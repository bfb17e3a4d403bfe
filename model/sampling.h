// Sampling instants of the four slicers
#pragma once

#include "tables.h"

namespace rxmodel {

constexpr double kClockPeriod = 1e-9;

// The table's instants are measured from i0's 50 % crossing, which the lane
// bench's source (0 to vdd from t = 0, 20 ps rise) puts at 10 ps.
constexpr double kPhaseOrigin = 10e-12;

// The code is kept unwrapped, as the divider keeps the recovered clock: code
// c + 64 samples exactly one clock period after code c.
class PhaseTable {
public:
    explicit PhaseTable(const SampleInstants& table) : table_(table) {}

    // Instant of slicer s in data-clock period n on the lane bench's time axis, for an unwrapped code
    double instant(Slicer slicer, long code, long period) const;

private:
    SampleInstants table_;
};

// Follow a 6-bit code from the logic, taking the shorter way round
long unwrap_code(long previous, int code);

int wrap_code(long code);

}  // namespace rxmodel
