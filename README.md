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

RESULTS_TABLE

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

RUN_TIMES
