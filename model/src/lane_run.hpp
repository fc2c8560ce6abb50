// Running ngspice from the lane program
#pragma once
#include <sys/resource.h>

#include <map>
#include <string>

namespace pohdri {

// Writes text to path, throws when the file can't be written
void write_text(const std::string& path, const std::string& text);

// Reads a whole file, throws when it is missing
std::string read_text(const std::string& path);

// Runs `ngspice -b deck` with its output in log and throws when ngspice exits non-zero or its log
// shows an error, a failed convergence or an aborted analysis; relative output paths of the deck
// land in folder when one is given. Returns the CPU seconds of that run (the shell and ngspice).
double run_ngspice(const std::string& deck, const std::string& log, const std::string& folder = "");

// User and system seconds of a resource usage record
double usage_seconds(const rusage& usage);

// Lines "name = number" of an ngspice log, as `print` writes them
std::map<std::string, double> printed_values(const std::string& log_text);

// First line of the log that marks a failed run, or an empty string
std::string failure_line(const std::string& log_text);

}  // namespace pohdri
