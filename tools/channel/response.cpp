// Line responses and lengths

#include "response.h"

#include <cmath>
#include <stdexcept>

#include "fft.h"

namespace channel {

double loss_db(const Stripline& line, double length, double frequency) {
    return -20.0 * std::log10(std::abs(line_s21(line, length, frequency)));
}

double length_for_loss(const Stripline& line, double target_db, double frequency) {
    double low = 1e-3;
    double high = 20.0;
    if (loss_db(line, low, frequency) > target_db || loss_db(line, high, frequency) < target_db) {
        throw std::invalid_argument("loss target is outside 1 mm to 20 m of line");
    }

    // bisect, since loss grows with length apart from a small mismatch ripple
    for (int i = 0; i < 100; ++i) {
        const double mid = 0.5 * (low + high);
        (loss_db(line, mid, frequency) < target_db ? low : high) = mid;
    }
    return 0.5 * (low + high);
}

double group_delay(const Stripline& line, double length, double frequency) {
    const double delta = frequency * 1e-4;
    const Complex ratio = line_s21(line, length, frequency + delta)
                        / line_s21(line, length, frequency - delta);
    return -std::arg(ratio) / (2.0 * kPi * 2.0 * delta);
}

static double sinc(double x) {
    return x == 0 ? 1.0 : std::sin(kPi * x) / (kPi * x);
}

// A trapezoid is a rectangle of the 50 % width convolved with one of the edge
Complex bit_spectrum(const Bit& bit, double frequency) {
    const double centre = bit.start + 0.5 * (bit.edge + bit.width);
    return bit.amplitude * bit.width * sinc(frequency * bit.width) * sinc(frequency * bit.edge)
         * std::exp(Complex(0.0, -2.0 * kPi * frequency * centre));
}

Waveform pulse_response(const Stripline& line, double length, const Bit& bit, double step,
                        int points) {
    if (points < 4 || !is_power_of_two(static_cast<std::size_t>(points))) {
        throw std::invalid_argument("pulse record length is not a power of two");
    }
    const double resolution = 1.0 / (points * step);

    // fill a Hermitian spectrum
    std::vector<Complex> spectrum(static_cast<std::size_t>(points));
    for (int k = 0; k <= points / 2; ++k) {
        const double f = k * resolution;
        Complex value = 0.5 * line_s21(line, length, f) * bit_spectrum(bit, f) / step;
        if (k == 0 || k == points / 2) value = value.real();
        spectrum[static_cast<std::size_t>(k)] = value;
        if (k > 0 && k < points / 2) spectrum[static_cast<std::size_t>(points - k)] = std::conj(value);
    }

    fft(spectrum, true);
    Waveform wave;
    for (int n = 0; n < points; ++n) {
        wave.time.push_back(n * step);
        wave.value.push_back(spectrum[static_cast<std::size_t>(n)].real());
    }
    return wave;
}

}  // namespace channel
