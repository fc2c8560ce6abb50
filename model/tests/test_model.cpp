// Unit tests of the bit-by-bit link model on pulses with known cursors
#include <bitset>
#include <cmath>
#include <cstdio>
#include <map>
#include <vector>

#include "check.hpp"
#include "link_model.hpp"
#include "synthetic_params.hpp"

using namespace pohdri;

namespace {

// Logic with fixed codes that counts the ones it sees and answers STATUS with LOCK after a set
// number of edges from start
class FakeLogic : public Logic {
public:
    LaneCodes held;
    long lock_after_edges = -1;
    long edges = 0;
    long start_edge = -1;
    long data_ones = 0, data_bits = 0, error_ones = 0, error_bits = 0;
    std::vector<StageBLines> seen;

    void set_reset(bool asserted) override { reset = asserted; }
    void set_bus(int address, std::uint16_t wdata, bool write, bool read) override {
        bus_address = address;
        if (write && address == reg::ctrl && (wdata & reg::ctrl_start))
            start_edge = edges;
        if (write && address == reg::ctrl)
            held.short_mode = (wdata & reg::ctrl_short) != 0;
        reading = read;
    }
    void edge(const StageBLines& lines) override {
        ++edges;
        data_ones += static_cast<long>(std::bitset<4>(lines.data_even).count() + std::bitset<4>(lines.data_odd).count());
        error_ones += static_cast<long>(std::bitset<4>(lines.error_even).count() + std::bitset<4>(lines.error_odd).count());
        data_bits += 8;
        error_bits += 8;
        if (seen.size() < 64)
            seen.push_back(lines);
    }
    std::uint16_t rdata() const override {
        if (!reading)
            return 0;
        bool locked = start_edge >= 0 && lock_after_edges >= 0 && edges - start_edge >= lock_after_edges;
        if (bus_address == reg::status)
            return locked ? static_cast<std::uint16_t>(reg::state_lock | (1u << 8)) : reg::state_adapt;
        if (bus_address == reg::words)
            return static_cast<std::uint16_t>(lock_after_edges / 2);
        if (bus_address == reg::margin)
            return static_cast<std::uint16_t>(-3);
        return 0;
    }
    std::uint16_t word() const override { return 0; }
    bool word_valid() const override { return false; }
    LaneCodes codes() const override { return held; }

private:
    bool reset = false;
    int bus_address = 0;
    bool reading = false;
};

Impairments quiet() {
    Impairments none;
    none.noise = false;
    none.jitter_rms = 0;
    none.overdrive = 0;
    return none;
}

Transmitters alone() {
    Transmitters sources;
    sources.aggressors = false;
    return sources;
}

// Summer samples after each word, both phases
std::vector<double> summer_samples(LinkModel& model, long words) {
    std::vector<double> samples;
    for (long w = 0; w < words; ++w) {
        model.run_words(1);
        samples.push_back(model.last_summer(false));
        samples.push_back(model.last_summer(true));
    }
    return samples;
}

double largest_magnitude(const std::vector<double>& samples) {
    double largest = 0;
    for (double v : samples)
        largest = std::max(largest, std::fabs(v));
    return largest;
}

double smallest_magnitude(const std::vector<double>& samples) {
    double smallest = 1e9;
    for (double v : samples)
        smallest = std::min(smallest, std::fabs(v));
    return smallest;
}

LaneCodes cancelling_codes() {
    // h1 50 mV = tap1 code 12.5 is off the grid, so the pulse uses 48, 18 and 8 mV
    LaneCodes codes;
    for (PhaseCodes* phase : {&codes.even, &codes.odd}) {
        phase->tap1 = 12;
        phase->tap2 = 6;
        phase->tap3 = 4;
    }
    return codes;
}

void test_cursors() {
    BlockParams p = synthetic::params();
    CursorSet set = sample_response(p.cable.victim[3], synthetic::peak, synthetic::ui);
    check::near(set.at(0), 150e-3, 1e-12, "h0 of code 3 at the peak");
    check::near(set.at(1), 65e-3, 1e-12, "h1 of code 3");
    check::near(set.at(-1), 15e-3, 1e-12, "h-1 of code 3");
    check::near(set.at(4), 4.5e-3, 1e-12, "h4 of code 3");
    check::near(set.at(-5), 0, 1e-15, "cursors beyond the pulse are zero");

    // Quarter of a UI early, on straight lines: h0 moves a quarter of the way to h-1, slope known
    CursorSet early = sample_response(p.cable.victim[0], synthetic::peak - 0.25 * synthetic::ui, synthetic::ui);
    check::near(early.at(0), 120e-3 - 0.25 * (120e-3 - 15e-3), 1e-12, "h0 a quarter UI early");
    check::near(early.slope_at(0), (120e-3 - 15e-3) / synthetic::ui, 1e-3 * 120e-3 / synthetic::ui, "slope of h0 early");
    check::near(early.slope_at(1), (80e-3 - 120e-3) / synthetic::ui, 1e-3 * 120e-3 / synthetic::ui, "slope of h1 early");

    Sampled empty;
    check::throws([&] { sample_response(empty, 0, synthetic::ui); }, "empty response refused");
    Sampled garbled = p.cable.victim[0];
    garbled.value[3] = std::nan("");
    check::throws([&] { sample_response(garbled, 0, synthetic::ui); }, "NaN in a response refused");
    BlockParams flat = p;
    flat.cable.victim[2].value.assign(flat.cable.victim[2].value.size(), 0.0);
    check::throws([&] { LinkModel(flat, Link::cable, synthetic::peak); }, "a victim pulse that never rises refused");
    BlockParams cut = p;
    cut.cable.victim[4].value.back() = 0.006 * 160e-3;
    check::throws([&] { LinkModel(cut, Link::cable, synthetic::peak); }, "a tail cut at 0.6 % of the peak refused");
    cut.cable.victim[4].value.back() = 0.004 * 160e-3;
    LinkModel kept(cut, Link::cable, synthetic::peak);
    check::expect(kept.words() == 0, "a tail ending at 0.4 % of the peak accepted");
    cut.cable.victim[4].value.front() = 0.006 * 160e-3;
    check::throws([&] { LinkModel(cut, Link::cable, synthetic::peak); }, "a record starting at 0.6 % of the peak refused");
    BlockParams long_mode = p;
    long_mode.board_short.short_mode = false;
    check::throws([&] { LinkModel(long_mode, Link::board_short, synthetic::peak); }, "board responses not in short mode refused");
    BlockParams percent = p;
    percent.tap1_settled = 98;
    check::throws([&] { LinkModel(percent, Link::cable, synthetic::peak); }, "settled share in percent refused");
    BlockParams overshoot = p;
    overshoot.tap2_settled = 1.003;
    LinkModel accepted(overshoot, Link::cable, synthetic::peak);
    check::expect(accepted.words() == 0, "settled share of 1.003 (a small overshoot) accepted");
    BlockParams short_table = p;
    short_table.tap3.pop_back();
    check::throws([&] { LinkModel(short_table, Link::cable, synthetic::peak); }, "short tap table refused");
}

void test_taps() {
    // Taps cancel h1..h3 exactly: every sample is +-h0
    BlockParams p = synthetic::single_pulse({0, 100e-3, 48e-3, 18e-3, 8e-3}, 1);
    LinkModel model(p, Link::cable, synthetic::peak, quiet(), alone());
    model.set_codes(cancelling_codes());
    auto samples = summer_samples(model, 500);
    check::near(largest_magnitude(samples), 100e-3, 1e-9, "cancelled taps leave +-h0 (largest)");
    check::near(smallest_magnitude(samples), 100e-3, 1e-9, "cancelled taps leave +-h0 (smallest)");
    check::expect(model.bit_errors() == 0 && model.bits_compared() == 8000, "no errors with the taps cancelling");

    // The wrong sign doubles the post-cursors instead: 100 - 2 (48 + 18 + 8) = -48 mV at worst
    LaneCodes wrong = cancelling_codes();
    for (PhaseCodes* phase : {&wrong.even, &wrong.odd}) {
        phase->tap1 = -phase->tap1;
        phase->tap2 = -phase->tap2;
        phase->tap3 = -phase->tap3;
    }
    LinkModel flipped(p, Link::cable, synthetic::peak, quiet(), alone());
    flipped.set_codes(wrong);
    auto flipped_samples = summer_samples(flipped, 500);
    check::near(largest_magnitude(flipped_samples), 248e-3, 1e-9, "negative taps add the post-cursors");
    check::expect(flipped.bit_errors() > 0, "negative taps make errors");

    // Tap 1 settled to 0.9: a tenth of its step stays on d(n-3), so |y| reaches h0 + 2 * 0.1 * tap1
    BlockParams slow = p;
    slow.tap1_settled = 0.9;
    LinkModel settling(slow, Link::cable, synthetic::peak, quiet(), alone());
    settling.set_codes(cancelling_codes());
    auto settling_samples = summer_samples(settling, 500);
    check::near(largest_magnitude(settling_samples), 100e-3 + 2 * 0.1 * 48e-3, 1e-9, "tap 1 residue at 90 % settled (largest)");
    check::near(smallest_magnitude(settling_samples), 100e-3 - 2 * 0.1 * 48e-3, 1e-9, "tap 1 residue at 90 % settled (smallest)");

    // Short mode: tap1 from its own table, taps 2 and 3 off whatever their codes
    LinkModel board(p, Link::board_short, synthetic::peak, quiet(), alone());
    LaneCodes short_codes = cancelling_codes();
    short_codes.short_mode = true;
    for (PhaseCodes* phase : {&short_codes.even, &short_codes.odd})
        phase->tap1 = 16;
    board.set_codes(short_codes);
    auto board_samples = summer_samples(board, 500);
    check::near(largest_magnitude(board_samples), 100e-3 + 18e-3 + 8e-3, 1e-9, "short mode: taps 2 and 3 off (largest)");
    check::near(smallest_magnitude(board_samples), 100e-3 - 18e-3 - 8e-3, 1e-9, "short mode: taps 2 and 3 off (smallest)");
}

void test_slicers() {
    BlockParams p = synthetic::single_pulse({0, 100e-3, 48e-3, 18e-3, 8e-3}, 1);
    p.offset_data = 5e-3;

    // In cal the slicers see their offsets and 2 mV of noise: ones when noise > trip
    auto cal_ones = [&](int trim, double injected) {
        Impairments noise = quiet();
        noise.noise = true;
        noise.overdrive = 20e-3;
        LinkModel model(p, Link::cable, synthetic::peak, noise, alone());
        FakeLogic logic;
        logic.held.cal = true;
        logic.held.even.trim_data = trim;
        logic.held.odd.trim_data = trim;
        model.attach(logic);
        model.inject_offset(Slicer::data_odd, injected);
        model.run_words(4000);
        return static_cast<double>(logic.data_ones) / static_cast<double>(logic.data_bits);
    };
    check::near(cal_ones(0, 0), 0.5 * std::erfc(2.5 / std::sqrt(2.0)), 0.002, "cal: 5 mV offset in 2 mV noise");
    // trim -2 is -5.2 mV on the trip point, sign bit 1 moving it down
    check::near(cal_ones(-2, 0), 0.5 * std::erfc(-0.1 / std::sqrt(2.0)), 0.01, "cal: trim -2 cancels the offset");
    check::near(cal_ones(2, 0), 0.5 * std::erfc(5.1 / std::sqrt(2.0)), 0.001, "cal: trim +2 adds to the offset");
    // -5.2 mV on the odd data slicer alone: the odd half flips to about half ones
    check::near(cal_ones(0, -5.2e-3), 0.25 * std::erfc(2.5 / std::sqrt(2.0)) + 0.25 * std::erfc(-0.1 / std::sqrt(2.0)),
                0.01, "cal: injected offset on the odd data slicer alone");

    // Error slicers against dLev: y is +-100 mV, so a trip of 99.2 - 3 mV gives ones on every 1
    auto error_ones = [&](int threshold) {
        BlockParams q = p;
        q.offset_error = -3e-3;
        LinkModel model(q, Link::cable, synthetic::peak, quiet(), alone());
        FakeLogic logic;
        logic.held = cancelling_codes();
        logic.held.even.threshold = threshold;
        logic.held.odd.threshold = threshold;
        model.attach(logic);
        model.run_words(1000);
        return std::pair<double, double>(static_cast<double>(logic.error_ones) / logic.error_bits,
                                         static_cast<double>(logic.data_ones) / logic.data_bits);
    };
    auto [below, ones] = error_ones(31);
    check::near(below, ones, 1e-12, "threshold below the level: error slicer follows the data");
    check::near(error_ones(33).first, 0, 1e-12, "threshold above the level: no ones");
    check::near(error_ones(-33).first, 1, 1e-12, "negative threshold below -h0: all ones");
    check::near(ones, 64.0 / 127.0, 0.002, "PRBS7 data is 64 ones in 127");

    // A main cursor within the overdrive is always wrong in the data slicer
    BlockParams weak = synthetic::single_pulse({0, 15e-3}, 1);
    Impairments latch = quiet();
    latch.overdrive = 20e-3;
    LinkModel model(weak, Link::cable, synthetic::peak, latch, alone());
    model.set_codes(LaneCodes{});
    model.run_words(200);
    check::expect(model.bit_errors() == model.bits_compared() && model.bits_compared() == 3200,
                  "15 mV against 20 mV overdrive: every decision wrong");
    BlockParams strong = synthetic::single_pulse({0, 25e-3}, 1);
    LinkModel passing(strong, Link::cable, synthetic::peak, latch, alone());
    passing.set_codes(LaneCodes{});
    passing.run_words(200);
    check::expect(passing.bit_errors() == 0, "25 mV against 20 mV overdrive: no errors");
}

void test_lines_order() {
    // An isolated pulse train with h0 only: the lines carry the victim's PRBS7 in serial order
    BlockParams p = synthetic::single_pulse({0, 100e-3}, 1);
    LinkModel model(p, Link::cable, synthetic::peak, quiet(), alone());
    FakeLogic logic;
    model.attach(logic);
    model.run_words(20);
    std::vector<int> serial;
    for (const auto& lines : logic.seen)
        for (unsigned k = 0; k < 4; ++k) {
            serial.push_back((lines.data_even >> k) & 1u);
            serial.push_back((lines.data_odd >> k) & 1u);
        }
    // PRBS7 from all ones starts 0000001 0000011; find that run in the serial bits
    std::vector<int> prbs7{0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1};
    bool found = false;
    for (std::size_t i = 0; i + prbs7.size() <= serial.size() && !found; ++i)
        found = std::equal(prbs7.begin(), prbs7.end(), serial.begin() + static_cast<long>(i));
    check::expect(found, "stage B lines hold the serial bits d(2k) even, d(2k+1) odd");
}

void test_jitter() {
    // A quarter UI early on straight lines, only h0: y moves by jitter * (s0 - s1) * h0 / UI
    BlockParams p = synthetic::single_pulse({0, 100e-3}, 1);
    double delay = synthetic::peak - 0.25 * synthetic::ui;
    Impairments jitter = quiet();
    jitter.jitter_rms = 1.5e-12;
    LinkModel clean(p, Link::cable, delay, quiet(), alone());
    LinkModel jittered(p, Link::cable, delay, jitter, alone());
    clean.set_codes(LaneCodes{});
    jittered.set_codes(LaneCodes{});
    auto a = summer_samples(clean, 5000);
    auto b = summer_samples(jittered, 5000);
    double sum = 0;
    for (std::size_t i = 0; i < a.size(); ++i)
        sum += (b[i] - a[i]) * (b[i] - a[i]);
    double rms = std::sqrt(sum / static_cast<double>(a.size()));
    check::near(rms, 1.5e-12 * std::sqrt(2.0) * 100e-3 / synthetic::ui, 0.05 * 1.5e-12 * std::sqrt(2.0) * 100e-3 / synthetic::ui,
                "jitter through the pulse's slope");
}

void test_training_loop() {
    BlockParams p = synthetic::params();
    {
        LinkModel model(p, Link::board_short, synthetic::peak);
        FakeLogic logic;
        logic.lock_after_edges = 2000;
        model.attach(logic);
        Training training = train(model, true);
        check::expect(training.locked && training.state == reg::state_lock, "fake logic locks");
        check::expect(training.words_model >= 1000 && training.words_model < 1000 + 40, "training stops at the first poll after LOCK");
        check::expect(training.codes.short_mode, "short mode written before start");
        check::expect(training.margin_codes == -3, "MARGIN read as a signed value");
        check::expect(!training.trace.empty() && training.trace.back().words == training.words_model,
                      "trace rows at each poll");
    }
    {
        LinkModel model(p, Link::cable, synthetic::peak);
        FakeLogic logic;
        model.attach(logic);
        check::throws([&] { train(model, false, 3000); }, "a logic that never ends training hits the word limit");
        check::expect(model.words() < 3100, "the word limit stops the run");
    }
    LinkModel detached(p, Link::cable, synthetic::peak);
    check::throws([&] { detached.read_register(reg::status); }, "register read without logic refused");
    check::throws([&] { train(detached, false); }, "training without logic refused");
}

}  // namespace

// Threshold reach: each link's own table, the largest threshold of its trace, the smaller ratio
void test_threshold_reach() {
    BlockParams p = synthetic::params();
    p.thr_short = synthetic::steps(128, 4.0e-3);
    check::near(threshold_table(p, false).back(), 127 * 3.2e-3, 1e-12, "cable mode takes thr");
    check::near(threshold_table(p, true).back(), 127 * 4.0e-3, 1e-12, "short mode takes thr_short");

    // dLev rises to 40 and 38 codes, and the margin scan then moves down from there and up from -40
    Training training;
    for (auto [even, odd] : {std::pair{10, 9}, {40, 38}, {25, 38}, {-40, -37}, {39, 38}}) {
        TracePoint point;
        point.codes.even.threshold = even;
        point.codes.odd.threshold = odd;
        training.trace.push_back(point);
    }
    check::near(largest_dlev(training, p.thr), 40 * 3.2e-3, 1e-12, "largest dLev through the cable table");
    check::near(largest_dlev(training, p.thr_short), 40 * 4.0e-3, 1e-12, "and through the short-mode table");
    check::throws([&] { largest_dlev(Training{}, p.thr); }, "a training without a trace refused");
    check::throws([&] { largest_dlev(training, std::vector<double>(100, 1e-3)); }, "a short table refused");

    // 400 mV over 250 mV is 1.6 and 360 mV over 300 mV is 1.2, whichever comes first
    LinkReach cable{0.40, 0.25}, board{0.36, 0.30};
    check::near(threshold_reach({cable, board}), 1.2, 1e-12, "the smaller ratio, cable first");
    check::near(threshold_reach({board, cable}), 1.2, 1e-12, "the smaller ratio, board hop first");
    check::near(threshold_reach({cable}), 1.6, 1e-12, "one link alone");
    check::throws([&] { threshold_reach({}); }, "no links refused");
    check::throws([&] { threshold_reach({cable, LinkReach{0.36, 0}}); }, "a link without dLev refused");
    check::throws([&] { threshold_reach({LinkReach{0, 0.3}, board}); }, "a missing full scale refused");
    check::throws([&] { threshold_reach({cable, LinkReach{0.36, std::nan("")}}); }, "a garbled dLev refused");
}

int main() {
    test_cursors();
    test_taps();
    test_slicers();
    test_lines_order();
    test_jitter();
    test_training_loop();
    test_threshold_reach();
    return check::finish("test_model");
}
