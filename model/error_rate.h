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

}  // namespace rxmodel
