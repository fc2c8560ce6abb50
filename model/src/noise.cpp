#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>

namespace pohdri {

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

double referred_noise(const Spectrum& transfer, double input_rms, double bandwidth) {
    const auto& f = transfer.frequency;
    if (!(bandwidth > 0) || !(input_rms >= 0))
        throw std::invalid_argument("referred_noise: bandwidth must be positive and the input rms not negative");
    if (f.size() < 2 || f.size() != transfer.value.size())
        throw std::invalid_argument("referred_noise: the transfer needs two points or more");
    for (std::size_t i = 0; i < f.size(); ++i) {
        if (!std::isfinite(f[i]) || !std::isfinite(std::norm(transfer.value[i])))
            throw std::invalid_argument("referred_noise: the transfer is not finite");
        if (i > 0 && !(f[i] > f[i - 1]))
            throw std::invalid_argument("referred_noise: the frequencies do not rise");
    }
    if (!(f.front() > 0) || f.front() > 0.1 * bandwidth || f.back() < bandwidth)
        throw std::invalid_argument("referred_noise: the transfer must start within a tenth of the bandwidth and reach it");

    // Flat below the first point, trapezoids up to the bandwidth
    double integral = std::norm(transfer.value[0]) * f[0];
    for (std::size_t i = 1; i < f.size() && f[i - 1] < bandwidth; ++i) {
        double low = std::norm(transfer.value[i - 1]);
        double high = std::norm(transfer.value[i]);
        double top = std::min(f[i], bandwidth);
        double at_top = low + (high - low) * (top - f[i - 1]) / (f[i] - f[i - 1]);
        integral += 0.5 * (low + at_top) * (top - f[i - 1]);
    }
    if (!(integral > 0))
        throw std::invalid_argument("referred_noise: the transfer is zero over the bandwidth");
    return input_rms * std::sqrt(integral / bandwidth);
}

NoiseSpectrum read_noise_spectrum(const std::string& path) {
    NoiseSpectrum spectrum;
    for (const auto& row : read_frequency_rows(path, 1)) {
        if (row[1] < 0)
            throw std::runtime_error("negative noise density in " + path + " at " + std::to_string(row[0]) + " Hz");
        if (!spectrum.frequency.empty() && !(row[0] > spectrum.frequency.back()))
            throw std::runtime_error("noise table " + path + " does not rise in frequency at " +
                                     std::to_string(row[0]) + " Hz");
        spectrum.frequency.push_back(row[0]);
        spectrum.density.push_back(row[1]);
    }
    return spectrum;
}

double window_noise(const NoiseSpectrum& spectrum, double window) {
    const auto& f = spectrum.frequency;
    if (!(window > 0) || f.size() < 2 || f.size() != spectrum.density.size())
        throw std::invalid_argument("window_noise: needs a positive window and two points or more");
    auto weighted = [&](double frequency, double density) {
        double x = pi * frequency * window;
        double sinc = x == 0 ? 1.0 : std::sin(x) / x;
        return density * density * sinc * sinc;
    };

    // The log grid of a .noise run is coarse against the sinc's nulls, so each interval is split
    // into 16 with the density interpolated linearly
    const int parts = 16;
    double integral = 0;
    for (std::size_t i = 1; i < f.size(); ++i) {
        if (!(f[i] > f[i - 1]) || !(f[i - 1] >= 0))
            throw std::invalid_argument("window_noise: the frequencies do not rise");
        double previous = weighted(f[i - 1], spectrum.density[i - 1]);
        for (int k = 1; k <= parts; ++k) {
            double share = static_cast<double>(k) / parts;
            double value = weighted(f[i - 1] + share * (f[i] - f[i - 1]),
                                    spectrum.density[i - 1] + share * (spectrum.density[i] - spectrum.density[i - 1]));
            integral += 0.5 * (previous + value) * (f[i] - f[i - 1]) / parts;
            previous = value;
        }
    }
    return std::sqrt(integral);
}

double integration_window(const Waveform& wave, double vdd, double threshold, double limit) {
    auto edges = crossings(wave, "ck_e", vdd / 2, +1);
    if (edges.size() < 2)
        throw std::runtime_error("integration window: fewer than two ck_e edges");
    auto falls = crossings(wave, "out_cm", vdd - threshold, -1);
    auto end = std::upper_bound(falls.begin(), falls.end(), edges[1]);
    if (end == falls.end() || *end > edges[1] + limit)
        throw std::runtime_error("integration window: the latch outputs did not fall by a threshold within " +
                                 std::to_string(limit * 1e12) + " ps of the clock edge");
    return *end - edges[1];
}

double slicer_sigma(const BlockParams& params, Link link, int boost) {
    if (boost < 0 || boost > 7)
        throw std::out_of_range("slicer_sigma: CTLE code " + std::to_string(boost));
    const ChannelResponses& responses = link == Link::cable ? params.cable : params.board_short;
    double front_end = responses.noise[static_cast<std::size_t>(boost)];
    if (!(front_end > 0) || !std::isfinite(front_end))
        throw std::invalid_argument("slicer_sigma: no front-end noise for CTLE code " + std::to_string(boost) +
                                    " on the " + (link == Link::cable ? "cable" : "board hop"));
    if (!(params.slicer_noise >= 0) || !std::isfinite(params.slicer_noise))
        throw std::invalid_argument("slicer_sigma: the slicer noise is negative or not finite");
    return std::hypot(front_end, params.slicer_noise);
}

}  // namespace pohdri
