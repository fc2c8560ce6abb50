// Bessel (Thomson) low-pass channel
#include "bessel.hpp"

#include "dft.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace pohdri {

namespace {

constexpr double pi = 3.14159265358979323846;

constexpr int largest_order = 50;

double slope_db(const BesselFilter& filter, double nyquist_hz) {
    return bessel_loss_db(filter, nyquist_hz) - bessel_loss_db(filter, nyquist_hz / 2);
}

}  // namespace

std::vector<double> reverse_bessel_coefficients(int order) {
    if (order < 1 || order > largest_order)
        throw std::invalid_argument("reverse_bessel_coefficients: order must be 1 to " +
                                    std::to_string(largest_order));

    // a(n) = 1, a(k - 1) = a(k) k (2n - k + 1) / (2 (n - k + 1))
    std::vector<double> a(order + 1);
    a[order] = 1.0;
    for (int k = order; k >= 1; --k)
        a[k - 1] = a[k] * k * (2.0 * order - k + 1) / (2.0 * (order - k + 1));
    return a;
}

BesselFilter bessel_for_slope(int order, double nyquist_hz, double slope) {
    if (!(nyquist_hz > 0) || !std::isfinite(nyquist_hz))
        throw std::invalid_argument("bessel_for_slope: Nyquist frequency must be positive");

    BesselFilter filter;
    filter.order = order;
    std::vector<double> a = reverse_bessel_coefficients(order);
    for (double value : a)
        filter.coefficients.push_back(value / a[0]);

    // The slope runs from 0 (a wide filter) to 20 n log10(2) (far beyond the corner)
    const double steepest = 20 * order * std::log10(2.0);
    if (!(slope > 0) || !(slope < steepest * 0.999))
        throw std::invalid_argument("bessel_for_slope: a slope of " + std::to_string(slope) +
                                    " dB is out of reach for this order");

    // Bisection on log omega, the slope falling as omega rises
    const double nyquist_rad = 2 * pi * nyquist_hz;
    double low = std::log(nyquist_rad * 1e-4), high = std::log(nyquist_rad * 1e4);
    filter.omega_rad_per_s = std::exp(low);
    if (!(slope_db(filter, nyquist_hz) > slope))
        throw std::runtime_error("bessel_for_slope: no bracket at the narrow end");
    filter.omega_rad_per_s = std::exp(high);
    if (!(slope_db(filter, nyquist_hz) < slope))
        throw std::runtime_error("bessel_for_slope: no bracket at the wide end");
    for (int round = 0; round < 200; ++round) {
        double middle = (low + high) / 2;
        filter.omega_rad_per_s = std::exp(middle);
        if (slope_db(filter, nyquist_hz) > slope)
            low = middle;
        else
            high = middle;
    }
    filter.omega_rad_per_s = std::exp((low + high) / 2);
    return filter;
}

complex bessel_response(const BesselFilter& filter, double f_hz) {
    if (filter.coefficients.size() != size_t(filter.order + 1) || !(filter.omega_rad_per_s > 0))
        throw std::invalid_argument("bessel_response: filter not set up");
    const complex x(0, 2 * pi * f_hz / filter.omega_rad_per_s);
    complex theta = 0;
    for (int k = filter.order; k >= 0; --k)
        theta = theta * x + filter.coefficients[k];
    return 1.0 / theta;
}

double bessel_loss_db(const BesselFilter& filter, double f_hz) {
    return -20 * std::log10(std::abs(bessel_response(filter, f_hz)));
}

std::vector<double> bessel_pulse(const BesselFilter& filter, double bit_s, double step_s, int points) {
    if (!(bit_s > 0) || !(step_s > 0) || bit_s < 2 * step_s)
        throw std::invalid_argument("bessel_pulse: the bit must span at least two time steps");
    if (points < 4 || points % 2 != 0)
        throw std::invalid_argument("bessel_pulse: points must be even and at least 4");

    auto sinc = [](double x) { return x == 0.0 ? 1.0 : std::sin(pi * x) / (pi * x); };
    const double df = 1.0 / (points * step_s);
    std::vector<complex> bins(points / 2 + 1);
    for (int k = 0; k <= points / 2; ++k) {
        double f = k * df;
        complex bit = bit_s * sinc(f * bit_s) * std::exp(complex(0, -pi * f * bit_s));
        bins[k] = bit * bessel_response(filter, f) / step_s;
    }
    bins[points / 2] = bins[points / 2].real();
    return inverse_real_fft(bins, points);
}

}  // namespace pohdri
