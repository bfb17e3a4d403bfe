// Transmitter, channel and pads

#include "channel_path.h"

#include <stdexcept>

#include "channels.h"
#include "response.h"

namespace rxmodel {

ChannelPath project_channel(const std::string& name) {
    ChannelPath path;
    path.name = name;
    if (name == "beyond") {
        path.loss_db = kBeyondLossDb;
        path.length = channel::length_for_loss(path.line, path.loss_db, 1e9);
        return path;
    }
    for (const channel::ChannelTarget& target : channel::channel_targets()) {
        if (target.name != name) continue;
        path.loss_db = target.loss_db;
        path.length = channel::length_for_loss(path.line, target.loss_db, 1e9);
        path.ladder = channel::design_ladder(path.line, target, path.length);
        path.uses_ladder = true;
        return path;
    }
    throw std::invalid_argument("no channel named " + name);
}

channel::Abcd line_abcd(const ChannelPath& path, double frequency) {
    if (path.uses_ladder) return channel::ladder_abcd(path.ladder, frequency);

    // bare resistance at DC, where the line's Zc is unbounded
    if (frequency <= 0) {
        return {1.0, channel::dc_resistance(path.line) * path.length, 0.0, 1.0};
    }
    const Complex z = channel::series_impedance(path.line, frequency);
    const Complex y = channel::shunt_admittance(path.line, frequency);
    const Complex gamma_length = std::sqrt(z * y) * path.length;
    const Complex zc = std::sqrt(z / y);
    return {std::cosh(gamma_length), zc * std::sinh(gamma_length),
            std::sinh(gamma_length) / zc, std::cosh(gamma_length)};
}

// Half circuit: one line from 50 ohm into half the differential load
Complex pad_transfer(const ChannelPath& path, Complex pad_impedance, double frequency) {
    const channel::Abcd m = line_abcd(path, frequency);
    const Complex load = 0.5 * pad_impedance;
    return load / (m.a * load + m.b + kSourceResistance * (m.c * load + m.d));
}

}  // namespace rxmodel
