# Pohdri receiver

Pohdri is the receive half of a 1.6 Gb/s NRZ SerDes lane in SKY130 at 1.8 V
(±5 %, −40 to 125 °C), built as IP for an accelerator chip that links boards
over a 1.5 m twinax cable and neighbouring chips over a short board hop. It
takes the pad pair to the deserialised bits at 200 Mb/s on sixteen lines,
with half-rate clocking at 800 MHz from a bench clock. The analog path is
hand-written ngspice subcircuits on the SKY130 PDK, one block a file in
`circuits/`. The training logic, the bit-by-bit model and the layout of the
summer come later; their rows stand in `signoff/pending`.

Equalisation is DFE-first. The CTLE starts at its lowest boost and the three
DFE taps cancel the post-cursors, so the CTLE adds only the boost that the
taps can't give.

```
 padp -- rx_pad --+                        +-- rx_summer E --+-- rx_slicer DE -- rx_srlatch --+-- tap-1 to summer O, tap-2 to E
 padn -- rx_pad --+-- rx_term -- rx_ctle --+                 +-- rx_slicer EE -- rx_srlatch   +-- rx_dff (ck_e) -- tap-3 to O
                                           +-- rx_summer O --+-- rx_slicer DO -- rx_srlatch --+-- (the same, phases swapped)
                                                             +-- rx_slicer EO -- rx_srlatch
 4 slicer streams, 800 Mb/s -- rx_des2 x4 (stage A, 400 MHz) -- rx_des2 x8 (stage B, 200 MHz) -- 16 lines to the logic
 ckp/ckn (800 MHz, bench) -- rx_clkbuf -- ck_e, ck_o -- rx_div2 -- 400, 200 and 100 MHz clocks
 iref (100 uA, bench) -- rx_bias -- every block
```

## Results

Every figure comes from the schematic (no block is drawn yet) in the CI run
of `make check` on a clean clone, in the bench named in the last column.
The lane rows are on the cable with two aggressor pairs and hand-picked codes.
The lane is a noiseless transient of 360 UI, so its zero errors prove no
error rate: they are 280 compared bits at each corner. A dash marks a corner
at which the row is not run.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| PRBS7 errors, lane on transistors | 0 | 0 | 0 | 0 | `lane` |
| Bits compared | at least 254 | 280 | 280 | 280 | `lane` |
| Vertical eye at the summer output (mVppd) | at least 80 at ss | 203.1 | 233.6 | 147.7 | `lane` |
| Energy, cable mode, clock buffers included (pJ/bit) | at most 28 at tt | 9.41 | 8.50 | 10.26 | `lane` |
| Mean differential pad voltage (mV) | at most 10 | 1.98 | 2.13 | 1.83 | `lane` |
| CTLE peaking at 800 MHz, top code (dB) | at least 7 at ss | – | 9.03 | – | `ctle` |
| CTLE peaking at 800 MHz, lowest code (dB) | at most 2 at ss | – | -0.30 | – | `ctle` |
| CTLE DC gain, lowest code (dB) | at least 0 at ss | – | 4.33 | – | `ctle` |
| Tap-1 range (mV) | at least 120 | 160.5 | 171.0 | 143.1 | `summer` |
| Tap-1 resolution (bits) | at least 5 | 5 | 5 | 5 | `summer` |
| Summer output pole (GHz) | at least 4 at ss | 8.03 | 6.38 | 10.02 | `summer` |
| Tap-1 settled 210 ps after the latch edge (%) | at least 98 | 98.96 | 98.74 | 99.12 | `summer` |
| Summer common mode, cal against use (mV) | at most 20 | 3.4 | 8.3 | 1.2 | `summer` |
| Slicer trim range (mV) | at least 50 | 112.4 | 149.2 | 64.4 | `slicer` |
| Slicer offset after trim, worst of 30 samples (mV) | at most 12 | 1.88 | – | – | `slicer` |
| Differential return loss to 800 MHz (dB) | at least 10 | 30.1 | 20.8 | 21.4 | `term` |
| Stage A least setup or hold margin (ps) | at least 200 | 469.0 | 427.3 | 497.8 | `stage_a` |
| Tap-1 settled at the sampling edge, latch loop (%) | at least 98 | 99.80 | 98.26 | 98.93 | `dfe_loop` |
| Tap-3 settled at the sampling edge, latch loop (%) | at least 98 | 96.57 | 70.78 | 94.51 | `dfe_loop`, missed |
| Horizontal margins, model agreement, DFT, logic and flow | | | | | pending |

![Summer-output eye at tt](doc/plots/lane_eye_tt.png)

The eye above is the differential summer output around each phase's sampling
instant over the 280 compared bits of `make lane` at tt (schematic, made by
`doc/plots/eye.py` from the lane's `eye.csv`). The channels' loss and FEXT
are in `doc/plots/channel_loss.png` (from `make plots`).

## Commands

| Command | What it does |
|---|---|
| `make lane` | Installs what the project uses, builds the programs, runs the whole transistor lane at the typical corner and prints bits, errors, eye and energy. It writes an eye plot to `build/lane_eye_tt.png`. |
| `make check` | The test command. Installs and builds, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR. |
| `make plots` | Remakes the committed channel plot. |
| `make clean` | Removes `build/`. |

Both commands install apt and pip packages on a fresh machine (after
`apt-get update`), so they run as root. ngspice and `signoff` are tools of the
machine image, and setup fails if either is missing.

## Sign-off

The project needs `signoff`, the sign-off command of this design flow, which
runs every bench at the typical, slow and fast corners and holds each figure
to the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, the one list of unmet rows and unbuilt parts, with a
reason for each.

## Codes of the lane run

Until the training logic and the model exist, the lane program `rxlane` picks
the codes itself from its own block runs at each corner, as a designer would.
It takes the lowest CTLE code, zero-forces taps 1 to 3 from the pulse
response at the summer output, sets the error-slicer threshold to the cursor
and leaves the trims at zero. The specification asks for the codes that the
logic finds on the model, so this is a stand-in, and it is said so in the
lane's log.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, and `rx_lane.sp` that joins them with estimated wire loads |
| `benches/` | ngspice decks of the blocks, each rerunnable by hand |
| `model/` | Channels, the lane program `rxlane` and its measurement code, with unit tests |
| `signoff/` | `rx.toml`, the locked `rx.limits.toml` and `pending` |
| `doc/` | Block interfaces, deserialiser, design review, design notes and plots with their generators |
| `tests/` | `bringup/` (behavioural stand-ins for closing the lane), `cases/`, `fixtures/` and `faults/` |
| `tools/` | Set-up and CI scripts |

## Lane length and CI time

The lane runs 360 UI: a 32 UI lead-in at zero differential, 32 UI for the
taps and the deserialiser to settle, and 280 compared bits, a little over the
254 (two PRBS7 periods) that the specification asks for. A timed 50 UI run of
the lane deck at ss took 113 s of CPU time with the 20 ps step limit, so the
whole lane is about 14 minutes of CPU at ss. In two CI runs on 8 cores the
lane at ff, the longest chain, took 19.7 and 21.5 minutes of wall time (about
1200 s of CPU), so the bench is given 45 minutes, about twice that. The whole
CI run on a clean clone took 20.5 minutes on 8 cores, within the 30 minutes
aimed at. The lane program prints its own CPU seconds (`cpu_s` and
`cpu_s_per_bit`), and `make check` prints each bench's wall time after the
verdict.
