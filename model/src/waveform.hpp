// Reading and probing ngspice transient data
#pragma once
#include <map>
#include <string>
#include <vector>

namespace pohdri {

struct Waveform {
    std::vector<double> time;
    std::map<std::string, std::vector<double>> columns;

    // "time" gives the scale, any other absent name throws std::out_of_range
    const std::vector<double>& column(const std::string& name) const;
};

// Reads a `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`: one header line
// of names starting with "time", then rows of numbers. Throws std::runtime_error on a missing
// file, a missing or repeated name, a ragged, non-numeric or non-finite row, no rows, or a time
// that does not increase. Use `set numdgt=12` or more in long runs, because the default eight
// digits can print two close time points as one time, which is refused.
Waveform read_wrdata(const std::string& path);

// Linear interpolation, throws std::out_of_range outside the span
double value_at(const Waveform& wave, const std::string& name, double t);

// Times where the column crosses level, by linear interpolation between points. Direction is
// +1 for rising, -1 for falling and 0 for both. A point exactly at the level counts as above it,
// so rising and falling crossings always alternate.
std::vector<double> crossings(const Waveform& wave, const std::string& name, double level, int direction);

// Mean over [t0, t1] by trapezoidal integration with interpolated ends, throws when t1 <= t0
// or the span is outside the data
double mean_over(const Waveform& wave, const std::string& name, double t0, double t1);

// Logic levels of CMOS columns: result[k][j] is names[j] at times[k], 1 above vdd/2 + band and
// 0 below vdd/2 - band. A sample inside the band throws std::runtime_error naming the column
// and the time, because it is a capture too close to a transition.
std::vector<std::vector<int>> sample_digital(const Waveform& wave, const std::vector<std::string>& names,
                                             const std::vector<double>& times, double vdd, double band);

}  // namespace pohdri
