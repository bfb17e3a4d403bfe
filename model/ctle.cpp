// CTLE response and limit

#include "ctle.h"

#include <algorithm>
#include <cmath>

namespace rxmodel {

// Near DC the phase of H is atan(corner / f) from the coupling plus an odd series
// -a1 f - a3 f^3 from everything else, and |H_flat| is even in f.
Coupling fit_coupling(const std::vector<Complex>& response) {
    if (response.size() < 3) throw TableError("CTLE response needs three grid points for its coupling corner");
    if (!(response[0].real() > 0)) throw TableError("CTLE response is not positive at its first grid point");

    // solve for corner, a1 and a3 from the three lowest points
    double corner = 0;
    for (int pass = 0; pass < 4; ++pass) {
        double matrix[3][4];
        for (int row = 0; row < 3; ++row) {
            const double f = (row + 1) * kGridStep;
            const double bend = std::atan(corner / f) - corner / f;
            matrix[row][0] = 1.0 / f;
            matrix[row][1] = -f / kGridStep;
            matrix[row][2] = -std::pow(f / kGridStep, 3);
            matrix[row][3] = std::arg(response[row]) - bend;
        }
        for (int pivot = 0; pivot < 3; ++pivot) {
            for (int row = pivot + 1; row < 3; ++row) {
                const double factor = matrix[row][pivot] / matrix[pivot][pivot];
                for (int column = pivot; column < 4; ++column) matrix[row][column] -= factor * matrix[pivot][column];
            }
        }
        double solution[3];
        for (int row = 2; row >= 0; --row) {
            double sum = matrix[row][3];
            for (int column = row + 1; column < 3; ++column) sum -= matrix[row][column] * solution[column];
            solution[row] = sum / matrix[row][row];
        }
        corner = solution[0];
        if (!(corner > 0 && corner < 0.5 * kGridStep)) {
            throw TableError("CTLE response gives a coupling corner of " + std::to_string(corner / 1e6)
                             + " MHz, outside 0 to 7.8 MHz");
        }
    }

    // extrapolate |H_flat| from the two lowest points, taking out the high-pass
    auto flat_magnitude = [&](int k) {
        const double f = k * kGridStep;
        return std::abs(response[k - 1]) * std::hypot(corner, f) / f;
    };
    Coupling coupling;
    coupling.corner = corner;
    coupling.dc_gain = (4.0 * flat_magnitude(1) - flat_magnitude(2)) / 3.0;
    return coupling;
}

Complex flat_response(const std::vector<Complex>& response, const Coupling& coupling, int k) {
    const double f = k * kGridStep;
    return response[static_cast<std::size_t>(k - 1)] * Complex(coupling.corner, f) / Complex(0.0, f);
}

Limiter::Limiter(const std::vector<double>& input, const std::vector<double>& output)
    : input_(input), output_(output), linear_(false) {
    zero_ = curve(0.0);

    // small-signal gain over one table step either side of zero
    const auto above = std::upper_bound(input_.begin(), input_.end(), 0.0);
    const double step = std::max(*above, -*(above - 1));
    gain_ = (curve(step) - curve(-step)) / (2.0 * step);
    if (!(gain_ > 0)) throw TableError("CTLE DC transfer has no gain at zero input");

    // resample as output against the linear model's output
    low_ = gain_ * input_.front();
    high_ = gain_ * input_.back();
    const double grid = (high_ - low_) / (kPoints - 1);
    inverse_step_ = 1.0 / grid;
    for (int i = 0; i < kPoints; ++i) {
        const double linear = low_ + i * grid;
        value_.push_back(curve(linear / gain_) - zero_);
        const double before = std::max(low_, linear - grid);
        const double after = std::min(high_, linear + grid);
        slope_.push_back((curve(after / gain_) - curve(before / gain_)) / (after - before));
    }
}

// Piecewise linear, held flat beyond the swept range
double Limiter::curve(double input) const {
    if (input <= input_.front()) return output_.front();
    if (input >= input_.back()) return output_.back();
    const auto upper = std::upper_bound(input_.begin(), input_.end(), input);
    const std::size_t i = static_cast<std::size_t>(upper - input_.begin());
    const double weight = (input - input_[i - 1]) / (input_[i] - input_[i - 1]);
    return output_[i - 1] + weight * (output_[i] - output_[i - 1]);
}

double Limiter::operator()(double linear) const {
    if (linear_) return linear;
    const double position = (std::min(std::max(linear, low_), high_) - low_) * inverse_step_;
    const std::size_t i = std::min(static_cast<std::size_t>(position), value_.size() - 2);
    const double weight = position - static_cast<double>(i);
    return value_[i] + weight * (value_[i + 1] - value_[i]);
}

double Limiter::slope(double linear) const {
    if (linear_) return 1.0;
    if (linear <= low_ || linear >= high_) return 0.0;
    const double position = (linear - low_) * inverse_step_;
    const std::size_t i = std::min(static_cast<std::size_t>(position), slope_.size() - 2);
    const double weight = position - static_cast<double>(i);
    return slope_[i] + weight * (slope_[i + 1] - slope_[i]);
}

}  // namespace rxmodel
