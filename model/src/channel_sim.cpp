// ngspice runs of a channel netlist on its own
#include "channel_sim.hpp"
#include "lane_run.hpp"

#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <unistd.h>

namespace pohdri {

namespace {

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// Rows of numbers after the header line of a wrdata file
std::vector<std::vector<double>> read_rows(const std::string& text, size_t columns) {
    std::istringstream lines(text);
    std::string line;
    std::getline(lines, line);
    std::vector<std::vector<double>> rows;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::vector<double> row;
        double value;
        while (fields >> value)
            row.push_back(value);
        if (row.empty())
            continue;
        if (row.size() != columns)
            throw std::runtime_error("ngspice output row has " + std::to_string(row.size()) +
                                     " columns, want " + std::to_string(columns));
        rows.push_back(row);
    }
    if (rows.empty())
        throw std::runtime_error("ngspice output has no rows");
    return rows;
}

// Terminations of every port of instance prefix, driven or not
std::string bench(const std::string& prefix, int driven, const std::string& source_p,
                  const std::string& source_n) {
    std::ostringstream out;
    for (int pair = 1; pair <= 3; ++pair) {
        for (const char* polarity : {"p", "n"}) {
            std::string port = std::to_string(pair) + polarity;
            if (pair == driven) {
                out << "V" << prefix << port << " " << prefix << "s" << port << " 0 "
                    << (polarity[0] == 'p' ? source_p : source_n) << "\n";
                out << "R" << prefix << "s" << port << " " << prefix << "s" << port << " " << prefix
                    << "in" << port << " 50\n";
            } else {
                out << "R" << prefix << "s" << port << " " << prefix << "in" << port << " 0 50\n";
            }
            out << "R" << prefix << "l" << port << " " << prefix << "out" << port << " 0 50\n";
        }
    }
    out << "X" << prefix << " " << prefix << "in1p " << prefix << "in1n " << prefix << "in2p " << prefix
        << "in2n " << prefix << "in3p " << prefix << "in3n " << prefix << "out1p " << prefix << "out1n "
        << prefix << "out2p " << prefix << "out2n " << prefix << "out3p " << prefix << "out3n channel\n";
    return out.str();
}

}  // namespace

std::vector<std::string> run_deck(const std::string& deck, const std::vector<std::string>& outputs) {
    char folder[] = "/tmp/pohdri_channel_XXXXXX";
    if (!mkdtemp(folder))
        throw std::runtime_error("cannot make a folder under /tmp for ngspice");
    const std::string base = folder;
    std::vector<std::string> files = {base + "/deck.sp", base + "/deck.log"};
    for (const std::string& name : outputs)
        files.push_back(base + "/" + name);
    auto clean = [&] {
        for (const std::string& file : files)
            std::remove(file.c_str());
        rmdir(base.c_str());
    };

    std::vector<std::string> texts;
    try {
        write_text(base + "/deck.sp", deck);
        run_ngspice(base + "/deck.sp", base + "/deck.log", base);
        for (const std::string& name : outputs)
            texts.push_back(read_text(base + "/" + name));
    } catch (...) {
        clean();
        throw;
    }
    clean();
    return texts;
}

ChannelAc simulate_channel_ac(const Channel& channel, double f_start_hz, double f_stop_hz,
                              int points_per_decade) {
    std::ostringstream deck;
    deck << "channel ac\n" << channel_subckt(channel, "channel");
    const std::string plus = "dc 0 ac 0.5 0", minus = "dc 0 ac 0.5 180";
    deck << bench("a", 1, plus, minus) << bench("b", 2, plus, minus) << bench("c", 3, plus, minus);
    deck << ".control\nset num_threads=1\n"
         << "ac dec " << points_per_decade << " " << number(f_start_hz) << " " << number(f_stop_hz) << "\n"
         << "let s21 = 2*(v(aout1p)-v(aout1n))\n"
         << "let fext2 = 2*(v(bout1p)-v(bout1n))\n"
         << "let fext3 = 2*(v(cout1p)-v(cout1n))\n"
         << "set wr_singlescale\nset wr_vecnames\n"
         << "wrdata ac.txt s21 fext2 fext3\n.endc\n.end\n";

    std::vector<std::string> texts = run_deck(deck.str(), {"ac.txt"});
    ChannelAc result;
    for (const auto& row : read_rows(texts[0], 7)) {
        result.f_hz.push_back(row[0]);
        result.s21.emplace_back(row[1], row[2]);
        result.fext2.emplace_back(row[3], row[4]);
        result.fext3.emplace_back(row[5], row[6]);
    }
    return result;
}

ChannelPulse simulate_channel_pulse(const Channel& channel, double volts_diff, double delay_s,
                                    double bit_s, double edge_s, double stop_s, double step_s) {
    // PULSE width is the flat top, so the 50 % width equals bit_s
    auto source = [&](double volts) {
        return "pulse(0 " + number(volts) + " " + number(delay_s) + " " + number(edge_s) + " " +
               number(edge_s) + " " + number(bit_s - edge_s) + " 1)";
    };
    std::ostringstream deck;
    deck << "channel pulse\n" << channel_subckt(channel, "channel")
         << bench("a", 1, source(volts_diff / 2), source(-volts_diff / 2));
    deck << ".control\nset num_threads=1\n"
         << "tran " << number(step_s) << " " << number(stop_s) << " 0 " << number(step_s) << "\n"
         << "let vd = v(aout1p)-v(aout1n)\n"
         << "set wr_singlescale\nset wr_vecnames\n"
         << "wrdata pulse.txt vd\n.endc\n.end\n";

    std::vector<std::string> texts = run_deck(deck.str(), {"pulse.txt"});
    ChannelPulse result;
    for (const auto& row : read_rows(texts[0], 2)) {
        result.t_s.push_back(row[0]);
        result.volts.push_back(row[1]);
    }
    return result;
}

double ChannelPulse::at(double t) const {
    if (t_s.empty() || t < t_s.front() || t > t_s.back())
        throw std::runtime_error("pulse sampled outside its run");
    size_t high = 1;
    while (high < t_s.size() - 1 && t_s[high] < t)
        ++high;
    double span = t_s[high] - t_s[high - 1];
    double weight = span > 0 ? (t - t_s[high - 1]) / span : 0.0;
    return volts[high - 1] + weight * (volts[high] - volts[high - 1]);
}

}  // namespace pohdri
