// Unit tests of the noise referral and the slicer's window noise
#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "block_params.hpp"
#include "block_runs.hpp"
#include "check.hpp"
#include "noise.hpp"
#include "stat_eye.hpp"
#include "synthetic_params.hpp"

using namespace pohdri;

namespace {

constexpr double pi = 3.14159265358979323846;

std::string scratch(const std::string& name, const std::string& text) {
    std::string path = "build/tests/noise_" + name;
    std::ofstream file(path);
    file << text;
    return path;
}

// The pulse decks' ac grid: 10 MHz steps from 10 MHz to 6 GHz
template <typename Transfer>
Spectrum on_grid(Transfer transfer) {
    Spectrum spectrum;
    for (int k = 1; k <= 600; ++k) {
        double f = k * 10e6;
        spectrum.frequency.push_back(f);
        spectrum.value.push_back(transfer(f));
    }
    return spectrum;
}

void test_flat_gain() {
    auto unity = on_grid([](double) { return std::complex<double>(1, 0); });
    auto doubled = on_grid([](double f) { return std::polar(2.0, -2 * pi * f * 300e-12); });
    check::near(referred_noise(unity, 2e-3, 1.6e9), 2e-3, 1e-9, "unit gain passes the 2 mV");
    check::near(referred_noise(doubled, 2e-3, 1.6e9), 4e-3, 1e-9, "a flat gain of 2 doubles the rms, whatever the phase");
    check::near(referred_noise(doubled, 2e-3, 1.605e9), 4e-3, 1e-9, "and so off the grid's points");
}

void test_single_pole() {
    for (double gain : {1.7, 2.5})
        for (double pole : {0.4e9, 1.1e9})
            for (double bandwidth : {1.6e9, 1.234e9}) {
                auto transfer = on_grid([&](double f) { return gain / std::complex<double>(1, f / pole); });
                double want = gain * 2e-3 * std::sqrt(pole * std::atan(bandwidth / pole) / bandwidth);
                std::ostringstream what;
                what << "single pole, gain " << gain << ", pole " << pole * 1e-9 << " GHz, bandwidth "
                     << bandwidth * 1e-9 << " GHz";
                check::near(referred_noise(transfer, 2e-3, bandwidth) / want, 1, 1e-3, what.str());
            }

    // The roll-off must be charged: a pole at half the bandwidth keeps well under the flat gain
    auto rolled = on_grid([](double f) { return 2.0 / std::complex<double>(1, f / 0.8e9); });
    check::expect(referred_noise(rolled, 2e-3, 1.6e9) < 0.8 * 4e-3, "a pole inside the bandwidth lowers the rms");
}

void test_refused_transfer() {
    auto flat = on_grid([](double) { return std::complex<double>(1, 0); });
    check::throws([&] { referred_noise(flat, 2e-3, 7e9); }, "a grid that ends below the bandwidth");
    Spectrum late = flat;
    late.frequency.erase(late.frequency.begin(), late.frequency.begin() + 200);
    late.value.erase(late.value.begin(), late.value.begin() + 200);
    check::throws([&] { referred_noise(late, 2e-3, 1.6e9); }, "a grid that starts far above 0 Hz");
    auto silent = on_grid([](double) { return std::complex<double>(0, 0); });
    check::throws([&] { referred_noise(silent, 2e-3, 1.6e9); }, "a zero transfer");
    Spectrum broken = flat;
    broken.value[10] = {std::nan(""), 0};
    check::throws([&] { referred_noise(broken, 2e-3, 1.6e9); }, "a transfer that is not finite");
    Spectrum falling = flat;
    std::swap(falling.frequency[3], falling.frequency[4]);
    check::throws([&] { referred_noise(falling, 2e-3, 1.6e9); }, "frequencies that do not rise");
    check::throws([&] { referred_noise(Spectrum{}, 2e-3, 1.6e9); }, "an empty transfer");

    // The tables as the pulse decks write them
    check::throws([] { read_spectrum("build/tests/noise_no_such_table.dat"); }, "a missing ac table");
    check::throws([] { read_spectrum(scratch("empty.dat", "")); }, "an empty ac table");
    check::throws([] { read_spectrum(scratch("header.dat", "frequency nr ni\n")); }, "an ac table with no rows");
    check::throws([] { read_spectrum(scratch("garbled.dat", "frequency nr ni\n1e7 1.5 0\n2e7 1.5x 0\n3e7 1.5 0\n")); },
                  "a garbled ac table");
    check::throws([] { read_spectrum(scratch("ragged.dat", "frequency nr ni\n1e7 1.5 0\n2e7 1.5\n3e7 1.5 0\n")); },
                  "a ragged ac table");
    std::ostringstream rows;
    rows << "frequency nr ni\n";
    for (int k = 1; k <= 30; ++k)
        rows << k * 1e5 << (k % 3 == 0 ? " 0 2\n" : k % 3 == 1 ? " 2 0\n" : " -2 0\n");
    Spectrum good = read_spectrum(scratch("good.dat", rows.str()));
    check::near(referred_noise(good, 2e-3, 2e6), 4e-3, 1e-12, "a good table reads and refers");
}

std::string noise_table(double density, bool garble) {
    std::ostringstream text;
    text << "frequency inoise_spectrum\n";
    for (int k = 0; k <= 120; ++k) {
        text << 1e6 * std::pow(10.0, k / 20.0) << ' ';
        if (garble && k == 50)
            text << "1.8e-8x\n";
        else
            text << density << '\n';
    }
    return text.str();
}

void test_window() {
    // White 18 nV/sqrt(Hz) from 1 MHz to 1 THz through windows of 40 and 66 ps
    NoiseSpectrum white = read_noise_spectrum(scratch("white.dat", noise_table(18e-9, false)));
    for (double window : {40e-12, 66e-12})
        check::near(window_noise(white, window) / (18e-9 / std::sqrt(2 * window)), 1, 0.01,
                    "white density through a window of " + std::to_string(window * 1e12) + " ps");
    check::expect(window_noise(white, 40e-12) > 1.2 * window_noise(white, 66e-12), "a shorter window sees more");

    check::throws([] { read_noise_spectrum("build/tests/noise_no_such_spectrum.dat"); }, "a missing noise table");
    check::throws([] { read_noise_spectrum(scratch("spectrum_empty.dat", "")); }, "an empty noise table");
    check::throws([] { read_noise_spectrum(scratch("spectrum_garbled.dat", noise_table(18e-9, true))); },
                  "a garbled noise table");
    check::throws([] { read_noise_spectrum(scratch("spectrum_negative.dat", "frequency v\n1e6 1e-9\n1e7 -1e-9\n")); },
                  "a negative density");
    check::throws([] { read_noise_spectrum(scratch("spectrum_falling.dat", "frequency v\n1e7 1e-9\n1e6 1e-9\n")); },
                  "frequencies that fall");
    check::throws([&] { window_noise(white, 0); }, "a window of zero");
}

// A clock that rises at 0.5, 1.75 and 3 ns over 60 ps, and latch outputs that fall from vdd at
// 2 V/ns from fall_start after each edge
Waveform clocked_run(double fall_start, bool falls) {
    Waveform wave;
    std::vector<double>& ck = wave.columns["ck_e"];
    std::vector<double>& out = wave.columns["out_cm"];
    for (int i = 0; i <= 4000; ++i) {
        double t = i * 1e-12;
        wave.time.push_back(t);
        double clock = 0, output = 1.8;
        for (double edge : {0.5e-9, 1.75e-9, 3.0e-9}) {
            if (t >= edge - 30e-12 && t < edge + 0.6e-9)
                clock = std::min(1.8, 1.8 * (t - edge + 30e-12) / 60e-12);
            if (falls && t > edge + fall_start && t < edge + 0.6e-9)
                output = std::max(0.6, 1.8 - 2e9 * (t - edge - fall_start));
        }
        ck.push_back(clock);
        out.push_back(output);
    }
    return wave;
}

void test_integration_window() {
    // A fall of 0.7 V at 2 V/ns takes 350 ps from its start
    check::near(integration_window(clocked_run(20e-12, true), 1.8, 0.7, 625e-12), 370e-12, 0.5e-12,
                "window from the second edge to the fall through vdd less the threshold");
    check::near(integration_window(clocked_run(20e-12, true), 1.8, 0.35, 625e-12), 195e-12, 0.5e-12,
                "half the threshold, half the fall");
    check::throws([] { integration_window(clocked_run(20e-12, false), 1.8, 0.7, 625e-12); },
                  "outputs that never fall");
    check::throws([] { integration_window(clocked_run(400e-12, true), 1.8, 0.7, 625e-12); },
                  "a fall later than the limit");
    Waveform quiet = clocked_run(20e-12, true);
    quiet.columns["ck_e"].assign(quiet.time.size(), 0.0);
    check::throws([&] { integration_window(quiet, 1.8, 0.7, 625e-12); }, "a clock that never rises");
}

void test_total() {
    BlockParams p = synthetic::params();
    p.cable.noise.fill(3e-3);
    p.slicer_noise = 4e-3;
    check::near(slicer_sigma(p, Link::cable, 2), 5e-3, 1e-12, "3 and 4 mV add to 5 mV");
    p.cable.noise.fill(4e-3);
    p.slicer_noise = 3e-3;
    check::near(slicer_sigma(p, Link::cable, 2), 5e-3, 1e-12, "and 4 and 3 mV too");

    // Each link and code has its own figure
    p.cable.noise[5] = 12e-3;
    p.board_short.noise.fill(7e-3);
    check::near(slicer_sigma(p, Link::cable, 5), std::hypot(12e-3, 3e-3), 1e-12, "the code's own figure");
    check::near(slicer_sigma(p, Link::board_short, 5), std::hypot(7e-3, 3e-3), 1e-12, "the board hop's own figure");
    p.board_short.noise[1] = 0;
    check::throws([&] { slicer_sigma(p, Link::board_short, 1); }, "a code without a front-end figure");
    check::throws([&] { slicer_sigma(p, Link::cable, 8); }, "a code out of range");

    // The statistical eye takes the sum, not either part alone
    const double a = 200e-3;
    BlockParams split = synthetic::single_pulse({0, a}, 1);
    split.cable.noise.fill(6e-3);
    split.slicer_noise = 8e-3;
    BlockParams whole = split;
    whole.cable.noise.fill(10e-3);
    whole.slicer_noise = 0;
    Transmitters alone;
    alone.aggressors = false;
    EyeSettings settings;
    settings.points_per_ui = 256;
    Impairments quiet;
    quiet.jitter_rms = 0;
    double width_split = link_bathtub(split, Link::cable, LaneCodes{}, synthetic::peak, quiet, settings, alone).width_ui();
    double width_whole = link_bathtub(whole, Link::cable, LaneCodes{}, synthetic::peak, quiet, settings, alone).width_ui();
    check::near(width_split, width_whole, 1e-6, "the eye sees the root-sum-square");

    // A boosted code that lifts the noise narrows the eye although its pulse is the same
    LaneCodes boosted;
    boosted.boost = 6;
    whole.cable.noise[6] = 20e-3;
    double width_boosted = link_bathtub(whole, Link::cable, boosted, synthetic::peak, quiet, settings, alone).width_ui();
    check::expect(width_boosted < width_whole - 0.05, "the code's own noise narrows its eye");
}

void test_params_file() {
    BlockParams written = synthetic::params();
    for (std::size_t code = 0; code < 8; ++code) {
        written.cable.noise[code] = (3 + 0.25 * code) * 1e-3;
        written.board_short.noise[code] = (5 - 0.125 * code) * 1e-3;
    }
    written.slicer_noise = 0.9e-3;
    std::string path = "build/tests/noise_params.txt";
    write_params(path, written);
    BlockParams read = read_params(path);
    check::near(read.cable.noise[7], 4.75e-3, 1e-15, "the cable's figures read back");
    check::near(read.board_short.noise[2], 4.75e-3, 1e-15, "the board hop's figures read back");
    check::near(read.slicer_noise, 0.9e-3, 1e-15, "the slicer's figure reads back");

    // A file from before the referral is refused, and so is a negative figure
    std::ifstream file(path);
    std::string line, without_links, without_slicer, negative;
    while (std::getline(file, line)) {
        bool link_line = line.rfind("cable.noise ", 0) == 0 || line.rfind("board_short.noise ", 0) == 0;
        bool slicer_line = line.rfind("slicer_noise ", 0) == 0;
        if (!link_line)
            without_links += line + '\n';
        if (!slicer_line)
            without_slicer += line + '\n';
        negative += (slicer_line ? std::string("slicer_noise -1e-3") : line) + '\n';
    }
    check::throws([&] { read_params(scratch("params_no_links.txt", without_links)); }, "a file without the link figures");
    check::throws([&] { read_params(scratch("params_no_slicer.txt", without_slicer)); }, "a file without the slicer figure");
    check::throws([&] { read_params(scratch("params_negative.txt", negative)); }, "a negative slicer figure");
}

}  // namespace

int main() {
    test_flat_gain();
    test_single_pole();
    test_refused_transfer();
    test_window();
    test_integration_window();
    test_total();
    test_params_file();
    return check::finish("test_noise");
}
