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

All figures are from the schematic, from the CI run of 2026-12-23 on a clean clone
(`.ci/run`, signoff 1.6c), unless the row says otherwise. "none" means the bench ran and
printed no figure.

| Row | Limit | tt_1v20_27 | ss_1v14_85 | ss_1v14_m40 | ff_1v26_m40 | ff_1v26_85 |
|---|---|---|---|---|---|---|
| codes_typical, codes (LSB) | ≤ 1 | 0 | none (60-minute limit) | none (PD operating point) | none (PD operating point) | 0 |
| wake (µs) | ≤ 5 | 4.50 | none | none | none | 4.50 |
| active_power (mW) | ≤ 2.5 at tt | 0.249 | | | | |
| settling (LSB at 220 ns) | ≤ 0.25 | 0.0017 | 0.0031 | 0.0037 | 0.0017 | 0.0011 |
| powerdown_current (µA) | ≤ 2 | 0.082 | 0.097 | none | 0.113 | 2.51 (missed) |
| loop_phase_margin (°) | ≥ 60 | 77.1 | 78.4 | 67.8 | 75.6 | 76.6 |
| cm_loop_phase_margin (°) | ≥ 45 | 79.9 | 80.2 | 79.5 | 79.6 | no crossover found |
| bias_startup (µs) | ≤ 1 | 0.72 | 0.89 | 0.88 | 0.61 | 0.37 |
| OTA gain, own row (dB) | ≥ 66 | 70.4 | 68.0 | 69.9 | 71.8 | 70.0 |
| OTA headroom, own row (mV) | ≥ 50 | 70.2 | 51.8 | 74.5 | 65.0 | 61.0 |
| phase gap, own row (ns) | 3 to 10 | 4.48 | 5.61 | 5.75 | 3.55 | 3.68 |
| early lead, own row (ns) | 2 to 10 | 3.47 | 4.36 | 4.52 | 2.76 | 2.76 |
| loop output CM, own row (mV) | ≤ 10 | 4.0 | 3.0 | 18.1 (missed) | 3.9 | 4.5 |
| wake common mode, own row (mV) | ≤ 10 | 12.0 (missed) | none | none | none | 3.1 |

With 30 mismatch samples at tt_1v20_27 the MDAC comparator threshold is within −26 mV
at 3 sigma of its target (stretch row comparator_threshold, ±37.5 mV), each flash
threshold is within about 34 mV (own row, 10 mV, missed), and the input-referred offset of
the SHA and first MDAC is about 1.3 LSB at 1 sigma (own row offset, 1 LSB at 3 sigma,
missed). The plots below come from the same run.

![MDAC1 settling at ss_1v14_85](doc/stage_ss_1v14_85.png)
![Staircase codes at tt_1v20_27](doc/staircase_tt_1v20_27.png)

Every figure above is from the schematic (estimated wire loads and bottom-plate
capacitance, no extraction). The layout, the real-number model and the logic flow are
not built yet, so the rows that need them stand in `signoff/pending` with the rows that
are not met. CI prints that list.

## Use

Setup (Debian, from the repository's root):

```
sudo apt-get install -y make rsync patch && python3 -m pip install pytest numpy && make logic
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
from power-down), `make bench BENCH=loop CORNER=...` (one bench at one corner, no
mismatch samples).

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and
is not part of this repository. It simulates every bench at the five corners of the
specification and holds each figure to its limit. Only a run whose last line reads
SIGNOFF PASS is signed off. Until the layout and the model exist a run ends in SIGNOFF
OPEN at best, with every open item named in `signoff/pending`.

The specification's limits are kept in `signoff/polstep.limits.toml`, an exact copy of
the locked file. `signoff/polstep.toml` adds the cells, benches and the project's own
rows.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit per block: comparator, tgate, ota, bias, clkgen, sha, mdac, flash, polstep |
| rtl/polstep_dec.sv | alignment, digital error correction, ready counter and CMFB preset |
| benches/ | plain ngspice decks, one per bench |
| logic/ | synthesis to the kit's standard cells and their SPICE netlist, Icarus image for d_cosim |
| polstep/ | measurement code used by the benches' post scripts, gm/ID tables and sizing |
| tests/ | unit tests of the measurement code, logic testbenches, test inputs in tests/cases |
| doc/ | design review table, design notes, datasheet plots and their generator |

## Run times

Wall-clock times of one run in the CI run of 2026-12-23 (8 cores shared by every bench,
one ngspice thread each). A single staircase run alone at tt_1v20_27 took 21 minutes,
about 1 minute per microsecond simulated. A two-cycle whole-ADC run was not timed on
its own; from that rate it costs about 1 minute after the operating point.

| Bench | tt_1v20_27 | slowest corner seen |
|---|---|---|
| comparator (one sample) | 66 s | |
| loop | 148 s | 216 s (ss_1v14_85) |
| headroom | 5 s | 6 s |
| startup | 25 s | 26 s |
| phases | 36 s | 36 s |
| stage | 153 s | 155 s (ss_1v14_85) |
| offset (one sample) | 42 s | |
| powerdown | 476 s | 1169 s (ss_1v14_85) |
| staircase | 1830 s | over 3600 s (ss_1v14_85, stopped by the limit) |
| logic_cells | about 150 s | |

The whole of `.ci/run` took 60 minutes and ended in SIGNOFF FAIL (see signoff/pending for what is open).
