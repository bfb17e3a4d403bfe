// Error-rate estimate and eye figures

#include "error_rate.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace rxmodel {

namespace {

constexpr double kLogRootTwoPi = 0.91893853320467274178;
constexpr double kSeriesStart = 10.0;

}  // namespace

// Q(x) = phi(x) / x * (1 - 1/x^2 + 3/x^4 - 15/x^6 + 105/x^8 - 945/x^10) for large x,
// since erfc underflows beyond x = 38. The next term is 1e-8 of the sum at x = 10.
double log_q(double x) {
    if (!std::isfinite(x)) throw std::invalid_argument("log_q of a value that is not finite");
    if (x < kSeriesStart) return std::log(0.5 * std::erfc(x / std::sqrt(2.0)));

    const double u = 1.0 / (x * x);
    const double series = 1.0 - u * (1.0 - u * (3.0 - u * (15.0 - u * (105.0 - u * 945.0))));
    return -0.5 * x * x - kLogRootTwoPi - std::log(x) + std::log(series);
}

void LogMean::add(double log_value) {
    if (std::isnan(log_value)) throw std::invalid_argument("log of a rate is not a number");
    if (count_ == 0 || log_value > largest_) {
        scaled_sum_ = count_ == 0 ? 0.0 : scaled_sum_ * std::exp(largest_ - log_value);
        largest_ = log_value;
    }
    scaled_sum_ += std::exp(log_value - largest_);
    ++count_;
}

double LogMean::log_mean() const {
    if (count_ == 0) throw std::logic_error("mean of no values");
    return largest_ + std::log(scaled_sum_) - std::log(static_cast<double>(count_));
}

double LogMean::decades() const {
    return -log_mean() / std::log(10.0);
}

void EyeStatistics::add(double value, int bit) {
    if (bit) {
        ++ones_;
        sum1_ += value;
        square1_ += value * value;
    } else {
        ++zeros_;
        sum0_ += value;
        square0_ += value * value;
    }
}

double EyeStatistics::snr() const {
    if (ones_ < 2 || zeros_ < 2) throw std::logic_error("eye SNR needs two samples of each bit");
    const double mean1 = sum1_ / ones_;
    const double mean0 = sum0_ / zeros_;
    const double sigma1 = std::sqrt(std::max(0.0, square1_ / ones_ - mean1 * mean1));
    const double sigma0 = std::sqrt(std::max(0.0, square0_ / zeros_ - mean0 * mean0));
    const double spread = sigma1 + sigma0;
    if (spread == 0) return std::numeric_limits<double>::infinity();
    return (mean1 - mean0) / spread;
}

Figure worst_of(const std::vector<Figure>& figures) {
    if (figures.empty()) throw std::invalid_argument("worst of no figures");
    Figure worst = figures.front();
    for (const Figure& figure : figures) {
        if (std::isnan(figure.value)) throw std::invalid_argument(figure.name + " is not a number");
        if (figure.value < worst.value) worst = figure;
    }
    return worst;
}

}  // namespace rxmodel
