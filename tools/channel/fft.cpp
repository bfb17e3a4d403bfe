// Radix-2 FFT

#include "fft.h"

#include <cmath>
#include <stdexcept>
#include <utility>

namespace channel {

constexpr double kTwoPi = 6.283185307179586;

bool is_power_of_two(std::size_t n) {
    return n > 0 && (n & (n - 1)) == 0;
}

void fft(std::vector<std::complex<double>>& data, bool inverse) {
    const std::size_t n = data.size();
    if (!is_power_of_two(n)) throw std::invalid_argument("fft length is not a power of two");

    // bit-reverse the order
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }

    // combine butterflies
    const double sign = inverse ? 1.0 : -1.0;
    for (std::size_t span = 2; span <= n; span <<= 1) {
        const double angle = sign * kTwoPi / static_cast<double>(span);
        const std::complex<double> step(std::cos(angle), std::sin(angle));
        for (std::size_t start = 0; start < n; start += span) {
            std::complex<double> twiddle(1.0, 0.0);
            for (std::size_t k = 0; k < span / 2; ++k) {
                const auto even = data[start + k];
                const auto odd = data[start + k + span / 2] * twiddle;
                data[start + k] = even + odd;
                data[start + k + span / 2] = even - odd;
                twiddle *= step;
            }
        }
    }

    if (inverse) {
        for (auto& value : data) value /= static_cast<double>(n);
    }
}

}  // namespace channel
