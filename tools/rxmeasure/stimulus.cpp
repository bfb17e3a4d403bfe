// PRBS7 and PWL stimulus
#include "commands.h"

#include "input_error.h"
#include "prbs.h"

#include <cstdio>
#include <vector>

namespace rxmeasure {

void command_prbs(const std::vector<std::string>& args, std::ostream& out, std::ostream& log) {
    Options options(args, {"bits", "seed"}, {});
    long count = options.integer("bits");
    if (count < 1)
        throw InputError("--bits must be at least 1");
    std::vector<int> bits = prbs7(count, options.integer("seed", 0x7f));
    for (int bit : bits)
        out << bit << "\n";
    log << "rxmeasure prbs: " << count << " bits\n";
}

void command_pwl(const std::vector<std::string>& args, std::ostream& out, std::ostream& log) {
    Options options(args, {"bits", "ui", "edge", "one", "zero", "idle", "start", "seed"}, {"invert"});
    long count = options.integer("bits");
    double ui = options.number("ui");
    double edge = options.number("edge");
    double one = options.number("one");
    double zero = options.number("zero");
    double idle = options.number("idle");
    double start = options.number("start");
    if (count < 1)
        throw InputError("--bits must be at least 1");
    if (!(ui > 0) || !(edge > 0) || !(edge < ui))
        throw InputError("--edge must be above zero and below --ui");
    if (start < edge / 2)
        throw InputError("--start must leave room for half an edge after time zero");
    if (options.flag("invert"))
        std::swap(one, zero);
    std::vector<int> bits = prbs7(count, options.integer("seed", 0x7f));

    // Place an edge on every boundary where the level changes
    std::vector<std::pair<double, double>> points;
    double level = idle;
    for (long k = 0; k < count; ++k) {
        double next = bits[static_cast<size_t>(k)] ? one : zero;
        if (next == level)
            continue;
        double boundary = start + static_cast<double>(k) * ui;
        points.emplace_back(boundary - edge / 2, level);
        points.emplace_back(boundary + edge / 2, next);
        level = next;
    }
    points.emplace_back(start + static_cast<double>(count) * ui, level);
    if (points.front().first > 0)
        points.insert(points.begin(), {0.0, idle});

    // Write one point a line
    char line[80];
    for (const auto& point : points) {
        std::snprintf(line, sizeof line, "%.12g %.9g\n", point.first, point.second);
        out << line;
    }
    log << "rxmeasure pwl: " << count << " bits, " << points.size() << " points\n";
}

}  // namespace rxmeasure
