// Pulse responses

#include "pulse.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "fft.h"
#include "response.h"

namespace rxmodel {

namespace {

double interpolate(const std::vector<double>& samples, double start, double step, double time) {
    const double position = (time - start) / step;
    if (!(position >= 0) || position >= static_cast<double>(samples.size() - 1)) return 0.0;
    const std::size_t i = static_cast<std::size_t>(position);
    const double weight = position - static_cast<double>(i);
    return samples[i] + weight * (samples[i + 1] - samples[i]);
}

}  // namespace

double PulseResponse::at(double time) const {
    return interpolate(value, start, step, time);
}

PulseResponse pulse_response(const std::vector<Complex>& transfer, double frequency_step,
                             double bit_width, double bit_edge, int points, double floor) {
    if (!channel::is_power_of_two(static_cast<std::size_t>(points)) || points < 16) {
        throw std::invalid_argument("pulse record length is not a power of two");
    }
    if (transfer.empty() || transfer.size() > static_cast<std::size_t>(points / 2 + 1)) {
        throw std::invalid_argument("transfer does not fit the pulse record");
    }
    const double step = 1.0 / (points * frequency_step);

    // place the bit's rising 50 % crossing kPulseLead into the record
    channel::Bit bit;
    bit.amplitude = 1.0;
    bit.width = bit_width;
    bit.edge = bit_edge;
    bit.start = kPulseLead - 0.5 * bit_edge;

    // fill a Hermitian spectrum
    std::vector<Complex> spectrum(static_cast<std::size_t>(points));
    for (std::size_t k = 0; k < transfer.size(); ++k) {
        const double f = static_cast<double>(k) * frequency_step;
        Complex value = transfer[k] * channel::bit_spectrum(bit, f) / step;
        if (k == 0 || k == static_cast<std::size_t>(points / 2)) value = value.real();
        spectrum[k] = value;
        if (k > 0 && k < static_cast<std::size_t>(points / 2)) spectrum[points - k] = std::conj(value);
    }
    channel::fft(spectrum, true);

    // keep the span above the floor
    double peak = 0;
    std::size_t peak_index = 0;
    for (std::size_t n = 0; n < spectrum.size(); ++n) {
        if (std::fabs(spectrum[n].real()) > peak) {
            peak = std::fabs(spectrum[n].real());
            peak_index = n;
        }
    }
    if (!(peak > 0)) throw std::invalid_argument("transfer gives no response");
    // The last sixteenth of the record is left out, since the slow tail wraps into it.
    std::size_t first = 0;
    std::size_t last = spectrum.size() - spectrum.size() / 16;
    while (first < peak_index && std::fabs(spectrum[first].real()) < floor * peak) ++first;
    while (last > peak_index && std::fabs(spectrum[last].real()) < floor * peak) --last;

    PulseResponse pulse;
    pulse.step = step;
    pulse.inverse_step = 1.0 / step;
    pulse.start = static_cast<double>(first) * step - kPulseLead;
    pulse.peak_time = static_cast<double>(peak_index) * step - kPulseLead;
    pulse.dc_gain = transfer[0].real();
    for (std::size_t n = first; n <= last; ++n) pulse.value.push_back(spectrum[n].real());

    // central differences, one-sided at the ends
    const std::size_t size = pulse.value.size();
    pulse.slope.resize(size, 0.0);
    for (std::size_t n = 0; n < size; ++n) {
        const std::size_t before = n > 0 ? n - 1 : n;
        const std::size_t after = n + 1 < size ? n + 1 : n;
        if (after > before) {
            pulse.slope[n] = (pulse.value[after] - pulse.value[before])
                           / (static_cast<double>(after - before) * step);
        }
    }
    for (std::size_t n = 0; n < size; ++n) {
        pulse.pairs.push_back(pulse.value[n]);
        pulse.pairs.push_back(pulse.slope[n]);
    }
    return pulse;
}

}  // namespace rxmodel
