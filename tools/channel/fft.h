// Radix-2 FFT
#pragma once

#include <complex>
#include <vector>

namespace channel {

// In place, length a power of two; inverse includes the 1/N scale
void fft(std::vector<std::complex<double>>& data, bool inverse);

bool is_power_of_two(std::size_t n);

}  // namespace channel
