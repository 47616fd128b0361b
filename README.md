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

The figures below are from a clean-clone `.ci/run` of 5baa394 started on 2026-12-24 at
04:37 (signoff 1.6c). The comparator is simulated from its extracted layout (C only) and
every other block from its schematic, except in the `settling_extracted` row, which
simulates the drawn MDAC stage extracted.

| Row | Limit | tt_1v20_27 | ss_1v14_85 | ss_1v14_m40 | ff_1v26_m40 | ff_1v26_85 |
|---|---|---|---|---|---|---|
| codes_typical, codes (LSB) | ≤ 1 | 0 | 0 | 0 | 0 | 0 |
| wake (µs) | ≤ 5 | 4.50 | 4.50 | 4.50 | 4.50 | 4.50 |
| active_power (mW) | ≤ 2.5 at tt | 0.256 | | | | |
| wake common mode, own row (mV) | ≤ 10 | 3.1 | 3.2 | 6.1 | 3.7 | 5.6 |
| settling_extracted, extracted MDAC stage (LSB at 220 ns) | ≤ 0.25 | 0.089 | 0.206 | 0.099 | 0.060 | 0.236 |
| settling, schematic stage (LSB) | ≤ 0.25 | 0.0085 | 0.0014 | 0.00001 | 0.011 | 0.0097 |
| stage_residue, own row (LSB) | ≤ 1 | 0.19 | 0.41 | 0.26 | 0.03 | 0.06 |
| powerdown_current (µA) | ≤ 2 | 0.059 | 0.089 | 0.022 | 0.070 | 1.50 |
| loop_phase_margin (°) | ≥ 60 | 68.4 | 70.4 | 63.2 | 66.0 | 67.6 |
| cm_loop_phase_margin (°) | ≥ 45 | 86.4 | 86.5 | 86.1 | 86.1 | 86.2 |
| bias_startup (µs) | ≤ 1 | 0.58 | 0.83 | 0.79 | 0.42 | 0.72 |
| loop output CM, own row (mV) | ≤ 10 | 11.8 (missed) | 12.8 (missed) | 17.2 (missed) | 12.9 (missed) | 14.7 (missed) |
| loop step overshoot, own row (%) | ≤ 8.7 | 2.3 | 1.2 | 9.8 (missed) | 3.9 | 2.1 |
| ota_gain, own row (dB) | ≥ 66 | 70.5 | 68.1 | 70.1 | 71.9 | 70.2 |
| ota_headroom, own row (mV) | ≥ 50 | 70.2 | 51.7 | 74.5 | 65.0 | 61.0 |
| bias power-down current, own row (nA) | ≤ 200 | 3.6 | 5.8 | 1.1 | 2.1 | 83.9 |

The staircases took about 80 minutes each with every other bench sharing the cores, and
the extracted stages 63 minutes in all (the mdac configuration's spec check, 3788 s). The
loop bench draws the MDAC's top-plate switch as one 8u/16u switch, while the MDAC has a T
switch (doc/notes/ota.rst, "Overshoot with the T switches").

In the same run, with 30 mismatch samples at tt_1v20_27, the MDAC comparator's extracted
threshold read −20.0 to +18.1 mV at 3 sigma (stretch row comparator_threshold, ±37.5 mV),
flash_threshold 9.1 mV (10 mV) and the SHA and MDAC1 offset −0.36 to +0.32 LSB (1 LSB).

The MDAC comparator's extracted threshold was 33 mV low. Its layout drew the two latch
sides as shifted copies with different neighbours; it is now drawn as two mirror images
with shared tracks, and reads −1.7 mV at tt_1v20_27 and −2.7 mV at ss_1v14_m40. With 10
mismatch samples at tt_1v20_27 the stretch row comparator_threshold read −21.5 mV at 3
sigma (±37.5 mV), and flash_threshold 7.4 mV (runs of 2026-12-23 on the helper branch
before the merge, doc/notes/layout.rst).

The first MDAC stage is drawn (`make layout`, pictured below) and passes the kit's DRC and
LVS in `signoff/mdac.toml`, which simulates the stage extracted at every corner. The
top-plate switches are T switches, which took the summing-node coupling to the own output
from 4.5 fF to 0.5 fF. The converter's benches still simulate the MDAC and OTA from their
schematics: the extracted OTA fails the converter's power-down operating point at
tt_1v20_27, and one extracted stage takes about 23 minutes to simulate. The flash's kick
into MDAC6's CMFB (loop_output_cm) has four recorded attempts in doc/notes/flash_kick.rst.
The real-number model (rtl/model, polstep/model.py, doc/notes/model.rst) and its `model`
command bench are built. Run through `signoff sim` on 2026-12-24 with no mismatch samples, it
gave DNL 0.056 LSB, INL 0.07 LSB and SNDR 48.9 dB at tt_1v20_27 and 0.078 LSB, 0.12 LSB and
49.1 dB at ff_1v26_m40 (about 100 s a run), and it
stops at ss_1v14_85 and ff_1v26_85 in the settling fit of its step deck. The logic runs
through the kit's OpenROAD flow (logic/flow.sh; 0 violations, 18.5 ns setup and 0.14 ns hold
slack in a hand run), and the powerdown deck takes its routed netlist (1.67 µA at
ff_1v26_85, one signoff sim run). These were not yet through a whole `.ci/run`. Every open
item is in `signoff/pending`, which CI prints.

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
| doc/ | design review table, design notes, plots and their generators (plots.py, layout_picture.py) |

## Run times

Wall-clock times from the clean-clone `.ci/run` of 5baa394 started on 2026-12-24 at 04:37
(8 cores shared by every bench, one ngspice thread each, the two configurations side by
side). The whole of `.ci/run` took 111 minutes (842 CPU-minutes). A two-cycle whole-ADC
run at ss_1v14_m40 (stopped at 1.1 µs, operating point included) took 55 s alone on
2026-12-23.

| Bench | Time of each run in that CI run |
|---|---|
| staircase (32 levels, five corners) | 75 to 84 minutes |
| stage, extracted (mdac configuration, five corners) | 26 to 31 minutes; 63 minutes at ss_1v14_m40 |
| stage, schematic (five corners) | 13 to 16 minutes |
| logic_cells (five corners) | 12 to 13 minutes |
| loop (five corners) | 5 to 9 minutes |
| comparator (30 mismatch samples at tt_1v20_27) | 4 to 7 minutes each |
| offset (30 mismatch samples at tt_1v20_27) | 2 to 4 minutes each |
| powerdown (five corners) | 4 to 16 minutes |
| phases (five corners) | about 2 minutes |
| startup, headroom (five corners) | under 1 minute |

In the CI run of 2026-12-23 at 22:52, where `signoff/mdac.toml` ran its five extracted
stages beside the polstep benches, the mdac configuration's spec check took 47 minutes
(2803 s) and each staircase 82 to 89 minutes. The CI run of 244e707 (after the stop of
2026-12-24) took 100 minutes (5977 s), and its polstep spec check 5928 s.

The MDAC's T switches are not what slowed the converter. On 2026-12-24 (03:00 to 03:20,
five single-thread runs at once on this 8-core machine) the four-level wake run at
tt_1v20_27 took:

| Tree | Wall time |
|---|---|
| current (T switches) | 1043 s |
| T switches without the 1u/2u middle-node pulls | 1033 s |
| one 8u/16u top-plate switch, as before the T switch | 1014 s |
| comparator from its schematic instead of its extracted layout | 878 s |
| f7f290f, the tree of the 16:32 CI run | 937 s |

All gave codes 0 and wake 4.50 µs. The 7 to 9 minutes of the 16:32 CI run were not
reproduced on this machine for any tree. A profile of the same run stopped at 3.5 µs
(`rusage all`) spent 404 of 446 s in device evaluation: 40975 Newton iterations at about
10 ms each, over 12950 time points of which 3011 were rejected. The print step holds the
step to 1 ns between edges, and the edges add bursts of picosecond steps, so the time
goes with the simulated time. Scaled from the wake run (not run alone), the 20.8 µs
staircase needs about 40 to 50 minutes on a free core; in CI, with the extracted stages
and the other benches sharing the cores, it took 82 to 89 minutes (22:52 run) and 75 to 84
minutes (run of 5baa394).

The extracted stage (`signoff/mdac.toml`, bench stage) took 968 s alone at tt_1v20_27.
With `.option klu` its operating point failed ("timestep too small"), so the deck keeps
the default solver.

The staircase therefore misses its 12-minute target, and `.ci/run` its 30 minutes. The
only lever left is a longer step between edges: `set xtrtol=7`, which had made the run
0.61 times faster, and a longer print step both stop the transient on clock and phase
edges (doc/notes/whole_adc_operating_point.rst). Breakpoints every 1 ns from 3 to 18 ns
after each clk edge carried the four-level wake run through with xtrtol 7 and a 5 ns
maximum step in 0.55 of its time, but the 32-level staircase with them stopped on a clk
edge at ff_1v26_85 (same notes, "Breakpoints after the clk edges"), so trtol stays at 1.
