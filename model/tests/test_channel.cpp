// Channel library: loss, FEXT and pulse of the written netlists, and bad files
#include "channel.hpp"
#include "channel_sim.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <unistd.h>

using pohdri::Channel;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double bit_s = 625e-12;
constexpr double edge_s = 80e-12;
constexpr double start_s = 100e-12;
constexpr double step_s = 2e-12;

double db(pohdri::complex value) { return 20 * std::log10(std::abs(value)); }

void loss_and_fext(const std::string& path, double loss_db, double fext_db) {
    Channel channel = pohdri::load_channel(path);
    pohdri::ChannelAc at_800 = pohdri::simulate_channel_ac(channel, 800e6, 800e6, 1);
    check::near(-db(at_800.s21[0]), loss_db, 0.5, path + ": loss at 800 MHz (dB)");
    check::near(db(at_800.fext2[0]), fext_db, 1.0, path + ": FEXT of pair 2 at 800 MHz (dB)");
    check::near(db(at_800.fext3[0]), fext_db, 1.0, path + ": FEXT of pair 3 at 800 MHz (dB)");

    // Inductive coupling dominates, so FEXT lags the through path by 90 degrees
    pohdri::ChannelAc at_100 = pohdri::simulate_channel_ac(channel, 100e6, 100e6, 1);
    double lag_deg = std::arg(at_100.fext2[0] / at_100.s21[0]) * 180 / pi;
    check::near(lag_deg, -90, 20, path + ": FEXT phase against S21 at 100 MHz (deg)");
}

// ngspice pulse against the inverse FFT of the analytic S21, both at their own peak
void pulse(const std::string& path) {
    Channel channel = pohdri::load_channel(path);
    const int points = 16384;
    std::vector<double> analytic =
        pohdri::analytic_pulse(channel, 1.0, start_s, bit_s, edge_s, step_s, points);
    size_t peak = 0;
    for (size_t i = 0; i < analytic.size(); ++i)
        if (analytic[i] > analytic[peak])
            peak = i;
    const double h0 = analytic[peak];
    const double t_peak = peak * step_s;

    double stop_s = t_peak + 6 * bit_s;
    pohdri::ChannelPulse simulated =
        pohdri::simulate_channel_pulse(channel, 1.0, start_s, bit_s, edge_s, stop_s, step_s);
    double best = -1e9, t_best = 0;
    for (double t = t_peak - 300e-12; t < t_peak + 300e-12; t += 1e-12) {
        double v = simulated.at(t);
        if (v > best) {
            best = v;
            t_best = t;
        }
    }

    std::printf("  %s: h0 %.4f V analytic, %.4f V ngspice, peak %.1f ps against %.1f ps\n", path.c_str(), h0,
                best, t_best * 1e12, t_peak * 1e12);
    check::near(best / h0, 1.0, 0.06, path + ": pulse peak over analytic peak");
    check::near((t_best - t_peak) * 1e12, 0.0, 50.0, path + ": pulse peak time (ps)");
    for (int k = -1; k <= 4; ++k) {
        if (k == 0)
            continue;
        double a = analytic[peak + size_t(std::lround(k * bit_s / step_s))];
        double s = simulated.at(t_best + k * bit_s);
        check::near((s - a) / h0, 0.0, 0.03, path + ": cursor " + std::to_string(k) + " over h0");
    }
}

std::string write_file(const std::string& folder, const std::string& name, const std::string& text) {
    std::string path = folder + "/" + name;
    std::ofstream(path) << text;
    return path;
}

// Must throw, and the message must name the file and the key
void refused(const std::string& path, const std::string& key, const std::string& what) {
    bool named = false;
    check::throws(
        [&] {
            try {
                pohdri::load_channel(path);
            } catch (const std::runtime_error& error) {
                std::string message = error.what();
                named = message.find(path) != std::string::npos && message.find(key) != std::string::npos;
                throw;
            }
        },
        what);
    check::expect(named, what + ": message names the file and '" + key + "'");
}

void bad_files() {
    std::ifstream good_file("model/channels/board.chan");
    std::string good((std::istreambuf_iterator<char>(good_file)), std::istreambuf_iterator<char>());
    check::expect(good.find("tan_delta = ") != std::string::npos, "board.chan readable for the bad copies");

    char folder[] = "/tmp/pohdri_channel_test_XXXXXX";
    check::expect(mkdtemp(folder) != nullptr, "temporary folder");
    std::string base = folder;

    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        size_t at = text.find(from);
        if (at != std::string::npos)
            text.replace(at, from.size(), to);
        return text;
    };

    refused(base + "/absent.chan", "cannot open", "missing file");
    std::string garbled = write_file(base, "garbled.chan", replaced("tan_delta = ", "tan_delta = 0.0x"));
    refused(garbled, "tan_delta", "garbled number");
    std::string missing = write_file(base, "missing.chan", replaced("length_m =", "# length_m ="));
    refused(missing, "length_m", "missing key");
    std::string negative = write_file(base, "negative.chan", replaced("r_dc_ohm_per_m = ", "r_dc_ohm_per_m = -"));
    refused(negative, "r_dc_ohm_per_m", "negative value");
    std::string empty = write_file(base, "empty.chan", replaced("sections = ", "sections =\n# "));
    refused(empty, "sections", "empty value");

    for (const char* name : {"garbled.chan", "missing.chan", "negative.chan", "empty.chan"})
        std::remove((base + "/" + name).c_str());
    rmdir(folder);
}

}  // namespace

int main() {
    try {
        loss_and_fext("model/channels/cable.chan", 16.0, -32.0);
        loss_and_fext("model/channels/board.chan", 4.0, -24.0);
        pulse("model/channels/cable.chan");
        pulse("model/channels/board.chan");
    } catch (const std::exception& error) {
        check::expect(false, std::string("channel run: ") + error.what());
    }
    bad_files();
    return check::finish("test_channel");
}
