// Sampled pulse responses and their DFT before and after post-cursor removal
#pragma once

#include <complex>
#include <vector>

namespace pohdri {

using complex = std::complex<double>;

// Real transforms through FFTW. The forward one returns bins 0 to N/2 of a
// sequence zero-padded to N points. The inverse one takes those bins, with the
// negative frequencies implied, and returns N points scaled by 1/N.
std::vector<complex> real_fft(const std::vector<double>& samples, int points);
std::vector<double> inverse_real_fft(const std::vector<complex>& bins, int points);

// One sample a UI, the main cursor at index cursor
struct SampledPulse {
    std::vector<double> samples;
    int cursor = 0;
};

// Cursor phase at the peak of the pulse on its own time grid, then one sample a
// UI either side (linear interpolation between grid points) as far as the record goes.
// offset_ui moves the sampling phase away from the peak.
SampledPulse sample_at_peak(const std::vector<double>& pulse, double step_s, double ui_s,
                            double offset_ui = 0.0);

// What a DFE with enough taps leaves: every post-cursor zero, precursors kept
SampledPulse without_postcursors(const SampledPulse& pulse);

// Bins 0 to points/2 of the sampled response. Bin k lies at k / (points UI),
// so half-Nyquist is bin points/4 and Nyquist is bin points/2.
std::vector<complex> pulse_spectrum(const SampledPulse& pulse, int points);

// 20 log10 |H(half-Nyquist)| / |H(Nyquist)| of the sampled response
double nyquist_over_half_db(const SampledPulse& pulse);

}  // namespace pohdri
