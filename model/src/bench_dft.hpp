// The dft bench: the DFE's flattening of the sampled response
#pragma once

#include <string>

namespace pohdri {

// Prints the figures and writes dft.csv into the folder. Returns 0, or 1 with
// the reason on stderr when any step fails.
int run_dft_bench(const std::string& folder);

// The same into $SIGNOFF_DIR, which must be set
int run_dft_bench();

}  // namespace pohdri
