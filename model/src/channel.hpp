// Coupled RLGC channel models and their analytic S21
#pragma once

#include <complex>
#include <string>
#include <vector>

namespace pohdri {

// Per-unit-length data of one line, shared by the victim and both aggressor pairs.
// The two conductors of a pair are not coupled to each other, so the
// differential response equals the single-ended one of a conductor.
struct Channel {
    std::string path;
    double length_m = 0;
    double r_dc_ohm_per_m = 0;
    double r_skin_ohm_per_m_at_1ghz = 0;
    double l_h_per_m = 0;
    double c_f_per_m = 0;
    double tan_delta = 0;
    double mutual_l_h_per_m = 0;
    double mutual_c_f_per_m = 0;
    double ladder_delay_s = 0;
    int sections = 0;
};

Channel load_channel(const std::string& path);

// One .subckt with ports in1p in1n in2p in2n in3p in3n out1p out1n out2p out2n out3p out3n
// (pair 1 the victim, pairs 2 and 3 the aggressors, reference node 0)
std::string channel_subckt(const Channel& channel, const std::string& name);

// Line constants
double impedance_ohm(const Channel& channel);
double delay_s(const Channel& channel);       // at 1 GHz
double bulk_delay_s(const Channel& channel);  // high-frequency limit, held by the ladder and T line

using complex = std::complex<double>;

// Distributed line, exact, with skin effect and a wideband Debye dielectric whose
// capacitance and loss tangent at 1 GHz are those of the file
complex series_impedance(const Channel& channel, double f_hz);
complex shunt_admittance(const Channel& channel, double f_hz);
complex propagation(const Channel& channel, double f_hz);
complex analytic_s21(const Channel& channel, double f_hz, double r_source_ohm = 50.0,
                     double r_load_ohm = 50.0);
complex analytic_fext(const Channel& channel, double f_hz);

// Loss network of the ladder: r0 in series with parallel R-L branches, per metre
struct LossBranches {
    double r0_ohm_per_m = 0;
    std::vector<double> r_ohm_per_m;
    std::vector<double> corner_hz;
    double worst_error = 0;
};
LossBranches fit_loss_branches(const Channel& channel);
complex branch_impedance(const LossBranches& branches, double f_hz);

// Differential output for a single bit of amplitude volts_diff at the source
// (trapezoid with linear edges, 50 % width bit_s), sampled every step_s from t = 0
std::vector<double> analytic_pulse(const Channel& channel, double volts_diff, double delay_s,
                                   double bit_s, double edge_s, double step_s, int points);

}  // namespace pohdri
