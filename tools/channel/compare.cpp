// Pulse comparison

#include "compare.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace channel {

Waveform read_waveform(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);

    Waveform wave;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        const auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream fields(text);
        std::string first;
        if (!(fields >> first)) continue;

        // parse strictly so a stray word is an error, not a zero
        double time = 0;
        double value = 0;
        std::size_t used = 0;
        std::string second;
        try {
            time = std::stod(first, &used);
            if (used != first.size() || !(fields >> second)) throw std::invalid_argument("");
            value = std::stod(second, &used);
            if (used != second.size()) throw std::invalid_argument("");
        } catch (const std::exception&) {
            throw std::runtime_error(path + ":" + std::to_string(number) + ": not two numbers");
        }
        if (!std::isfinite(time) || !std::isfinite(value)) {
            throw std::runtime_error(path + ":" + std::to_string(number) + ": not finite");
        }
        if (!wave.time.empty() && time <= wave.time.back()) {
            throw std::runtime_error(path + ":" + std::to_string(number) + ": time goes back");
        }
        wave.time.push_back(time);
        wave.value.push_back(value);
    }
    if (wave.time.size() < 3) throw std::runtime_error(path + ": fewer than 3 samples");
    return wave;
}

Peak find_peak(const Waveform& wave) {
    if (wave.value.size() < 3) throw std::invalid_argument("waveform too short for a peak");
    const auto top = std::max_element(wave.value.begin(), wave.value.end()) - wave.value.begin();
    const std::size_t i = static_cast<std::size_t>(top);
    if (i == 0 || i + 1 == wave.value.size()) return {wave.time[i], wave.value[i]};

    // fit a parabola through the three samples
    const double t0 = wave.time[i - 1], t1 = wave.time[i], t2 = wave.time[i + 1];
    const double y0 = wave.value[i - 1], y1 = wave.value[i], y2 = wave.value[i + 1];
    const double d0 = (y1 - y0) / (t1 - t0);
    const double d1 = (y2 - y1) / (t2 - t1);
    const double curve = (d1 - d0) / (0.5 * (t2 - t0));
    if (curve >= 0) return {t1, y1};
    const double slope_mid = d0 + curve * 0.5 * (t1 - t0);  // slope at t1
    const double shift = -slope_mid / curve;
    return {t1 + shift, y1 + 0.5 * slope_mid * shift};
}

static double value_at(const Waveform& wave, double time) {
    const auto upper = std::lower_bound(wave.time.begin(), wave.time.end(), time);
    if (upper == wave.time.begin()) return wave.value.front();
    if (upper == wave.time.end()) return wave.value.back();
    const std::size_t j = static_cast<std::size_t>(upper - wave.time.begin());
    const double weight = (time - wave.time[j - 1]) / (wave.time[j] - wave.time[j - 1]);
    return wave.value[j - 1] + weight * (wave.value[j] - wave.value[j - 1]);
}

double rising_crossing(const Waveform& wave, double level) {
    for (std::size_t i = 1; i < wave.value.size(); ++i) {
        const double below = level - wave.value[i - 1];
        const double above = wave.value[i] - level;
        if (below > 0 && above >= 0) {
            return wave.time[i - 1] + (wave.time[i] - wave.time[i - 1]) * below / (below + above);
        }
    }
    throw std::invalid_argument("waveform never rises through the level");
}

// A short line leaves the bit with a flat top, where the peak time moves
// with small shape errors. The edge crossing is the steadier delay figure.
PulseDifference compare_pulses(const Waveform& reference, const Waveform& test) {
    const Peak want = find_peak(reference);
    const Peak got = find_peak(test);
    if (want.value <= 0) throw std::invalid_argument("reference pulse has no positive peak");

    const double half = 0.5 * want.value;
    PulseDifference difference{(got.value - want.value) / want.value, got.time - want.time, 0.0,
                               rising_crossing(test, half) - rising_crossing(reference, half)};
    const double begin = std::max(reference.time.front(), test.time.front());
    const double end = std::min(reference.time.back(), test.time.back());
    if (end <= begin) throw std::invalid_argument("pulses do not overlap in time");
    for (std::size_t i = 0; i < reference.time.size(); ++i) {
        const double t = reference.time[i];
        if (t < begin || t > end) continue;
        const double error = std::fabs(value_at(test, t) - reference.value[i]) / want.value;
        difference.worst_error = std::max(difference.worst_error, error);
    }
    return difference;
}

}  // namespace channel
