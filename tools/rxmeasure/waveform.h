// Waveform file reader
#pragma once

#include <string>
#include <vector>

namespace rxmeasure {

// Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
class Waveform {
public:
    // Keeps only the named columns, but checks every field of every row
    Waveform(const std::string& path, const std::vector<std::string>& wanted);

    const std::vector<double>& time() const { return time_; }
    const std::vector<double>& column(const std::string& name) const;
    double first_time() const { return time_.front(); }
    double last_time() const { return time_.back(); }
    size_t rows() const { return time_.size(); }

    // Interpolates linearly and fails outside the file
    double value(const std::string& name, double t) const;

    // Values at start + i * step for i in [0, count), in one sweep
    std::vector<double> resample(const std::string& name, double start, double step, size_t count) const;

    // Interpolated times at which the column rises through the threshold
    std::vector<double> rising_crossings(const std::string& name, double threshold, double from, double to) const;

    // Trapezoidal integral over [from, to]
    double integral(const std::string& name, double from, double to) const;

    double maximum(const std::string& name, double from, double to) const;

private:
    std::string path_;
    std::vector<std::string> names_;
    std::vector<double> time_;
    std::vector<std::vector<double>> columns_;

    size_t index_of(const std::string& name) const;
    size_t segment(double t) const;
};

}  // namespace rxmeasure
