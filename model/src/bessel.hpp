// Bessel (Thomson) low-pass channel
#pragma once

#include <complex>
#include <vector>

namespace pohdri {

using complex = std::complex<double>;

// H(s) = theta(0) / theta(s / omega), theta the reverse Bessel polynomial of the
// order. Unit gain at DC and a group delay of 1 / omega at low frequency.
struct BesselFilter {
    int order = 0;
    double omega_rad_per_s = 0;
    std::vector<double> coefficients;  // theta's, lowest power first, divided by theta(0)
};

// (2n - k)! / (2^(n - k) k! (n - k)!) for k = 0 to n
std::vector<double> reverse_bessel_coefficients(int order);

// The filter whose loss at nyquist_hz exceeds its loss at nyquist_hz / 2 by slope_db
BesselFilter bessel_for_slope(int order, double nyquist_hz, double slope_db);

complex bessel_response(const BesselFilter& filter, double f_hz);
double bessel_loss_db(const BesselFilter& filter, double f_hz);

// Output for a rectangular bit of unit amplitude from t = 0 to bit_s, sampled
// every step_s from t = 0. The record is periodic, so it must outlast the response.
std::vector<double> bessel_pulse(const BesselFilter& filter, double bit_s, double step_s, int points);

}  // namespace pohdri
