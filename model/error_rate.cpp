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

Bathtub bathtub(const std::vector<double>& offset_ui, const std::vector<double>& decades, double target) {
    if (offset_ui.empty() || offset_ui.size() != decades.size()) {
        throw std::invalid_argument("bathtub needs one rate for each offset");
    }
    for (std::size_t i = 0; i < offset_ui.size(); ++i) {
        if (!std::isfinite(offset_ui[i]) || std::isnan(decades[i])) {
            throw std::invalid_argument("bathtub scan holds a value that is not a number");
        }
        if (i > 0 && !(offset_ui[i] > offset_ui[i - 1])) {
            throw std::invalid_argument("bathtub offsets do not rise");
        }
    }
    const auto zero = std::find(offset_ui.begin(), offset_ui.end(), 0.0);
    if (zero == offset_ui.end()) throw std::invalid_argument("bathtub scan has no point at offset 0");
    const std::ptrdiff_t centre = zero - offset_ui.begin();

    Bathtub result;
    if (decades[centre] <= target) return result;

    // step out one side until the rate reaches the target
    auto edge = [&](std::ptrdiff_t step, bool& open) {
        std::ptrdiff_t inside = centre;
        for (std::ptrdiff_t i = centre + step; i >= 0 && i < static_cast<std::ptrdiff_t>(offset_ui.size());
             i += step) {
            if (decades[i] <= target) {
                const double fraction = (decades[inside] - target) / (decades[inside] - decades[i]);
                return offset_ui[inside] + fraction * (offset_ui[i] - offset_ui[inside]);
            }
            inside = i;
        }
        open = true;
        return offset_ui[inside];
    };
    result.left = edge(-1, result.left_open);
    result.right = edge(1, result.right_open);
    return result;
}

// Terms below e^-30 of the largest are left out, since Q(x) / Q(y) < exp(-(x^2 - y^2) / 2) for
// x > y >= 0, and a million of them move the mean by less than 1e-7 of itself. This saves the
// logarithms of most decisions in each step of the bisection. The cut only tightens as nearer
// decisions turn up, so one pass is enough.
double decades_with_offset(const std::vector<Decision>& decisions, double extra) {
    if (!std::isfinite(extra)) throw std::invalid_argument("added offset is not finite");
    constexpr double kNegligible = 60.0;

    double nearest = std::numeric_limits<double>::infinity();
    double cut = nearest;
    LogMean kept;
    for (const Decision& decision : decisions) {
        const double x = (decision.distance - decision.toward * extra) / decision.sigma;
        if (!std::isfinite(x)) throw std::invalid_argument("a decision's distance is not finite");
        if (x > cut) continue;
        kept.add(log_q(x));
        if (x < nearest) {
            nearest = x;
            cut = nearest > 0 ? std::sqrt(nearest * nearest + kNegligible) : std::numeric_limits<double>::infinity();
        }
    }

    // count the terms left out in the mean
    const double log_mean = kept.log_mean() + std::log(static_cast<double>(kept.count()))
                          - std::log(static_cast<double>(decisions.size()));
    return -log_mean / std::log(10.0);
}

VerticalMargin vertical_margin(const std::vector<Decision>& decisions, double target, double bound,
                               double resolution) {
    if (!(bound > 0) || !(resolution > 0)) throw std::invalid_argument("vertical margin needs a bound and a step");
    VerticalMargin result;
    if (decades_with_offset(decisions, 0.0) <= target) return result;
    if (decades_with_offset(decisions, bound) > target) {
        result.volts = bound;
        result.reached = false;
        return result;
    }

    // keep the rate above the target at low and at or below it at high
    double low = 0, high = bound;
    while (high - low > resolution) {
        const double middle = 0.5 * (low + high);
        if (decades_with_offset(decisions, middle) > target) low = middle;
        else high = middle;
    }
    result.volts = low;
    return result;
}

}  // namespace rxmodel
