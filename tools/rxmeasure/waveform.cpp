// Waveform file reader
#include "waveform.h"

#include "input_error.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace rxmeasure {

namespace {

bool is_blank(const std::string& line) {
    return std::all_of(line.begin(), line.end(), [](unsigned char c) { return std::isspace(c); });
}

bool looks_numeric(const std::string& token) {
    const char* begin = token.c_str();
    char* end = nullptr;
    std::strtod(begin, &end);
    return end != begin && *end == '\0';
}

// Parse one row of finite numbers
bool parse_row(const std::string& line, std::vector<double>& fields) {
    fields.clear();
    const char* cursor = line.c_str();
    while (true) {
        while (*cursor && std::isspace(static_cast<unsigned char>(*cursor)))
            ++cursor;
        if (!*cursor)
            return true;
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(cursor, &end);
        if (end == cursor || errno == ERANGE || !std::isfinite(value))
            return false;
        if (*end && !std::isspace(static_cast<unsigned char>(*end)))
            return false;
        fields.push_back(value);
        cursor = end;
    }
}

std::string describe(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

}  // namespace

Waveform::Waveform(const std::string& path, const std::vector<std::string>& wanted) : path_(path) {
    std::ifstream input(path);
    if (!input)
        throw InputError("cannot open waveform file " + path);

    // Read the header of vector names
    std::string line;
    size_t line_number = 0;
    std::vector<std::string> header;
    while (std::getline(input, line)) {
        ++line_number;
        if (is_blank(line))
            continue;
        std::istringstream tokens(line);
        std::string token;
        while (tokens >> token)
            header.push_back(token);
        break;
    }
    if (header.size() < 2)
        throw InputError(path + ": no header of vector names (write it with set wr_vecnames)");
    for (size_t i = 0; i < header.size(); ++i) {
        if (looks_numeric(header[i]))
            throw InputError(path + ": header field '" + header[i] + "' is a number, not a vector name (write it with set wr_vecnames)");
        for (size_t j = 0; j < i; ++j)
            if (header[j] == header[i])
                throw InputError(path + ": column '" + header[i] + "' appears twice (write it with set wr_singlescale)");
    }

    // Pick the wanted columns
    std::vector<size_t> picks;
    for (const std::string& name : wanted) {
        auto found = std::find(header.begin() + 1, header.end(), name);
        if (found == header.end())
            throw InputError(path + ": no column '" + name + "'");
        if (std::find(names_.begin(), names_.end(), name) != names_.end())
            continue;
        names_.push_back(name);
        picks.push_back(static_cast<size_t>(found - header.begin()));
    }
    columns_.resize(names_.size());

    // Read the rows
    std::vector<double> fields;
    while (std::getline(input, line)) {
        ++line_number;
        if (is_blank(line))
            continue;
        if (!parse_row(line, fields) || fields.size() != header.size())
            throw InputError(path + ": line " + std::to_string(line_number) + " is not a row of " +
                             std::to_string(header.size()) + " numbers");
        if (!time_.empty() && fields[0] < time_.back())
            throw InputError(path + ": line " + std::to_string(line_number) + ": time goes back to " + describe(fields[0]));
        time_.push_back(fields[0]);
        for (size_t c = 0; c < picks.size(); ++c)
            columns_[c].push_back(fields[picks[c]]);
    }
    if (time_.size() < 2)
        throw InputError(path + ": fewer than two rows of data");
    if (time_.back() <= time_.front())
        throw InputError(path + ": time does not advance");
}

size_t Waveform::index_of(const std::string& name) const {
    auto found = std::find(names_.begin(), names_.end(), name);
    if (found == names_.end())
        throw InputError(path_ + ": column '" + name + "' was not loaded");
    return static_cast<size_t>(found - names_.begin());
}

const std::vector<double>& Waveform::column(const std::string& name) const {
    return columns_[index_of(name)];
}

// Index i with time[i] <= t <= time[i + 1]
size_t Waveform::segment(double t) const {
    if (t < time_.front() || t > time_.back())
        throw InputError(path_ + ": time " + describe(t) + " is outside the file (" + describe(time_.front()) +
                         " to " + describe(time_.back()) + ")");
    size_t upper = static_cast<size_t>(std::upper_bound(time_.begin(), time_.end(), t) - time_.begin());
    if (upper >= time_.size())
        return time_.size() - 2;
    return upper - 1;
}

double Waveform::value(const std::string& name, double t) const {
    const std::vector<double>& v = column(name);
    size_t i = segment(t);
    double span = time_[i + 1] - time_[i];
    if (span <= 0)
        return v[i + 1];
    double fraction = (t - time_[i]) / span;
    return v[i] + fraction * (v[i + 1] - v[i]);
}

std::vector<double> Waveform::resample(const std::string& name, double start, double step, size_t count) const {
    const std::vector<double>& v = column(name);
    std::vector<double> result;
    result.reserve(count);
    if (count == 0)
        return result;
    size_t i = segment(start);
    segment(start + step * static_cast<double>(count - 1));
    for (size_t k = 0; k < count; ++k) {
        double t = start + step * static_cast<double>(k);
        while (i + 2 < time_.size() && time_[i + 1] <= t)
            ++i;
        double span = time_[i + 1] - time_[i];
        double fraction = span > 0 ? (t - time_[i]) / span : 1.0;
        fraction = std::min(1.0, std::max(0.0, fraction));
        result.push_back(v[i] + fraction * (v[i + 1] - v[i]));
    }
    return result;
}

std::vector<double> Waveform::rising_crossings(const std::string& name, double threshold, double from, double to) const {
    const std::vector<double>& v = column(name);
    std::vector<double> times;
    for (size_t i = 0; i + 1 < time_.size(); ++i) {
        if (!(v[i] < threshold && v[i + 1] >= threshold))
            continue;
        double t = time_[i] + (threshold - v[i]) / (v[i + 1] - v[i]) * (time_[i + 1] - time_[i]);
        if (t >= from && t <= to)
            times.push_back(t);
    }
    return times;
}

double Waveform::integral(const std::string& name, double from, double to) const {
    if (!(to > from))
        throw InputError("empty window: --from must be below --to");
    size_t first = segment(from);
    size_t last = segment(to);
    double sum = 0;
    double t_previous = from;
    double v_previous = value(name, from);
    const std::vector<double>& v = column(name);
    for (size_t i = first + 1; i <= last; ++i) {
        if (time_[i] <= from)
            continue;
        sum += 0.5 * (v_previous + v[i]) * (time_[i] - t_previous);
        t_previous = time_[i];
        v_previous = v[i];
    }
    sum += 0.5 * (v_previous + value(name, to)) * (to - t_previous);
    return sum;
}

double Waveform::maximum(const std::string& name, double from, double to) const {
    const std::vector<double>& v = column(name);
    bool any = false;
    double largest = 0;
    for (size_t i = 0; i < time_.size(); ++i) {
        if (time_[i] < from || time_[i] > to)
            continue;
        largest = any ? std::max(largest, v[i]) : v[i];
        any = true;
    }
    if (!any)
        throw InputError(path_ + ": no samples of '" + name + "' in the window");
    return largest;
}

}  // namespace rxmeasure
