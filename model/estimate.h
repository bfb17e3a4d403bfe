// Error-rate estimate while tracking
#pragma once

#include <vector>

#include "error_rate.h"
#include "link.h"

namespace rxmodel {

// Scores every data decision of a link against the bit that was sent. The sent
// bit is the one whose eye centre lies nearest the sampling instant, with the
// centre taken from the static eye at the boost in force. Every third decision,
// which alternates between the two data slicers, is also scored at each forced
// offset of the margin scan, to hold the scan's cost to that of the run itself.
// Every decision is kept with its distance from the threshold, so the rate at a
// larger slicer offset can be found after the run without tracking again.
constexpr long kScanStride = 3;

// The bathtub's 33 offsets are scored on every ninth decision, which also
// alternates between the data slicers. Every third nearly tripled the command's
// time, and every ninth reads the opening within 0.001 UI of every third.
constexpr long kBathtubStride = 9;

class TrackingEstimate {
public:
    TrackingEstimate(Link& link, const ReceiverOptions& receiver, const std::vector<double>& scan_ui,
                     const std::vector<double>& bathtub_ui);

    void observe(const DataObservation& observation);

    double decades() const { return rate_.decades(); }
    long bits() const { return rate_.count(); }
    double scan_decades(std::size_t i) const { return scan_.at(i).decades(); }
    long scan_bits() const { return scan_.empty() ? 0 : scan_.front().count(); }
    const std::vector<double>& scan_offsets() const { return scan_ui_; }
    std::vector<double> bathtub_decades() const;
    const std::vector<double>& bathtub_offsets() const { return bathtub_ui_; }
    const std::vector<Decision>& decisions() const { return decisions_; }
    void drop_decisions() { std::vector<Decision>().swap(decisions_); }
    double eye_snr() const { return eye_.snr(); }
    double peak_deviation_ui() const { return peak_deviation_; }
    double earliest_ui() const { return earliest_; }
    double latest_ui() const { return latest_; }
    long decision_errors() const { return decision_errors_; }

private:
    Link& link_;
    double noise_rms_;
    double jitter_rms_;
    double direction_;
    std::vector<double> scan_ui_, bathtub_ui_;
    std::vector<double> shift_, bathtub_shift_, scan_value_, scan_slope_;

    LogMean rate_;
    std::vector<LogMean> scan_;
    std::vector<LogMean> bathtub_;
    std::vector<Decision> decisions_;
    EyeStatistics eye_;
    double peak_deviation_ = 0;
    double earliest_ = 0;
    double latest_ = 0;
    long decision_errors_ = 0;

    double log_rate(double value, double slope, double offset, int bit) const;
    double sigma(double slope) const;
};

}  // namespace rxmodel
