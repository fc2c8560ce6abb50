// Channel netlists and loss tables from the channel parameter files
#include "channel.hpp"
#include "channel_sim.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

namespace {

int usage() {
    std::fprintf(stderr,
                 "usage: rxchannel FILE.chan NAME      print the channel as .subckt NAME\n"
                 "       rxchannel --loss FILE.chan    ngspice ac table, 10 MHz to 3 GHz\n"
                 "       rxchannel --summary FILE.chan figures at 800 MHz\n");
    return 2;
}

double db(pohdri::complex value) { return 20 * std::log10(std::abs(value)); }

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3)
        return usage();
    const std::string first = argv[1];

    try {
        if (first == "--loss") {
            pohdri::Channel channel = pohdri::load_channel(argv[2]);
            pohdri::ChannelAc ac = pohdri::simulate_channel_ac(channel, 10e6, 3e9, 40);
            std::printf("# f_hz loss_db analytic_loss_db fext2_db fext3_db analytic_fext_db\n");
            for (size_t i = 0; i < ac.f_hz.size(); ++i) {
                double f = ac.f_hz[i];
                std::printf("%.6e %.4f %.4f %.4f %.4f %.4f\n", f, -db(ac.s21[i]),
                            -db(pohdri::analytic_s21(channel, f)), db(ac.fext2[i]), db(ac.fext3[i]),
                            db(pohdri::analytic_fext(channel, f)));
            }
        } else if (first == "--summary") {
            pohdri::Channel channel = pohdri::load_channel(argv[2]);
            pohdri::ChannelAc ac = pohdri::simulate_channel_ac(channel, 800e6, 800e6, 1);
            pohdri::LossBranches branches = pohdri::fit_loss_branches(channel);
            std::printf("loss_800mhz_db = %.3f\n", -db(ac.s21[0]));
            std::printf("analytic_loss_800mhz_db = %.3f\n", -db(pohdri::analytic_s21(channel, 800e6)));
            std::printf("fext2_800mhz_db = %.3f\n", db(ac.fext2[0]));
            std::printf("fext3_800mhz_db = %.3f\n", db(ac.fext3[0]));
            std::printf("analytic_fext_800mhz_db = %.3f\n", db(pohdri::analytic_fext(channel, 800e6)));
            std::printf("delay_ns = %.4f\n", pohdri::delay_s(channel) * 1e9);
            std::printf("impedance_ohm = %.3f\n", pohdri::impedance_ohm(channel));
            std::printf("loss_fit_worst_percent = %.3f\n", branches.worst_error * 100);
        } else if (first.rfind("--", 0) == 0) {
            return usage();
        } else {
            std::fputs(pohdri::channel_subckt(pohdri::load_channel(first), argv[2]).c_str(), stdout);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "rxchannel: %s\n", error.what());
        return 1;
    }
    return 0;
}
