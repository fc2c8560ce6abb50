#include "waveform.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace pohdri {

namespace {

std::string format_number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::vector<std::string> split(const std::string& line) {
    std::vector<std::string> tokens;
    std::istringstream stream(line);
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

bool parse_number(const std::string& token, double& value) {
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

// index i such that time[i] <= t <= time[i + 1]
std::size_t segment(const std::vector<double>& time, double t) {
    if (time.size() < 2 || !(t >= time.front() && t <= time.back()))
        throw std::out_of_range("waveform: time " + format_number(t) + " s is outside the data");
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    return i >= time.size() ? time.size() - 2 : i - 1;
}

double interpolate(const std::vector<double>& time, const std::vector<double>& values, std::size_t i, double t) {
    const double fraction = (t - time[i]) / (time[i + 1] - time[i]);
    return values[i] + fraction * (values[i + 1] - values[i]);
}

}  // namespace

const std::vector<double>& Waveform::column(const std::string& name) const {
    if (name == "time")
        return time;
    auto found = columns.find(name);
    if (found == columns.end()) {
        std::string known;
        for (const auto& entry : columns)
            known += " " + entry.first;
        throw std::out_of_range("waveform: no column '" + name + "' (have:" + known + ")");
    }
    return found->second;
}

Waveform read_wrdata(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("read_wrdata: cannot open " + path);

    Waveform wave;
    std::vector<std::string> names;
    std::vector<std::vector<double>*> targets;
    std::string line;
    std::size_t line_number = 0;

    while (std::getline(file, line)) {
        ++line_number;
        const auto tokens = split(line);
        if (tokens.empty())
            continue;
        const std::string where = path + ":" + std::to_string(line_number);

        // header
        if (names.empty()) {
            if (tokens.front() != "time")
                throw std::runtime_error("read_wrdata: " + where +
                                         " has no header starting with 'time' (set wr_vecnames and wr_singlescale)");
            names = tokens;
            targets.push_back(&wave.time);
            for (std::size_t j = 1; j < names.size(); ++j) {
                if (names[j] == "time" || wave.columns.count(names[j]))
                    throw std::runtime_error("read_wrdata: " + where + " repeats the name '" + names[j] + "'");
                targets.push_back(&wave.columns[names[j]]);
            }
            continue;
        }

        // data row
        if (tokens.size() != names.size())
            throw std::runtime_error("read_wrdata: " + where + " has " + std::to_string(tokens.size()) +
                                     " values for " + std::to_string(names.size()) + " names");
        std::vector<double> row(tokens.size());
        for (std::size_t j = 0; j < tokens.size(); ++j)
            if (!parse_number(tokens[j], row[j]))
                throw std::runtime_error("read_wrdata: " + where + " has a bad value '" + tokens[j] + "'");
        if (!wave.time.empty() && !(row[0] > wave.time.back()))
            throw std::runtime_error("read_wrdata: " + where + " time " + tokens[0] + " does not increase");
        for (std::size_t j = 0; j < row.size(); ++j)
            targets[j]->push_back(row[j]);
    }

    if (names.empty())
        throw std::runtime_error("read_wrdata: " + path + " is empty");
    if (wave.time.empty())
        throw std::runtime_error("read_wrdata: " + path + " has no rows");
    return wave;
}

double value_at(const Waveform& wave, const std::string& name, double t) {
    const auto& values = wave.column(name);
    return interpolate(wave.time, values, segment(wave.time, t), t);
}

std::vector<double> crossings(const Waveform& wave, const std::string& name, double level, int direction) {
    if (direction < -1 || direction > 1)
        throw std::invalid_argument("crossings: direction must be -1, 0 or +1");
    const auto& values = wave.column(name);
    const auto& time = wave.time;

    std::vector<double> found;
    for (std::size_t i = 0; i + 1 < values.size(); ++i) {
        const bool above = values[i] >= level;
        const bool next_above = values[i + 1] >= level;
        if (above == next_above)
            continue;
        const int sense = next_above ? 1 : -1;
        if (direction != 0 && direction != sense)
            continue;
        const double fraction = (level - values[i]) / (values[i + 1] - values[i]);
        found.push_back(time[i] + fraction * (time[i + 1] - time[i]));
    }
    return found;
}

double mean_over(const Waveform& wave, const std::string& name, double t0, double t1) {
    if (!(t1 > t0))
        throw std::invalid_argument("mean_over: the span must have t1 > t0");
    const auto& values = wave.column(name);
    const auto& time = wave.time;
    const std::size_t first = segment(time, t0);
    const std::size_t last = segment(time, t1);

    double previous_t = t0;
    double previous_v = interpolate(time, values, first, t0);
    double area = 0.0;
    for (std::size_t i = first + 1; i <= last; ++i) {
        area += 0.5 * (values[i] + previous_v) * (time[i] - previous_t);
        previous_t = time[i];
        previous_v = values[i];
    }
    const double end_v = interpolate(time, values, last, t1);
    area += 0.5 * (end_v + previous_v) * (t1 - previous_t);
    return area / (t1 - t0);
}

std::vector<std::vector<int>> sample_digital(const Waveform& wave, const std::vector<std::string>& names,
                                             const std::vector<double>& times, double vdd, double band) {
    if (!(vdd > 0.0) || !(band >= 0.0) || !(band < 0.5 * vdd))
        throw std::invalid_argument("sample_digital: need vdd > 0 and 0 <= band < vdd/2");
    const double middle = 0.5 * vdd;

    std::vector<std::vector<int>> levels(times.size(), std::vector<int>(names.size()));
    for (std::size_t j = 0; j < names.size(); ++j) {
        const auto& values = wave.column(names[j]);
        for (std::size_t k = 0; k < times.size(); ++k) {
            const double v = interpolate(wave.time, values, segment(wave.time, times[k]), times[k]);
            if (std::fabs(v - middle) <= band)
                throw std::runtime_error("sample_digital: " + names[j] + " is " + format_number(v) + " V at " +
                                         format_number(times[k]) + " s, inside the transition band");
            levels[k][j] = v > middle ? 1 : 0;
        }
    }
    return levels;
}

}  // namespace pohdri
