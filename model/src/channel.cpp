// Channel parameter files, the ladder netlist and the analytic line
#include "channel.hpp"

#include "dft.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace pohdri {

namespace {

constexpr double pi = 3.14159265358979323846;

// Fit band and branch corners of the loss network
constexpr double fit_start_hz = 3e6;
constexpr double fit_stop_hz = 10e9;
constexpr int fit_points = 80;
constexpr double first_corner_hz = 10e6;
constexpr double last_corner_hz = 10e9;
constexpr int branch_count = 5;

// Wideband Debye (Djordjevic-Sarkar) dielectric, flat loss between these corners
constexpr double debye_low_hz = 1e3;
constexpr double debye_high_hz = 1e12;
constexpr double reference_hz = 1e9;

complex debye_shape(double f_hz) {
    return std::log(complex(debye_high_hz, f_hz) / complex(debye_low_hz, f_hz)) /
           std::log(debye_high_hz / debye_low_hz);
}

// C_inf and delta C of the dielectric, set so that C(1 GHz) = c (1 - j tan_delta)
void dielectric(const Channel& channel, double& c_infinite, double& c_delta) {
    complex shape = debye_shape(reference_hz);
    c_delta = -channel.tan_delta * channel.c_f_per_m / shape.imag();
    c_infinite = channel.c_f_per_m - c_delta * shape.real();
}

struct Key {
    const char* name;
    double scale;
    bool positive;
};

const Key keys[] = {
    {"length_m", 1.0, true},
    {"r_dc_ohm_per_m", 1.0, false},
    {"r_skin_ohm_per_m_at_1ghz", 1.0, false},
    {"l_nh_per_m", 1e-9, true},
    {"c_pf_per_m", 1e-12, true},
    {"tan_delta", 1.0, false},
    {"mutual_l_nh_per_m", 1e-9, false},
    {"mutual_c_pf_per_m", 1e-12, false},
    {"ladder_delay_ps", 1e-12, true},
    {"sections", 1.0, true},
};

std::string trim(const std::string& text) {
    const char* space = " \t\r\n";
    size_t first = text.find_first_not_of(space);
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(space);
    return text.substr(first, last - first + 1);
}

[[noreturn]] void fail(const std::string& path, const std::string& message) {
    throw std::runtime_error("channel file " + path + ": " + message);
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

}  // namespace

Channel load_channel(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        fail(path, "cannot open");

    std::map<std::string, double> values;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        line = trim(line.substr(0, line.find('#')));
        if (line.empty())
            continue;
        size_t equals = line.find('=');
        if (equals == std::string::npos)
            fail(path, "line " + std::to_string(line_number) + " is not 'key = value'");
        std::string key = trim(line.substr(0, equals));
        std::string text = trim(line.substr(equals + 1));

        bool known = std::any_of(std::begin(keys), std::end(keys),
                                 [&](const Key& entry) { return key == entry.name; });
        if (!known)
            fail(path, "unknown key '" + key + "' on line " + std::to_string(line_number));
        if (values.count(key))
            fail(path, "key '" + key + "' given twice");

        char* end = nullptr;
        errno = 0;
        double value = std::strtod(text.c_str(), &end);
        if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail(path, "key '" + key + "' has '" + text + "', not a number");
        if (value < 0)
            fail(path, "key '" + key + "' is negative (" + text + ")");
        values[key] = value;
    }

    for (const Key& entry : keys) {
        auto found = values.find(entry.name);
        if (found == values.end())
            fail(path, std::string("missing key '") + entry.name + "'");
        if (entry.positive && found->second <= 0)
            fail(path, std::string("key '") + entry.name + "' must be above zero");
        found->second *= entry.scale;
    }

    Channel channel;
    channel.path = path;
    channel.length_m = values["length_m"];
    channel.r_dc_ohm_per_m = values["r_dc_ohm_per_m"];
    channel.r_skin_ohm_per_m_at_1ghz = values["r_skin_ohm_per_m_at_1ghz"];
    channel.l_h_per_m = values["l_nh_per_m"];
    channel.c_f_per_m = values["c_pf_per_m"];
    channel.tan_delta = values["tan_delta"];
    channel.mutual_l_h_per_m = values["mutual_l_nh_per_m"];
    channel.mutual_c_f_per_m = values["mutual_c_pf_per_m"];
    channel.ladder_delay_s = values["ladder_delay_ps"];

    double sections = values["sections"];
    if (sections != std::floor(sections) || sections > 100)
        fail(path, "key 'sections' must be a whole number up to 100");
    channel.sections = int(sections);

    if (channel.tan_delta >= 0.1)
        fail(path, "key 'tan_delta' must be below 0.1");
    if (channel.ladder_delay_s >= bulk_delay_s(channel))
        fail(path, "key 'ladder_delay_ps' must be below the bulk delay of " +
                       number(bulk_delay_s(channel) * 1e12) + " ps");
    return channel;
}

double impedance_ohm(const Channel& channel) {
    return std::sqrt(channel.l_h_per_m / channel.c_f_per_m);
}

double delay_s(const Channel& channel) {
    return channel.length_m * std::sqrt(channel.l_h_per_m * channel.c_f_per_m);
}

// Taken at the top of the fit band, so that the loss network is left a small positive phase
double bulk_delay_s(const Channel& channel) {
    double c_infinite, c_delta;
    dielectric(channel, c_infinite, c_delta);
    double c_top = c_infinite + c_delta * debye_shape(fit_stop_hz).real();
    return channel.length_m * std::sqrt(channel.l_h_per_m * c_top);
}

// Skin resistance rises with sqrt(f) and carries an equal internal reactance
complex series_impedance(const Channel& channel, double f_hz) {
    double omega = 2 * pi * f_hz;
    double skin = channel.r_skin_ohm_per_m_at_1ghz * std::sqrt(f_hz / 1e9);
    return complex(channel.r_dc_ohm_per_m + skin, skin + omega * channel.l_h_per_m);
}

complex shunt_admittance(const Channel& channel, double f_hz) {
    double c_infinite, c_delta;
    dielectric(channel, c_infinite, c_delta);
    return complex(0, 2 * pi * f_hz) * (c_infinite + c_delta * debye_shape(f_hz));
}

complex propagation(const Channel& channel, double f_hz) {
    return std::sqrt(series_impedance(channel, f_hz) * shunt_admittance(channel, f_hz));
}

complex analytic_s21(const Channel& channel, double f_hz, double r_source_ohm,
                     double r_load_ohm) {
    complex z = series_impedance(channel, f_hz);
    complex y = shunt_admittance(channel, f_hz);
    complex zc = std::sqrt(z / y);
    complex gl = std::sqrt(z * y) * channel.length_m;
    complex a = std::cosh(gl), b = zc * std::sinh(gl), c = std::sinh(gl) / zc;
    complex gain = r_load_ohm / (a * r_load_ohm + b + c * r_source_ohm * r_load_ohm + a * r_source_ohm);
    return 2.0 * gain * std::sqrt(r_source_ohm / r_load_ohm);
}

// Weak coupling between matched lines: the far-end wave is the derivative of the
// through wave times half the difference of inductive and capacitive coupling
complex analytic_fext(const Channel& channel, double f_hz) {
    double z0 = impedance_ohm(channel);
    double omega = 2 * pi * f_hz;
    double coupling_s = channel.length_m *
                        (channel.mutual_l_h_per_m / z0 - channel.mutual_c_f_per_m * z0) / 2;
    return complex(0, -omega * coupling_s) * analytic_s21(channel, f_hz);
}

// The ladder holds z0 * (gamma - j omega tau) per metre, which is the propagation
// of the line with its bulk delay removed. The same network and its dual in shunt
// keep the ladder matched to z0 at every frequency.
LossBranches fit_loss_branches(const Channel& channel) {
    const double z0 = impedance_ohm(channel);
    const double per_second = bulk_delay_s(channel) / channel.length_m;

    LossBranches branches;
    for (int k = 0; k < branch_count; ++k)
        branches.corner_hz.push_back(
            first_corner_hz * std::pow(last_corner_hz / first_corner_hz, double(k) / (branch_count - 1)));

    std::vector<double> frequencies;
    std::vector<complex> targets;
    for (int i = 0; i < fit_points; ++i) {
        double f = fit_start_hz * std::pow(fit_stop_hz / fit_start_hz, double(i) / (fit_points - 1));
        frequencies.push_back(f);
        targets.push_back(z0 * (propagation(channel, f) - complex(0, 2 * pi * f * per_second)));
    }

    // Column 0 is r0, then one column a branch
    auto column = [&](int index, double f) -> complex {
        if (index == 0)
            return 1.0;
        complex x(0, f / branches.corner_hz[index - 1]);
        return x / (1.0 + x);
    };

    // Least squares with non-negative values, dropping the worst negative one a round
    const int unknowns = branch_count + 1;
    std::vector<bool> active(unknowns, true);
    std::vector<double> values(unknowns, 0.0);
    for (int round = 0; round < unknowns; ++round) {
        std::vector<int> used;
        for (int k = 0; k < unknowns; ++k)
            if (active[k])
                used.push_back(k);
        // Real and imaginary parts of the weighted residual as rows of one real system
        const int n = int(used.size());
        const int rows = 2 * int(frequencies.size());
        Eigen::MatrixXd a(rows, n);
        Eigen::VectorXd b(rows);
        for (size_t i = 0; i < frequencies.size(); ++i) {
            double weight = 1.0 / std::max(std::abs(targets[i]), 1e-12);
            for (int c = 0; c < n; ++c) {
                complex entry = column(used[c], frequencies[i]) * weight;
                a(2 * i, c) = entry.real();
                a(2 * i + 1, c) = entry.imag();
            }
            b(2 * i) = targets[i].real() * weight;
            b(2 * i + 1) = targets[i].imag() * weight;
        }
        Eigen::ColPivHouseholderQR<Eigen::MatrixXd> least_squares(a);
        if (least_squares.rank() < n)
            throw std::runtime_error("channel loss fit: singular system");
        Eigen::VectorXd x = least_squares.solve(b);
        std::fill(values.begin(), values.end(), 0.0);
        int worst = -1;
        for (int r = 0; r < n; ++r) {
            values[used[r]] = x(r);
            if (x(r) < 0 && (worst < 0 || x(r) < values[worst]))
                worst = used[r];
        }
        if (worst < 0)
            break;
        active[worst] = false;
        values[worst] = 0.0;
    }
    for (double& value : values)
        value = std::max(value, 0.0);

    branches.r0_ohm_per_m = values[0];
    branches.r_ohm_per_m.assign(values.begin() + 1, values.end());

    for (size_t i = 0; i < frequencies.size(); ++i) {
        if (frequencies[i] < 10e6 || frequencies[i] > 3e9)
            continue;
        double error = std::abs(branch_impedance(branches, frequencies[i]) - targets[i]) /
                       std::abs(targets[i]);
        branches.worst_error = std::max(branches.worst_error, error);
    }
    return branches;
}

complex branch_impedance(const LossBranches& branches, double f_hz) {
    complex z = branches.r0_ohm_per_m;
    for (size_t k = 0; k < branches.r_ohm_per_m.size(); ++k) {
        complex x(0, f_hz / branches.corner_hz[k]);
        z += branches.r_ohm_per_m[k] * x / (1.0 + x);
    }
    return z;
}

std::string channel_subckt(const Channel& channel, const std::string& name) {
    const double z0 = impedance_ohm(channel);
    const int sections = channel.sections;
    const double section_m = channel.length_m / sections;
    const LossBranches branches = fit_loss_branches(channel);

    // Ladder part of the line
    const double l_section = z0 * channel.ladder_delay_s / sections;
    const double c_section = channel.ladder_delay_s / z0 / sections;
    const double mutual_l_section = channel.mutual_l_h_per_m * section_m;
    const double mutual_c_section = channel.mutual_c_f_per_m * section_m;
    const double coupling = mutual_l_section / l_section;
    if (coupling >= 0.5)
        throw std::runtime_error("channel " + channel.path + ": inductive coupling " +
                                 number(coupling) + " in the ladder, raise ladder_delay_ps");
    if (c_section <= 2 * mutual_c_section)
        throw std::runtime_error("channel " + channel.path +
                                 ": mutual capacitance exceeds the ladder capacitance, raise ladder_delay_ps");

    const char* conductors[] = {"1p", "1n", "2p", "2n", "3p", "3n"};
    auto node = [&](const std::string& conductor, int index) {
        if (index == 0)
            return "in" + conductor;
        return "n" + conductor + "_" + std::to_string(index);
    };

    std::ostringstream out;
    out << ".subckt " << name << " in1p in1n in2p in2n in3p in3n out1p out1n out2p out2n out3p out3n\n";
    out << "* " << number(channel.length_m) << " m, z0 " << number(z0) << " ohm, "
        << number(delay_s(channel) * 1e12) << " ps, " << sections << " sections of "
        << number(channel.ladder_delay_s * 1e12 / sections) << " ps, loss fit within "
        << number(branches.worst_error * 100) << " %\n";

    for (int c = 0; c < 6; ++c) {
        const std::string conductor = conductors[c];
        const int neighbours = c < 2 ? 2 : 1;
        out << "\n* conductor " << conductor << "\n";

        for (int k = 0; k <= sections; ++k) {
            const std::string here = node(conductor, k);
            const std::string tag = conductor + "_" + std::to_string(k);
            const double share = (k == 0 || k == sections) ? 0.5 : 1.0;

            // Shunt: capacitance, dual of r0, dual branches
            out << "C" << tag << " " << here << " 0 "
                << number(share * (c_section - neighbours * mutual_c_section)) << "\n";
            if (branches.r0_ohm_per_m > 0)
                out << "R" << tag << "g " << here << " 0 "
                    << number(z0 * z0 / (share * branches.r0_ohm_per_m * section_m)) << "\n";
            for (size_t b = 0; b < branches.r_ohm_per_m.size(); ++b) {
                double r = branches.r_ohm_per_m[b] * section_m;
                if (r <= 0)
                    continue;
                double l = r / (2 * pi * branches.corner_hz[b]);
                std::string inner = "d" + tag + "_" + std::to_string(b);
                out << "R" << inner << " " << here << " " << inner << " " << number(z0 * z0 / (share * r))
                    << "\n";
                out << "C" << inner << " " << inner << " 0 " << number(share * l / (z0 * z0)) << "\n";
            }
            if (k == sections)
                break;

            // Series: inductance, r0, R-L branches
            std::string previous = "s" + tag + "_l";
            out << "L" << tag << " " << here << " " << previous << " " << number(l_section) << "\n";
            if (branches.r0_ohm_per_m > 0) {
                std::string next = "s" + tag + "_r";
                out << "R" << tag << " " << previous << " " << next << " "
                    << number(branches.r0_ohm_per_m * section_m) << "\n";
                previous = next;
            }
            std::vector<size_t> used;
            for (size_t b = 0; b < branches.r_ohm_per_m.size(); ++b)
                if (branches.r_ohm_per_m[b] > 0)
                    used.push_back(b);
            for (size_t i = 0; i < used.size(); ++i) {
                size_t b = used[i];
                double r = branches.r_ohm_per_m[b] * section_m;
                double l = r / (2 * pi * branches.corner_hz[b]);
                std::string next = i + 1 == used.size() ? node(conductor, k + 1)
                                                        : "s" + tag + "_" + std::to_string(b);
                out << "R" << tag << "_" << b << " " << previous << " " << next << " " << number(r) << "\n";
                out << "L" << tag << "_" << b << " " << previous << " " << next << " " << number(l) << "\n";
                previous = next;
            }
            if (used.empty())
                out << "R" << tag << "_short " << previous << " " << node(conductor, k + 1) << " 0\n";
        }

        out << "T" << conductor << " " << node(conductor, sections) << " 0 out" << conductor
            << " 0 z0=" << number(z0) << " td=" << number(bulk_delay_s(channel) - channel.ladder_delay_s)
            << " rel=10\n";
    }

    // Coupling of each victim conductor to the like conductor of both aggressors
    out << "\n* coupling\n";
    for (const std::string polarity : {"p", "n"}) {
        for (const std::string aggressor : {"2", "3"}) {
            const std::string victim = "1" + polarity, other = aggressor + polarity;
            for (int k = 0; k <= sections; ++k) {
                const double share = (k == 0 || k == sections) ? 0.5 : 1.0;
                out << "C" << victim << other << "_" << k << " " << node(victim, k) << " "
                    << node(other, k) << " " << number(share * mutual_c_section) << "\n";
                if (k < sections && coupling > 0)
                    out << "K" << victim << other << "_" << k << " L" << victim << "_" << k << " L" << other
                        << "_" << k << " " << number(coupling) << "\n";
            }
        }
    }

    out << ".ends " << name << "\n";
    return out.str();
}

std::vector<double> analytic_pulse(const Channel& channel, double volts_diff, double delay,
                                   double bit_s, double edge_s, double step_s, int points) {
    if (points < 2 || (points & (points - 1)) != 0)
        throw std::runtime_error("analytic_pulse: points must be a power of two");

    // Trapezoid: a box of the 50 % width convolved with a box of the edge time
    auto sinc = [](double x) { return x == 0.0 ? 1.0 : std::sin(pi * x) / (pi * x); };
    const double centre_s = delay + edge_s / 2 + bit_s / 2;
    std::vector<complex> spectrum(points / 2 + 1);
    const double df = 1.0 / (points * step_s);
    for (int k = 0; k <= points / 2; ++k) {
        double f = k * df;
        complex source = volts_diff * bit_s * sinc(f * bit_s) * sinc(f * edge_s) *
                         std::exp(complex(0, -2 * pi * f * centre_s));
        complex s21 = analytic_s21(channel, std::max(f, 1e3));
        spectrum[k] = source * s21 / 2.0 / step_s;
    }
    spectrum[points / 2] = spectrum[points / 2].real();

    return inverse_real_fft(spectrum, points);
}

}  // namespace pohdri
