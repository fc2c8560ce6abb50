#include "lane_run.hpp"

#include <cerrno>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>
#include <unistd.h>

namespace pohdri {

void write_text(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    if (!file)
        throw std::runtime_error("cannot write " + path);
}

std::string read_text(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string failure_line(const std::string& log_text) {
    static const std::regex marks(
        "(^|\\W)(error|fatal|aborted|timestep too small|singular matrix|no convergence|gmin stepping failed|"
        "source stepping failed|unknown subckt|could not find)",
        std::regex::icase);
    std::istringstream lines(log_text);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line))
        if (std::regex_search(line, match, marks))
            return line.substr(static_cast<std::size_t>(match.position(0)), 160);
    return "";
}

// ngspice's notes go to stderr, which is unbuffered, so in one file they can land in the middle of
// a printed value line once stdout's buffer fills. Each stream gets its own file.
double run_ngspice(const std::string& deck, const std::string& log, const std::string& folder) {
    std::string command = "ngspice -b '" + deck + "' > '" + log + "' 2> '" + log + ".err'";
    if (!folder.empty())
        command = "cd '" + folder + "' && " + command;

    // The shell is this run's own child, so wait4 gives the CPU of this run alone, also while
    // other threads run decks of their own
    pid_t child = fork();
    if (child == -1)
        throw std::runtime_error("cannot start ngspice on " + deck);
    if (child == 0) {
        execl("/bin/sh", "sh", "-c", command.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
    int status = 0;
    rusage usage{};
    pid_t waited = -1;
    do {
        waited = wait4(child, &status, 0, &usage);
    } while (waited == -1 && errno == EINTR);
    if (waited != child || !WIFEXITED(status))
        throw std::runtime_error("ngspice did not finish on " + deck);
    std::string text = read_text(log);
    std::string failure = failure_line(read_text(log + ".err"));
    if (failure.empty())
        failure = failure_line(text);
    if (!failure.empty())
        throw std::runtime_error("ngspice failed on " + deck + ": " + failure);
    if (WEXITSTATUS(status) != 0)
        throw std::runtime_error("ngspice exited with " + std::to_string(WEXITSTATUS(status)) + " on " + deck);
    return usage_seconds(usage);
}

double usage_seconds(const rusage& usage) {
    return usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
           usage.ru_stime.tv_usec * 1e-6;
}

std::map<std::string, double> printed_values(const std::string& log_text) {
    static const std::regex line_form("^\\s*([A-Za-z_][A-Za-z0-9_.]*)\\s*=\\s*([-+0-9.eE]+)\\s*$");
    std::map<std::string, double> values;
    std::istringstream lines(log_text);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (!std::regex_match(line, match, line_form))
            continue;
        try {
            values[match[1]] = std::stod(match[2]);
        } catch (const std::exception&) {
            throw std::runtime_error("garbled value in ngspice log: " + line);
        }
    }
    return values;
}

}  // namespace pohdri
