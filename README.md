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
are from the clean-clone `.ci/run` of f382faf started on 2026-12-25 at 18:56 (signoff
1.6c). The comparator is simulated from its extracted layout (C only) and every other
block from its schematic, except in the `settling_extracted` row, which simulates the
drawn MDAC stage extracted. dnl and sndr come from the real-number model with parameters
from block runs at the same corner and sample.

| Row | Limit | tt_1v20_27 | ss_1v14_85 | ss_1v14_m40 | ff_1v26_m40 | ff_1v26_85 |
|---|---|---|---|---|---|---|
| codes_typical, codes (LSB) | ≤ 1 | 0 | 0 | 0 | 0 | 0 |
| wake (µs) | ≤ 5 | 4.50 | 4.50 | 4.50 | 4.50 | 4.50 |
| active_power (mW) | ≤ 2.5 at tt | 0.256 |  |  |  |  |
| wake common mode, own row (mV) | ≤ 10 | 3.8 | 3.1 | 5.5 | 4.9 | 5.7 |
| settling_extracted, extracted MDAC stage (LSB at 220 ns) | ≤ 0.25 | 0.089 | 0.206 | 0.099 | 0.060 | 0.236 |
| settling, schematic stage (LSB) | ≤ 0.25 | 0.0085 | 0.0014 | 1.2e-05 | 0.011 | 0.0097 |
| stage_residue, own row (LSB) | ≤ 1 | 0.19 | 0.41 | 0.26 | 0.03 | 0.06 |
| powerdown_current (µA) | ≤ 2 | 0.064 | 0.094 | 0.022 | 0.077 | 1.80 |
| dnl, model, worst of 10 mismatch samples (LSB) | ≤ 0.5 | 0.127 | 0.177 | 0.153 (9 samples) | 0.206 | 0.187 |
| sndr, model, 97 kHz (dB) | ≥ 45 | 48.9 | 48.7 | 48.7 | 49.1 | 48.6 |
| loop_phase_margin (°) | ≥ 60 | 68.4 | 70.3 | 63.1 | 66.0 | 67.5 |
| cm_loop_phase_margin (°) | ≥ 45 | 84.8 | 85.0 | 83.8 | 84.7 | 84.5 |
| bias_startup (µs) | ≤ 1 | 0.58 | 0.83 | 0.79 | 0.42 | 0.72 |
| flash thresholds with MDAC6 driving the flash, own row (mV) | ≤ 10 | 1.57 | 3.21 | 3.84 | 3.39 | 1.20 |
| loop output CM, own row (mV) | ≤ 10 | 2.6 | 2.1 | 3.7 | 3.5 | 4.2 |
| loop step overshoot, own row (%) | ≤ 8.7 | 2.4 | 1.2 | 9.9 (missed) | 3.9 | 2.1 |
| ota_gain, own row (dB) | ≥ 66 | 70.5 | 68.1 | 70.1 | 71.9 | 70.2 |
| ota_headroom, own row (mV) | ≥ 50 | 70.2 | 51.7 | 74.5 | 65.0 | 61.0 |
| bias power-down current, own row (nA) | ≤ 200 | 3.6 | 5.8 | 1.1 | 2.1 | 83.9 |

In the same run, with 30 mismatch samples at tt_1v20_27, the MDAC comparator's extracted
threshold read −20.2 to +18.0 mV at 3 sigma (stretch row comparator_threshold, ±37.5 mV),
flash_threshold 8.9 mV (10 mV) and offset −0.36 to +0.32 LSB (±1 LSB). The logic bench
had no failed check, and the flow gave no violation, 18.48 ns of setup and 0.14 ns of hold
slack. The dnl row was not measured, because one of its 50 model runs stopped on a race
over `.spiceinit` in the model bench (doc/datasheet.md), which is mended; the table gives
the worst of the runs that finished. The CI run of e5a83bd, with the mend, measured it at
0.2056 LSB (ff_1v26_m40, sample 1).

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

CI has 8 cores. Wall-clock times of each run in the clean-clone `.ci/run` of f382faf
(2026-12-25, from 18:56; every bench on one ngspice thread, the two configurations side by
side, so more jobs than cores for the first hour), read from the run folders:

| Bench | Runs | Time of each run |
|---|---|---|
| staircase (32 levels) | 5 | 40 to 45 minutes |
| stage, extracted (mdac configuration) | 5 | 22 to 53 minutes |
| stage, schematic | 5 | 11 to 14 minutes |
| model (block runs, the flash deck and the real-number model) | 55 | 0.6 to 5.5 minutes |
| logic_cells | 5 | about 7 minutes |
| loop | 5 | 3 to 8 minutes |
| flash | 5 | about 3.5 minutes |
| powerdown | 5 | 2 to 3 minutes |
| offset (30 mismatch samples) | 30 | about 1 minute |
| phases | 5 | about 1 minute |
| comparator (30 mismatch samples) | 30 | under 0.5 minutes |
| startup, headroom | 5 each | under 1 minute |
| flow | 1 | 1 minute |

The build (`make logic`, `make layout`, `make test`) took about 2 minutes, the mdac
configuration 56 minutes (its spec check 3208 s) and the polstep configuration 83 minutes
(spec check 4509 s, faults 439 s), so the whole of `.ci/run` took 85 minutes. CI aims at 30 minutes,
240 CPU-minutes on 8 cores, and misses it by a factor of almost three: the runs' wall-clock
times, with the cores shared, sum to about 760 minutes. The model
bench's flash deck (about 2 CPU-minutes a run) made the model the longest part after the
staircase: its 55 runs ended at 64 minutes, and the benches after them in row order
(logic_cells, flash, offset, phases) at 77. The staircase with breakpoints around the clk
edges took 0.45 of the wall time of the earlier deck, and the comparator bench's search
in the circuit a fifteenth of its ramp; the logic_cells and offset decks use the sparse
solver (0.81 and 0.89 times the run time). The rest is listed in
doc/notes/bench_run_time.rst and doc/notes/stage_loop_logic_run_time.rst with the
settings tried. The agree bench (row model_agreement) would add a whole-ADC run at each
corner, so it waits for more of this time.

