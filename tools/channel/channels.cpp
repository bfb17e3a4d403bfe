// Project channels

#include "channels.h"

namespace channel {

const std::vector<ChannelTarget>& channel_targets() {
    static const std::vector<ChannelTarget> targets = [] {
        ChannelTarget short_line{"short", 4.0, LadderOptions{}};
        ChannelTarget long_line{"long", 14.0, LadderOptions{}};
        return std::vector<ChannelTarget>{short_line, long_line};
    }();
    return targets;
}

Ladder design_ladder(const Stripline& line, const ChannelTarget& target, double length) {
    const LossFit fit = fit_losses(line, target.options);
    Ladder ladder = build_ladder(line, fit, length, target.options, "chan_" + target.name);
    refine_ladder(line, ladder, kCheckTop, target.options.refine_iterations);

    // drop branches the refinement shrank away, then settle the rest
    if (prune_ladder(ladder, 0.01)) {
        refine_ladder(line, ladder, kCheckTop, target.options.refine_iterations);
    }
    return ladder;
}

}  // namespace channel
