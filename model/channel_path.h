// Transmitter, channel and pads
#pragma once

#include <complex>
#include <string>

#include "ladder.h"
#include "stripline.h"

namespace rxmodel {

using Complex = std::complex<double>;

constexpr double kSourceResistance = 50.0;    // per side

// At tt the lane still trains on 40 dB at 1 GHz (settings 30 and 31 qualify) and
// qualifies no setting at 45 dB, so the channel beyond the CTLE's reach loses 50 dB.
constexpr double kBeyondLossDb = 50.0;

// The short and long channels are the ngspice networks themselves (T line and ladder).
// The channel beyond the CTLE's reach is the analytic line, since no deck uses it.
struct ChannelPath {
    std::string name;
    double length = 0;
    double loss_db = 0;
    bool uses_ladder = false;
    channel::Stripline line;
    channel::Ladder ladder;
};

// "short", "long" or "beyond"
ChannelPath project_channel(const std::string& name);

// ABCD of one line of the pair
channel::Abcd line_abcd(const ChannelPath& path, double frequency);

// V(pad) / V(EMF) for a differential source of 2 x 50 ohm into the pads' input impedance
Complex pad_transfer(const ChannelPath& path, Complex pad_impedance, double frequency);

}  // namespace rxmodel
