// ngspice runs of a channel netlist on its own, with 50 ohm per side at both ends
#pragma once

#include "channel.hpp"

#include <string>
#include <vector>

namespace pohdri {

// Differential S21 of the victim and FEXT from each aggressor pair (2 Vout / Vsource)
struct ChannelAc {
    std::vector<double> f_hz;
    std::vector<complex> s21, fext2, fext3;
};
ChannelAc simulate_channel_ac(const Channel& channel, double f_start_hz, double f_stop_hz,
                              int points_per_decade);

// Differential victim output for one bit through a 50 ohm source per side
struct ChannelPulse {
    std::vector<double> t_s, volts;
    double at(double t) const;
};
ChannelPulse simulate_channel_pulse(const Channel& channel, double volts_diff, double delay_s,
                                    double bit_s, double edge_s, double stop_s, double step_s);

// Runs deck in a fresh folder under /tmp and returns the text of each output file
std::vector<std::string> run_deck(const std::string& deck, const std::vector<std::string>& outputs);

}  // namespace pohdri
