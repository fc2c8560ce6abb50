// rxlane: block runs, hand-picked codes and the transistor lane at one corner
#include <sys/resource.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench_dft.hpp"
#include "channel.hpp"
#include "lane_codes.hpp"
#include "lane_deck.hpp"
#include "lane_run.hpp"
#include "lane_words.hpp"
#include "measure.hpp"
#include "prbs.hpp"
#include "waveform.hpp"

namespace fs = std::filesystem;
using namespace pohdri;

namespace {

constexpr double ui = 625e-12;
constexpr double bit_rate = 1.6e9;

// Lane length, to be revised from a timed 50 UI run at ss
constexpr int lane_ui = 360;
constexpr int lead_in_ui = 32;

// Captures start this long after the first pattern bit reaches the slicers, which covers the
// stage B latency and leaves the DFE a few bits to fill its taps
constexpr int skip_ui = 32;

// Block run: pulse launch and length after it
constexpr double pulse_launch = 5e-9;
constexpr int pulse_tail_ui = 32;

constexpr double threshold_step = 3.2e-3;

std::string environment(const char* name) {
    const char* value = std::getenv(name);
    if (value == nullptr || *value == '\0')
        throw std::runtime_error(std::string(name) + " is not set");
    return value;
}

std::string existing(const std::string& path) {
    if (!fs::exists(path))
        throw std::runtime_error("missing file " + path);
    return fs::absolute(path).lexically_normal().string();
}

double cpu_seconds() {
    double total = 0;
    for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
        rusage usage{};
        getrusage(who, &usage);
        total += usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
                 usage.ru_stime.tv_usec * 1e-6;
    }
    return total;
}

void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

struct BlockResults {
    Cursors cursors;
    TapSteps steps;
    double clock_delay = 0;
    double pad_delay = 0;
};

double first_after(const std::vector<double>& times, double t) {
    auto next = std::upper_bound(times.begin(), times.end(), t);
    if (next == times.end())
        throw std::runtime_error("no crossing after " + std::to_string(t * 1e9) + " ns");
    return *next;
}

BlockResults block_runs(LaneBench bench, const std::string& dir, double vdd) {
    bench.victim.bits = {1};
    bench.victim.start = pulse_launch;
    bench.aggressor1.bits.clear();
    bench.aggressor2.bits.clear();
    bench.codes = LaneCodes{};
    bench.clock_crossing = 0.3e-9;
    bench.stop = pulse_launch + pulse_tail_ui * ui;

    std::string steps = dir + "/steps.sp", steps_log = dir + "/steps.log";
    write_text(steps, step_deck(bench.header, bench.netlist));
    run_ngspice(steps, steps_log);

    std::string deck = dir + "/pulse.sp", log = dir + "/pulse.log", data = dir + "/pulse.dat";
    write_text(deck, pulse_deck(bench, data));
    run_ngspice(deck, log);

    BlockResults results;
    auto printed = printed_values(read_text(steps_log));
    for (const char* name : {"step_tap1", "step_tap2", "step_tap3"})
        if (printed.count(name) == 0)
            throw std::runtime_error(std::string("block run printed no ") + name);
    results.steps = {printed["step_tap1"], printed["step_tap2"], printed["step_tap3"]};
    for (double step : {results.steps.tap1, results.steps.tap2, results.steps.tap3})
        if (!(step > 0))
            throw std::runtime_error("a tap step is not positive (" + std::to_string(step * 1e3) +
                                     " mV); the summer's tap sign does not follow the block contract");

    Waveform wave = read_wrdata(data);
    double period = bench.clock_period;
    double baseline = mean_over(wave, "sum_e", pulse_launch - 2 * period, pulse_launch);
    Pulse pulse;
    pulse.launch = pulse_launch;
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        if (wave.time[i] < pulse_launch - ui)
            continue;
        pulse.time.push_back(wave.time[i]);
        pulse.value.push_back(wave.column("sum_e")[i] - baseline);
    }
    results.cursors = eye_centre(pulse, ui, 3, 8, 2e-12);

    Pulse pad;
    pad.launch = pulse_launch;
    pad.time = wave.time;
    pad.value = wave.column("pad");
    auto peak = std::max_element(pad.value.begin(), pad.value.end());
    results.pad_delay = pad.time[static_cast<std::size_t>(peak - pad.value.begin())] - pulse_launch;

    double clock = first_after(crossings(wave, "ckp", vdd / 2, +1), 3e-9);
    double buffered = first_after(crossings(wave, "ck_e", vdd / 2, +1), clock);
    results.clock_delay = buffered - clock;
    if (results.clock_delay > period / 2)
        std::fprintf(stderr, "rxlane: clock-buffer delay %.1f ps is over half a period\n", results.clock_delay * 1e12);
    return results;
}

int lane() {
    double start_cpu = cpu_seconds();
    std::string header = existing(environment("SIGNOFF_HEADER"));
    std::string netlist = existing(environment("SIGNOFF_NETLIST"));
    std::string dir = fs::absolute(environment("SIGNOFF_DIR")).lexically_normal().string();
    std::string corner = environment("SIGNOFF_CORNER");
    double vdd = std::stod(environment("SIGNOFF_VDD"));
    fs::create_directories(dir);

    LaneBench bench;
    bench.header = header;
    bench.netlist = netlist;
    bench.lane_file = existing("circuits/rx_lane.sp");
    bench.lane_text = read_text(bench.lane_file);
    bench.channel_name = "cable";
    bench.channel_text = channel_subckt(load_channel("model/channels/cable.chan"), "cable");

    BlockResults blocks = block_runs(bench, dir, vdd);
    const Cursors& cursors = blocks.cursors;
    std::fprintf(stderr, "rxlane: %s block runs: h-1 %.1f h0 %.1f h1 %.1f h2 %.1f h3 %.1f h4 %.1f mV at %.1f ps after launch\n",
                 corner.c_str(), cursors.at(-1) * 1e3, cursors.at(0) * 1e3, cursors.at(1) * 1e3, cursors.at(2) * 1e3,
                 cursors.at(3) * 1e3, cursors.at(4) * 1e3, cursors.delay * 1e12);
    std::fprintf(stderr, "rxlane: tap steps %.2f %.2f %.2f mV, clock-buffer delay %.1f ps, pad delay %.1f ps\n",
                 blocks.steps.tap1 * 1e3, blocks.steps.tap2 * 1e3, blocks.steps.tap3 * 1e3, blocks.clock_delay * 1e12,
                 blocks.pad_delay * 1e12);

    // Codes by hand until the logic trains them on the model: lowest CTLE code, taps zero-forced
    // from the pulse, error thresholds at h0, trims at zero
    auto cancel = [](double h, double step, int top) {
        return static_cast<int>(std::clamp<long>(std::lround(h / step), -top, top));
    };
    PhaseCodes phase{cancel(cursors.at(1), blocks.steps.tap1, 31), cancel(cursors.at(2), blocks.steps.tap2, 15),
                     cancel(cursors.at(3), blocks.steps.tap3, 15), cancel(cursors.at(0), threshold_step, 127), 0, 0};
    bench.codes.even = phase;
    bench.codes.odd = phase;
    std::fprintf(stderr, "rxlane: hand-picked codes (no trained logic yet): %s\n", describe(bench.codes).c_str());

    // Transmitters, each aggressor on a phase of its own
    double pattern_start = lead_in_ui * ui;
    bench.stop = lane_ui * ui;
    bench.victim.bits = prbs(7, lane_ui);
    bench.victim.start = pattern_start;
    bench.aggressor1.bits = prbs(9, lane_ui);
    bench.aggressor1.start = pattern_start + 0.37 * ui;
    bench.aggressor2.bits = prbs(11, lane_ui);
    bench.aggressor2.start = pattern_start + 0.71 * ui;

    // ck_e rises at the eye centre of the pattern's first bit
    bench.clock_crossing = pattern_start + cursors.delay - blocks.clock_delay;

    std::string deck = dir + "/lane.sp", log = dir + "/lane.log", data = dir + "/lane.dat";
    write_text(deck, lane_deck(bench, data));
    run_ngspice(deck, log);
    Waveform wave = read_wrdata(data);
    if (wave.time.back() < bench.stop * 0.999)
        throw std::runtime_error("lane run ended early at " + std::to_string(wave.time.back() * 1e9) + " ns");

    // Stage B captures on both edges of ck100, as the logic takes them
    StageB stage;
    stage.edge = 0;
    double first_capture = pattern_start + cursors.delay + skip_ui * ui;
    std::vector<double> captures;
    for (double t : crossings(wave, "ck100", vdd / 2, stage.edge))
        if (t > first_capture)
            captures.push_back(t);
    Streams streams = capture(wave, stage, captures, vdd, 0.25 * vdd);
    if (streams.marginal > 0)
        std::fprintf(stderr, "rxlane: %zu stage B samples within a quarter of vdd of the threshold\n", streams.marginal);

    // bde_k then bdo_k at every crossing, and the odd half has no offset (doc/deserialiser.rst)
    WordAlignment words = align_words(streams, bench.victim.bits, {0}, 100);
    const Alignment& alignment = words.alignment;
    std::fprintf(stderr, "rxlane: %zu captures, offset %d, %zu bits, %zu errors\n", captures.size(), alignment.offset,
                 alignment.bits, alignment.errors);

    // Summer eye at each phase's sampling instant over the compared bits
    auto bit_index = [&](double t) {
        double position = (t - pattern_start - cursors.delay) / ui;
        long k = std::lround(position);
        if (std::fabs(position - k) > 0.25)
            throw std::runtime_error("a sampling edge sits " + std::to_string(position - k) + " UI off the eye centre");
        return k;
    };
    long first_bit = alignment.offset;
    long last_bit = alignment.offset + static_cast<long>(alignment.bits) - 1;
    std::vector<double> samples;
    std::vector<int> bits;
    std::vector<EyePoint> eye_points;
    std::size_t trace = 0;
    for (const auto& phase : {std::pair<std::string, std::string>{"ck_e", "e"}, {"ck_o", "o"}}) {
        std::vector<double> instants;
        std::vector<int> phase_bits;
        for (double t : crossings(wave, phase.first, vdd / 2, +1)) {
            if (t < pattern_start)
                continue;
            long k = bit_index(t);
            if (k < first_bit || k > last_bit || t + ui > wave.time.back())
                continue;
            int bit = bench.victim.bits.at(static_cast<std::size_t>(k));
            double value = value_at(wave, "s" + phase.second + "p", t) - value_at(wave, "s" + phase.second + "n", t);
            samples.push_back(value);
            bits.push_back(bit);
            instants.push_back(t);
            phase_bits.push_back(bit);
        }
        auto points = eye_traces(wave, "s" + phase.second + "p", "s" + phase.second + "n", instants, phase_bits, ui,
                                 65, trace);
        trace += instants.size();
        eye_points.insert(eye_points.end(), points.begin(), points.end());
    }
    write_eye_csv(dir + "/eye.csv", eye_points);
    double eye = inner_eye(samples, bits);

    // Energy and pad mean over the compared span
    double t0 = pattern_start + cursors.delay + first_bit * ui;
    double t1 = pattern_start + cursors.delay + last_bit * ui;
    double current = mean_over(wave, "ilane", t0, t1);
    double pad_shift = blocks.pad_delay - cursors.delay;
    double pad_mean = mean_over(wave, "pad", t0 + pad_shift, t1 + pad_shift);

    double cpu = cpu_seconds() - start_cpu;
    figure("bits", static_cast<double>(alignment.bits));
    figure("errors", static_cast<double>(alignment.errors));
    figure("eye_summer_mv", eye * 1e3);
    figure("energy_pj_bit", energy_pj_per_bit(current, vdd, bit_rate));
    // magnitude, so a negative mean can't pass the row's lone max
    figure("pad_mean_mv", std::fabs(pad_mean) * 1e3);
    figure("align_offset", alignment.offset);
    figure("cpu_s", cpu);
    figure("cpu_s_per_bit", cpu / (lane_ui + (pulse_launch / ui + pulse_tail_ui)));
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::string command = argc == 2 ? argv[1] : "";
    if (command != "lane" && command != "dft") {
        std::fprintf(stderr, "usage: rxlane lane|dft\n");
        return 2;
    }
    try {
        if (command == "dft")
            return run_dft_bench();
        return lane();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "rxlane: %s\n", error.what());
        return 1;
    }
}
