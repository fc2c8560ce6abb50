// ngspice block runs that fill the model's parameters at one corner
#pragma once
#include <complex>
#include <map>
#include <string>
#include <vector>

#include "block_params.hpp"
#include "channel.hpp"

namespace pohdri {

struct BlockRunSetup {
    std::string header;
    std::string netlist;
    std::string folder;
    std::string corner;
    double vdd = 0;
    double temp = 0;
    std::string lane_text;
    Channel cable;
    Channel board;

    // Pulse runs to make. A lane bench needs only its own link's, and the clock-buffer delay is
    // taken from the first leg that runs (the cable when both do).
    bool cable_pulses = true;
    bool board_pulses = true;

    // Plain decks of the block runs (benches/block_*.sp), from the project's root
    std::string decks = "benches";
};

// Runs the pulse, tap, slicer and loop decks in setup.folder and returns every field of
// BlockParams, less the responses of a link whose pulse run the setup leaves out. Throws on a
// failed run, a missing measure or an implausible value.
//
// What comes from where: pulses are transient at CTLE codes 0, 2, 5 and 7 over their first few
// UI and small-signal (ac) elsewhere, and the other codes take their own small-signal pulse with
// the large-signal correction interpolated between neighbours. FEXT is small-signal at every
// code, and aggressor 2 equals aggressor 1, which the channel couples alike (held to 2 % at code
// 0). Trim and threshold tables are interpolated between measured codes, and keep the sign that
// the circuit shows, so a trim that lowers the trip point for sign bit 0 gives a negative table.
// The error slicer's threshold table is taken at the tap deck's summer common mode of each mode, the
// short mode's on a third station of the same slicer deck.
// The compression table is a slow current ramp into the front end in the tap deck, at CTLE code 0.
BlockParams run_block_runs(const BlockRunSetup& setup);

// Compression table from the tap deck's current ramp (rows of input current and summer output): the
// output against the linear output of its own small-signal gain at zero. Throws on a garbled row,
// a sweep without a point at zero, a falling output or one that ends before the summer's limit.
Compression read_compression(const std::string& path);

// Deck pieces

// A plain deck made ready to run: its title line, the kit header and the netlist included, then
// the rest with each named .param line set to the given value. Throws on an empty deck, a name
// that no .param line carries or that two carry, and a .param line that is not "name=value".
std::string filled_deck(const std::string& plain, const std::string& header, const std::string& netlist,
                        const std::map<std::string, std::string>& values);

// Estimated wire loads of rx_lane ("c<name> <net> vss <value>"), net to farads
std::map<std::string, double> wire_loads(const std::string& lane_text);

// One subcircuit instance with every port of cell in the netlist given a node; throws on a port
// without a node
std::string instance_line(const std::string& name, const std::string& cell, const std::string& netlist,
                          const std::map<std::string, std::string>& nodes);

// Nodes of a sign-and-magnitude code bus prefix_<bits> .. prefix_0 (sign on top)
void code_nodes(std::map<std::string, std::string>& nodes, const std::string& prefix, int code, int magnitude_bits,
                const std::string& high, const std::string& low);

// Results

struct Spectrum {
    std::vector<double> frequency;
    std::vector<std::complex<double>> value;
};

// Rows of a table that wrdata writes after an ac or noise run: a header whose first name is
// frequency, then the frequency and the given number of values a row. Blank lines are skipped.
// Throws on a missing or empty file, another scale, a ragged, garbled or non-finite row and
// fewer than two rows.
std::vector<std::vector<double>> read_frequency_rows(const std::string& path, std::size_t values);

// A table written by wrdata after an ac run of one vector: frequency, real and imaginary part
// a row, read by read_frequency_rows. Throws as it does and on a grid that is not uniform.
Spectrum read_spectrum(const std::string& path);

// Response to the bench transmitter's one-UI pulse (differential open-circuit amplitude
// amplitude, 50 % width ui, linear edges of edge) launched at t = 0, from the transfer function
// on a uniform grid that starts one step above zero. Dc is extrapolated from the two lowest
// points and the top sixth of the grid is tapered.
Sampled pulse_from_spectrum(const Spectrum& spectrum, double amplitude, double ui, double edge, double dt,
                            std::size_t points);

// Transfer from an aggressor at one code: victim * aggressor_reference / victim_reference, all on
// one grid, zero where the reference is a millionth of its largest value or less
Spectrum fext_spectrum(const Spectrum& victim, const Spectrum& victim_reference, const Spectrum& aggressor_reference);

// Trip point from decisions taken at inputs: midway between the highest input decided 0 and the
// lowest decided 1. A decision of -1 did not resolve within the clock phase. When only one class
// holds decisions, the nearest unresolved input beyond it is the trip point. Throws when a class is
// empty with no such input, or the classes overlap.
double trip_point(const std::vector<double>& inputs, const std::vector<int>& decisions);

// Correction at the marked samples from a cubic least-squares fit of the correction against the
// level over the unmarked ones; unmarked samples are kept
std::vector<double> fill_by_level(const std::vector<double>& correction, const std::vector<double>& level,
                                  const std::vector<bool>& marked);

// A table of size entries from measured codes by linear interpolation; code 0 and size - 1 must
// be measured
std::vector<double> interpolate_table(const std::map<int, double>& measured, int size);

// Tap magnitudes from printed values name_<m>, the summer output at code m with the tap input at
// 1 (s = +1), as name_0 less name_<m>. Throws on a missing value and on a step that is not
// positive, which would mean that a positive code does not subtract tap * s.
std::vector<double> tap_table(const std::map<std::string, double>& values, const std::string& name, int size);

// Least-squares solution of rows * x = values; throws on too few rows or a singular fit
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows, const std::vector<double>& values);

}  // namespace pohdri
