// Unit tests of the wrdata reader and the waveform probes
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <unistd.h>

#include "check.hpp"
#include "waveform.hpp"

using namespace pohdri;

namespace {

const double ns = 1e-9;
const double ps = 1e-12;
const double pi = 3.14159265358979323846;

std::filesystem::path scratch() {
    auto folder = std::filesystem::temp_directory_path() / ("pohdri_test_waveform_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    return folder;
}

std::string write_file(const std::string& name, const std::string& text) {
    const auto path = scratch() / name;
    std::ofstream(path) << text;
    return path.string();
}

// 0 to 1 V over 0 to 5 ns and back to 0 at 10 ns, 1 ns points, with a 0 to 10 V ramp beside it
Waveform triangle() {
    Waveform wave;
    auto& tri = wave.columns["tri"];
    auto& ramp = wave.columns["ramp"];
    for (int i = 0; i <= 10; ++i) {
        wave.time.push_back(i * ns);
        tri.push_back(i <= 5 ? 0.2 * i : 0.2 * (10 - i));
        ramp.push_back(static_cast<double>(i));
    }
    return wave;
}

void near_list(const std::vector<double>& values, const std::vector<double>& targets, double tolerance,
               const std::string& what) {
    check::expect(values.size() == targets.size(),
                  what + ": " + std::to_string(targets.size()) + " crossings (got " + std::to_string(values.size()) + ")");
    for (std::size_t i = 0; i < values.size() && i < targets.size(); ++i)
        check::near(values[i], targets[i], tolerance, what + " #" + std::to_string(i));
}

void test_probes() {
    const auto wave = triangle();

    // value_at
    check::near(value_at(wave, "tri", 1.5 * ns), 0.3, 1e-12, "triangle at 1.5 ns");
    check::near(value_at(wave, "tri", 7.25 * ns), 0.55, 1e-12, "triangle at 7.25 ns");
    check::near(value_at(wave, "tri", 5 * ns), 1.0, 1e-12, "triangle at its peak");
    check::near(value_at(wave, "tri", 0.0), 0.0, 1e-12, "triangle at the first point");
    check::near(value_at(wave, "tri", 10 * ns), 0.0, 1e-12, "triangle at the last point");
    check::near(value_at(wave, "time", 3.3 * ns), 3.3 * ns, 1e-21, "time column by name");
    check::throws([&] { value_at(wave, "tri", -0.1 * ns); }, "value_at before the data");
    check::throws([&] { value_at(wave, "tri", 10.1 * ns); }, "value_at after the data");
    check::throws([&] { value_at(wave, "absent", 1 * ns); }, "value_at of an absent column");

    // mean_over
    check::near(mean_over(wave, "tri", 0.0, 10 * ns), 0.5, 1e-12, "triangle mean over all");
    check::near(mean_over(wave, "tri", 0.0, 5 * ns), 0.5, 1e-12, "triangle mean over the rise");
    check::near(mean_over(wave, "tri", 2.5 * ns, 5 * ns), 0.75, 1e-12, "triangle mean over 2.5 to 5 ns");
    check::near(mean_over(wave, "tri", 4 * ns, 6 * ns), 0.9, 1e-12, "triangle mean across the peak");
    check::near(mean_over(wave, "tri", 1.25 * ns, 1.75 * ns), 0.3, 1e-12, "triangle mean inside one segment");
    check::near(mean_over(wave, "ramp", 2.5 * ns, 9.5 * ns), 6.0, 1e-12, "ramp mean off the grid");
    check::throws([&] { mean_over(wave, "tri", -1 * ns, 2 * ns); }, "mean_over starting before the data");
    check::throws([&] { mean_over(wave, "tri", 2 * ns, 11 * ns); }, "mean_over ending after the data");
    check::throws([&] { mean_over(wave, "tri", 3 * ns, 3 * ns); }, "mean_over of an empty span");
    check::throws([&] { mean_over(wave, "tri", 4 * ns, 3 * ns); }, "mean_over of a reversed span");

    // crossings of the ramp and the triangle
    near_list(crossings(wave, "ramp", 2.5, +1), {2.5 * ns}, 1e-18, "ramp rising through 2.5 V");
    near_list(crossings(wave, "ramp", 2.5, -1), {}, 1e-18, "ramp falling through 2.5 V");
    near_list(crossings(wave, "ramp", 3.0, 0), {3.0 * ns}, 1e-18, "ramp through 3 V on a point");
    near_list(crossings(wave, "tri", 0.5, +1), {2.5 * ns}, 1e-18, "triangle rising through 0.5 V");
    near_list(crossings(wave, "tri", 0.5, -1), {7.5 * ns}, 1e-18, "triangle falling through 0.5 V");
    near_list(crossings(wave, "tri", 0.3, 0), {1.5 * ns, 8.5 * ns}, 1e-18, "triangle through 0.3 V both ways");
    near_list(crossings(wave, "tri", 1.0, 0), {5 * ns, 5 * ns}, 1e-18, "triangle touching 1 V");
    check::throws([&] { crossings(wave, "tri", 0.5, 2); }, "crossings with direction 2");
}

void test_sine() {
    // 1 GHz sine, 1 ps points over 3 ns, through 0.5: rising at 1/12 ns and falling at 5/12 ns of each period
    Waveform wave;
    auto& sine = wave.columns["v(sine)"];
    for (int i = 0; i <= 3000; ++i) {
        const double t = i * ps;
        wave.time.push_back(t);
        sine.push_back(std::sin(2 * pi * 1e9 * t));
    }
    const double rise = ns / 12, fall = 5 * ns / 12;
    near_list(crossings(wave, "v(sine)", 0.5, +1), {rise, rise + ns, rise + 2 * ns}, 0.05 * ps, "sine rising");
    near_list(crossings(wave, "v(sine)", 0.5, -1), {fall, fall + ns, fall + 2 * ns}, 0.05 * ps, "sine falling");
    near_list(crossings(wave, "v(sine)", -0.5, -1), {7 * ns / 12, 19 * ns / 12, 31 * ns / 12}, 0.05 * ps,
              "sine falling through -0.5");
    const auto both = crossings(wave, "v(sine)", 0.5, 0);
    near_list(both, {rise, fall, rise + ns, fall + ns, rise + 2 * ns, fall + 2 * ns}, 0.05 * ps, "sine both ways");
    check::near(mean_over(wave, "v(sine)", 0.0, 2 * ns), 0.0, 1e-6, "sine mean over two periods");
    check::near(mean_over(wave, "v(sine)", 0.0, 0.5 * ns), 2 / pi, 1e-5, "sine mean over a half period");
}

void test_digital() {
    // two CMOS lines at 1.8 V: a rises over 1 to 2 ns, b falls over 3 to 4 ns
    Waveform wave;
    auto& a = wave.columns["a"];
    auto& b = wave.columns["b"];
    for (int i = 0; i <= 5; ++i) {
        wave.time.push_back(i * ns);
        a.push_back(i >= 2 ? 1.8 : 0.0);
        b.push_back(i <= 3 ? 1.8 : 0.0);
    }
    const auto levels = sample_digital(wave, {"a", "b"}, {0.5 * ns, 2.5 * ns, 4.5 * ns}, 1.8, 0.36);
    check::expect(levels.size() == 3 && levels[0].size() == 2, "sample_digital gives a row a time");
    check::expect(levels[0] == std::vector<int>{0, 1}, "a low, b high at 0.5 ns");
    check::expect(levels[1] == std::vector<int>{1, 1}, "both high at 2.5 ns");
    check::expect(levels[2] == std::vector<int>{1, 0}, "a high, b low at 4.5 ns");
    check::expect(sample_digital(wave, {"a"}, {1.75 * ns}, 1.8, 0.36)[0][0] == 1, "a at 1.35 V is high");
    check::throws([&] { sample_digital(wave, {"a"}, {1.5 * ns}, 1.8, 0.36); }, "a at mid rail refused");
    check::throws([&] { sample_digital(wave, {"b"}, {3.6 * ns}, 1.8, 0.36); }, "b at 0.72 V inside the band refused");
    check::throws([&] { sample_digital(wave, {"a"}, {6 * ns}, 1.8, 0.36); }, "sample after the data refused");
    check::throws([&] { sample_digital(wave, {"c"}, {1 * ns}, 1.8, 0.36); }, "absent column refused");
}

void test_reader() {
    // as ngspice writes it, padded and with trailing blanks
    const std::string good =
        " time            v(a)            v(b)            i(vdd)          \n"
        " 0.00000000e+00  0.00000000e+00  1.80000000e+00 -1.00000000e-03 \n"
        " 1.00000000e-10  5.00000000e-01  1.70000000e+00 -2.00000000e-03 \n"
        " 3.00000000e-10  1.50000000e+00  1.50000000e+00 -3.00000000e-03 \n";
    const auto wave = read_wrdata(write_file("good.txt", good));
    check::expect(wave.time.size() == 3, "three rows read");
    check::expect(wave.columns.size() == 3 && wave.columns.count("v(a)") && wave.columns.count("i(vdd)"),
                  "three named columns besides time");
    check::near(wave.time[2], 3e-10, 1e-22, "last time");
    check::near(wave.column("v(b)")[1], 1.7, 1e-12, "v(b) in the second row");
    check::near(wave.column("i(vdd)")[2], -3e-3, 1e-15, "negative current kept");
    check::near(value_at(wave, "v(a)", 2e-10), 1.0, 1e-12, "v(a) between the last two rows");
    check::throws([&] { wave.column("v(c)"); }, "absent column refused");

    // refused files
    check::throws([] { read_wrdata((scratch() / "absent.txt").string()); }, "missing file refused");
    check::throws([] { read_wrdata(write_file("ragged.txt", " time v(a)\n 0 1\n 1e-10\n")); }, "ragged row refused");
    check::throws([] { read_wrdata(write_file("long.txt", " time v(a)\n 0 1 2\n")); }, "row with an extra value refused");
    check::throws([] { read_wrdata(write_file("text.txt", " time v(a)\n 0 1\n 1e-10 abc\n")); }, "non-numeric value refused");
    check::throws([] { read_wrdata(write_file("tail.txt", " time v(a)\n 0 1\n 1e-10 2.0x\n")); }, "number with a tail refused");
    check::throws([] { read_wrdata(write_file("nan.txt", " time v(a)\n 0 1\n 1e-10 nan\n")); }, "nan refused");
    check::throws([] { read_wrdata(write_file("header.txt", " time v(a)\n")); }, "header without rows refused");
    check::throws([] { read_wrdata(write_file("empty.txt", "")); }, "empty file refused");
    check::throws([] { read_wrdata(write_file("noheader.txt", " 0 1\n 1e-10 2\n")); }, "file without names refused");
    check::throws([] { read_wrdata(write_file("same.txt", " time v(a)\n 0 1\n 0 2\n")); }, "repeated time refused");
    check::throws([] { read_wrdata(write_file("back.txt", " time v(a)\n 0 1\n 2e-10 2\n 1e-10 3\n")); }, "time going back refused");
    check::throws([] { read_wrdata(write_file("twice.txt", " time v(a) v(a)\n 0 1 2\n")); }, "repeated name refused");
    check::throws([] { read_wrdata(write_file("scales.txt", " time v(a) time v(b)\n 0 1 0 2\n")); },
                  "file written without wr_singlescale refused");
}

}  // namespace

int main() {
    test_probes();
    test_sine();
    test_digital();
    test_reader();
    std::filesystem::remove_all(scratch());
    return check::finish("test_waveform");
}
