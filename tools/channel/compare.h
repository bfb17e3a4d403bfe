// Pulse comparison
#pragma once

#include <string>

#include "response.h"

namespace channel {

// Reads time and value from the first two columns; '#' starts a comment.
// Throws on a missing file, a short record, text or a time that goes back.
Waveform read_waveform(const std::string& path);

struct Peak {
    double time;
    double value;
};

// Largest sample, refined by a parabola through its neighbours
Peak find_peak(const Waveform& wave);

struct PulseDifference {
    double peak_error;   // (test - reference) / reference peak
    double peak_shift;   // test peak time - reference peak time, s
    double worst_error;  // largest |test - reference| over the overlap / reference peak
    double edge_shift;   // shift of the first rise through half the reference peak, s
};

// First time the waveform rises through the level, interpolated
double rising_crossing(const Waveform& wave, double level);

PulseDifference compare_pulses(const Waveform& reference, const Waveform& test);

}  // namespace channel
