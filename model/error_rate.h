// Error-rate estimate and eye figures
#pragma once

#include <string>
#include <vector>

namespace rxmodel {

// ln Q(x), with Q the Gaussian tail, finite for any finite x
double log_q(double x);

// Mean of values given by their logarithms, kept in the log domain so a
// mean far below 1e-300 stays finite
class LogMean {
public:
    void add(double log_value);
    long count() const { return count_; }
    double log_mean() const;
    // -log10 of the mean
    double decades() const;

private:
    long count_ = 0;
    double largest_ = 0;
    double scaled_sum_ = 0;     // sum of exp(log_value - largest_)
};

// (mu1 - mu0) / (sigma1 + sigma0) of samples split by their sent bit
class EyeStatistics {
public:
    void add(double value, int bit);
    double snr() const;
    long ones() const { return ones_; }
    long zeros() const { return zeros_; }

private:
    long ones_ = 0, zeros_ = 0;
    double sum1_ = 0, square1_ = 0, sum0_ = 0, square0_ = 0;
};

struct Figure {
    std::string name;
    double value;
};

// The entry with the lowest value, the first of equals
Figure worst_of(const std::vector<Figure>& figures);

// Edges of a bathtub at a target, found by stepping out from offset 0. The crossing
// is placed linearly in decades between the last step above the target and the
// first at or below it. A side that never comes down to the target is taken at the
// scan's end and flagged open, so the opening can only be understated.
struct Bathtub {
    double left = 0;            // UI
    double right = 0;           // UI
    bool left_open = false;
    bool right_open = false;
    double opening() const { return right - left; }
};

Bathtub bathtub(const std::vector<double>& offset_ui, const std::vector<double>& decades, double target);

// A data decision at the trained point, for the vertical margin
struct Decision {
    double distance;            // V from the threshold, on the side of the sent bit
    double sigma;               // V, noise and jitter together
    double toward;              // +1 when an added offset moves the threshold toward the bit, else -1
};

// -log10 of the mean rate with the thresholds moved by extra (V) in the run's direction
double decades_with_offset(const std::vector<Decision>& decisions, double extra);

// Added offset at which the rate reaches the target, bisected from 0 to the bound
// down to the resolution and given as the lower end of the last bracket. Zero when
// the rate is already there at no added offset, and the bound, flagged, when it
// never gets there.
struct VerticalMargin {
    double volts = 0;
    bool reached = true;
};

VerticalMargin vertical_margin(const std::vector<Decision>& decisions, double target, double bound,
                               double resolution);

}  // namespace rxmodel
