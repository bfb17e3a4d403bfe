// CTLE response and limit
#pragma once

#include <vector>

#include "tables.h"

namespace rxmodel {

// The coupling capacitors and bias resistors form a first-order high-pass far
// below the table's first point. H = H_flat * j f / (corner + j f).
struct Coupling {
    double corner = 0;        // Hz
    Complex dc_gain;          // H_flat at 0 Hz
};

// Fit from the two lowest grid points, with H_flat taken as constant there
Coupling fit_coupling(const std::vector<Complex>& response);

// H_flat on the table's grid point k (1..kGridPoints)
Complex flat_response(const std::vector<Complex>& response, const Coupling& coupling, int k);

// Static compression of the CTLE's output, from its DC transfer curve
class Limiter {
public:
    Limiter() = default;
    Limiter(const std::vector<double>& input, const std::vector<double>& output);

    // Output for a sample of the linear model, and its derivative
    double operator()(double linear) const;
    double slope(double linear) const;
    double small_signal_gain() const { return gain_; }

private:
    static constexpr int kPoints = 4096;

    std::vector<double> input_;
    std::vector<double> output_;
    double gain_ = 1.0;
    double zero_ = 0.0;
    bool linear_ = true;

    // the curve resampled on a uniform grid of the linear model's output
    double low_ = 0, high_ = 0, inverse_step_ = 0;
    std::vector<double> value_, slope_;

    double curve(double input) const;
};

}  // namespace rxmodel
