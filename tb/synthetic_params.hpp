// Synthetic block parameters with pulses built from chosen cursors
#pragma once
#include <array>
#include <string>
#include <vector>

#include "block_params.hpp"

namespace pohdri::logic_tb {

// Cursors at the summer output (V) of one CTLE code: h[0] is the main cursor, post[k-1] is h[k],
// pre is h[-1]
struct CodeCursors {
    double main = 0;
    std::vector<double> post;
    double pre = 0;
};

// The victim is sampled at this delay after launch, which sits on the pulse's grid
constexpr double synthetic_delay = 2.5e-9;

// A piecewise-linear pulse through the cursors, sampled every ui / 16
Sampled cursor_pulse(const CodeCursors& cursors, double ui);

// Linear DAC tables: entry m is m * step
std::vector<double> linear_table(std::size_t size, double step);

// Eight codes of one link from a cursor function, aggressors silent, 1.8 mV rms of front-end
// noise at every code
ChannelResponses synthetic_link(const std::string& name, bool short_mode,
                                const std::array<CodeCursors, 8>& codes, double ui);

// Cable-like and board-like links, coarse tables near the design targets, typical corner
BlockParams synthetic_params();

}  // namespace pohdri::logic_tb
