// PRBS7 source
#pragma once

#include <vector>

namespace rxmeasure {

constexpr int prbs7_period = 127;

// Throws InputError unless 1 <= seed <= 127
std::vector<int> prbs7(long count, long seed = 0x7f);

}  // namespace rxmeasure
