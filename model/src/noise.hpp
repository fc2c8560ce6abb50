// Noise at the slicers: the input noise carried through the front end, and the slicer's own
#pragma once
#include <string>
#include <vector>

#include "block_runs.hpp"
#include "link_model.hpp"
#include "waveform.hpp"

namespace pohdri {

// The specification's input noise, white at the pads from 0 to the noise bandwidth
constexpr double input_noise_rms = 2e-3;
constexpr double noise_bandwidth = 1.6e9;

// Rms at the summer output of a white input noise of input_rms over 0 to bandwidth, through the
// transfer |H(f)| from the pads: sqrt(input_rms^2 / bandwidth * integral of |H|^2 from 0 to
// bandwidth). |H|^2 is integrated by the trapezoidal rule, held at its lowest point down to 0 Hz
// and interpolated at the bandwidth. Throws on a grid that does not rise, starts above a tenth of
// the bandwidth or ends below it, and on a transfer that is zero or not finite.
double referred_noise(const Spectrum& transfer, double input_rms, double bandwidth);

// Input-referred noise spectrum of a .noise run, as wrdata writes it: frequency and density
// (V/sqrt(Hz)) a row
struct NoiseSpectrum {
    std::vector<double> frequency;
    std::vector<double> density;
};

// Read by read_frequency_rows, so it throws as that does, and also on a frequency that does not
// rise and a density that is negative
NoiseSpectrum read_noise_spectrum(const std::string& path);

// Rms of the noise that a sampler integrating over a window of length window sees: the integral
// of density^2 * sinc^2(f window) over the grid, where sinc(x) = sin(pi x) / (pi x), rooted. For a
// white density S on a grid that reaches far above 1 / window this is S / sqrt(2 window).
double window_noise(const NoiseSpectrum& spectrum, double window);

// A StrongARM's integration window in a clocked run: from the second rising crossing of ck_e at
// vdd/2 (the first follows no full precharge) to the first later fall of out_cm, the mean of its
// latch outputs, through vdd - threshold. Throws on fewer than two edges and on a fall that does
// not come within limit of the edge.
double integration_window(const Waveform& wave, double vdd, double threshold, double limit);

// Noise of one slicer at a CTLE code: the link's front-end noise at that code with the slicer's
// own, root-sum-square. Throws when the link has no front-end figure for the code.
double slicer_sigma(const BlockParams& params, Link link, int boost);

}  // namespace pohdri
