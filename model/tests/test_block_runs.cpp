// Unit tests of the block runs' deck pieces and result parsing
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "block_runs.hpp"
#include "check.hpp"
#include "lane_run.hpp"

using namespace pohdri;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ui = 625e-12;

std::string scratch(const std::string& name, const std::string& text) {
    std::string path = "build/tests/block_runs_" + name;
    std::ofstream file(path);
    file << text;
    return path;
}

// Flat transfer function h * exp(-j 2 pi f delay) on 20 MHz steps to 10 GHz
Spectrum flat(double gain, double delay) {
    Spectrum spectrum;
    for (int k = 1; k <= 500; ++k) {
        double f = k * 20e6;
        spectrum.frequency.push_back(f);
        spectrum.value.push_back(std::polar(gain, -2 * pi * f * delay));
    }
    return spectrum;
}

double at(const Sampled& response, double t) {
    return response.value.at(static_cast<std::size_t>(std::lround((t - response.t0) / response.dt)));
}

void wire_load_parsing() {
    std::string lane = "* lane\n.subckt rx_lane a b\nxpad a b rx_pad\ncw_sep sep vss 15f\ncw_ck_e ck_e vss 0.06p\n"
                       "cw_sep2 sep vss 5f\nrbias nb vss 10k\ncw_odd x y vss 3f\n.ends\n";
    auto loads = wire_loads(lane);
    check::near(loads.at("sep"), 20e-15, 1e-20, "wire loads on one net add up");
    check::near(loads.at("ck_e"), 60e-15, 1e-20, "0.06p reads as 60 fF");
    check::expect(loads.count("nb") == 0, "a resistor is no wire load");
    check::expect(loads.count("x") == 0, "a four-terminal line is no wire load");
    check::throws([] { wire_loads("cw_bad sep vss 15q\n"); }, "a garbled capacitance throws");
}

void instance_lines() {
    std::string netlist = "* cells\n.subckt rx_demo inp inn\n+ out_1 out_0 vdd vss\nm1 a b c d nfet\n.ends\n";
    std::map<std::string, std::string> nodes = {{"inp", "a"}, {"inn", "b"}, {"out_1", "c"},
                                                {"out_0", "d"},  {"vdd", "vdd"}, {"vss", "0"}};
    check::expect(instance_line("xdemo", "rx_demo", netlist, nodes) == "xdemo a b c d vdd 0 rx_demo\n",
                  "ports follow the subcircuit's order across a continuation line");
    nodes.erase("out_0");
    check::throws([&] { instance_line("xdemo", "rx_demo", netlist, nodes); }, "a port without a node throws");
    check::throws([&] { instance_line("xdemo", "rx_none", netlist, nodes); }, "an unknown cell throws");
}

void code_buses() {
    std::map<std::string, std::string> nodes;
    code_nodes(nodes, "trim", -5, 5, "hi", "lo");
    check::expect(nodes["trim_5"] == "hi", "negative code sets the sign bit");
    check::expect(nodes["trim_0"] == "hi" && nodes["trim_1"] == "lo" && nodes["trim_2"] == "hi" &&
                      nodes["trim_3"] == "lo" && nodes["trim_4"] == "lo",
                  "magnitude 5 is 00101 with bit 0 least significant");
    code_nodes(nodes, "thr", 127, 7, "hi", "lo");
    check::expect(nodes["thr_7"] == "lo" && nodes["thr_6"] == "hi" && nodes["thr_0"] == "hi",
                  "threshold 127 is positive and full scale");
    check::throws([&] { code_nodes(nodes, "tap2", 16, 4, "hi", "lo"); }, "code 16 on four bits throws");
}

void spectrum_tables() {
    std::string good = scratch("good.dat",
                               " frequency hr hi\n 2e7 1.0 -0.5\n 4e7 0.5 0.25\n 6e7 0.25 0\n");
    Spectrum spectrum = read_spectrum(good);
    check::expect(spectrum.frequency.size() == 3, "three rows read");
    check::near(spectrum.value[1].imag(), 0.25, 1e-12, "imaginary part of the second row");

    check::throws([] { read_spectrum("build/tests/block_runs_missing.dat"); }, "a missing table throws");
    std::string garbled = scratch("garbled.dat", " frequency hr hi\n 2e7 1.0 -0.5\n 4e7 0.5x 0.25\n");
    check::throws([&] { read_spectrum(garbled); }, "a garbled number throws");
    std::string ragged = scratch("ragged.dat", " frequency hr hi\n 2e7 1.0 -0.5\n 4e7 0.5\n");
    check::throws([&] { read_spectrum(ragged); }, "a short row throws");
    std::string uneven = scratch("uneven.dat", " frequency hr hi\n 2e7 1 0\n 4e7 1 0\n 7e7 1 0\n");
    check::throws([&] { read_spectrum(uneven); }, "a non-uniform grid throws");
    std::string wrong = scratch("wrong.dat", " time hr hi\n 2e7 1 0\n 4e7 1 0\n");
    check::throws([&] { read_spectrum(wrong); }, "a table not in frequency throws");
}

void pulses_from_spectra() {
    // Through a flat channel the response is the trapezoid itself
    const double amplitude = 0.8, edge = 80e-12, dc = 0;
    Sampled direct = pulse_from_spectrum(flat(1.0, 0), amplitude, ui, edge, 5e-12, 1000);
    check::near(at(direct, (ui + edge) / 2), amplitude - dc, 0.02, "pulse top through a flat channel");
    check::near(at(direct, 3 * ui), -dc, 0.005, "zero three UI after the launch");
    check::near(at(direct, edge / 2), (amplitude - 2 * dc) / 2, 0.03, "half height mid-edge, launched at t = 0");

    Sampled half = pulse_from_spectrum(flat(0.5, 0), amplitude, ui, edge, 5e-12, 1000);
    check::near(at(half, (ui + edge) / 2), (amplitude - dc) / 2, 0.01, "a gain of one half halves the pulse");

    // A delay of one ns moves the pulse later, not earlier
    Sampled late = pulse_from_spectrum(flat(1.0, 1e-9), amplitude, ui, edge, 5e-12, 1000);
    check::near(at(late, 1e-9 + (ui + edge) / 2), amplitude - dc, 0.02, "delayed pulse top");
    check::near(at(late, (ui + edge) / 2), -dc, 0.01, "nothing at the undelayed top");

    Spectrum offset = flat(1.0, 0);
    for (double& f : offset.frequency)
        f += 5e6;
    check::throws([&] { pulse_from_spectrum(offset, amplitude, ui, edge, 5e-12, 10); },
                  "a grid that does not start one step above zero throws");

    // FEXT at another code: the victim's change of gain carries over to the aggressor
    Spectrum fext = fext_spectrum(flat(0.5, 0), flat(1.0, 0), flat(0.1, 1e-9));
    Sampled crosstalk = pulse_from_spectrum(fext, amplitude, ui, edge, 5e-12, 1000);
    check::near(at(crosstalk, 1e-9 + (ui + edge) / 2), 0.05 * amplitude, 0.003, "FEXT scaled by the victim's gain");
    Spectrum short_table = flat(1.0, 0);
    short_table.frequency.pop_back();
    short_table.value.pop_back();
    check::throws([&] { fext_spectrum(short_table, flat(1.0, 0), flat(0.1, 0)); }, "tables of unequal length throw");
}

void trip_points() {
    check::near(trip_point({-3e-3, 1e-3, -1e-3, 2e-3}, {0, 1, 0, 1}), 0.0, 1e-12, "midway between -1 and 1 mV");
    check::near(trip_point({2e-3, -1e-3, 1e-3, -3e-3}, {1, 0, 1, 0}), 0.0, 1e-12, "the same in the other order");
    check::near(trip_point({10e-3, 14e-3, 12e-3, 13e-3}, {0, 1, 0, 1}), 12.5e-3, 1e-12, "above zero");
    check::throws([] { trip_point({1e-3, 2e-3}, {1, 1}); }, "all decisions one throws");
    check::near(trip_point({1e-3, 2e-3}, {1, 0}), 1.5e-3, 1e-12, "a 0 within 2 mV above a 1 gives the middle");
    check::throws([] { trip_point({1e-3, 5e-3}, {1, 0}); }, "a 0 further above a 1 throws");
    check::throws([] { trip_point({1e-3, 2e-3}, {0, 2}); }, "a decision that is not a bit throws");
    check::near(trip_point({18e-3, 31e-3, 36.8e-3, 34e-3, 36e-3}, {0, 0, -1, 0, 0}), 36.8e-3, 1e-12,
                "an unresolved step above every 0 is the trip point");
    check::near(trip_point({-18e-3, -36.8e-3, -36e-3, -37.5e-3}, {1, -1, 1, -1}), -36.8e-3, 1e-12,
                "and the nearest one below every 1, on the other side");
    check::near(trip_point({1e-3, 3e-3, 2.9e-3}, {0, 1, -1}), 2e-3, 1e-12, "with both classes, unresolved steps are left out");
    check::throws([] { trip_point({10e-3, 5e-3}, {0, -1}); }, "an unresolved step below every 0 throws");
    check::throws([] { trip_point({1e-3, 2e-3}, {-1, -1}); }, "no resolved decision throws");
    check::throws([] { trip_point({1e-3}, {0, 1}); }, "unequal lengths throw");
}

void tables() {
    auto table = interpolate_table({{0, 0.0}, {2, 2.0}, {3, 4.0}}, 4);
    check::near(table[1], 1.0, 1e-12, "interpolated code");
    check::near(table[3], 4.0, 1e-12, "measured code kept");
    check::throws([] { interpolate_table({{1, 1.0}, {3, 3.0}}, 4); }, "code 0 must be measured");
    check::throws([] { interpolate_table({{0, 0.0}, {2, 3.0}}, 4); }, "the top code must be measured");

    std::map<std::string, double> values = {{"tap2_0", 0.1}, {"tap2_1", 0.095}, {"tap2_2", 0.090}, {"tap2_3", 0.085}};
    auto taps = tap_table(values, "tap2", 4);
    check::near(taps[0], 0, 1e-15, "code 0 has no step");
    check::near(taps[2], 0.010, 1e-12, "the output falls by the tap with s = +1");
    auto added = values;
    added["tap2_3"] = 0.115;
    check::throws([&] { tap_table(added, "tap2", 4); }, "a tap that adds tap * s throws");
    values.erase("tap2_2");
    check::throws([&] { tap_table(values, "tap2", 4); }, "a missing value throws");
}

void level_fills() {
    // A compression of -0.1 x^3 with a kick on three samples
    std::vector<double> level, correction;
    std::vector<bool> marked;
    for (int i = -10; i <= 10; ++i) {
        double x = 0.04 * i;
        level.push_back(x);
        bool kick = i >= 2 && i <= 4;
        correction.push_back(-0.1 * x * x * x + (kick ? 0.02 : 0.0));
        marked.push_back(kick);
    }
    auto filled = fill_by_level(correction, level, marked);
    check::near(filled[13], -0.1 * std::pow(0.12, 3), 1e-9, "kicked sample follows the compression");
    check::near(filled[20], correction[20], 1e-15, "clean samples kept");
    check::throws([&] { fill_by_level(correction, level, std::vector<bool>(3, false)); }, "unequal lengths throw");
}

void fits() {
    // y = 0.02 s(n) - 0.005 s(n - 3), sampled over a pattern with every history
    std::vector<std::vector<double>> rows;
    std::vector<double> values;
    for (int word = 0; word < 16; ++word) {
        std::vector<double> s;
        for (int bit = 0; bit < 4; ++bit)
            s.push_back((word >> bit) & 1 ? 1.0 : -1.0);
        rows.push_back({1, s[0], s[1], s[2], s[3]});
        values.push_back(0.02 * s[0] - 0.005 * s[3]);
    }
    auto fit = least_squares(rows, values);
    check::near(fit[1], 0.02, 1e-12, "cursor weight");
    check::near(fit[4], -0.005, 1e-12, "lag-3 weight and its sign");
    check::near(fit[0], 0, 1e-12, "no offset");
    for (auto& row : rows)
        row[4] = row[3];
    check::throws([&] { least_squares(rows, values); }, "two equal regressors throw");
    rows.resize(4);
    check::throws([&] { least_squares(rows, values); }, "too few rows throw");
}

// Sweep of a tanh front end, 2 V/A at zero into a 0.4 V limit, from -1 to 1 A
std::string tanh_sweep(const std::string& name, double offset, double limit_current = 1.0) {
    std::string text = " i_ramp out_dc\n";
    for (int k = -200; k <= 200; ++k) {
        double i = k * 5e-3 * limit_current;
        text += " " + std::to_string(i) + " " + std::to_string(offset + 0.4 * std::tanh(5 * i)) + "\n";
    }
    return scratch(name, text);
}

void compression_tables() {
    Compression table = read_compression(tanh_sweep("tanh.dat", 0.01));
    check::near(table.first, -2.0, 1e-3, "the table starts at the linear output of the first current");
    check::near(table.step, 0.01, 1e-5, "the step is the gain times the current step");
    check::near(table.at(0), 0, 1e-9, "the offset at zero is taken off");
    check::near(table.at(0.02), 0.4 * std::tanh(0.05), 1e-5, "small signal: a slope of 1");
    check::near(table.at(0.8), 0.4 * std::tanh(2.0), 1e-4, "large signal: compressed as the sweep");
    check::near(table.at(-5), -0.4 * std::tanh(5.0), 1e-5, "the end value holds beyond the table");

    check::throws([] { read_compression("build/tests/block_runs_absent.dat"); }, "a missing sweep throws");
    check::throws([] { read_compression(tanh_sweep("short_sweep.dat", 0, 0.1)); },
                  "a sweep that ends before the limit throws");
    std::string text = " i_ramp out_dc\n";
    for (int k = -100; k <= 100; ++k)
        text += " " + std::to_string(k * 1e-3) + " " + std::to_string(k > 50 ? 0.1 - k * 1e-3 : 0.4 * std::tanh(k * 0.05)) + "\n";
    check::throws([&] { read_compression(scratch("falling.dat", text)); }, "a falling output throws");
    text = read_text(tanh_sweep("garbled_sweep.dat", 0));
    text.replace(text.find(" 0.000000 0.000000\n"), 19, " 0.000000 0.0x\n");
    check::throws([&] { read_compression(scratch("garbled_sweep.dat", text)); }, "a garbled row throws");
    check::throws([] { read_compression(scratch("time_sweep.dat", " time out_dc\n 0 0\n 1 0\n")); },
                  "a table that is not a current sweep throws");
}

void frequency_rows() {
    std::string two = scratch("rows_two.dat", "frequency a b\n1e6 1 -2\n\n2e6 3 4.5e-3\n");
    auto rows = read_frequency_rows(two, 2);
    check::expect(rows.size() == 2 && rows[1].size() == 3, "two rows of a frequency and two values");
    check::near(rows[1][2], 4.5e-3, 1e-15, "last value of the second row");
    check::throws([&] { read_frequency_rows(two, 1); }, "a row wider than asked throws");
    check::throws([&] { read_frequency_rows(two, 3); }, "a row narrower than asked throws");
    check::throws([] { read_frequency_rows(scratch("rows_nan.dat", "frequency a\n1e6 nan\n2e6 1\n"), 1); },
                  "a value that is not finite throws");
    check::throws([] { read_frequency_rows(scratch("rows_one.dat", "frequency a\n1e6 1\n"), 1); },
                  "a single row throws");
    check::throws([] { read_frequency_rows(scratch("rows_time.dat", "time a\n1e6 1\n2e6 1\n"), 1); },
                  "a time table throws");
}

void plain_decks() {
    std::string plain = "Demo deck\n.param code=0\n.PARAM skip = 0\nv1 a 0 {code}\n.control\nop\n.endc\n.end\n";
    std::string deck = filled_deck(plain, "/kit/header.spice", "/run/cells.spice", {{"code", "5"}, {"skip", "1"}});
    check::expect(deck == "Demo deck\n.include /kit/header.spice\n.include /run/cells.spice\n.param code=5\n"
                          ".param skip=1\nv1 a 0 {code}\n.control\nop\n.endc\n.end\n",
                  "title first, then the includes and the filled .param lines");
    check::expect(filled_deck(plain, "h", "n", {}).find(".param code=0\n") != std::string::npos,
                  "a .param line without a value given keeps its own");
    check::throws([&] { filled_deck(plain, "h", "n", {{"codes", "5"}}); }, "a name without a .param line throws");
    check::throws([&] { filled_deck(plain + ".param code=1\n", "h", "n", {{"code", "5"}}); },
                  "a name on two .param lines throws");
    check::throws([&] { filled_deck("Demo\n.param code\n", "h", "n", {}); }, "a .param line without a value throws");
    check::throws([&] { filled_deck("Demo\n.param a=1 b=2\n", "h", "n", {{"a", "3"}}); },
                  "two parameters on one line throw");
    check::throws([&] { filled_deck("", "h", "n", {}); }, "an empty deck throws");

    std::string taps = filled_deck(read_text("benches/block_taps.sp"), "h", "n", {{"skip_op_iteration", "1"}});
    check::expect(taps.find("\n.param skip_op_iteration=1\n") != std::string::npos,
                  "the tap deck takes the flag that the block runs fill");
    std::string noise = filled_deck(read_text("benches/block_slicer_noise.sp"), "h", "n",
                                    {{"common_mode", "1.5"}, {"wire_ck_e", "1e-14"}, {"wire_ck_o", "2e-14"},
                                     {"wire_nb_dac", "3e-14"}});
    check::expect(noise.find("\n.param common_mode=1.5\n") != std::string::npos &&
                      noise.find("\n.param wire_nb_dac=3e-14\n") != std::string::npos,
                  "the slicer noise deck takes the common mode and wire loads that the block runs fill");
}

}  // namespace

int main() {
    wire_load_parsing();
    instance_lines();
    code_buses();
    spectrum_tables();
    frequency_rows();
    plain_decks();
    pulses_from_spectra();
    trip_points();
    tables();
    level_fills();
    fits();
    compression_tables();
    return check::finish("test_block_runs");
}
