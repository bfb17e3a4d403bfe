// Project channels
#pragma once

#include <string>
#include <vector>

#include "ladder.h"

namespace channel {

constexpr double kS21Step = 10e6;
constexpr int kS21Points = 2000;
constexpr double kPulseTail = 20e-9;
constexpr double kCheckTop = 3e9;
constexpr double kLadderTolerance = 0.3;

struct ChannelTarget {
    std::string name;
    double loss_db;
    LadderOptions options;
};

const std::vector<ChannelTarget>& channel_targets();

Ladder design_ladder(const Stripline& line, const ChannelTarget& target, double length);

}  // namespace channel
