// RLGC ladder fit and netlist

#include "ladder.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace channel {

namespace {

using Matrix = std::vector<std::vector<double>>;

// Least squares by Householder QR; rows are equations
std::vector<double> least_squares(Matrix rows, std::vector<double> rhs) {
    const std::size_t m = rows.size();
    const std::size_t n = rows.empty() ? 0 : rows[0].size();
    if (m < n || n == 0) throw std::invalid_argument("least squares is underdetermined");

    // scale columns to unit norm
    std::vector<double> scale(n, 0.0);
    for (std::size_t j = 0; j < n; ++j) {
        for (std::size_t i = 0; i < m; ++i) scale[j] += rows[i][j] * rows[i][j];
        scale[j] = scale[j] > 0 ? 1.0 / std::sqrt(scale[j]) : 1.0;
        for (std::size_t i = 0; i < m; ++i) rows[i][j] *= scale[j];
    }

    // triangularise
    for (std::size_t k = 0; k < n; ++k) {
        double norm = 0;
        for (std::size_t i = k; i < m; ++i) norm += rows[i][k] * rows[i][k];
        norm = std::sqrt(norm);
        if (norm == 0) throw std::runtime_error("least squares is singular");
        const double alpha = rows[k][k] > 0 ? -norm : norm;
        std::vector<double> v(m, 0.0);
        for (std::size_t i = k; i < m; ++i) v[i] = rows[i][k];
        v[k] -= alpha;
        double vv = 0;
        for (std::size_t i = k; i < m; ++i) vv += v[i] * v[i];
        if (vv == 0) continue;
        for (std::size_t j = k; j < n; ++j) {
            double dot = 0;
            for (std::size_t i = k; i < m; ++i) dot += v[i] * rows[i][j];
            for (std::size_t i = k; i < m; ++i) rows[i][j] -= 2.0 * dot / vv * v[i];
        }
        double dot = 0;
        for (std::size_t i = k; i < m; ++i) dot += v[i] * rhs[i];
        for (std::size_t i = k; i < m; ++i) rhs[i] -= 2.0 * dot / vv * v[i];
    }

    // back-substitute
    std::vector<double> x(n, 0.0);
    for (std::size_t k = n; k-- > 0;) {
        double sum = rhs[k];
        for (std::size_t j = k + 1; j < n; ++j) sum -= rows[k][j] * x[j];
        x[k] = sum / rows[k][k];
    }
    for (std::size_t j = 0; j < n; ++j) x[j] *= scale[j];
    return x;
}

std::vector<double> log_grid(double low, double high, int points) {
    std::vector<double> grid;
    for (int i = 0; i < points; ++i) {
        grid.push_back(low * std::pow(high / low, static_cast<double>(i) / (points - 1)));
    }
    return grid;
}

// Fit with every branch value at or above zero. A branch that comes out
// negative is dropped and the rest refitted, because a negative element
// would make the netlist active.
struct BranchFit {
    double free_term = 0;
    std::vector<double> values;
    std::vector<double> corners;
};

template <typename Basis>
BranchFit fit_branches(const std::vector<double>& corners, const std::vector<double>& grid,
                       Basis basis) {
    std::vector<double> kept = corners;
    while (true) {
        Matrix rows;
        std::vector<double> rhs;
        for (double f : grid) {
            const auto [target, weight_re, weight_im, free_column] = basis.target(f);
            std::vector<double> re{free_column.real() * weight_re};
            std::vector<double> im{free_column.imag() * weight_im};
            for (double corner : kept) {
                const Complex column = basis.column(f, corner);
                re.push_back(column.real() * weight_re);
                im.push_back(column.imag() * weight_im);
            }
            rows.push_back(re);
            rhs.push_back(target.real() * weight_re);
            rows.push_back(im);
            rhs.push_back(target.imag() * weight_im);
        }
        const std::vector<double> x = least_squares(rows, rhs);
        std::size_t worst = 0;
        for (std::size_t k = 1; k < x.size(); ++k) {
            if (x[k] < x[worst] || worst == 0) worst = k;
        }
        if (kept.empty() || x[worst] >= 0) {
            return {x[0], std::vector<double>(x.begin() + 1, x.end()), kept};
        }
        kept.erase(kept.begin() + static_cast<long>(worst - 1));
    }
}

// Weights follow the error each term leaves in the line. The resistance and
// reactance are weighted alike, since a reactance error moves the pulse in
// time as much as a resistance error changes its height.
struct SkinBasis {
    const Stripline& line;
    std::tuple<Complex, double, double, Complex> target(double f) const {
        const Complex inner = internal_impedance(line, f);
        return {inner - dc_resistance(line), 1.0, 1.0, Complex(0.0, 2.0 * kPi * f)};
    }
    Complex column(double f, double corner) const {
        const Complex ratio(0.0, f / corner);
        return ratio / (1.0 + ratio);
    }
};

// eps' sets the delay at every frequency, but eps'' only costs loss in
// proportion to frequency, so its rows grow with f up to a few GHz
struct DebyeBasis {
    const Stripline& line;
    std::tuple<Complex, double, double, Complex> target(double f) const {
        const double loss_weight = std::min(f / 1e9, 3.0);
        return {relative_permittivity(line, f), 1.0, loss_weight, Complex(1.0, 0.0)};
    }
    Complex column(double f, double corner) const {
        return 1.0 / Complex(1.0, f / corner);
    }
};

void add_element(std::ostringstream& out, const std::string& name, const std::string& a,
                 const std::string& b, double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    out << name << ' ' << a << ' ' << b << ' ' << text << '\n';
}

}  // namespace

LossFit fit_losses(const Stripline& line, const LadderOptions& options) {
    const std::vector<double> grid = log_grid(options.fit_low, options.fit_high, 200);
    LossFit fit;

    // fit the conductor branches
    const BranchFit skin = fit_branches(options.skin_corners, grid, SkinBasis{line});
    fit.dc_resistance = dc_resistance(line);
    fit.inductance = external_inductance(line) + skin.free_term;
    fit.skin_resistance = skin.values;
    fit.skin_corner = skin.corners;

    // fit the dielectric branches
    const BranchFit debye = fit_branches(options.debye_corners, grid, DebyeBasis{line});
    fit.optical_permittivity = debye.free_term;
    fit.debye_step = debye.values;
    fit.debye_corner = debye.corners;
    return fit;
}

// The T line carries all but ladder_delay of the flight time. The ladder
// keeps its share of L and C but takes the loss of the whole length, which
// is exact to first order in R/wL and G/wC.
Ladder build_ladder(const Stripline& line, const LossFit& fit, double length,
                    const LadderOptions& options, const std::string& name) {
    const double capacitance = air_capacitance(line) * fit.optical_permittivity;
    const double speed = 1.0 / std::sqrt(fit.inductance * capacitance);
    const double ladder_length = options.ladder_delay * speed;
    if (ladder_length >= length) throw std::invalid_argument("ladder delay exceeds the line");

    Ladder ladder;
    ladder.name = name;
    ladder.length = length;
    ladder.sections = options.sections;

    // Hold the T line at the 50 ohm port impedance. The compressed ladder
    // reflects far more than the real line, and a mismatched lossless T line
    // would return that reflection as an echo one round trip later.
    ladder.line_impedance = 50.0;
    ladder.line_delay = (length - ladder_length) / speed;

    const double piece = ladder_length / options.sections;
    const double share = length / options.sections;
    ladder.inductance = fit.inductance * piece;
    ladder.capacitance = capacitance * piece;
    ladder.dc_resistance = fit.dc_resistance * share;
    for (std::size_t k = 0; k < fit.skin_resistance.size(); ++k) {
        const double r = fit.skin_resistance[k] * share;
        ladder.skin_resistance.push_back(r);
        ladder.skin_inductance.push_back(r / (2.0 * kPi * fit.skin_corner[k]));
    }
    for (std::size_t k = 0; k < fit.debye_step.size(); ++k) {
        const double c = air_capacitance(line) * fit.debye_step[k] * share;
        ladder.debye_capacitance.push_back(c);
        ladder.debye_resistance.push_back(1.0 / (2.0 * kPi * fit.debye_corner[k] * c));
    }
    return ladder;
}

bool prune_ladder(Ladder& ladder, double fraction) {
    double series = ladder.dc_resistance;
    for (double r : ladder.skin_resistance) series += r;
    double shunt = ladder.capacitance;
    for (double c : ladder.debye_capacitance) shunt += c;

    bool pruned = false;
    for (std::size_t k = ladder.skin_resistance.size(); k-- > 0;) {
        if (ladder.skin_resistance[k] < fraction * series) {
            ladder.skin_resistance.erase(ladder.skin_resistance.begin() + static_cast<long>(k));
            ladder.skin_inductance.erase(ladder.skin_inductance.begin() + static_cast<long>(k));
            pruned = true;
        }
    }
    for (std::size_t k = ladder.debye_capacitance.size(); k-- > 0;) {
        if (ladder.debye_capacitance[k] < fraction * shunt) {
            ladder.debye_capacitance.erase(ladder.debye_capacitance.begin() + static_cast<long>(k));
            ladder.debye_resistance.erase(ladder.debye_resistance.begin() + static_cast<long>(k));
            pruned = true;
        }
    }
    return pruned;
}

Abcd ladder_abcd(const Ladder& ladder, double frequency) {
    const Complex s(0.0, 2.0 * kPi * frequency);

    // form the section impedance and admittance
    Complex series = s * ladder.inductance + ladder.dc_resistance;
    for (std::size_t k = 0; k < ladder.skin_resistance.size(); ++k) {
        const Complex zl = s * ladder.skin_inductance[k];
        series += ladder.skin_resistance[k] * zl / (ladder.skin_resistance[k] + zl);
    }
    Complex shunt = s * ladder.capacitance;
    for (std::size_t k = 0; k < ladder.debye_capacitance.size(); ++k) {
        const Complex zc = frequency > 0 ? 1.0 / (s * ladder.debye_capacitance[k])
                                         : Complex(1e300, 0.0);
        shunt += 1.0 / (ladder.debye_resistance[k] + zc);
    }

    // chain the T line, then half shunt, sections, half shunt
    const double theta = 2.0 * kPi * frequency * ladder.line_delay;
    Abcd chain{std::cos(theta), Complex(0.0, ladder.line_impedance * std::sin(theta)),
               Complex(0.0, std::sin(theta) / ladder.line_impedance), std::cos(theta)};
    const Abcd half{1.0, 0.0, 0.5 * shunt, 1.0};
    const Abcd arm{1.0, series, 0.0, 1.0};
    const Abcd leg{1.0, 0.0, shunt, 1.0};
    chain = chain * half;
    for (int i = 0; i < ladder.sections; ++i) {
        chain = chain * arm;
        chain = chain * (i + 1 < ladder.sections ? leg : half);
    }
    return chain;
}

Complex ladder_s21(const Ladder& ladder, double frequency, double port_impedance) {
    return abcd_s21(ladder_abcd(ladder, frequency), port_impedance);
}

namespace {

std::vector<double> ladder_parameters(const Ladder& ladder) {
    std::vector<double> p{std::log(ladder.inductance), std::log(ladder.capacitance),
                          std::log(ladder.line_delay)};
    for (double r : ladder.skin_resistance) p.push_back(std::log(r));
    for (double c : ladder.debye_capacitance) p.push_back(std::log(c));
    return p;
}

// Corner frequencies stay where the fit put them
Ladder apply_parameters(const Ladder& start, const std::vector<double>& p) {
    Ladder ladder = start;
    ladder.inductance = std::exp(p[0]);
    ladder.capacitance = std::exp(p[1]);
    ladder.line_delay = std::exp(p[2]);
    std::size_t i = 3;
    for (std::size_t k = 0; k < ladder.skin_resistance.size(); ++k, ++i) {
        const double corner = start.skin_resistance[k] / start.skin_inductance[k];
        ladder.skin_resistance[k] = std::exp(p[i]);
        ladder.skin_inductance[k] = ladder.skin_resistance[k] / corner;
    }
    for (std::size_t k = 0; k < ladder.debye_capacitance.size(); ++k, ++i) {
        const double tau = start.debye_resistance[k] * start.debye_capacitance[k];
        ladder.debye_capacitance[k] = std::exp(p[i]);
        ladder.debye_resistance[k] = tau / ladder.debye_capacitance[k];
    }
    return ladder;
}

// Log of the S21 ratio: nepers of magnitude error and radians of phase error
struct FitTarget {
    std::vector<double> frequency;
    std::vector<double> weight;
    std::vector<Complex> s21;
};

// Log of the S21 ratio, nepers of magnitude error and radians of phase error
std::vector<double> ladder_residual(const Ladder& ladder, const FitTarget& target) {
    std::vector<double> r;
    for (std::size_t i = 0; i < target.frequency.size(); ++i) {
        const Complex ratio = std::log(ladder_s21(ladder, target.frequency[i]) / target.s21[i]);
        r.push_back(target.weight[i] * ratio.real());
        r.push_back(target.weight[i] * ratio.imag());
    }
    return r;
}

// Envelope of the bit's spectrum after the line: 1/f for the bit width,
// the edge's sinc and |S21|
double bit_envelope(const Stripline& line, double length, double frequency) {
    const double x = kPi * frequency * 20e-12;
    return std::sin(x) / x / frequency * std::abs(line_s21(line, length, frequency));
}

double sum_squares(const std::vector<double>& r) {
    double sum = 0;
    for (double x : r) sum += x * x;
    return sum;
}

// Solves a small symmetric positive system by Gaussian elimination
std::vector<double> solve(Matrix a, std::vector<double> b) {
    const std::size_t n = b.size();
    for (std::size_t k = 0; k < n; ++k) {
        std::size_t pivot = k;
        for (std::size_t i = k + 1; i < n; ++i) {
            if (std::fabs(a[i][k]) > std::fabs(a[pivot][k])) pivot = i;
        }
        std::swap(a[k], a[pivot]);
        std::swap(b[k], b[pivot]);
        if (a[k][k] == 0) throw std::runtime_error("singular refinement step");
        for (std::size_t i = k + 1; i < n; ++i) {
            const double factor = a[i][k] / a[k][k];
            for (std::size_t j = k; j < n; ++j) a[i][j] -= factor * a[k][j];
            b[i] -= factor * b[k];
        }
    }
    std::vector<double> x(n);
    for (std::size_t k = n; k-- > 0;) {
        double sum = b[k];
        for (std::size_t j = k + 1; j < n; ++j) sum -= a[k][j] * x[j];
        x[k] = sum / a[k][k];
    }
    return x;
}

}  // namespace

// Levenberg-Marquardt on log element values, which keeps every element
// positive. The first-order ladder from build_ladder is the start point.
void refine_ladder(const Stripline& line, Ladder& ladder, double top_frequency, int iterations) {
    FitTarget target;
    for (double f : log_grid(1e6, 0.2 * top_frequency, 40)) target.frequency.push_back(f);
    for (int i = 1; i <= 60; ++i) {
        target.frequency.push_back(0.2 * top_frequency + 0.8 * top_frequency * i / 60);
    }
    target.weight.assign(target.frequency.size(), 1.0);

    // weight the 1 GHz loss, which is the channel's specified figure
    target.frequency.push_back(1e9);
    target.weight.push_back(10.0);

    // above the checked band, follow what the bit still carries so the
    // short line's pulse keeps its shape
    const double top_envelope = bit_envelope(line, ladder.length, top_frequency);
    for (int i = 1; i <= 30; ++i) {
        const double f = top_frequency * std::pow(4.0, i / 30.0);
        target.frequency.push_back(f);
        target.weight.push_back(std::min(1.0, bit_envelope(line, ladder.length, f) / top_envelope));
    }

    for (double f : target.frequency) target.s21.push_back(line_s21(line, ladder.length, f));

    const Ladder start = ladder;
    std::vector<double> p = ladder_parameters(ladder);
    std::vector<double> r = ladder_residual(ladder, target);
    double cost = sum_squares(r);
    double damping = 1e-3;
    const std::size_t n = p.size();

    for (int iteration = 0; iteration < iterations; ++iteration) {
        // take a numerical Jacobian
        Matrix jacobian(r.size(), std::vector<double>(n));
        for (std::size_t j = 0; j < n; ++j) {
            std::vector<double> q = p;
            q[j] += 1e-6;
            const std::vector<double> rq = ladder_residual(apply_parameters(start, q), target);
            for (std::size_t i = 0; i < r.size(); ++i) jacobian[i][j] = (rq[i] - r[i]) / 1e-6;
        }

        // form the normal equations
        Matrix normal(n, std::vector<double>(n, 0.0));
        std::vector<double> gradient(n, 0.0);
        for (std::size_t i = 0; i < r.size(); ++i) {
            for (std::size_t j = 0; j < n; ++j) {
                gradient[j] -= jacobian[i][j] * r[i];
                for (std::size_t k = 0; k < n; ++k) normal[j][k] += jacobian[i][j] * jacobian[i][k];
            }
        }

        // try steps until one lowers the cost
        bool improved = false;
        for (int attempt = 0; attempt < 10 && !improved; ++attempt) {
            Matrix damped = normal;
            double largest = 0;
            for (std::size_t j = 0; j < n; ++j) largest = std::max(largest, normal[j][j]);
            for (std::size_t j = 0; j < n; ++j) {
                damped[j][j] += damping * normal[j][j] + 1e-12 * largest;
            }
            const std::vector<double> step = solve(damped, gradient);
            std::vector<double> q = p;
            for (std::size_t j = 0; j < n; ++j) q[j] += std::max(-1.0, std::min(1.0, step[j]));
            const std::vector<double> rq = ladder_residual(apply_parameters(start, q), target);
            const double trial = sum_squares(rq);
            if (std::isfinite(trial) && trial < cost) {
                p = q;
                r = rq;
                cost = trial;
                damping = std::max(damping * 0.3, 1e-9);
                improved = true;
            } else {
                damping *= 10.0;
            }
        }
        if (!improved) break;
    }
    ladder = apply_parameters(start, p);
}

double ladder_error_db(const Stripline& line, const Ladder& ladder, double low, double high,
                       int points) {
    double worst = 0;
    for (int i = 0; i < points; ++i) {
        const double f = low + (high - low) * i / (points - 1);
        const double model = 20.0 * std::log10(std::abs(ladder_s21(ladder, f)));
        const double exact = 20.0 * std::log10(std::abs(line_s21(line, ladder.length, f)));
        worst = std::max(worst, std::fabs(model - exact));
    }
    return worst;
}

std::string ladder_netlist(const Ladder& ladder) {
    std::ostringstream out;
    char text[160];
    out << ".subckt " << ladder.name << " inp inn outp outn gnd\n";

    for (const char* side : {"p", "n"}) {
        const std::string in = std::string("in") + side;
        const std::string outside = std::string("out") + side;
        auto node = [&](int i) {
            return i == ladder.sections ? outside : std::string(side) + std::to_string(i);
        };

        // write the flight delay
        std::snprintf(text, sizeof text, "T%s %s gnd %s gnd Z0=%.6g TD=%.6g rel=10\n", side,
                      in.c_str(), node(0).c_str(), ladder.line_impedance, ladder.line_delay);
        out << text;

        // write the loss sections
        for (int i = 0; i <= ladder.sections; ++i) {
            const std::string here = node(i);
            const std::string tag = std::string(side) + std::to_string(i);
            const double part = (i == 0 || i == ladder.sections) ? 0.5 : 1.0;
            add_element(out, "C" + tag, here, "gnd", ladder.capacitance * part);
            for (std::size_t k = 0; k < ladder.debye_capacitance.size(); ++k) {
                const std::string mid = tag + "d" + std::to_string(k);
                add_element(out, "R" + mid, here, mid, ladder.debye_resistance[k] / part);
                add_element(out, "C" + mid, mid, "gnd", ladder.debye_capacitance[k] * part);
            }
            if (i == ladder.sections) break;

            const std::string first = tag + "l";
            add_element(out, "L" + tag, here, first, ladder.inductance);
            std::string from = first;
            for (std::size_t k = 0; k <= ladder.skin_resistance.size(); ++k) {
                const std::string to = k == ladder.skin_resistance.size()
                                           ? node(i + 1)
                                           : tag + "s" + std::to_string(k);
                if (k == 0) {
                    add_element(out, "R" + tag + "dc", from, to, ladder.dc_resistance);
                } else {
                    add_element(out, "R" + tag + "s" + std::to_string(k), from, to,
                                ladder.skin_resistance[k - 1]);
                    add_element(out, "L" + tag + "s" + std::to_string(k), from, to,
                                ladder.skin_inductance[k - 1]);
                }
                from = to;
            }
        }
    }
    out << ".ends " << ladder.name << "\n";
    return out.str();
}

}  // namespace channel
