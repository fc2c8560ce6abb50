// DFT of sampled pulses, the Bessel channel and the dft bench, on known answers
#include "bench_dft.hpp"
#include "bessel.hpp"
#include "check.hpp"
#include "dft.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <random>
#include <string>
#include <unistd.h>
#include <vector>

using pohdri::complex;
using pohdri::SampledPulse;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ui_s = 625e-12;

SampledPulse taps(std::vector<double> samples, int cursor) {
    SampledPulse pulse;
    pulse.samples = std::move(samples);
    pulse.cursor = cursor;
    return pulse;
}

// h0 + h1 z^-1: |H|^2 is h0^2 + h1^2 at half-Nyquist and (h0 - h1)^2 at Nyquist
double two_tap_db(double h0, double h1) {
    return 10 * std::log10((h0 * h0 + h1 * h1) / ((h0 - h1) * (h0 - h1)));
}

void transforms() {
    std::mt19937 random(7);
    std::uniform_real_distribution<double> uniform(-1.0, 1.0);
    std::vector<double> x(24);
    for (double& value : x)
        value = uniform(random);

    const int points = 32;
    std::vector<complex> bins = pohdri::real_fft(x, points);
    check::expect(bins.size() == points / 2 + 1, "real_fft gives points/2 + 1 bins");
    double worst = 0;
    for (int k = 0; k <= points / 2; ++k) {
        complex sum = 0;
        for (size_t n = 0; n < x.size(); ++n)
            sum += x[n] * std::exp(complex(0, -2 * pi * k * double(n) / points));
        worst = std::max(worst, std::abs(bins[k] - sum));
    }
    check::near(worst, 0.0, 1e-12, "real_fft against the direct DFT sum");

    std::vector<double> back = pohdri::inverse_real_fft(bins, points);
    worst = 0;
    for (int n = 0; n < points; ++n)
        worst = std::max(worst, std::fabs(back[n] - (n < int(x.size()) ? x[n] : 0.0)));
    check::near(worst, 0.0, 1e-12, "inverse_real_fft undoes real_fft with 1/N");

    check::throws([&] { pohdri::real_fft(x, 16); }, "real_fft: more samples than points");
    check::throws([&] { pohdri::real_fft(x, 33); }, "real_fft: odd points");
    check::throws([&] { pohdri::inverse_real_fft(bins, 64); }, "inverse_real_fft: wrong bin count");
}

void known_spectra() {
    // Lone cursor: flat at its own value
    std::vector<complex> bins = pohdri::pulse_spectrum(taps({0.0, 0.0, 0.3, 0.0}, 2), 64);
    double spread = 0;
    for (const complex& bin : bins)
        spread = std::max(spread, std::abs(bin - 0.3));
    check::near(spread, 0.0, 1e-12, "single cursor: every bin equals the cursor");
    check::near(pohdri::nyquist_over_half_db(taps({0.0, 0.3, 0.0}, 1)), 0.0, 1e-9, "single cursor: 0 dB");

    // Two taps in closed form, then a doubled cursor and a swapped sign
    check::near(pohdri::nyquist_over_half_db(taps({1.0, 0.5}, 0)), two_tap_db(1.0, 0.5), 1e-9,
                "two taps 1, 0.5: closed form");
    check::near(two_tap_db(1.0, 0.5), 6.9897, 1e-4, "two taps 1, 0.5: 6.99 dB");
    check::near(pohdri::nyquist_over_half_db(taps({2.0, 0.5}, 0)), 2.7621, 1e-4, "cursor doubled: 2.76 dB");
    check::near(pohdri::nyquist_over_half_db(taps({1.0, -0.5}, 0)), -2.5527, 1e-4, "post-cursor sign swapped");

    // Three taps: |a - jb - c|^2 = (a - c)^2 + b^2 against (a - b + c)^2
    const double a = 0.8, b = 0.3, c = 0.1;
    double three = 10 * std::log10(((a - c) * (a - c) + b * b) / ((a - b + c) * (a - b + c)));
    check::near(pohdri::nyquist_over_half_db(taps({a, b, c}, 0)), three, 1e-9, "three taps: closed form");

    // Post-cursors go, the precursor stays: |1 + 0.1j|^2 / |1 - 0.1|^2
    SampledPulse flat = pohdri::without_postcursors(taps({0.1, 1.0, 0.5, 0.25}, 1));
    check::expect(flat.samples == std::vector<double>({0.1, 1.0, 0.0, 0.0}) && flat.cursor == 1,
                  "without_postcursors keeps the precursor and the cursor only");
    check::near(pohdri::nyquist_over_half_db(flat), 10 * std::log10(1.01 / 0.81), 1e-9,
                "precursor left after removal: 0.96 dB");
}

// Rises over one UI and falls over two after a UI of nothing, so the first
// post-cursor is half the cursor
double triangle_at(double t_s) {
    double u = t_s / ui_s - 1;
    return u < 0 ? 0.0 : u < 1 ? u : u < 3 ? (3 - u) / 2 : 0.0;
}

std::vector<double> triangle(double step_s, bool reversed) {
    std::vector<double> pulse;
    for (int i = 0; i * step_s <= 6 * ui_s; ++i)
        pulse.push_back(triangle_at(i * step_s));
    if (reversed)
        std::reverse(pulse.begin(), pulse.end());
    return pulse;
}

void sampling() {
    const double step_s = ui_s / 16;
    SampledPulse forward = pohdri::sample_at_peak(triangle(step_s, false), step_s, ui_s);
    check::expect(forward.cursor == 2 && forward.samples.size() == 7, "triangle: cursor 2 of 7 samples");
    check::near(forward.samples[forward.cursor], 1.0, 1e-12, "triangle: cursor");
    check::near(forward.samples[forward.cursor - 1], 0.0, 1e-12, "triangle: no precursor");
    check::near(forward.samples[forward.cursor + 1], 0.5, 1e-12, "triangle: post-cursor 0.5");
    check::near(pohdri::nyquist_over_half_db(pohdri::without_postcursors(forward)), 0.0, 1e-9,
                "triangle: flat after removal");

    // The same pulse backwards has its slow edge ahead of the peak
    SampledPulse backward = pohdri::sample_at_peak(triangle(step_s, true), step_s, ui_s);
    check::near(backward.samples[backward.cursor - 1], 0.5, 1e-12, "reversed triangle: precursor 0.5");
    check::near(backward.samples[backward.cursor + 1], 0.0, 1e-12, "reversed triangle: no post-cursor");
    check::near(pohdri::nyquist_over_half_db(pohdri::without_postcursors(backward)), two_tap_db(1.0, 0.5), 1e-9,
                "reversed triangle: precursor survives removal");

    // A quarter UI late on the falling edge, and a grid that does not divide the UI
    SampledPulse late = pohdri::sample_at_peak(triangle(step_s, false), step_s, ui_s, 0.25);
    check::near(late.samples[late.cursor], 0.875, 1e-12, "quarter UI late: cursor");
    check::near(late.samples[late.cursor - 1], 0.25, 1e-12, "quarter UI late: precursor");
    const double odd_step = ui_s / 10.3;
    std::vector<double> odd_pulse = triangle(odd_step, false);
    SampledPulse odd = pohdri::sample_at_peak(odd_pulse, odd_step, ui_s);
    const double odd_peak_s = 21 * odd_step;
    check::expect(odd_pulse[21] > odd_pulse[20] && odd_pulse[21] > odd_pulse[22], "10.3 points a UI: peak at 21");
    check::near(odd.samples[odd.cursor + 1], triangle_at(odd_peak_s + ui_s), 1e-12,
                "10.3 points a UI: interpolated post-cursor");

    // Two bumps in either order: the taller one is the cursor
    for (bool taller_first : {true, false}) {
        std::vector<double> bumps(6 * 16, 0.0);
        bumps[taller_first ? 20 : 60] = 1.0;
        bumps[taller_first ? 60 : 20] = 0.6;
        SampledPulse sampled = pohdri::sample_at_peak(bumps, step_s, ui_s);
        std::string order = taller_first ? "taller first" : "taller second";
        check::near(sampled.samples[sampled.cursor], 1.0, 1e-12, "two bumps, " + order + ": cursor");
        check::expect(sampled.cursor == (taller_first ? 1 : 3), "two bumps, " + order + ": cursor index");
    }

    // Bad input
    const double nan = std::numeric_limits<double>::quiet_NaN();
    std::vector<double> garbled = triangle(step_s, false);
    garbled[20] = nan;
    check::throws([&] { pohdri::sample_at_peak({}, step_s, ui_s); }, "sample_at_peak: empty pulse");
    check::throws([&] { pohdri::sample_at_peak(garbled, step_s, ui_s); }, "sample_at_peak: NaN in the pulse");
    std::vector<double> negative = triangle(step_s, false);
    for (double& value : negative)
        value = -value;
    check::throws([&] { pohdri::sample_at_peak(negative, step_s, ui_s); }, "sample_at_peak: inverted pulse");
    check::throws([&] { pohdri::sample_at_peak(triangle(step_s, false), ui_s, ui_s); },
                  "sample_at_peak: a UI of one step");
    check::throws([&] { pohdri::sample_at_peak(triangle(step_s, false), step_s, ui_s, 0.5); },
                  "sample_at_peak: offset of half a UI");

    check::throws([&] { pohdri::nyquist_over_half_db(taps({}, 0)); }, "no samples");
    check::throws([&] { pohdri::nyquist_over_half_db(taps({1.0, nan}, 0)); }, "NaN sample");
    check::throws([&] { pohdri::nyquist_over_half_db(taps({1.0, 0.5}, 2)); }, "cursor beyond the samples");
    check::throws([&] { pohdri::nyquist_over_half_db(taps({1.0, 0.5}, -1)); }, "negative cursor index");
    check::throws([&] { pohdri::nyquist_over_half_db(taps({-1.0, 0.5}, 0)); }, "negative cursor");
    check::throws([&] { pohdri::nyquist_over_half_db(taps({1.0, 1.0}, 0)); }, "null at Nyquist");
    check::throws([&] { pohdri::pulse_spectrum(taps({1.0}, 0), 30); }, "DFT size not a multiple of 4");
}

void bessel() {
    check::expect(pohdri::reverse_bessel_coefficients(3) == std::vector<double>({15, 15, 6, 1}),
                  "theta 3: 15 15 6 1");
    check::expect(pohdri::reverse_bessel_coefficients(4) == std::vector<double>({105, 105, 45, 10, 1}),
                  "theta 4: 105 105 45 10 1");
    double a0 = pohdri::reverse_bessel_coefficients(25)[0];
    double expected = std::exp(std::lgamma(51.0) - 25 * std::log(2.0) - std::lgamma(26.0));
    check::near(a0 / expected, 1.0, 1e-12, "theta 25: 50! / (2^25 25!)");

    const double nyquist_hz = 1 / (2 * ui_s);
    pohdri::BesselFilter filter = pohdri::bessel_for_slope(25, nyquist_hz, 28.0);
    check::near(pohdri::bessel_loss_db(filter, nyquist_hz) - pohdri::bessel_loss_db(filter, nyquist_hz / 2), 28.0,
                1e-6, "order 25: 28 dB more loss at Nyquist than at half-Nyquist");
    check::near(pohdri::bessel_loss_db(filter, 0.0), 0.0, 1e-12, "order 25: unit gain at DC");
    const double f = 1e3;
    double delay_s = -std::arg(pohdri::bessel_response(filter, f)) / (2 * pi * f);
    check::near(delay_s * filter.omega_rad_per_s, 1.0, 1e-6, "order 25: group delay 1 / omega");

    // First order is an RC with tau = 1 / omega
    pohdri::BesselFilter rc;
    rc.order = 1;
    rc.coefficients = {1.0, 1.0};
    const double tau_s = 0.3 * ui_s, step_s = ui_s / 64;
    rc.omega_rad_per_s = 1 / tau_s;
    std::vector<double> pulse = pohdri::bessel_pulse(rc, ui_s, step_s, 64 * 64);
    double worst = 0;
    for (size_t i = 0; i < 8 * 64; ++i) {
        double t = i * step_s;
        double exact = t <= ui_s ? 1 - std::exp(-t / tau_s)
                                 : (1 - std::exp(-ui_s / tau_s)) * std::exp(-(t - ui_s) / tau_s);
        worst = std::max(worst, std::fabs(pulse[i] - exact));
    }
    // The kinks at the bit edges alias in the periodic record, which leaves about 0.005
    check::near(worst, 0.0, 0.01, "first order: pulse against the RC closed form");

    // The figure depends on the UI only through the filter, which scales with it
    auto flat = [](double ui) {
        pohdri::BesselFilter scaled = pohdri::bessel_for_slope(25, 1 / (2 * ui), 28.0);
        std::vector<double> bit = pohdri::bessel_pulse(scaled, ui, ui / 32, 256 * 32);
        return pohdri::nyquist_over_half_db(pohdri::without_postcursors(pohdri::sample_at_peak(bit, ui / 32, ui)));
    };
    check::near(flat(625e-12) - flat(80e-12), 0.0, 1e-6, "flattened figure at 1.6 and 12.5 Gb/s");

    // Sampled at its centre, the nearly symmetric pulse folds an equal image onto Nyquist in
    // phase (6.02 dB up), and the one-UI bit adds its own sinc slope (3.01 dB)
    std::vector<double> bit = pohdri::bessel_pulse(filter, ui_s, ui_s / 64, 256 * 64);
    double sinc_db = 20 * std::log10((std::sin(pi / 4) / (pi / 4)) / (2 / pi));
    check::near(pohdri::nyquist_over_half_db(pohdri::sample_at_peak(bit, ui_s / 64, ui_s)),
                28.0 + sinc_db - 20 * std::log10(2.0), 0.05, "order 25 sampled at the peak: 24.99 dB");

    check::throws([] { pohdri::reverse_bessel_coefficients(0); }, "order 0");
    check::throws([] { pohdri::reverse_bessel_coefficients(51); }, "order 51");
    check::throws([&] { pohdri::bessel_for_slope(25, nyquist_hz, 0.0); }, "slope 0 dB");
    check::throws([&] { pohdri::bessel_for_slope(2, nyquist_hz, 28.0); }, "28 dB beyond a second order");
    check::throws([&] { pohdri::bessel_for_slope(25, 0.0, 28.0); }, "Nyquist at 0 Hz");
    check::throws([&] { pohdri::bessel_pulse(filter, ui_s, ui_s, 64); }, "bit of one step");
}

int count_lines(const std::string& path, std::string& header) {
    std::ifstream file(path);
    std::string line;
    int lines = 0;
    while (std::getline(file, line)) {
        if (lines == 0)
            header = line;
        ++lines;
    }
    return lines;
}

void bench() {
    char folder[] = "/tmp/pohdri_dft_test_XXXXXX";
    check::expect(mkdtemp(folder) != nullptr, "temporary folder");
    const std::string base = folder;

    check::expect(pohdri::run_dft_bench(base) == 0, "bench runs");
    std::string header;
    int lines = count_lines(base + "/dft.csv", header);
    check::expect(lines == 514, "dft.csv: header and 513 bins");
    check::expect(header == "frequency_over_baud,frequency_hz,bessel_before_db,bessel_after_db,"
                            "cable_before_db,cable_after_db,board_before_db,board_after_db",
                  "dft.csv: header");

    check::expect(pohdri::run_dft_bench(base + "/absent") != 0, "bench: missing output folder fails");
    unsetenv("SIGNOFF_DIR");
    check::expect(pohdri::run_dft_bench() != 0, "bench: SIGNOFF_DIR unset fails");

    // From a folder without the channel files, then with a garbled one
    char here[4096];
    check::expect(getcwd(here, sizeof here) != nullptr, "working folder");
    check::expect(chdir(folder) == 0, "into the temporary folder");
    check::expect(pohdri::run_dft_bench(base) != 0, "bench: missing channel file fails");
    std::filesystem::create_directories("model/channels");
    std::filesystem::copy_file(std::string(here) + "/model/channels/board.chan", "model/channels/board.chan");
    std::ofstream("model/channels/cable.chan") << "length_m = 1.5x\n";
    check::expect(pohdri::run_dft_bench(base) != 0, "bench: garbled channel file fails");
    check::expect(chdir(here) == 0, "back to the project");
    std::filesystem::remove_all(base);
}

}  // namespace

int main() {
    try {
        transforms();
        known_spectra();
        sampling();
        bessel();
        bench();
    } catch (const std::exception& error) {
        check::expect(false, std::string("dft run: ") + error.what());
    }
    return check::finish("test_dft");
}
