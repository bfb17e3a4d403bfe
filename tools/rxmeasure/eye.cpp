// Differential eye against sent PRBS7
#include "commands.h"

#include "input_error.h"
#include "prbs.h"
#include "waveform.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace rxmeasure {

namespace {

constexpr long bins_per_ui = 200;
constexpr double plateau_tolerance = 1e-6;
const double pi = std::acos(-1.0);

struct PhaseStats {
    long agreement = 0;
    long ones = 0;
    long zeros = 0;
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();

    bool measurable() const { return ones > 0 && zeros > 0; }
    double height() const { return lowest_one - highest_zero; }
    double margin() const { return measurable() ? std::min(lowest_one, -highest_zero) : -1.0; }
};

long wrap_index(long index, long count) {
    long wrapped = index % count;
    return wrapped < 0 ? wrapped + count : wrapped;
}

// Middle of the run of indices around start whose value matches keep
template <typename Keep>
long plateau_middle(long start, long first, long last, long count, Keep keep) {
    long left = start;
    while (left - 1 >= first && keep(wrap_index(left - 1, count)))
        --left;
    long right = start;
    while (right + 1 <= last && keep(wrap_index(right + 1, count)))
        ++right;
    return left + (right - left) / 2;
}

// Distance in bins from the centre to the first closed phase, interpolated
double open_span(const std::vector<PhaseStats>& stats, long centre, long direction) {
    long count = static_cast<long>(stats.size());
    double previous = stats[static_cast<size_t>(wrap_index(centre, count))].margin();
    for (long step = 1; step <= bins_per_ui; ++step) {
        const PhaseStats& here = stats[static_cast<size_t>(wrap_index(centre + direction * step, count))];
        if (!here.measurable())
            return static_cast<double>(step - 1);
        double margin = here.margin();
        if (margin <= 0)
            return static_cast<double>(step - 1) + previous / (previous - margin);
        previous = margin;
    }
    return static_cast<double>(bins_per_ui);
}

}  // namespace

void command_eye(const std::vector<std::string>& args, std::ostream& out, std::ostream& log) {
    Options options(args, {"wave", "pos", "neg", "ui", "start", "from", "to", "seed", "clock", "threshold"}, {});
    std::string pos = options.text("pos");
    std::string neg = options.has("neg") ? options.text("neg") : "";
    double ui = options.number("ui");
    double start = options.number("start");
    double from = options.number("from");
    double to = options.number("to");
    std::vector<std::string> clocks = options.list("clock");
    if (!(ui > 0))
        throw InputError("--ui must be above zero");
    if (!(to > from))
        throw InputError("empty window: --from must be below --to");

    std::vector<std::string> wanted{pos};
    if (!neg.empty())
        wanted.push_back(neg);
    wanted.insert(wanted.end(), clocks.begin(), clocks.end());
    Waveform wave(options.text("wave"), wanted);
    log << "rxmeasure eye: " << wave.rows() << " rows from " << options.text("wave") << "\n";
    if (from < wave.first_time() || to > wave.last_time())
        throw InputError("window --from/--to reaches outside the file");

    // Resample v(pos) - v(neg) on a grid of bins_per_ui points a UI from the start
    double step = ui / bins_per_ui;
    long first = static_cast<long>(std::ceil((from - start) / step - 1e-9));
    long last = static_cast<long>(std::floor((to - start) / step + 1e-9));
    first = std::max(first, 0L);
    while (last >= first && start + step * static_cast<double>(last) > wave.last_time())
        --last;
    while (first <= last && start + step * static_cast<double>(first) < wave.first_time())
        ++first;
    if (last - first < bins_per_ui)
        throw InputError("window holds less than one UI after --start");
    size_t count = static_cast<size_t>(last - first + 1);
    double grid_start = start + step * static_cast<double>(first);
    std::vector<double> diff = wave.resample(pos, grid_start, step, count);
    if (!neg.empty()) {
        std::vector<double> negative = wave.resample(neg, grid_start, step, count);
        for (size_t i = 0; i < count; ++i)
            diff[i] -= negative[i];
    }

    // Fold by every offset of the sent pattern, at every phase
    std::vector<int> sent = prbs7(prbs7_period, options.integer("seed", 0x7f));
    long offsets = prbs7_period * bins_per_ui;
    std::vector<PhaseStats> stats(static_cast<size_t>(offsets));
    for (long g = 0; g < offsets; ++g) {
        PhaseStats& s = stats[static_cast<size_t>(g)];
        long k = g >= first ? 0 : (first - g + bins_per_ui - 1) / bins_per_ui;
        for (long j = k * bins_per_ui + g; j <= last; j += bins_per_ui, ++k) {
            double v = diff[static_cast<size_t>(j - first)];
            if (sent[static_cast<size_t>(k % prbs7_period)]) {
                ++s.ones;
                s.lowest_one = std::min(s.lowest_one, v);
                s.agreement += v > 0 ? 1 : (v < 0 ? -1 : 0);
            } else {
                ++s.zeros;
                s.highest_zero = std::max(s.highest_zero, v);
                s.agreement += v < 0 ? 1 : (v > 0 ? -1 : 0);
            }
        }
    }

    // Pick the latency and phase whose signs best match the sent bits
    long best = 0;
    for (long g = 1; g < offsets; ++g)
        if (stats[static_cast<size_t>(g)].agreement > stats[static_cast<size_t>(best)].agreement)
            best = g;
    long best_agreement = stats[static_cast<size_t>(best)].agreement;
    long matched = plateau_middle(best, best - offsets + 1, best + offsets - 1, offsets, [&](long g) {
        return stats[static_cast<size_t>(g)].agreement == best_agreement;
    });
    log << "rxmeasure eye: best sign agreement " << best_agreement << " at " << static_cast<double>(matched) / bins_per_ui
        << " UI\n";

    // Find the tallest phase within half a UI of that point
    long window_first = matched - bins_per_ui / 2;
    long window_last = matched + bins_per_ui / 2 - 1;
    long tallest = -1;
    for (long g = window_first; g <= window_last; ++g) {
        const PhaseStats& s = stats[static_cast<size_t>(wrap_index(g, offsets))];
        if (!s.measurable())
            continue;
        if (tallest < 0 || s.height() > stats[static_cast<size_t>(wrap_index(tallest, offsets))].height())
            tallest = g;
    }
    if (tallest < 0)
        throw InputError("eye not measurable: no phase has both ones and zeros in the window");
    double best_height = stats[static_cast<size_t>(wrap_index(tallest, offsets))].height();
    long peak = wrap_index(plateau_middle(tallest, window_first, window_last, offsets, [&](long g) {
        const PhaseStats& s = stats[static_cast<size_t>(g)];
        return s.measurable() && s.height() >= best_height - plateau_tolerance;
    }), offsets);

    // Centre the eye on the middle of its opening at zero, as a flat top gives no firm tallest phase
    double width = 0;
    double centre_bins = static_cast<double>(peak);
    if (stats[static_cast<size_t>(peak)].margin() > 0) {
        double right = open_span(stats, peak, 1);
        double left = open_span(stats, peak, -1);
        width = std::min(1.0, (left + right) / bins_per_ui);
        centre_bins += (right - left) / 2;
    }
    long centre = wrap_index(std::lround(centre_bins), offsets);
    const PhaseStats& at_centre = stats[static_cast<size_t>(centre)];

    long delay = centre / bins_per_ui;
    double centre_phase = static_cast<double>(centre % bins_per_ui) / bins_per_ui;

    // Place each clock's rising edges on the same bit grid
    std::vector<double> offsets_ui;
    for (const std::string& clock : clocks) {
        double threshold = options.has("threshold") ? options.number("threshold") : 0.5 * wave.maximum(clock, from, to);
        std::vector<double> edges = wave.rising_crossings(clock, threshold, from, to);
        if (edges.empty())
            throw InputError("clock '" + clock + "' has no rising crossing of " + std::to_string(threshold) +
                             " V in the window");
        double sum_sin = 0, sum_cos = 0;
        for (double t : edges) {
            double angle = 2 * pi * (t - start) / ui;
            sum_sin += std::sin(angle);
            sum_cos += std::cos(angle);
        }
        double phase = std::atan2(sum_sin, sum_cos) / (2 * pi);
        double offset = phase - centre_phase;
        offset -= std::floor(offset + 0.5);
        log << "rxmeasure eye: " << edges.size() << " rising edges of " << clock << "\n";
        offsets_ui.push_back(offset);
    }

    // Print only once every figure is known
    print_figure(out, "eye_height_mv", at_centre.height() * 1e3);
    print_figure(out, "eye_width_ui", width);
    print_figure(out, "eye_centre_ui", centre_phase);
    print_figure(out, "delay_ui", static_cast<double>(delay));
    print_figure(out, "eye_ones", static_cast<double>(at_centre.ones));
    print_figure(out, "eye_zeros", static_cast<double>(at_centre.zeros));

    for (size_t i = 0; i < clocks.size(); ++i)
        print_figure(out, "sample_offset_ui_" + clocks[i], offsets_ui[i]);
}

}  // namespace rxmeasure
