# Pohdri receiver

Pohdri is the receive half of a 1.6 Gb/s NRZ SerDes lane in SKY130 at 1.8 V
(±5 %, −40 to 125 °C), built as IP for an accelerator chip that links boards
over a 1.5 m twinax cable and neighbouring chips over a short board hop. It
takes the pad pair to a 16-bit word at 100 MHz, with half-rate clocking at
800 MHz from a bench clock. The analog path is hand-written ngspice
subcircuits on the SKY130 PDK, one block a file in `circuits/`. The logic that
finishes the deserialisation and trains the lane is SystemVerilog in `rtl/`,
and a bit-by-bit C++ model in `model/` runs around the Verilated logic. The
summer is drawn (`layout/rx_summer.py`, `doc/layout.rst`), and every bench
that holds a summer simulates its extracted layout. The stock-flow run of the
logic, short mode on transistors and the datasheet come later; their rows
stand in `signoff/pending`.

Equalisation is DFE-first. The sequencer starts at the lowest CTLE code and
keeps the first code whose adapted margin is positive, so the three DFE taps
cancel the post-cursors and the CTLE adds only the boost that the taps can't
give.

```
 padp -- rx_pad --+                        +-- rx_summer E --+-- rx_slicer DE -- rx_srlatch --+-- tap-1 to summer O, tap-2 to E
 padn -- rx_pad --+-- rx_term -- rx_ctle --+                 +-- rx_slicer EE -- rx_srlatch   +-- rx_dff (ck_e) -- tap-3 to O
                                           +-- rx_summer O --+-- rx_slicer DO -- rx_srlatch --+-- (the same, phases swapped)
                                                             +-- rx_slicer EO -- rx_srlatch
 4 slicer streams, 800 Mb/s -- rx_des2 x4 (stage A, 400 MHz) -- rx_des2 x8 (stage B, 200 MHz) -- rx_ctrl: last 1:2, 8:16 gearbox, training
 ckp/ckn (800 MHz, bench) -- rx_clkbuf -- ck_e, ck_o -- rx_div2 -- 400, 200 and 100 MHz clocks
 iref (100 uA, bench) -- rx_bias -- every block
```

## Results

Every figure comes from the last CI run of `make check` on a clean clone,
in the bench named in the table. "Extracted layout" figures are ngspice runs
of the drawn summer as Magic extracts it (capacitance only). "Schematic,
summer extracted" figures are runs of the transistor netlists in which the
summer is that extracted netlist and every other block its schematic, and
"schematic" figures come from benches that hold no summer. "Model" figures
come from the bit-by-bit model on the block runs of the same corner, which
take the extracted summer too. The lane rows are on
the cable with both aggressor pairs, with the codes that the logic found on
the model at that corner. The lane is a noiseless transient of two runs of
222 UI side by side, so its zero errors prove no error rate: they are 288
compared bits at each corner. The model's margins are estimates at 1e-12 with
the noise and jitter stated below. A dash marks a corner at which the row is
not judged.

| Row | Limit | tt | ss | ff | Bench | From |
|---|---|---|---|---|---|---|
| PRBS7 errors, lane on transistors | 0 | 0 | 0 | 0 | `lane` | schematic, summer extracted |
| Bits compared | at least 254 | 288 | 288 | 288 | `lane` | schematic, summer extracted |
| Vertical eye at the summer output (mVppd) | at least 80 at ss | 160.7 | 181.6 | 133.7 | `lane` | schematic, summer extracted |
| Energy, cable mode, clock buffers included (pJ/bit) | at most 28 at tt | 11.43 | 10.33 | 12.47 | `lane` | schematic, summer extracted |
| Mean differential pad voltage (mV) | at most 10 | 2.03 | 2.18 | 1.87 | `lane` | schematic, summer extracted |
| Eye of the model against the lane (%) | at most 20 | 36.6 | 29.6 | 43.6 | `lane` | model and schematic, summer extracted |
| Horizontal margin at 1e-12, cable (UI) | at least 0.15 | 0.000 | 0.000 | 0.000 | `model` | model, summer extracted |
| Horizontal margin at 1e-12, board hop, short mode (UI) | at least 0.15 | 0.852 | 0.842 | 0.851 | `model` | model, summer extracted |
| Training words, the longer link | at most 20,000 (stretch) | 1044 | 1018 | 1038 | `model` | model, summer extracted |
| Links trained to LOCK on the model | 2 | 2 | 2 | 2 | `model` | model, summer extracted |
| Tap-1 full scale over h1 at code 0 | at least 1.25 | 1.71 | 1.59 | 1.65 | `model` | schematic, summer extracted |
| Tap-2 full scale over h2 at code 0 | at least 1.25 | 1.80 | 1.76 | 1.70 | `model` | schematic, summer extracted |
| Tap-3 full scale over h3 at code 0 | at least 1.25 | 1.61 | 1.60 | 1.58 | `model` | schematic, summer extracted |
| Bessel channel, loss at Nyquist over half-Nyquist after post-cursor removal (dB) | 5.3 to 7.3 (published 6.3) | 6.21 | – | – | `dft` | model |
| Failed checks of the logic bench | 0 | 0 | – | – | `logic` | model and RTL |
| Cases of the logic bench | at least 6 | 16 | – | – | `logic` | model and RTL |
| Outputs unknown after reset (Icarus) | 0 | 0 | – | – | `logic` | RTL |
| CTLE peaking at 800 MHz, top code (dB) | at least 7 at ss | – | 8.97 [1] | – | `ctle` | schematic, summer extracted |
| CTLE peaking at 800 MHz, lowest code (dB) | at most 2 at ss | – | -0.36 [1] | – | `ctle` | schematic, summer extracted |
| CTLE DC gain, lowest code (dB) | at least 0 at ss | – | 4.33 [1] | – | `ctle` | schematic, summer extracted |
| Tap-1 range (mV) | at least 120 | 200.4 | 204.2 | 171.3 | `summer` | extracted layout |
| Tap-1 resolution (bits) | at least 5 | 5 | 5 | 5 | `summer` | extracted layout |
| Tap-2 range (mV) | at least 92.8 | 120.7 | 126.9 | 100.7 | `summer` | extracted layout |
| Tap-3 range (mV) | at least 51.8 | 66.4 | 70.0 | 57.6 | `summer` | extracted layout |
| Summer output pole (GHz) | at least 4 at ss | 6.50 | 5.32 | 7.95 | `summer` | extracted layout |
| Tap-1 settled 210 ps after the latch edge (%) | at least 98 | 96.44 | 97.59 | 96.84 | `summer` | extracted layout |
| Summer common mode, cal against use (mV) | at most 20 | 0.66 | 0.57 | 0.84 | `summer` | extracted layout |
| Slicer trim range (mV) | at least 50 | 186.5 | 246.5 | 91.7 | `slicer` | schematic |
| Slicer offset after trim, worst of 30 samples (mV) | at most 12 | 13.70 | – | – | `slicer` | schematic |
| Slicer decision at 20 mV overdrive (ps) | at most 200 at ss | 134.9 | 181.1 | 92.2 | `slicer` | schematic |
| SR latch delay (ps) | at most 80 at ss | 59.9 | 77.6 | 42.9 | `slicer` | schematic |
| Differential return loss to 800 MHz (dB) | at least 10 | 30.1 | 20.8 | 21.4 | `term` | schematic |
| Stage A least setup or hold margin (ps) | at least 200 | 438.5 | 383.6 | 475.1 | `stage_a` | schematic |
| Tap-1 settled at the sampling edge, latch loop (%) | at least 98 | 98.53 | 98.58 | 98.08 | `dfe_loop` | schematic, summer extracted |
| Tap-3 settled at the sampling edge, latch loop (%) | at least 98 | 98.17 | 82.14 | 99.32 | `dfe_loop` | schematic, summer extracted |
| rx_dff hold margin at 300 mV overdrive (ps) | at least 0 at ff | – | – | 91 | `dff_hold` | schematic |
| Offset after calibration, CTLE, summer and slicer, worst of 30 samples (mV) | at most 12 | 29.41 | – | – | `offset_chain` | schematic, summer extracted |

[1] The CTLE's ss run of the last CI run was killed by the kernel for want of
memory while a second CI run shared the machine, so these three figures come
from the CI run before it, on the same circuits and layout. Every figure of
the table that both runs reached came out the same in both.

![Summer-output eye at tt](doc/plots/lane_eye_tt.png)

The eye above is the differential summer output around each phase's sampling
instant over the 288 compared bits of both lane runs at tt, with the trained
codes (schematic, CI run of `make check`, made by `doc/plots/eye.py` from the
lane's `eye.csv`). The channels' loss and FEXT are in
`doc/plots/channel_loss.png`, the DFT before and after post-cursor removal in
`doc/plots/dft.png` (bench `dft`), and the training trace and the bathtub of
both links in `doc/plots/training.png` and `doc/plots/bathtub.png` (model on
`tests/cases/tt.params`, the block runs at tt). The drawn summer is in
`doc/plots/summer_layout.png`, which `doc/plots/layout.py` makes from the GDS
of `make layout` (`make layout_plot`).

![Bathtub of both links, model at tt](doc/plots/bathtub.png)

### What is not met

The cable trains to LOCK at CTLE code 0 at every corner, where its eye at
1e-12 is closed (`hmargin_cable` reads 0). The cursors beyond tap 3 add up to
about 205 mV against an h0 of 227 mV at tt, and the margin scan sees too few
samples to tell code 0 from the higher codes that open the eye. The model's
eye also lies 30 to 44 % above the transistor lane's (`model_agreement`),
with the lane's data level about 9 % below the model's h0 on the schematic summer. Calibration leaves
up to 29.4 mV of offset when the CTLE's own pair is included (R4, 11 of 30
samples above 12 mV), the
slicer's offset after trim reaches 13.7 mV in one of its 30 mismatch samples
since the threshold pair was added, and two rows miss at crossed corners.
On the drawn summer the tap steps settle more slowly than on the schematic:
the summer bench's tap-1 step is 96.4 to 97.6 % settled at the sample against
98 %, and the loop bench's tap-3 step misses at ss. The pair gates carry 6 to
10 fF of wiring, and four layout attempts are recorded. Each stands in
`signoff/pending` with its figure, and `doc/design_notes.rst` gives what is
known of the cause.

## Commands

| Command | What it does |
|---|---|
| `make lane` | Installs what the project uses, builds the programs, runs the lane bench at the typical corner and prints the training on the model, then the transistor lane's bits, errors, eye, model agreement and energy. It writes an eye plot to `build/lane_eye_tt.png`. |
| `make check` | The test command. Installs and builds, draws the summer, lints the logic, runs the unit tests, runs `signoff run` on both configurations in `signoff/` side by side and prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR of either. |
| `make logic` | The logic bench around the model, the Icarus unit tests and the Icarus reset test, on `tests/cases/tt.params`. |
| `make cases` | Remakes `tests/cases/tt.params` from the model bench's block runs at tt. Run it after any circuit change. |
| `make layout`, `make layout_plot` | Draw the summer into `build/layout/rx_summer.gds`, and remake `doc/plots/summer_layout.png` from it. |
| `make corners` | Each block's shortest bench at the crossed corners of `doc/crossed_corners.rst` (not part of CI). |
| `make plots`, `make model_plots PARAMS=FILE` | Remake the committed channel plot, and the training and bathtub plots from a parameter file. |
| `make clean` | Removes `build/`. |

Both `make lane` and `make check` install apt and pip packages on a fresh
machine (after `apt-get update`), so they run as root. ngspice, Verilator,
Icarus Verilog and `signoff` are tools of the machine image, and setup fails
if one is missing. FFTW and Eigen come from Debian's packages.

## Sign-off

The project needs `signoff`, the sign-off command of this design flow, which
runs every bench at the typical, slow and fast corners and holds each figure
to the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, the one list of unmet rows and unbuilt parts, with a
reason for each.

There are two configurations. `signoff/rx.toml` holds every row of the
receiver. `signoff/summer.toml` judges the drawn summer alone: DRC with the
kit's KLayout deck and Magic's full rules, LVS with netgen after Magic's
extraction, the tap-1 range on the extracted netlist at tt, ss and ff, and a
planted layout fault that LVS must catch. It prints the summer's area and
wiring capacitance.

## How the lane is trained

At each corner the lane bench (`rxlane lane`) and the model bench
(`rxlane model`) first run the block simulations through signoff's netlists:
the pulse response at the summer output for every CTLE code on the cable and
on the board hop in short mode, the victim's response to each aggressor, the
tap, trim and threshold DAC tables, the slicers' trip points and decision
time, the share of each tap step settled at the sampling edge and the clock
buffer's delay. The model then resets the Verilated `rx_ctrl`, writes start
(and short mode on the board hop) and feeds it word by word until LOCK or
FAIL. The lane takes the codes that the logic holds at LOCK and the model's
clock phase, which is the centre of the equalised pulse (the largest h0 less
every cursor outside the taps' reach), moved to the bathtub's centre where the
eye at 1e-12 is open. It runs the transistor lane, and the
model replays that exact run with noise and jitter off, so that one routine
measures both eyes on the same bits (`eye_error_pct`).

## The model's assumptions

The model's eye and margins are estimates, not measurements. It assumes
2 mV rms Gaussian noise at each slicer input, 1.5 ps rms Gaussian clock
jitter applied through the slope of the signal, and a minimum latch overdrive
of 20 mV, inside which a data decision is taken as wrong. Noise, jitter and
the aggressors' bits come from fixed seeds. The front end is represented by
its pulse responses, which the block runs take from small-signal runs with a
large-signal correction measured at four CTLE codes. The statistical eye
leaves out DFE error propagation and the slicers' kickback on the summer.
`doc/model.rst` gives the equations.

## Lane length and CI time

The lane bench runs its 288 compared bits as two runs of 222 UI side by side,
each with a 32 UI lead-in at zero differential, about 12 UI of channel delay
and 32 UI for the taps and stage B to fill. The victims start 64 bits apart in
PRBS7, so together the two runs cover every bit of the pattern at least
twice. The decks run on KLU with a 20 ps step limit. On the same tt deck KLU
gave the SPARSE solver's eye to the last digit in half the CPU time, and a
40 ps step moved the eye of a 120 UI run by 2.8 %. A timed 82 UI run at ss (32 UI lead-in and
50 pattern UI) took 217 s of CPU, and pattern UIs cost 2.6 s each at ss and
3.4 s at ff. Before sign-off the whole lane chain at ff (block runs, training
and both runs) took 27 minutes of wall time on this 8-core machine while
other runs shared it, so the bench is given 55 minutes.

The whole CI run is well over the 30 minutes aimed at. In the last CI run on
a clean clone (8 cores, with a second CI run sharing the machine for its
first 12 minutes), signoff's spec check took 73 minutes (4,354 s) of wall
time. The lanes, the loop bench and the offset chain's 30 mismatch samples
all simulate the extracted summer now, which costs more than its schematic
did. The summer's own configuration ran beside it and took 13 minutes, most
of it the summer bench at three corners. A mismatch sample of the slicer
bench now stops after its trim passes, and the offset chain reuses the
decisions that its two slicers share, which saved a quarter of those
benches' CPU with every figure unchanged. The whole run's CPU does not fit
120 minutes on a 2-core machine, and this stands in `signoff/pending`. The
lane program prints its own CPU seconds (`cpu_s`), and `make check` prints
each bench's wall time after the verdict.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, and `rx_lane.sp` that joins them with estimated wire loads |
| `benches/` | ngspice decks of the blocks, each rerunnable by hand |
| `rtl/` | The logic, one module a file |
| `tb/` | The logic bench around the model, the Icarus reset test and unit tests |
| `model/` | Channels, DFT, block runs, the bit-by-bit model and statistical eye, the lane program `rxlane`, with unit tests |
| `signoff/` | `rx.toml` and `summer.toml`, the locked `rx.limits.toml` and `summer.limits.toml`, and `pending` |
| `layout/` | The summer's layout script |
| `doc/` | Block interfaces, deserialiser, logic, model, summer layout, crossed corners, design review, design notes and plots with their generators |
| `tests/` | `cases/` (inputs the project writes), `faults/` (the planted patches) and `bringup/` (behavioural stand-ins used to close the first lane) |
| `tools/` | Set-up and CI scripts |
| `mk/` | Make rules of the logic, the summer layout and the crossed corners |
