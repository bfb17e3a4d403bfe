// Stripline per-unit-length model

#include "stripline.h"

#include <cmath>

namespace channel {

// Impedance of a finite-thickness strip centred between two planes.
// H. A. Wheeler, "Transmission-line properties of a strip line between
// parallel planes", IEEE Trans. MTT-26, 1978, closed-form fit with the
// thickness taken in as an added width.
double air_impedance(const Stripline& line) {
    const double b = line.plane_spacing;
    const double t = line.thickness;
    const double x = t / b;
    const double n = 2.0 / (1.0 + (2.0 / 3.0) * x / (1.0 - x));
    const double edge = std::pow(x / (2.0 - x), 2.0)
                      + std::pow(0.0796 * x / (line.width / b + 1.1 * x), n);
    const double added = x / (kPi * (1.0 - x)) * (1.0 - 0.5 * std::log(edge));
    const double m = line.width / (b - t) + added;
    const double p = 8.0 / (kPi * m);
    return 30.0 * std::log(1.0 + 4.0 / (kPi * m) * (p + std::sqrt(p * p + 6.27)));
}

double nominal_impedance(const Stripline& line) {
    return air_impedance(line) / std::sqrt(line.permittivity);
}

double dc_resistance(const Stripline& line) {
    return 1.0 / (line.conductivity * line.width * line.thickness);
}

double surface_resistance(const Stripline& line, double frequency) {
    return std::sqrt(kPi * frequency * kMu0 / line.conductivity);
}

// Strip and planes together, from Wheeler's incremental inductance rule as
// given in D. M. Pozar, "Microwave Engineering", section 3.7 (Stripline).
// The permittivity cancels once alpha_c is turned into R = 2 Z0 alpha_c.
double skin_resistance(const Stripline& line, double frequency) {
    const double b = line.plane_spacing;
    const double t = line.thickness;
    const double z_air = air_impedance(line);
    const double shape = 1.0 + 2.0 * line.width / (b - t)
                       + (b + t) / (kPi * (b - t)) * std::log((2.0 * b - t) / t);
    return 2.0 * 2.7e-3 * surface_resistance(line, frequency) * z_air * z_air * shape
         / (30.0 * kPi * (b - t));
}

double external_inductance(const Stripline& line) {
    return air_impedance(line) / kLightSpeed;
}

double air_capacitance(const Stripline& line) {
    return 1.0 / (air_impedance(line) * kLightSpeed);
}

// Djordjevic-Sarkar wideband Debye model, pinned to the nominal permittivity
// and loss tangent at the reference frequency. A constant tan delta with a
// constant permittivity is not causal and gives the pulse a precursor.
static Complex debye_shape(const Stripline& line, double frequency) {
    const double low = 2.0 * kPi * std::pow(10.0, line.debye_low_decade);
    const double high = 2.0 * kPi * std::pow(10.0, line.debye_high_decade);
    const double omega = 2.0 * kPi * frequency;
    return std::log(Complex(high, omega) / Complex(low, omega)) / std::log(10.0)
         / (line.debye_high_decade - line.debye_low_decade);
}

Complex relative_permittivity(const Stripline& line, double frequency) {
    const Complex reference = debye_shape(line, line.reference_frequency);
    const double spread = -line.permittivity * line.loss_tangent / reference.imag();
    const double optical = line.permittivity - spread * reference.real();
    return optical + spread * debye_shape(line, frequency);
}

// Rdc sqrt(1 + j f / f_skin) keeps the DC floor, turns smoothly into the
// (1 + j) sqrt(f) skin law, and stays causal. f_skin is set so the real part
// meets the skin resistance at high frequency.
Complex internal_impedance(const Stripline& line, double frequency) {
    const double rdc = dc_resistance(line);
    const double slope = skin_resistance(line, 1e9) / std::sqrt(1e9);
    const double corner = rdc * rdc / (2.0 * slope * slope);
    return rdc * std::sqrt(Complex(1.0, frequency / corner));
}

LineConstants line_constants(const Stripline& line, double frequency) {
    const double omega = 2.0 * kPi * frequency;
    const Complex inner = internal_impedance(line, frequency);
    const Complex eps = relative_permittivity(line, frequency);
    LineConstants k;
    k.resistance = inner.real();
    k.inductance = external_inductance(line) + (omega > 0 ? inner.imag() / omega : 0.0);
    k.conductance = -omega * air_capacitance(line) * eps.imag();
    k.capacitance = air_capacitance(line) * eps.real();
    return k;
}

Complex series_impedance(const Stripline& line, double frequency) {
    const double omega = 2.0 * kPi * frequency;
    return internal_impedance(line, frequency)
         + Complex(0.0, omega * external_inductance(line));
}

Complex shunt_admittance(const Stripline& line, double frequency) {
    const double omega = 2.0 * kPi * frequency;
    return Complex(0.0, omega * air_capacitance(line))
         * relative_permittivity(line, frequency);
}

// Written with exp(-gamma l) so a long line at high frequency cannot overflow
Complex line_s21(const Stripline& line, double length, double frequency,
                 double port_impedance) {
    if (frequency <= 0) return 2.0 / (2.0 + dc_resistance(line) * length / port_impedance);
    const Complex z = series_impedance(line, frequency);
    const Complex y = shunt_admittance(line, frequency);
    const Complex gamma = std::sqrt(z * y);
    const Complex zc = std::sqrt(z / y);
    const Complex decay = std::exp(-gamma * length);
    const Complex decay2 = decay * decay;
    const Complex mismatch = zc / port_impedance + port_impedance / zc;
    return 2.0 * decay / ((1.0 + decay2) + 0.5 * mismatch * (1.0 - decay2));
}

Abcd operator*(const Abcd& left, const Abcd& right) {
    return {left.a * right.a + left.b * right.c, left.a * right.b + left.b * right.d,
            left.c * right.a + left.d * right.c, left.c * right.b + left.d * right.d};
}

Complex abcd_s21(const Abcd& m, double port_impedance) {
    return 2.0 / (m.a + m.b / port_impedance + m.c * port_impedance + m.d);
}

}  // namespace channel
