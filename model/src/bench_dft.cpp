// The dft bench: the DFE's flattening of the sampled response
#include "bench_dft.hpp"

#include "bessel.hpp"
#include "channel.hpp"
#include "dft.hpp"
#include "lane_deck.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace pohdri {

namespace {

// Bessel channel of "PAM-4 versus NRZ Signaling: Basic Theory", section "Sampled
// Response: Bessel Filter Channel", and its figure from "Impact of DFE on Channel Response"
constexpr int bessel_order = 25;
constexpr double bessel_slope_db = 28.0;
constexpr double bessel_published_db = 6.3;

// 64 points a UI set the cursor phase to 1/64 UI. The record is periodic, so the cable's
// skin-effect tail wraps round onto the precursors. At 1024 UI this moves no figure by
// as much as 0.001 dB.
constexpr int points_per_ui = 64;
constexpr int record_ui = 1024;

// Phase offset for the sensitivity figures
constexpr double phase_step_ui = 1.0 / 16;

struct Response {
    std::string name;
    SampledPulse sampled;
    std::vector<complex> before;
    std::vector<complex> after;
};

Response respond(const std::string& name, const std::vector<double>& pulse, double step_s, double ui_s) {
    Response response;
    response.name = name;
    response.sampled = sample_at_peak(pulse, step_s, ui_s);
    if (response.sampled.samples.size() != size_t(record_ui))
        throw std::runtime_error(name + ": sampled " + std::to_string(response.sampled.samples.size()) +
                                 " UI, expected " + std::to_string(record_ui));
    response.before = pulse_spectrum(response.sampled, record_ui);
    response.after = pulse_spectrum(without_postcursors(response.sampled), record_ui);
    return response;
}

void figure(const std::string& name, double value) {
    if (!std::isfinite(value))
        throw std::runtime_error(name + " is not a finite number");
    std::printf("%s = %.3f\n", name.c_str(), value);
}

double flat_db(const std::vector<double>& pulse, double step_s, double ui_s, double offset_ui) {
    return nyquist_over_half_db(without_postcursors(sample_at_peak(pulse, step_s, ui_s, offset_ui)));
}

double s21_loss_db(const Channel& channel, double f_hz) {
    return -20 * std::log10(std::abs(analytic_s21(channel, f_hz)));
}

// DFT magnitudes in dB against the DC value of the response before removal
void write_csv(const std::string& path, const std::vector<Response>& responses, double ui_s) {
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error("cannot write " + path);

    file << "frequency_over_baud,frequency_hz";
    for (const Response& response : responses)
        file << ',' << response.name << "_before_db," << response.name << "_after_db";
    file << '\n';

    for (int k = 0; k <= record_ui / 2; ++k) {
        char text[64];
        std::snprintf(text, sizeof text, "%.6f,%.6e", double(k) / record_ui, k / (record_ui * ui_s));
        file << text;
        for (const Response& response : responses) {
            double dc = std::abs(response.before[0]);
            std::snprintf(text, sizeof text, ",%.4f,%.4f", 20 * std::log10(std::abs(response.before[k]) / dc),
                          20 * std::log10(std::abs(response.after[k]) / dc));
            file << text;
        }
        file << '\n';
    }
    if (!file)
        throw std::runtime_error("write failed on " + path);
}

}  // namespace

int run_dft_bench(const std::string& folder) {
    try {
        if (!std::filesystem::is_directory(folder))
            throw std::runtime_error("no folder " + folder);

        const Transmitter transmitter;
        const double ui_s = transmitter.ui;
        const double step_s = ui_s / points_per_ui;
        const int points = record_ui * points_per_ui;
        const double nyquist_hz = 1 / (2 * ui_s);
        std::vector<Response> responses;
        responses.reserve(3);

        // The Bessel channel is driven by an ideal one-UI bit
        BesselFilter bessel = bessel_for_slope(bessel_order, nyquist_hz, bessel_slope_db);
        std::vector<double> bessel_bit = bessel_pulse(bessel, ui_s, step_s, points);
        responses.push_back(respond("bessel", bessel_bit, step_s, ui_s));
        const Response& ideal = responses.back();
        std::printf("bessel_order = %d\n", bessel_order);
        figure("bessel_channel_db", bessel_loss_db(bessel, nyquist_hz) - bessel_loss_db(bessel, nyquist_hz / 2));
        figure("bessel_sampled_db", nyquist_over_half_db(ideal.sampled));
        figure("bessel_flat_db", nyquist_over_half_db(without_postcursors(ideal.sampled)));
        figure("bessel_published_db", bessel_published_db);
        figure("bessel_flat_early_db", flat_db(bessel_bit, step_s, ui_s, -phase_step_ui));
        figure("bessel_flat_late_db", flat_db(bessel_bit, step_s, ui_s, phase_step_ui));

        // Project channels with the lane's transmitter edges, 50 ohm at both ends
        for (const std::string name : {"cable", "board"}) {
            Channel channel = load_channel("model/channels/" + name + ".chan");
            std::vector<double> bit =
                analytic_pulse(channel, 1.0, 0.0, ui_s, transmitter.edge, step_s, points);
            responses.push_back(respond(name, bit, step_s, ui_s));
            const Response& line = responses.back();
            figure(name + "_loss_nyquist_db", s21_loss_db(channel, nyquist_hz));
            figure(name + "_channel_db", s21_loss_db(channel, nyquist_hz) - s21_loss_db(channel, nyquist_hz / 2));
            figure(name + "_sampled_db", nyquist_over_half_db(line.sampled));
            figure(name + "_flat_db", nyquist_over_half_db(without_postcursors(line.sampled)));
        }

        std::string csv = (std::filesystem::path(folder) / "dft.csv").string();
        write_csv(csv, responses, ui_s);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "dft bench: %s\n", error.what());
        return 1;
    }
}

int run_dft_bench() {
    const char* folder = std::getenv("SIGNOFF_DIR");
    if (folder == nullptr || *folder == '\0') {
        std::fprintf(stderr, "dft bench: SIGNOFF_DIR is not set\n");
        return 1;
    }
    return run_dft_bench(folder);
}

}  // namespace pohdri
