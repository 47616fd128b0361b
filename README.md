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

Figures from the CI run of 2026-12-23 started at 16:32 on a clean clone of f7f290f
(`.ci/run`, signoff 1.6c). The comparator is simulated from its extracted layout (C
only); every other block from its schematic. "none" means the bench gave no figure.

| Row | Limit | tt_1v20_27 | ss_1v14_85 | ss_1v14_m40 | ff_1v26_m40 | ff_1v26_85 |
|---|---|---|---|---|---|---|
| codes_typical, codes (LSB) | ≤ 1 | 1 | 1 | 0 | 0 | 0 |
| wake (µs) | ≤ 5 | 4.50 | 4.50 | 4.50 | 4.50 | 4.50 |
| active_power (mW) | ≤ 2.5 at tt | 0.252 | | | | |
| settling (LSB at 220 ns) | ≤ 0.25 | 0.0042 | 0.0023 | 0.0090 | none (stopped, see below) | 0.0082 |
| powerdown_current (µA) | ≤ 2 | 0.058 | 0.085 | 0.022 | 0.069 | 1.50 |
| loop_phase_margin (°) | ≥ 60 | 68.0 | 70.0 | 62.7 | 65.5 | 67.1 |
| cm_loop_phase_margin (°) | ≥ 45 | 86.3 | 86.5 | 86.1 | 86.0 | 86.2 |
| bias_startup (µs) | ≤ 1 | 0.58 | 0.83 | 0.79 | 0.42 | 0.72 |
| stage_residue, own row (LSB) | ≤ 1 | 0.23 | 0.36 | 0.24 | none | 0.18 |
| wake common mode, own row (mV) | ≤ 10 | 3.5 | 3.0 | 6.9 | 4.2 | 4.8 |
| OTA gain, own row (dB) | ≥ 66 | 70.5 | 68.1 | 70.1 | 71.9 | 70.2 |
| OTA headroom, own row (mV) | ≥ 50 | 70.2 | 51.7 | 74.5 | 65.0 | 61.0 |
| loop output CM, own row (mV) | ≤ 10 | 11.8 (missed) | 12.8 (missed) | 17.2 (missed) | 12.6 (missed) | 14.7 (missed) |
| loop step overshoot, own row (%) | ≤ 8.7 | 2.5 | 1.4 | 10.3 (missed) | 4.2 | 2.4 |
| bias power-down current, own row (nA) | ≤ 200 | 3.6 | 5.8 | 1.1 | 2.1 | 83.9 |
| logic ready and preset periods, own rows | 8 and 2 | none (stopped) | 8, 2 | 8, 2 | none (stopped) | 8, 2 |

With 30 mismatch samples at tt_1v20_27 in the same run, each flash threshold is within
9.0 mV at 3 sigma (own row flash_threshold, 10 mV), and the input-referred offset of the
SHA and first MDAC, now cancelled in each OTA's sampling phase, is within −0.35 to
+0.27 LSB at 3 sigma (own row offset, ±1 LSB). The MDAC comparator, extracted, reads
−58 mV at 3 sigma against the stretch row comparator_threshold (±37.5 mV): its extracted
threshold sits about 28 mV low at the typical corner, where the schematic gave +3 mV.
That is inside the ±75 mV that the 1.5-bit redundancy absorbs, and the cause (the
layout's asymmetry between the two latch sides) is not fixed yet.

In that run the phases bench failed at every corner (its comparator loads still carried
the old cell's parameters), logic_cells stopped on a clock edge at tt_1v20_27 and
ff_1v26_m40, and stage stopped on a phase edge at ff_1v26_m40. All three decks were
mended after the run; the README's next revision takes their figures from the next CI
run. `make crossings` runs each block's shortest bench at the crossings that the five
corners leave out; it has not run to its end yet.

The first MDAC stage is drawn (`make layout`, pictured below) and passes the kit's DRC
and LVS in `signoff/mdac.toml`, but its extracted netlist is not used yet: the extracted
OTA fails the converter's operating point, and the stage's summing nodes couple 4.5 fF
to their own outputs, a 2 % gain error. doc/notes/layout.rst has the details. The
real-number model and the logic flow are not built yet. Every open item is in
`signoff/pending`, which CI prints.

![The drawn first MDAC stage](doc/mdac_layout.png)

The plots below are from the first-cut CI run of 2026-12-23 (morning), before the changes
above.

![MDAC1 settling at ss_1v14_85](doc/stage_ss_1v14_85.png)
![Staircase codes at tt_1v20_27](doc/staircase_tt_1v20_27.png)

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

`.ci/run` installs, builds, runs `make test` and then `signoff run signoff/polstep.toml`.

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
| doc/ | design review table, design notes, plots and their generators (plots.py, layout_picture.py) |

## Run times

Wall-clock times from the CI run of 2026-12-23 at 16:32 (8 cores shared by every bench,
one ngspice thread each). The whole of `.ci/run` took 42 minutes. A two-cycle whole-ADC
run at ss_1v14_m40 (stopped at 1.1 µs, operating point included) took 55 s alone.

| Bench | Time in that run |
|---|---|
| staircase (32 levels, each corner) | 27 to 29 minutes, five at once; 21 to 27 minutes three at once |
| powerdown | about 2 minutes |
| stage | about 3 minutes |
| loop | about 3 minutes |
| comparator (one sample) | about 1.5 minutes |
| offset (one sample) | under 1 minute |
| make wake (4 levels) | 7 to 9 minutes |

The staircase misses its 12-minute target: `set xtrtol=7`, which had made it 0.61 times
faster, stops the transient on clock edges once the power-down state is defined (see
doc/notes/whole_adc_operating_point.rst), so trtol stays at 1.
