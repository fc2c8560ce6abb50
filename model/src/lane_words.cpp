#include "lane_words.hpp"

#include <cmath>
#include <stdexcept>

namespace pohdri {

Streams capture(const Waveform& wave, const StageB& stage, const std::vector<double>& times, double vdd,
                double band) {
    if (stage.even.size() != stage.odd.size() || stage.even.empty())
        throw std::invalid_argument("capture: the even and odd outputs must be equal in number");

    Streams streams;
    auto take = [&](const std::string& name, double t, std::vector<int>& stream) {
        double level = value_at(wave, name, t);
        if (std::fabs(level - vdd / 2) < band)
            ++streams.marginal;
        stream.push_back(level > vdd / 2 ? 1 : 0);
    };
    for (double t : times) {
        for (const auto& name : stage.even)
            take(name, t, streams.even);
        for (const auto& name : stage.odd)
            take(name, t, streams.odd);
    }
    return streams;
}

std::vector<int> interleave(const std::vector<int>& even, const std::vector<int>& odd, int odd_shift) {
    std::vector<int> serial;
    long first = odd_shift < 0 ? -odd_shift : 0;
    for (long i = first; i < static_cast<long>(even.size()); ++i) {
        long j = i + odd_shift;
        if (j >= static_cast<long>(odd.size()))
            break;
        serial.push_back(even[static_cast<std::size_t>(i)]);
        serial.push_back(odd[static_cast<std::size_t>(j)]);
    }
    return serial;
}

WordAlignment align_words(const Streams& streams, const std::vector<int>& sent, const std::vector<int>& odd_shifts,
                          int max_offset) {
    if (odd_shifts.empty())
        throw std::invalid_argument("align_words: no odd shift to try");

    WordAlignment best;
    bool found = false;
    for (int shift : odd_shifts) {
        std::vector<int> serial = interleave(streams.even, streams.odd, shift);
        if (serial.empty())
            continue;
        Alignment trial = align(serial, sent, max_offset);
        if (!found || trial.errors < best.alignment.errors) {
            best.odd_shift = shift;
            best.alignment = trial;
            found = true;
        }
    }
    if (!found)
        throw std::runtime_error("align_words: no capture left to compare");
    return best;
}

}  // namespace pohdri
