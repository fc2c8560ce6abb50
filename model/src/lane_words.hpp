// Stage B capture and serial bit order of the lane
#pragma once
#include <string>
#include <vector>

#include "measure.hpp"
#include "waveform.hpp"

namespace pohdri {

// Stage B outputs in serial time order within one capture, and the ck100 edges that take them
struct StageB {
    std::vector<std::string> even{"bde_0", "bde_1", "bde_2", "bde_3"};
    std::vector<std::string> odd{"bdo_0", "bdo_1", "bdo_2", "bdo_3"};
    int edge = 0;
};

struct Streams {
    std::vector<int> even;
    std::vector<int> odd;
    std::size_t marginal = 0;
};

// Levels of the stage B outputs at each capture time against vdd/2. A sample within band of vdd/2
// is still decided but counted as marginal, because it means a capture near a transition.
Streams capture(const Waveform& wave, const StageB& stage, const std::vector<double>& times, double vdd,
                double band);

// Serial bits e0 o0 e1 o1 ... with the odd stream moved by odd_shift bits against the even one
std::vector<int> interleave(const std::vector<int>& even, const std::vector<int>& odd, int odd_shift);

struct WordAlignment {
    int odd_shift = 0;
    Alignment alignment{0, 0, 0};
};

// The shift among the candidates, then the offset, with the fewest errors (the first on a tie)
WordAlignment align_words(const Streams& streams, const std::vector<int>& sent, const std::vector<int>& odd_shifts,
                          int max_offset);

}  // namespace pohdri
