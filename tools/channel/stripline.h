// Stripline per-unit-length model
#pragma once

#include <complex>

namespace channel {

using Complex = std::complex<double>;

constexpr double kPi = 3.14159265358979323846;
constexpr double kLightSpeed = 299792458.0;
constexpr double kMu0 = 4e-7 * kPi;
constexpr double kCopperConductivity = 5.8e7;

struct Stripline {
    double width = 115e-6;
    double plane_spacing = 360e-6;
    double thickness = 17e-6;
    double permittivity = 4.8;
    double loss_tangent = 0.02;
    double reference_frequency = 1e9;
    double conductivity = kCopperConductivity;

    // Dielectric relaxation band of the wideband Debye model, in decades of Hz
    double debye_low_decade = 4.0;
    double debye_high_decade = 12.0;
};

// Characteristic impedance with the dielectric removed
double air_impedance(const Stripline& line);

// Lossless impedance at the nominal permittivity
double nominal_impedance(const Stripline& line);

double dc_resistance(const Stripline& line);
double surface_resistance(const Stripline& line, double frequency);
double skin_resistance(const Stripline& line, double frequency);
double external_inductance(const Stripline& line);
double air_capacitance(const Stripline& line);

// Complex relative permittivity eps' - j eps''
Complex relative_permittivity(const Stripline& line, double frequency);

// Internal impedance of the conductors per metre
Complex internal_impedance(const Stripline& line, double frequency);

// R(f), L(f), G(f), C(f) per metre
struct LineConstants {
    double resistance;
    double inductance;
    double conductance;
    double capacitance;
};
LineConstants line_constants(const Stripline& line, double frequency);

Complex series_impedance(const Stripline& line, double frequency);
Complex shunt_admittance(const Stripline& line, double frequency);

// S21 of a length of line between equal real port impedances
Complex line_s21(const Stripline& line, double length, double frequency,
                 double port_impedance = 50.0);

// S21 of any two-port given by its ABCD matrix
struct Abcd {
    Complex a, b, c, d;
};
Abcd operator*(const Abcd& left, const Abcd& right);
Complex abcd_s21(const Abcd& m, double port_impedance);


}  // namespace channel
