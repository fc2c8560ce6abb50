// Sampled pulse responses and their DFT
#include "dft.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <mutex>
#include <stdexcept>
#include <string>

namespace pohdri {

namespace {

// The FFTW planner keeps global state and is not thread-safe, so every plan
// is made and destroyed under this lock. Executing a plan needs no lock.
std::mutex planner;

void require_points(int points, const char* what) {
    if (points < 2 || points % 2 != 0)
        throw std::invalid_argument(std::string(what) + ": points must be even and at least 2");
}

void require_finite(const std::vector<double>& values, const char* what) {
    if (values.empty())
        throw std::invalid_argument(std::string(what) + ": no samples");
    for (double value : values)
        if (!std::isfinite(value))
            throw std::invalid_argument(std::string(what) + ": a sample is not a finite number");
}

void check_pulse(const SampledPulse& pulse, const char* what) {
    require_finite(pulse.samples, what);
    if (pulse.cursor < 0 || size_t(pulse.cursor) >= pulse.samples.size())
        throw std::invalid_argument(std::string(what) + ": cursor index outside the samples");
    if (!(pulse.samples[pulse.cursor] > 0))
        throw std::invalid_argument(std::string(what) + ": the main cursor is not positive");
}

}  // namespace

std::vector<complex> real_fft(const std::vector<double>& samples, int points) {
    require_points(points, "real_fft");
    if (samples.size() > size_t(points))
        throw std::invalid_argument("real_fft: more samples than points");

    std::vector<double> input(points, 0.0);
    std::copy(samples.begin(), samples.end(), input.begin());
    std::vector<complex> output(points / 2 + 1);
    fftw_plan plan;
    {
        std::lock_guard<std::mutex> lock(planner);
        plan = fftw_plan_dft_r2c_1d(points, input.data(), reinterpret_cast<fftw_complex*>(output.data()),
                                    FFTW_ESTIMATE);
    }
    if (!plan)
        throw std::runtime_error("real_fft: FFTW made no plan");
    fftw_execute(plan);
    {
        std::lock_guard<std::mutex> lock(planner);
        fftw_destroy_plan(plan);
    }
    return output;
}

std::vector<double> inverse_real_fft(const std::vector<complex>& bins, int points) {
    require_points(points, "inverse_real_fft");
    if (bins.size() != size_t(points / 2 + 1))
        throw std::invalid_argument("inverse_real_fft: expected points/2 + 1 bins");

    // c2r overwrites its input
    std::vector<complex> input = bins;
    std::vector<double> output(points);
    fftw_plan plan;
    {
        std::lock_guard<std::mutex> lock(planner);
        plan = fftw_plan_dft_c2r_1d(points, reinterpret_cast<fftw_complex*>(input.data()), output.data(),
                                    FFTW_ESTIMATE);
    }
    if (!plan)
        throw std::runtime_error("inverse_real_fft: FFTW made no plan");
    fftw_execute(plan);
    {
        std::lock_guard<std::mutex> lock(planner);
        fftw_destroy_plan(plan);
    }
    for (double& value : output)
        value /= points;
    return output;
}

SampledPulse sample_at_peak(const std::vector<double>& pulse, double step_s, double ui_s, double offset_ui) {
    require_finite(pulse, "sample_at_peak");
    if (!(step_s > 0) || !(ui_s >= 2 * step_s))
        throw std::invalid_argument("sample_at_peak: the UI must span at least two time steps");
    if (!(std::fabs(offset_ui) < 0.5))
        throw std::invalid_argument("sample_at_peak: phase offset must be within half a UI");

    if (pulse.size() < 2)
        throw std::invalid_argument("sample_at_peak: a single point is no pulse");
    const size_t peak = size_t(std::max_element(pulse.begin(), pulse.end()) - pulse.begin());
    if (!(pulse[peak] > 0))
        throw std::invalid_argument("sample_at_peak: the pulse has no positive peak");

    const double end_s = (pulse.size() - 1) * step_s;
    const double cursor_s = peak * step_s + offset_ui * ui_s;
    if (cursor_s < 0 || cursor_s > end_s)
        throw std::invalid_argument("sample_at_peak: the cursor phase falls outside the record");

    // A hair of slack keeps a sample that lands on the last grid point
    const double slack = 1e-9;
    const int first = -int(std::floor(cursor_s / ui_s + slack));
    const int last = int(std::floor((end_s - cursor_s) / ui_s + slack));

    SampledPulse sampled;
    sampled.cursor = -first;
    for (int k = first; k <= last; ++k) {
        double position = std::clamp((cursor_s + k * ui_s) / step_s, 0.0, double(pulse.size() - 1));
        size_t index = std::min(size_t(position), pulse.size() - 2);
        double fraction = position - index;
        sampled.samples.push_back(pulse[index] + fraction * (pulse[index + 1] - pulse[index]));
    }
    return sampled;
}

SampledPulse without_postcursors(const SampledPulse& pulse) {
    check_pulse(pulse, "without_postcursors");
    SampledPulse flattened = pulse;
    std::fill(flattened.samples.begin() + pulse.cursor + 1, flattened.samples.end(), 0.0);
    return flattened;
}

// The cursor goes to index 0 and the precursors wrap to the end, so a lone cursor has zero phase
std::vector<complex> pulse_spectrum(const SampledPulse& pulse, int points) {
    check_pulse(pulse, "pulse_spectrum");
    if (points % 4 != 0)
        throw std::invalid_argument("pulse_spectrum: points must be a multiple of 4 to hold half-Nyquist");
    if (pulse.samples.size() > size_t(points))
        throw std::invalid_argument("pulse_spectrum: more samples than points");

    std::vector<double> rotated(points, 0.0);
    const int count = int(pulse.samples.size());
    for (int i = 0; i < count; ++i)
        rotated[(i - pulse.cursor + points) % points] = pulse.samples[i];
    return real_fft(rotated, points);
}

double nyquist_over_half_db(const SampledPulse& pulse) {
    check_pulse(pulse, "nyquist_over_half_db");
    const int points = std::max(4, int((pulse.samples.size() + 3) / 4 * 4));
    std::vector<complex> bins = pulse_spectrum(pulse, points);

    double scale = 0;
    for (double value : pulse.samples)
        scale += std::fabs(value);
    const double half = std::abs(bins[points / 4]);
    const double nyquist = std::abs(bins[points / 2]);
    if (nyquist <= 1e-12 * scale)
        throw std::domain_error("nyquist_over_half_db: the sampled response has a null at Nyquist");
    if (half <= 1e-12 * scale)
        throw std::domain_error("nyquist_over_half_db: the sampled response has a null at half-Nyquist");
    return 20 * std::log10(half / nyquist);
}

}  // namespace pohdri
