#include "lane_codes.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace pohdri {

double pulse_value(const Pulse& pulse, double t) {
    const auto& time = pulse.time;
    if (time.size() < 2 || time.size() != pulse.value.size())
        throw std::runtime_error("pulse: needs at least two points of time and value");
    if (t < time.front() || t > time.back())
        throw std::out_of_range("pulse: time " + std::to_string(t) + " s is outside the run");

    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end())
        return pulse.value.back();
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    double t0 = time[i - 1], t1 = time[i];
    double fraction = t1 > t0 ? (t - t0) / (t1 - t0) : 0.0;
    return pulse.value[i - 1] + fraction * (pulse.value[i] - pulse.value[i - 1]);
}

Cursors sample_cursors(const Pulse& pulse, double delay, double ui, int pre, int post) {
    Cursors cursors;
    cursors.delay = delay;
    cursors.pre = pre;
    for (int k = -pre; k <= post; ++k)
        cursors.h.push_back(pulse_value(pulse, pulse.launch + delay + k * ui));
    return cursors;
}

Cursors eye_centre(const Pulse& pulse, double ui, int taps, int post, double step) {
    if (!(step > 0) || !(ui > 0))
        throw std::invalid_argument("eye_centre: step and ui must be positive");

    auto peak = std::max_element(pulse.value.begin(), pulse.value.end());
    double peak_time = pulse.time.at(static_cast<std::size_t>(peak - pulse.value.begin()));
    if (*peak <= 0)
        throw std::runtime_error("eye_centre: the pulse never rises above its baseline");
    if (peak_time + (post + 0.5) * ui > pulse.time.back())
        throw std::runtime_error("eye_centre: the run ends before the pulse's last post-cursor");

    // Every cursor the DFE leaves alone counts against the eye
    Cursors best;
    double best_opening = -1e9;
    int count = static_cast<int>(std::floor(ui / step));
    for (int i = 0; i <= count; ++i) {
        double delay = peak_time - pulse.launch - 0.5 * ui + i * step;
        Cursors trial = sample_cursors(pulse, delay, ui, 1, post);
        double opening = trial.at(0) - std::fabs(trial.at(-1));
        for (int k = taps + 1; k <= post; ++k)
            opening -= std::fabs(trial.at(k));
        if (opening > best_opening) {
            best_opening = opening;
            best = trial;
        }
    }
    return best;
}

std::vector<int> sign_magnitude(int code, int magnitude_bits) {
    int magnitude = std::abs(code);
    if (magnitude >= (1 << magnitude_bits))
        throw std::out_of_range("sign_magnitude: " + std::to_string(code) + " needs more than " +
                                std::to_string(magnitude_bits) + " bits");
    std::vector<int> bits{code < 0 ? 1 : 0};
    for (int b = magnitude_bits - 1; b >= 0; --b)
        bits.push_back((magnitude >> b) & 1);
    return bits;
}

int signed_code(unsigned word, int magnitude_bits) {
    if (magnitude_bits < 1 || magnitude_bits > 15 || (word >> (magnitude_bits + 1)) != 0)
        throw std::out_of_range("signed_code: word " + std::to_string(word) + " is wider than sign and " +
                                std::to_string(magnitude_bits) + " bits");
    int magnitude = static_cast<int>(word & ((1u << magnitude_bits) - 1));
    return (word >> magnitude_bits) & 1 ? -magnitude : magnitude;
}

std::string describe(const LaneCodes& codes) {
    std::ostringstream text;
    text << "boost " << codes.boost;
    for (const auto& [name, phase] : {std::pair<const char*, const PhaseCodes&>{"even", codes.even}, {"odd", codes.odd}})
        text << ", " << name << " tap1 " << phase.tap1 << " tap2 " << phase.tap2 << " tap3 " << phase.tap3
             << " threshold " << phase.threshold << " trims " << phase.trim_data << " " << phase.trim_error;
    text << ", short " << codes.short_mode << ", cal " << codes.cal;
    return text.str();
}

}  // namespace pohdri
