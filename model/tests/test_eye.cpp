// Unit tests of the model agreement: the shared eye routine and the model's replay of a lane run
#include <cmath>
#include <algorithm>
#include <cstdio>
#include <string>
#include <vector>

#include "check.hpp"
#include "link_model.hpp"
#include "measure.hpp"
#include "prbs.hpp"
#include "stat_eye.hpp"
#include "synthetic_params.hpp"

using namespace pohdri;

namespace {

void test_agreement() {
    std::vector<int> bits{1, 0, 1, 1, 0, 0, 1, 0};
    std::vector<double> lane{80e-3, -75e-3, 90e-3, 60e-3, -62e-3, -70e-3, 100e-3, -85e-3};

    check::near(eye_agreement(lane, bits, lane, bits), 0.0, 1e-12, "equal eyes agree to 0 %");

    // Inner eye 60 + 62 mV; the model's 1.25x eye is 25 % off, either way round
    std::vector<double> model;
    for (double v : lane)
        model.push_back(1.25 * v);
    check::near(inner_eye(lane, bits), 122e-3, 1e-12, "lane inner eye");
    check::near(eye_agreement(model, bits, lane, bits), 25.0, 1e-9, "a 1.25x model eye is 25 % off");
    std::vector<double> smaller;
    for (double v : lane)
        smaller.push_back(0.75 * v);
    check::near(eye_agreement(smaller, bits, lane, bits), 25.0, 1e-9, "a 0.75x model eye is 25 % off");

    // Only the inner edges count: a taller outer sample changes nothing
    auto outer = lane;
    outer[6] = 300e-3;
    check::near(eye_agreement(outer, bits, lane, bits), 0.0, 1e-12, "outer samples do not move the eye");

    auto other = bits;
    other[2] = 0;
    check::throws([&] { eye_agreement(lane, other, lane, bits); }, "a different stimulus is refused");
    auto shorter = bits;
    shorter.pop_back();
    check::throws([&] { eye_agreement(lane, shorter, lane, bits); }, "a shorter stimulus is refused");
    std::vector<double> closed{-10e-3, 5e-3, 90e-3, 60e-3, -62e-3, -70e-3, 100e-3, -85e-3};
    check::throws([&] { eye_agreement(lane, bits, closed, bits); }, "a closed transistor eye is refused");
    check::throws([&] { eye_agreement(lane, bits, std::vector<double>(lane.begin(), lane.end() - 1), bits); },
                  "a missing lane sample is refused");
}

ReplayStimulus stimulus_at_centre(const std::vector<int>& victim, double start, const LaneCodes& codes) {
    ReplayStimulus stimulus;
    stimulus.victim_bits = victim;
    stimulus.victim_start = start;
    stimulus.codes = codes;
    stimulus.sampling_delay = synthetic::peak;
    for (long n = 0; n < static_cast<long>(victim.size()); ++n)
        stimulus.samples.push_back({start + synthetic::peak + n * synthetic::ui, n, n % 2 == 1});
    return stimulus;
}

LaneCodes cancelling_codes() {
    LaneCodes codes;
    for (PhaseCodes* phase : {&codes.even, &codes.odd}) {
        phase->tap1 = 12;
        phase->tap2 = 6;
        phase->tap3 = 4;
    }
    return codes;
}

void test_replay() {
    BlockParams p = synthetic::single_pulse({0, 100e-3, 48e-3, 18e-3, 8e-3}, 1);
    auto victim = prbs(7, 200);
    ReplayStimulus stimulus = stimulus_at_centre(victim, 20e-9, cancelling_codes());
    auto summer = replay_summer(p, Link::cable, stimulus);
    double worst = 0;
    for (std::size_t n = 5; n < summer.size(); ++n)
        worst = std::max(worst, std::fabs(summer[n] - (victim[n] ? 100e-3 : -100e-3)));
    check::near(worst, 0, 1e-12, "replay with cancelling taps gives +-h0");

    // Half a UI late on the triangle-shaped cursors, taps as before: known by hand for bit 100
    ReplayStimulus late = stimulus;
    for (auto& sample : late.samples)
        sample.time += 0.5 * synthetic::ui;
    auto late_summer = replay_summer(p, Link::cable, late);
    auto s = [&](long n) { return victim[static_cast<std::size_t>(n)] ? 1.0 : -1.0; };
    long n = 100;
    double x = s(n + 1) * 50e-3 + s(n) * 74e-3 + s(n - 1) * 33e-3 + s(n - 2) * 13e-3 + s(n - 3) * 4e-3;
    double taps = 48e-3 * s(n - 1) + 18e-3 * s(n - 2) + 8e-3 * s(n - 3);
    check::near(late_summer[static_cast<std::size_t>(n)], x - taps, 1e-12, "replay half a UI late, by hand");

    // An aggressor whose pulse is a copy of the victim's, on the same bits and instants, doubles the channel
    BlockParams doubled = p;
    for (std::size_t code = 0; code < 8; ++code)
        doubled.cable.fext1[code] = doubled.cable.victim[code];
    ReplayStimulus with_aggressor = stimulus;
    with_aggressor.aggressor1_bits = victim;
    with_aggressor.aggressor1_start = stimulus.victim_start;
    with_aggressor.codes = LaneCodes{};
    ReplayStimulus plain = with_aggressor;
    plain.aggressor1_bits.clear();
    auto a = replay_summer(doubled, Link::cable, with_aggressor);
    auto b = replay_summer(doubled, Link::cable, plain);
    check::near(a[150], 2 * b[150], 1e-12, "aggressor in phase doubles the summer output");

    // A front end that clips at 120 mV before the taps: a run of ones reaches 174 mV linear, so
    // its last bit reads 120 - 74 = 46 mV after the taps
    BlockParams clipped = p;
    clipped.compression = synthetic::clipping(120e-3);
    auto clipped_summer = replay_summer(clipped, Link::cable, stimulus);
    worst = 0;
    for (long m = 5; m < static_cast<long>(victim.size()); ++m) {
        double linear = s(m) * 100e-3 + s(m - 1) * 48e-3 + s(m - 2) * 18e-3 + s(m - 3) * 8e-3;
        double held = std::max(-120e-3, std::min(120e-3, linear));
        double subtracted = 48e-3 * s(m - 1) + 18e-3 * s(m - 2) + 8e-3 * s(m - 3);
        worst = std::max(worst, std::fabs(clipped_summer[static_cast<std::size_t>(m)] - (held - subtracted)));
    }
    check::near(worst, 0, 1e-9, "replay clips the channel before the taps");
    double lowest_one = 1;
    for (long m = 5; m < static_cast<long>(victim.size()); ++m)
        if (victim[static_cast<std::size_t>(m)])
            lowest_one = std::min(lowest_one, clipped_summer[static_cast<std::size_t>(m)]);
    check::near(lowest_one, 46e-3, 1e-9, "a long run of ones ends at 46 mV after clipping");

    // Refused stimuli
    auto bad = stimulus;
    bad.samples[10].odd = !bad.samples[10].odd;
    check::throws([&] { replay_summer(p, Link::cable, bad); }, "a sample on the other summer is refused");
    bad = stimulus;
    bad.samples.back().bit = 200;
    check::throws([&] { replay_summer(p, Link::cable, bad); }, "a sample past the last bit is refused");
    bad = stimulus;
    bad.victim_bits[3] = 2;
    check::throws([&] { replay_summer(p, Link::cable, bad); }, "a garbled bit is refused");
    bad = stimulus;
    bad.samples.clear();
    check::throws([&] { replay_summer(p, Link::cable, bad); }, "no samples is refused");
    bad = stimulus;
    bad.codes.short_mode = true;
    check::throws([&] { replay_summer(p, Link::cable, bad); }, "short mode on the cable's responses is refused");
}

void replay_matches_model(const Compression& compression, const std::string& what) {
    // The replay and the bit-by-bit model are the same equations: noiseless, the same bits give the same samples
    BlockParams p = synthetic::params();
    p.compression = compression;
    Impairments quiet;
    quiet.noise = false;
    quiet.jitter_rms = quiet.overdrive = 0;
    double delay = synthetic::peak + 0.1 * synthetic::ui;
    LinkModel model(p, Link::cable, delay, quiet);
    LaneCodes codes;
    codes.boost = 5;
    for (PhaseCodes* phase : {&codes.even, &codes.odd}) {
        phase->tap1 = 14;
        phase->tap2 = 7;
        phase->tap3 = 5;
        phase->trim_data = -2;
    }
    codes.odd.tap1 = 13;
    model.set_codes(codes);
    std::vector<double> model_samples;
    std::vector<long> model_bits;
    for (int w = 0; w < 40; ++w) {
        model.run_words(1);
        model_bits.push_back(model.next_bit() - 2);
        model_samples.push_back(model.last_summer(false));
        model_bits.push_back(model.next_bit() - 1);
        model_samples.push_back(model.last_summer(true));
    }

    ReplayStimulus stimulus;
    const long count = model.next_bit();
    stimulus.victim_bits = prbs(7, static_cast<std::size_t>(count) + 8);
    stimulus.victim_start = 0;
    Transmitters sources;
    stimulus.aggressor1_bits = prbs(9, static_cast<std::size_t>(count) + 8);
    stimulus.aggressor1_start = sources.aggressor1_offset_ui * synthetic::ui;
    stimulus.aggressor2_bits = prbs(11, static_cast<std::size_t>(count) + 8);
    stimulus.aggressor2_start = sources.aggressor2_offset_ui * synthetic::ui;
    stimulus.codes = codes;
    stimulus.sampling_delay = delay;
    for (long n : model_bits)
        stimulus.samples.push_back({delay + n * synthetic::ui, n, n % 2 == 1});
    auto replayed = replay_summer(p, Link::cable, stimulus);
    double worst = 0;
    for (std::size_t i = 20; i < replayed.size(); ++i)
        worst = std::max(worst, std::fabs(replayed[i] - model_samples[i]));
    check::near(worst, 0, 1e-12, "replay equals the bit-by-bit model, noiseless, aggressors on" + what);
    check::expect(model.bit_errors() == 0, "no errors at these codes" + what);
}

void test_replay_matches_model() {
    replay_matches_model(Compression{}, "");
    replay_matches_model(synthetic::clipping(150e-3), ", front end clipping at 150 mV");
}

void test_counted_errors() {
    // Noise high enough to count errors, and small post-cursors, so a wrong decision hardly moves
    // the next bits through the taps: the bit-by-bit model's errors over 512,000 bits must match
    // the statistical eye's estimate at the same phase and codes. Jitter stays off, because the
    // model's slope cannot follow the kink of these straight-line pulses at their peak.
    BlockParams p = synthetic::single_pulse({15e-3, 120e-3, 12e-3, 6e-3, 4e-3, 3e-3}, 1);
    for (std::size_t code = 0; code < 8; ++code) {
        p.cable.fext1[code] = synthetic::cursor_pulse({1e-3, 3e-3, 2e-3, 1e-3}, 1);
        p.cable.fext2[code] = synthetic::cursor_pulse({0.5e-3, 2e-3, 1.5e-3}, 1);
    }
    p.offset_data = 5e-3;
    p.cable.noise.fill(26e-3);
    Impairments loud;
    loud.jitter_rms = 0;
    Transmitters sources;
    sources.victim_order = 31;
    LaneCodes codes;
    for (PhaseCodes* phase : {&codes.even, &codes.odd}) {
        phase->tap1 = 3;
        phase->tap2 = 2;
        phase->trim_data = -2;
    }
    for (double offset_ui : {0.0, -0.2, 0.15}) {
        double delay = synthetic::peak + offset_ui * synthetic::ui;
        LinkModel model(p, Link::cable, delay, loud, sources);
        model.set_codes(codes);
        model.run_words(32000);
        double counted = static_cast<double>(model.bit_errors()) / static_cast<double>(model.bits_compared());

        EyeSettings settings;
        settings.span_ui = 0.5;
        settings.target = 1e-30;
        Bathtub tub = link_bathtub(p, Link::cable, codes, delay, loud, settings, sources);
        std::size_t middle = tub.phase.size() / 2;
        double estimated = 0.5 * (tub.rate_even[middle] + tub.rate_odd[middle]);
        std::printf("  %+.2f UI: %.3g counted, %.3g estimated\n", offset_ui, counted, estimated);
        check::near(counted / estimated, 1.0, 0.15, "counted errors match the statistical eye at " +
                                                       std::to_string(offset_ui) + " UI");
    }
}

}  // namespace

int main() {
    test_agreement();
    test_replay();
    test_replay_matches_model();
    test_counted_errors();
    return check::finish("test_eye");
}
