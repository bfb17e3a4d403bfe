// RLGC ladder fit and netlist
#pragma once

#include <string>
#include <vector>

#include "stripline.h"

namespace channel {

// Per-metre rational fit, with Rdc and R_k || L_k terms in series and
// eps_inf plus Debye terms in the shunt path
struct LossFit {
    double inductance = 0;                 // H/m above every skin corner
    double dc_resistance = 0;              // ohm/m
    std::vector<double> skin_resistance;   // ohm/m
    std::vector<double> skin_corner;       // Hz, R_k / (2 pi L_k)
    double optical_permittivity = 0;       // eps at high frequency
    std::vector<double> debye_step;        // relative permittivity
    std::vector<double> debye_corner;      // Hz
};

struct LadderOptions {
    int sections = 3;
    double ladder_delay = 60e-12;
    int refine_iterations = 60;
    double fit_low = 1e7;
    double fit_high = 1e10;
    std::vector<double> skin_corners{3e7, 3e8, 3e9};
    std::vector<double> debye_corners{3e8, 3e9};
};

struct Ladder {
    std::string name;
    double length = 0;
    double line_impedance = 0;
    double line_delay = 0;
    int sections = 0;

    // Values are for one full section, and the end shunts take half
    double inductance = 0;
    double dc_resistance = 0;
    std::vector<double> skin_resistance;
    std::vector<double> skin_inductance;
    double capacitance = 0;
    std::vector<double> debye_resistance;
    std::vector<double> debye_capacitance;
};

LossFit fit_losses(const Stripline& line, const LadderOptions& options);

Ladder build_ladder(const Stripline& line, const LossFit& fit, double length,
                    const LadderOptions& options, const std::string& name);

// Adjusts L, C, the skin resistors, the Debye capacitors and the T line
// delay so the cascade's S21 matches the line in magnitude and phase
void refine_ladder(const Stripline& line, Ladder& ladder, double top_frequency, int iterations);

// Drops branches too small to matter; returns whether any went
bool prune_ladder(Ladder& ladder, double fraction);

Abcd ladder_abcd(const Ladder& ladder, double frequency);

// S21 of the T line and ladder between equal real port impedances
Complex ladder_s21(const Ladder& ladder, double frequency, double port_impedance = 50.0);

// Worst |S21| error in dB against the analytic line, from low to high
double ladder_error_db(const Stripline& line, const Ladder& ladder, double low, double high,
                       int points);

std::string ladder_netlist(const Ladder& ladder);

}  // namespace channel
