// Phase interpolator linearity
#include "commands.h"

#include "input_error.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace rxmeasure {

namespace {

constexpr int codes = 64;
constexpr double ideal_step = 360.0 / codes;

struct Linearity {
    double inl = 0;
    double dnl = 0;
    long rising = 0;
};

// Wraps an angle into (-180, 180]
double wrap_degrees(double angle) {
    double wrapped = std::fmod(angle, 360.0);
    if (wrapped > 180)
        wrapped -= 360;
    if (wrapped <= -180)
        wrapped += 360;
    return wrapped;
}

Linearity linearity(const std::vector<double>& phase) {
    Linearity result;

    // Unwrap along the codes, with the 63 to 0 step counted too
    std::vector<double> unwrapped(codes);
    unwrapped[0] = phase[0];
    for (int c = 0; c < codes; ++c) {
        double step = wrap_degrees(phase[(c + 1) % codes] - phase[c]);
        if (c + 1 < codes)
            unwrapped[c + 1] = unwrapped[c] + step;
        result.dnl = std::max(result.dnl, std::fabs(step - ideal_step));
        if (step > 0 && step < 180)
            ++result.rising;
    }

    // Fit the offset and take the worst deviation from the ideal line
    double offset = 0;
    for (int c = 0; c < codes; ++c)
        offset += unwrapped[c] - c * ideal_step;
    offset /= codes;
    for (int c = 0; c < codes; ++c)
        result.inl = std::max(result.inl, std::fabs(unwrapped[c] - c * ideal_step - offset));
    return result;
}

}  // namespace

void command_pi(const std::vector<std::string>& args, std::ostream& out, std::ostream& log) {
    Options options(args, {"phases", "period-ps"}, {});
    std::string path = options.text("phases");
    double period = options.number("period-ps", 1000.0);
    if (!(period > 0))
        throw InputError("--period-ps must be above zero");

    // Read one line a code
    std::ifstream input(path);
    if (!input)
        throw InputError("cannot open phase table " + path);
    std::vector<double> data(codes), edge(codes);
    std::vector<bool> seen(codes, false);
    std::string line;
    long line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        line = line.substr(0, line.find('#'));
        std::istringstream tokens(line);
        std::vector<std::string> fields;
        std::string token;
        while (tokens >> token)
            fields.push_back(token);
        if (fields.empty())
            continue;
        std::string where = path + ": line " + std::to_string(line_number);
        if (fields.size() != 3)
            throw InputError(where + " is not 'code data_ps edge_ps'");
        long code = parse_integer(fields[0], where);
        if (code < 0 || code >= codes)
            throw InputError(where + ": code " + fields[0] + " is outside 0 to 63");
        if (seen[static_cast<size_t>(code)])
            throw InputError(where + ": code " + fields[0] + " appears twice");
        seen[static_cast<size_t>(code)] = true;
        data[static_cast<size_t>(code)] = parse_number(fields[1], where) / period * 360.0;
        edge[static_cast<size_t>(code)] = parse_number(fields[2], where) / period * 360.0;
    }
    for (int c = 0; c < codes; ++c)
        if (!seen[static_cast<size_t>(c)])
            throw InputError(path + ": code " + std::to_string(c) + " is missing");

    Linearity data_pi = linearity(data);
    Linearity edge_pi = linearity(edge);

    // Compare the edge clock's lag with a quarter period
    double spacing_error = 0;
    double spacing_min = 360;
    double spacing_max = 0;
    for (int c = 0; c < codes; ++c) {
        double spacing = std::fmod(edge[c] - data[c], 360.0);
        if (spacing < 0)
            spacing += 360;
        spacing_error = std::max(spacing_error, std::fabs(spacing - 90));
        spacing_min = std::min(spacing_min, spacing);
        spacing_max = std::max(spacing_max, spacing);
    }

    log << "rxmeasure pi: 64 codes from " << path << ", period " << period << " ps\n";
    print_figure(out, "inl_deg", std::max(data_pi.inl, edge_pi.inl));
    print_figure(out, "inl_data_deg", data_pi.inl);
    print_figure(out, "inl_edge_deg", edge_pi.inl);
    print_figure(out, "dnl_deg", std::max(data_pi.dnl, edge_pi.dnl));
    print_figure(out, "rising_steps", static_cast<double>(std::min(data_pi.rising, edge_pi.rising)));
    print_figure(out, "rising_steps_data", static_cast<double>(data_pi.rising));
    print_figure(out, "rising_steps_edge", static_cast<double>(edge_pi.rising));
    print_figure(out, "spacing_error_deg", spacing_error);
    print_figure(out, "spacing_min_deg", spacing_min);
    print_figure(out, "spacing_max_deg", spacing_max);
}

}  // namespace rxmeasure
