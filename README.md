# polstep

Polstep is an 8-bit, 2 MS/s fully differential pipelined ADC hard macro on IHP SG13G2
(sg13_lv devices), for the I/Q baseband of a duty-cycled low-IF receiver. A flip-around
sample-and-hold feeds six 1.5-bit switched-capacitor MDACs and a 2-bit flash. Linearity
comes from the error budget, with no calibration or trimming, and the converter gives
valid codes within 5 µs of leaving power-down.

```
          vrefp vrefn vcm
 vinp ─►┌─────┐  ┌───────┐  ┌───────┐       ┌───────┐  ┌───────┐
 vinn ─►│ sha │─►│ mdac1 │─►│ mdac2 │─ ··· ─│ mdac6 │─►│ flash │
        └─────┘  └───┬───┘  └───┬───┘       └───┬───┘  └───┬───┘
                     │ 2        │ 2             │ 2        │ 3
 clk ─► clkgen ─► p1, p2   ┌────▼──────────────────────────▼────┐
 pd  ─► bias ─► OTA biases │ polstep_dec: alignment, correction, │─► code[7:0], ready
                           │ ready counter, CMFB preset          │
                           └─────────────────────────────────────┘
```

The comparators are resistive-divider latched comparators with no ladder and no static
current. The threshold is set by the finger ratio of the triode input and reference
devices, with vrefp and vrefn wired straight in (±Vref/4 in the MDACs, 0 and ±Vref/2 in
the flash).

## Results

The datasheet, doc/datasheet.md, has every row with its worst figure. The figures below
are from the clean-clone `.ci/run` of bc10f0e started on 2026-12-24 at 21:10 (signoff
1.6c). The comparator is simulated from its extracted layout (C only) and every other
block from its schematic, except in the `settling_extracted` row, which simulates the
drawn MDAC stage extracted. dnl and sndr come from the real-number model with parameters
from block runs at the same corner and sample.

| Row | Limit | tt_1v20_27 | ss_1v14_85 | ss_1v14_m40 | ff_1v26_m40 | ff_1v26_85 |
|---|---|---|---|---|---|---|
| codes_typical, codes (LSB) | ≤ 1 | 0 | 0 | 0 | 0 | 0 |
| wake (µs) | ≤ 5 | 4.50 | 4.50 | 4.50 | 4.50 | 4.50 |
| active_power (mW) | ≤ 2.5 at tt | 0.256 | | | | |
| wake common mode, own row (mV) | ≤ 10 | 3.1 | 3.1 | 6.1 | 3.7 | 5.5 |
| settling_extracted, extracted MDAC stage (LSB at 220 ns) | ≤ 0.25 | 0.089 | 0.206 | 0.099 | 0.060 | 0.236 |
| settling, schematic stage (LSB) | ≤ 0.25 | 0.0085 | 0.0014 | 0.00001 | 0.0105 | 0.0097 |
| stage_residue, own row (LSB) | ≤ 1 | 0.19 | 0.41 | 0.26 | 0.03 | 0.06 |
| powerdown_current (µA) | ≤ 2 | 0.062 | 0.092 | 0.022 | 0.074 | 1.67 |
| dnl, model, worst of 10 mismatch samples (LSB) | ≤ 0.5 | 0.112 | 0.154 | 0.116 | 0.143 | 0.157 |
| sndr, model, 97 kHz (dB) | ≥ 45 | 48.9 | 48.7 | 48.7 | 49.1 | 48.6 |
| loop_phase_margin (°) | ≥ 60 | 68.4 | 70.4 | 63.2 | 66.0 | 67.6 |
| cm_loop_phase_margin (°) | ≥ 45 | 86.4 | 86.5 | 86.1 | 86.1 | 86.2 |
| bias_startup (µs) | ≤ 1 | 0.58 | 0.83 | 0.79 | 0.42 | 0.72 |
| loop output CM, own row (mV) | ≤ 10 | 11.8 (missed) | 12.8 (missed) | 17.2 (missed) | 12.9 (missed) | 14.7 (missed) |
| loop step overshoot, own row (%) | ≤ 8.7 | 2.3 | 1.2 | 9.8 (missed) | 3.9 | 2.1 |
| ota_gain, own row (dB) | ≥ 66 | 70.5 | 68.1 | 70.1 | 71.9 | 70.2 |
| ota_headroom, own row (mV) | ≥ 50 | 70.2 | 51.7 | 74.5 | 65.0 | 61.0 |
| bias power-down current, own row (nA) | ≤ 200 | 3.6 | 5.8 | 1.1 | 2.1 | 83.9 |

In the same run, with 30 mismatch samples at tt_1v20_27, the MDAC comparator's extracted
threshold read −20.1 to +18.1 mV at 3 sigma (stretch row comparator_threshold, ±37.5 mV)
and flash_threshold 8.9 mV (10 mV). The logic bench had no failed check, and the flow
gave no violation, 18.48 ns of setup and 0.14 ns of hold slack. The offset row was not
measured in that run, because the shorter offset deck of that commit stopped in 7 of its
30 samples (doc/notes/bench_run_time.rst). The deck went back to its earlier form, which
is the one committed, and its 30 samples were rerun alone (doc/datasheet.md gives the figure).

![The drawn first MDAC stage](doc/mdac_layout.png)

## Use

Setup (Debian, from the repository's root):

```
sudo apt-get install -y make rsync patch && python3 -m pip install pytest numpy gdstk klayout && make logic && make layout
```

The main job, the whole ADC converting a 32-level staircase at the typical corner:

```
make staircase CORNER=tt_1v20_27
```

The tests (measurement code, and the correction logic in Icarus):

```
make test
```

`.ci/run` installs, builds, runs `make test` and then `signoff run` on `signoff/mdac.toml` and `signoff/polstep.toml` side by side.

Other targets: `make tables` (gm/ID tables), `make size BLOCK=ota`, `make stage
CORNER=ss_1v14_85`, `make wake CORNER=ff_1v26_m40` (the staircase deck with four levels,
from power-down; `PD_LEAD=1n` moves the release), `make bench BENCH=loop CORNER=...` (one
bench at one corner, no mismatch samples), `make layout` (the drawn cells into
build/layout) and `make crossings` (each block's shortest bench at six corners outside
the sign-off set, from benches/crossings.toml, outside CI).

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and
is not part of this repository. It simulates every bench at the five corners of the
specification and holds each figure to its limit. Only a run whose last line reads
SIGNOFF PASS is signed off. Until the layout and the model exist a run ends in SIGNOFF
OPEN at best, with every open item named in `signoff/pending`.

The specification's limits are kept in `signoff/polstep.limits.toml`, an exact copy of
the locked file. `signoff/polstep.toml` adds the cells, benches and the project's own
rows. The drawn MDAC stage has its own configuration, `signoff/mdac.toml` (kind analog), which includes the locked `signoff/mdac.limits.toml` and checks DRC, LVS and the extracted settling row.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit per block: comparator, flash_comparator, tgate, ota, bias, clkgen, sha, mdac, flash, polstep |
| rtl/polstep_dec.sv | ready counter and CMFB preset, and the datapath (alignment and correction) as a module on the switched rail |
| layout/draw.py | the drawn cells comparator, ota and mdac (make layout) |
| layout/twins.py | compares each extracted net's capacitances with its twin's on the other side |
| benches/ | plain ngspice decks, one per bench |
| logic/ | synthesis to the kit's standard cells and their SPICE netlist, Icarus image for d_cosim |
| polstep/ | measurement code used by the benches' post scripts, gm/ID tables and sizing |
| tests/ | unit tests of the measurement code, logic testbenches, test inputs in tests/cases |
| doc/ | the datasheet (datasheet.md), design review table, design notes, plots and their generators (plots.py, layout_picture.py) |

## Run times

CI has 8 cores. Wall-clock times of each run in the clean-clone `.ci/run` of bc10f0e
(2026-12-24, from 21:10; every bench on one ngspice thread, the two configurations side
by side, 10 to 13 jobs at once for the first hour):

| Bench | Runs | Time of each run |
|---|---|---|
| staircase (32 levels) | 5 | 57 to 65 minutes |
| stage, extracted (mdac configuration) | 5 | 30 to 74 minutes (74 at ss_1v14_m40) |
| stage, schematic | 5 | 14 to 19 minutes |
| logic_cells | 5 | about 13 minutes (started last) |
| loop | 5 | 6 to 10 minutes |
| powerdown | 5 | 3 to 4 minutes |
| phases | 5 | about 2 minutes |
| model (block runs and the real-number model) | 55 | 1.7 to 3.7 minutes |
| offset (30 mismatch samples) | 30 | 0.5 to 1.6 minutes (the deck that stopped; the committed one takes 2 to 4) |
| comparator (30 mismatch samples) | 30 | under 0.5 minutes |
| startup, headroom | 5 each | under 1 minute |
| flow | 1 | 3 minutes |

The build (`make logic`, `make layout`, `make test`) took about 6 minutes, the mdac
configuration 75 minutes (its spec check 4431 s) and the polstep configuration 98
minutes (spec check 5618 s, faults 257 s), so the whole of `.ci/run` took 100 minutes.
The committed offset deck adds about 40 CPU-minutes to that run's. Summed over the runs, the benches need about 700 CPU-minutes, against the
240 of a 30-minute budget on 8 cores:

| Part | CPU-minutes (about) |
|---|---|
| staircase, 5 corners | 175 (35 a corner alone, 2026-12-24 runs in doc/notes/whole_adc_operating_point.rst) |
| extracted stage, 5 corners | 100 to 150 |
| model, 55 runs | 110 |
| logic_cells, 5 corners | 65 |
| offset, 30 samples | 75 |
| stage (schematic), loop, powerdown, phases | 120 |
| comparator, startup, headroom, flow, logic, faults | 30 |

So `.ci/run` misses its 30 minutes by a factor of about three. The staircase with
breakpoints around the clk edges took 0.45 of the wall time of the earlier deck, and the
comparator bench's search in the circuit a fifteenth of its ramp. The rest is listed in
doc/notes/bench_run_time.rst and doc/notes/stage_loop_logic_run_time.rst with the
settings tried. The agree bench (row model_agreement) would add a whole-ADC run at each
corner, so it waits for more of this time.
