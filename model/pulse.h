// Pulse responses
#pragma once

#include <complex>
#include <vector>

namespace rxmodel {

using Complex = std::complex<double>;

constexpr int kPulsePoints = 1 << 16;
constexpr double kPulseLead = 1e-9;
constexpr double kPulseFloor = 1e-3;

// Response to one bit of 1 V, on a time axis from the bit's 50 % rising crossing.
// Zero outside [start, start + duration()).
struct PulseResponse {
    double start = 0;
    double step = 0;
    double inverse_step = 0;
    std::vector<double> value;
    std::vector<double> slope;      // dV/dt
    std::vector<double> pairs;      // value and slope interleaved, for the inner sums
    double dc_gain = 0;             // area over the bit width
    double peak_time = 0;

    double duration() const { return step * static_cast<double>(value.size()); }
    double at(double time) const;

    // Value and slope at a time, linearly interpolated
    void at(double time, double& value_out, double& slope_out) const {
        const double position = (time - start) * inverse_step;
        if (!(position >= 0) || position >= static_cast<double>(value.size() - 1)) {
            value_out = slope_out = 0.0;
            return;
        }
        const std::size_t i = static_cast<std::size_t>(position);
        const double weight = position - static_cast<double>(i);
        const double* here = &pairs[2 * i];
        value_out = here[0] + weight * (here[2] - here[0]);
        slope_out = here[1] + weight * (here[3] - here[1]);
    }
};

// Inverse FFT of H(f) times the bit's spectrum. transfer[k] is H at k * frequency_step,
// and every bin above the last entry is zero. The record repeats after
// 1 / frequency_step, so the response must have died away within it.
PulseResponse pulse_response(const std::vector<Complex>& transfer, double frequency_step,
                             double bit_width, double bit_edge, int points = kPulsePoints,
                             double floor = kPulseFloor);

}  // namespace rxmodel
