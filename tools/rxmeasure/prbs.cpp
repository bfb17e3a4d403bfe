// PRBS7 source
#include "prbs.h"

#include "input_error.h"

#include <string>

namespace rxmeasure {

// PRBS7, x^7 + x^6 + 1, as a Fibonacci register that holds the last seven
// bits with the newest in bit 0. Each step emits
//     b[n] = b[n-7] xor b[n-6]   (state bit 6 xor state bit 5)
// and shifts it in: state = ((state << 1) | b[n]) & 0x7f. The seed is the
// state before b[0], so the default 0x7f gives 0 0 0 0 0 0 1 0 ...
// The logic's generator and checker must keep this exact order.
std::vector<int> prbs7(long count, long seed) {
    if (seed < 1 || seed > 127)
        throw InputError("PRBS7 seed must be 1 to 127, got " + std::to_string(seed));
    if (count < 0)
        throw InputError("bit count must not be negative");

    std::vector<int> bits;
    bits.reserve(static_cast<size_t>(count));
    unsigned state = static_cast<unsigned>(seed);
    for (long n = 0; n < count; ++n) {
        unsigned bit = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | bit) & 0x7fu;
        bits.push_back(static_cast<int>(bit));
    }
    return bits;
}

}  // namespace rxmeasure
