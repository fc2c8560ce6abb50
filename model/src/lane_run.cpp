#include "lane_run.hpp"

#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>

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
void run_ngspice(const std::string& deck, const std::string& log, const std::string& folder) {
    std::string command = "ngspice -b '" + deck + "' > '" + log + "' 2> '" + log + ".err'";
    if (!folder.empty())
        command = "cd '" + folder + "' && " + command;
    int status = std::system(command.c_str());
    if (status == -1 || !WIFEXITED(status))
        throw std::runtime_error("ngspice did not finish on " + deck);
    std::string text = read_text(log);
    std::string failure = failure_line(read_text(log + ".err"));
    if (failure.empty())
        failure = failure_line(text);
    if (!failure.empty())
        throw std::runtime_error("ngspice failed on " + deck + ": " + failure);
    if (WEXITSTATUS(status) != 0)
        throw std::runtime_error("ngspice exited with " + std::to_string(WEXITSTATUS(status)) + " on " + deck);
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
