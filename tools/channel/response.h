// Line responses and lengths
#pragma once

#include <vector>

#include "stripline.h"

namespace channel {

double loss_db(const Stripline& line, double length, double frequency);

// Length that loses target_db at the frequency
double length_for_loss(const Stripline& line, double target_db, double frequency);

// Group delay of S21 at one frequency
double group_delay(const Stripline& line, double length, double frequency);

struct Bit {
    double amplitude = 1.0;   // source EMF, V
    double start = 100e-12;   // start of the rising edge
    double width = 500e-12;   // between the 50 % points
    double edge = 20e-12;     // 0 to 100 %
};

// Spectrum of the trapezoidal bit
Complex bit_spectrum(const Bit& bit, double frequency);

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// Load voltage for the bit from a matched source, by inverse FFT of
// S21 * X / 2 with the absolute delay kept
Waveform pulse_response(const Stripline& line, double length, const Bit& bit,
                        double step = 1e-12, int points = 1 << 17);

}  // namespace channel
