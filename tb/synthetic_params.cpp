#include "synthetic_params.hpp"

#include <cmath>
#include <stdexcept>

namespace pohdri::logic_tb {

Sampled cursor_pulse(const CodeCursors& cursors, double ui) {
    const int per_ui = 16;
    Sampled pulse;
    pulse.t0 = 0;
    pulse.dt = ui / per_ui;

    // Cursor k sits at synthetic_delay + k ui, and the pulse is zero one UI beyond the outer cursors
    const double first_ui = synthetic_delay / ui;
    if (std::fabs(first_ui - std::round(first_ui)) > 1e-9 || first_ui < 3)
        throw std::logic_error("cursor_pulse: the delay must be a whole number of UI, three or more");
    const int main_index = static_cast<int>(std::round(first_ui));
    const int last = main_index + static_cast<int>(cursors.post.size()) + 1;
    std::vector<double> knots(static_cast<std::size_t>(last + 1), 0.0);
    knots[static_cast<std::size_t>(main_index - 1)] = cursors.pre;
    knots[static_cast<std::size_t>(main_index)] = cursors.main;
    for (std::size_t k = 0; k < cursors.post.size(); ++k)
        knots[static_cast<std::size_t>(main_index) + 1 + k] = cursors.post[k];

    for (int i = 0; i <= last * per_ui; ++i) {
        int knot = i / per_ui;
        double fraction = static_cast<double>(i % per_ui) / per_ui;
        double next = knot + 1 <= last ? knots[static_cast<std::size_t>(knot) + 1] : 0.0;
        pulse.value.push_back(knots[static_cast<std::size_t>(knot)] * (1 - fraction) + next * fraction);
    }
    return pulse;
}

std::vector<double> linear_table(std::size_t size, double step) {
    std::vector<double> table(size);
    for (std::size_t m = 0; m < size; ++m)
        table[m] = static_cast<double>(m) * step;
    return table;
}

ChannelResponses synthetic_link(const std::string& name, bool short_mode,
                                const std::array<CodeCursors, 8>& codes, double ui) {
    ChannelResponses link;
    link.channel = name;
    link.short_mode = short_mode;
    Sampled silent;
    silent.t0 = 0;
    silent.dt = ui / 16;
    silent.value.assign(2, 0.0);
    for (std::size_t code = 0; code < 8; ++code) {
        link.victim[code] = cursor_pulse(codes[code], ui);
        link.fext1[code] = silent;
        link.fext2[code] = silent;
    }
    link.noise.fill(1.8e-3);
    return link;
}

BlockParams synthetic_params() {
    BlockParams params;
    params.corner = "tt";
    params.vdd = 1.8;
    params.temp = 27;
    params.ui = 625e-12;

    // Cable, near the first lane's cursors at the summer output: at code 0 h1 is almost h0, and
    // each code of boost moves some of the post-cursors into the main cursor
    std::array<CodeCursors, 8> cable;
    for (int code = 0; code < 8; ++code) {
        double fall = 1.0 - 0.08 * code;
        cable[static_cast<std::size_t>(code)] = {0.200 * (1.0 + 0.04 * code),
                                                 {0.150 * fall, 0.086 * fall, 0.048 * fall, 0.025 * fall,
                                                  0.015 * fall, 0.010 * fall, 0.006 * fall},
                                                 0.015};
    }
    params.cable = synthetic_link("synthetic_cable", false, cable, params.ui);

    std::array<CodeCursors, 8> board;
    for (int code = 0; code < 8; ++code) {
        double fall = 1.0 - 0.08 * code;
        board[static_cast<std::size_t>(code)] = {0.300 * (1.0 + 0.02 * code),
                                                 {0.060 * fall, 0.015 * fall, 0.008 * fall},
                                                 0.010};
    }
    params.board_short = synthetic_link("synthetic_board", true, board, params.ui);

    // Crosstalk of a few mV from both aggressors
    const CodeCursors fext{0.004, {-0.003, 0.001}, -0.002};
    for (auto* link : {&params.cable, &params.board_short})
        for (std::size_t code = 0; code < 8; ++code) {
            link->fext1[code] = cursor_pulse(fext, params.ui);
            link->fext2[code] = cursor_pulse(fext, params.ui);
        }

    // Tap full scales 1.25 times the largest cursor each cancels
    params.tap1 = linear_table(32, 6.1e-3);
    params.tap2 = linear_table(16, 7.2e-3);
    params.tap3 = linear_table(16, 4.0e-3);
    params.tap1_short = linear_table(32, 6.1e-3);
    params.trim = linear_table(32, 2.6e-3);
    params.thr = linear_table(128, 3.2e-3);
    params.thr_short = linear_table(128, 3.2e-3);

    params.offset_data = 9e-3;
    params.offset_error = -14e-3;
    params.offset_error_short = -14e-3;
    params.tap1_settled = 0.98;
    params.tap2_settled = 0.98;
    params.tap3_settled = 0.98;
    // With the links' 1.8 mV, 2 mV rms at the slicers at every code, as the bench's limits assume
    params.slicer_noise = 0.87e-3;
    params.slicer_decision = 200e-12;
    params.clock_delay = 60e-12;
    params.aperture_delay = 20e-12;
    return params;
}

}  // namespace pohdri::logic_tb
