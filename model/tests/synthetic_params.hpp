// Block parameters with known cursors for the model's tests
#pragma once
#include <vector>

#include "block_params.hpp"

namespace synthetic {

constexpr double ui = 625e-12;
constexpr double peak = 300e-12;
constexpr int points_per_ui = 16;

// Straight lines through h[k] at peak + k UI, k from -pre, with zero a UI beyond both ends, so
// every cursor reads back exactly at the peak's phase
inline pohdri::Sampled cursor_pulse(const std::vector<double>& h, int pre) {
    pohdri::Sampled pulse;
    pulse.dt = ui / points_per_ui;
    pulse.t0 = peak - (pre + 1) * ui;
    std::vector<double> knots{0.0};
    knots.insert(knots.end(), h.begin(), h.end());
    knots.push_back(0.0);
    for (std::size_t k = 0; k + 1 < knots.size(); ++k)
        for (int i = 0; i < points_per_ui; ++i)
            pulse.value.push_back(knots[k] + (knots[k + 1] - knots[k]) * i / points_per_ui);
    pulse.value.push_back(0.0);
    return pulse;
}

inline std::vector<double> steps(std::size_t count, double step) {
    std::vector<double> table;
    for (std::size_t k = 0; k < count; ++k)
        table.push_back(static_cast<double>(k) * step);
    return table;
}

// Front end of slope gain that clips at +-limit, tabled on 1 mV steps over +-1 V
inline pohdri::Compression clipping(double limit, double gain = 1.0) {
    pohdri::Compression table;
    table.first = -1.0;
    table.step = 1e-3;
    for (int i = 0; i <= 2000; ++i) {
        double linear = gain * (table.first + i * table.step);
        table.output.push_back(linear > limit ? limit : linear < -limit ? -limit : linear);
    }
    return table;
}

// Cable: h-1 15 mV, h0 rising with the CTLE code, a post-cursor tail the taps can cancel up to h3.
// Board hop in short mode: a tall h0 and a small h1. FEXT of a few mV on both.
inline pohdri::BlockParams params() {
    pohdri::BlockParams p;
    p.corner = "tt";
    p.vdd = 1.8;
    p.temp = 27;
    p.ui = ui;

    p.cable.channel = "cable";
    p.board_short.channel = "board";
    p.board_short.short_mode = true;
    for (std::size_t code = 0; code < 8; ++code) {
        double c = static_cast<double>(code);
        p.cable.victim[code] = cursor_pulse({15e-3, (120 + 10 * c) * 1e-3, (80 - 5 * c) * 1e-3, (35 - 3 * c) * 1e-3,
                                             (15 - c) * 1e-3, (6 - 0.5 * c) * 1e-3, 3e-3, 1.5e-3},
                                            1);
        p.cable.fext1[code] = cursor_pulse({1e-3, 3e-3, 2e-3, 1e-3}, 1);
        p.cable.fext2[code] = cursor_pulse({0.5e-3, 2e-3, 1.5e-3}, 1);
        p.board_short.victim[code] = cursor_pulse({8e-3, (250 + 5 * c) * 1e-3, 40e-3, 8e-3, 3e-3, 1e-3}, 1);
        p.board_short.fext1[code] = cursor_pulse({2e-3, 6e-3, 3e-3}, 1);
        p.board_short.fext2[code] = cursor_pulse({1e-3, 4e-3, 2e-3}, 1);
    }

    p.tap1 = steps(32, 4e-3);
    p.tap2 = steps(16, 3e-3);
    p.tap3 = steps(16, 2e-3);
    p.tap1_short = steps(32, 3e-3);
    p.trim = steps(32, 2.6e-3);
    p.thr = steps(128, 3.2e-3);
    p.thr_short = steps(128, 3.2e-3);
    p.offset_data = 5e-3;
    p.offset_error = -3e-3;
    p.offset_error_short = -3e-3;
    p.tap1_settled = 0.98;
    p.tap2_settled = 1.0;
    p.tap3_settled = 1.0;
    p.cable.noise.fill(2e-3);
    p.board_short.noise.fill(2e-3);
    p.slicer_noise = 0;
    p.slicer_decision = 150e-12;
    p.clock_delay = 200e-12;
    p.aperture_delay = 10e-12;
    return p;
}

// One pulse on every code and link, FEXT and offsets at zero, settled taps
inline pohdri::BlockParams single_pulse(const std::vector<double>& h, int pre) {
    pohdri::BlockParams p = params();
    for (auto* link : {&p.cable, &p.board_short})
        for (std::size_t code = 0; code < 8; ++code) {
            link->victim[code] = cursor_pulse(h, pre);
            link->fext1[code] = cursor_pulse({0.0}, 0);
            link->fext2[code] = cursor_pulse({0.0}, 0);
        }
    p.offset_data = 0;
    p.offset_error = 0;
    p.offset_error_short = 0;
    p.tap1_settled = p.tap2_settled = p.tap3_settled = 1.0;
    return p;
}

}  // namespace synthetic
