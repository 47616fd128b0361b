# Polstep datasheet

Polstep is an 8-bit, 2 MS/s fully differential pipelined ADC hard macro on IHP SG13G2,
built with the sg13_lv devices only, for the I/Q baseband of a duty-cycled low-IF
receiver. A flip-around sample-and-hold feeds six 1.5-bit switched-capacitor MDACs and a
2-bit flash, and one logic block aligns and corrects the stage decisions. Linearity comes
from the error budget, with no calibration or trimming. After power-down is released the
macro raises `ready` within 5 µs, and every code it shows from then on is valid.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdda, vssa | supply | 1.14 to 1.26 V | analog blocks and clock generator |
| vddd, vssd | supply | same as vdda | logic |
| vinp, vinn | in | vcm ± 0.15 V | 0.6 Vpp differential full scale, 200 fF per side |
| vrefp, vrefn, vcm | in | 0.75, 0.45, 0.60 V | Vref = vrefp − vrefn = 0.3 V, from an external driver with decoupling |
| clk | in | CMOS, 2 MHz, 50 % | one sample per period |
| pd | in | CMOS, asynchronous | 1 = power-down: every phase and bias current stops. Hold pd high while the supplies come up: the wake-up logic has no power-on reset, so `ready` and the CMFB preset are defined only after pd has been high |
| code[7:0] | out | CMOS | offset binary, registered, 4.5 periods after the sampling instant |
| ready | out | CMOS | low in power-down and for 8 clk periods after the first rising clk edge that follows the fall of pd |

The transfer is code = floor((vinp − vinn + Vref) / LSB), clipped to 0 to 255, with
LSB = 2 Vref / 256 = 2.344 mV.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | −40 to 85 °C |
| Sample rate | 2 MS/s (clk 2 MHz) |
| Corners simulated | tt_1v20_27, ss_1v14_85, ss_1v14_m40, ff_1v26_m40, ff_1v26_85 (kit's MOS, resistor and capacitor corners) |

## Performance

Every row of the specification and of the project, from the clean-clone `.ci/run` of
f382faf (2026-12-25, from 18:59), as its sign-off printed it in `spec/table.md`. Worst is
the least favourable figure over the corners (and mismatch samples) that the row names,
and Where is the corner it came from. Source says what was simulated: the real-number
model with parameters from block runs, the schematic (with the comparator extracted from
its layout, C only), the extracted MDAC stage, or the logic tools.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Whole ADC on transistors, 32-level staircase, largest code error from ideal, typical corner | at most 1 LSB | 0 LSB | tt_1v20_27 | schematic, comparator extracted | met |
| Whole ADC on transistors, 32-level staircase, largest code error from ideal, every corner | at most 1 LSB | 0 LSB | tt_1v20_27 | schematic, comparator extracted | met |
| First-stage residue error 220 ns into the amplify phase, in LSB of 8 bits at the residue | at most 0.25 LSB | 0.010528 LSB | ff_1v26_m40 | schematic, comparator extracted | met |
| PD release to ready, with every code after ready within 1 LSB, on transistors | at most 5 us | 4.5002 us | ss_1v14_85 | schematic, comparator extracted | met |
| Supply current in power-down with clocks running, on transistors; the fast corner at 85 C is the one named | at most 2 uA | 1.7976 uA | ff_1v26_85 | schematic, comparator extracted | met |
| Active power while converting, on transistors | at most 2.5 mW | 0.25648 mW | tt_1v20_27 | schematic, comparator extracted | met |
| Largest \|DNL\| from the model with mismatch; a missing code reads 1 | at most 0.5 LSB | not measured | — | — | not measured |
| SNDR for a 97 kHz full-scale input from the model, noise estimated from .noise; the worst corner is among these | at least 45 dB | 48.624 dB | ff_1v26_85 | model | met |
| Largest difference between model and transistor codes on a 32-step staircase | at most 1 LSB | not measured | — | — | not measured |
| Differential loop phase margin of the OTA in its highest feedback factor, with real loads | at least 60 deg | 63.087 deg | ss_1v14_m40 | schematic, comparator extracted | met |
| Common-mode feedback loop phase margin of the OTA, with real loads | at least 45 deg | 83.776 deg | ss_1v14_m40 | schematic, comparator extracted | met |
| Bias generator from PD release to 95% of its final current | at most 1 us | 0.82683 us | ss_1v14_85 | schematic, comparator extracted | met |
| Self-checking bench of the correction logic around the model: failed checks | at most 0 | 0 | no corner | Icarus logic simulation | met |
| Output bits unknown after reset, in Icarus | at most 0 | 0 | no corner | Icarus logic simulation | met |
| Routing DRC and antenna violations of the correction logic through the kit's stock OpenROAD flow | at most 0 | 0 | slow and fast flow corners | OpenROAD flow | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 18.48 ns | slow and fast flow corners | OpenROAD flow | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.14 ns | slow and fast flow corners | OpenROAD flow | met |
| SNDR for a 97 kHz full-scale input from the model | at least 48 dB | 48.624 dB | ff_1v26_85 | model | met (stretch) |
| MDAC comparator threshold minus its target (Vref/4), mean and 3 sigma of mismatch, extracted | at least -37.5, at most 37.5 mV | -20.171 mV | tt_1v20_27, 3sigma of 30 samples | schematic, comparator extracted | met (stretch) |
| Standard-cell logic: clk periods from e1 (first rising edge after pd falls) to ready | at least 8, at most 8 periods | 8 periods | tt_1v20_27 | schematic, comparator extracted | met |
| Standard-cell logic: clk periods from e1 to the end of the CMFB preset | at least 2, at most 2 periods | 2 periods | tt_1v20_27 | schematic, comparator extracted | met |
| Standard-cell logic: error of the static code 179 after ready | at most 0 | 0 | tt_1v20_27 | schematic, comparator extracted | met |
| Largest flash threshold error from its target with MDAC6 driving the flash and the clock generator latching it, no mismatch | at most 10 mV | 3.8383 mV | ss_1v14_m40 | schematic, comparator extracted | met |
| Input-referred offset of the SHA and first MDAC with a zero input, mean and 3 sigma of mismatch | at least -1, at most 1 LSB | -0.36123 LSB | tt_1v20_27, 3sigma of 30 samples | schematic, comparator extracted | met |
| Largest flash threshold error from its target, mean and 3 sigma of mismatch | at most 10 mV | 8.8638 mV | tt_1v20_27, 3sigma of 30 samples | schematic, comparator extracted | met |
| Least OTA open-loop DC gain with each output swept to vcm +- 0.15 V | at least 66 dB | 68.098 dB | ss_1v14_85 | schematic, comparator extracted | met |
| Least vds - vdsat of any OTA device over the output sweep | at least 50 mV | 51.68 mV | ss_1v14_85 | schematic, comparator extracted | met |
| OTA output common mode at the operating point of the AC loop deck, from vcm | at most 10 mV | 4.2338 mV | ff_1v26_85 | schematic, comparator extracted | met |
| Least non-overlap between p1 and p2 | at least 3 ns | 3.553 ns | ff_1v26_m40 | schematic, comparator extracted | met |
| Least lead of an early phase's falling edge | at least 2 ns | 2.7289 ns | ff_1v26_m40 | schematic, comparator extracted | met |
| Largest non-overlap between p1 and p2 | at most 10 ns | 6.3264 ns | ss_1v14_m40 | schematic, comparator extracted | met |
| Largest lead of an early phase's falling edge | at most 10 ns | 4.6332 ns | ss_1v14_m40 | schematic, comparator extracted | met |
| Phase edges while pd = 1 with clk running | at most 0 | 0 | tt_1v20_27 | schematic, comparator extracted | met |
| Largest OTA output common-mode error from vcm at the first sample that ready vouches for | at most 10 mV | 5.6521 mV | ff_1v26_85 | schematic, comparator extracted | met |
| Largest DC current through the loop bench's inductor holds, 1 % of the 2.5 uA output branch | at most 25 nA | 0.49254 nA | ss_1v14_85 | schematic, comparator extracted | met |
| Largest overshoot of a 2 mV step in series with the OTA outputs over the loop configurations; a two-pole loop with 60 deg of margin overshoots 8.7 % | at most 8.7 % | 9.9116 % | ss_1v14_m40 | schematic, comparator extracted | missed |
| Bias supply current in power-down | at most 200 nA | 83.932 nA | ff_1v26_85 | schematic, comparator extracted | met |
| PD release until vcmref stays within 2 mV of its final value, with seven OTAs in preset as load | at most 1 us | 0.82683 us | ss_1v14_85 | schematic, comparator extracted | met |
| Bias supply current when awake | at most 25 uA | 21.592 uA | ss_1v14_m40 | schematic, comparator extracted | met |
| First-stage residue with the SHA hold and MDAC1 amplify held 1 us, from its ideal 2 vin - d Vref, in LSB of 8 bits at the residue | at most 1 LSB | 0.40532 LSB | ss_1v14_85 | schematic, comparator extracted | met |
| First-stage residue error 220 ns into the amplify phase, in LSB of 8 bits at the residue, with the MDAC extracted from its layout | at most 0.25 LSB | 0.23601 LSB | ff_1v26_85 | extracted layout | met |

The dnl row was not measured in that run, because one of its 50 model runs
(ss_1v14_m40, sample 9) stopped before simulating: its loop deck started while another
part of the model bench rewrote `.spiceinit` in the same folder, and ran without the kit's
device models. The bench now leaves an identical `.spiceinit` alone and swaps a changed
one in whole. The other 49 runs gave a worst |DNL| of 0.206 LSB (ff_1v26_m40, sample 1),
and the nominal model 0.049 to 0.093 LSB at the five corners. In the clean-clone CI run of
e5a83bd, which holds that change (2026-12-25, 20:33 to 21:57), all 50 runs gave a figure
and the dnl row read 0.2056 LSB (ff_1v26_m40, sample 1), met; every other row read as in
the table, with the same two rows failing under signoff/pending.

One project row is missed and stands in `signoff/pending` with its attempts:
loop_step_overshoot (9.9 % at ss_1v14_m40 against 8.7 %). In the whole converter the
staircase's codes were exact at every corner, and its output common mode read within
5.7 mV of vcm at the first sample that `ready` vouches for. The flash decides within
3.9 mV of its ±Vref/2 and 0 targets with MDAC6 driving it, at every corner.

## Curves

DNL and INL from the model at ff_1v26_m40 (sample 1, the worst DNL of the 49 dnl runs):

![DNL and INL](linearity_ff_1v26_m40.png)

The 97 kHz spectrum from the model at ff_1v26_85, the worst sndr (4096 points, 199
cycles, noise on):

![Spectrum](spectrum_ff_1v26_85.png)

MDAC1's settling, extracted, at ff_1v26_85, the worst `settling_extracted` corner:

![Extracted settling](stage_extracted_ff_1v26_85.png)

Wake-up from pd to `ready` and the first codes of the staircase at ss_1v14_m40 (the codes
before `ready` are not valid):

![Wake-up](wake_ss_1v14_m40.png)

Power-down current over the corners:

![Power-down current](powerdown_corners.png)

The drawn first MDAC stage:

![Layout](mdac_layout.png)

The plots come from `doc/plots.py` on the run folders of the CI run of f382faf.

## What was not simulated

- Noise in transient. ngspice devices are silent in a transient, and it has no periodic
  noise analysis, so the model's noise is an estimate: `.noise` of the SHA in hold and of
  MDAC1 amplifying, integrated over each loop's bandwidth, plus kT/C, added to the model
  as seeded Gaussian samples.
- Extraction outside the first MDAC. The comparator is simulated from its extracted
  layout (capacitances only) in every bench. The MDAC and its OTA are extracted only in
  the `settling_extracted` row of the mdac configuration. Every whole-ADC bench still uses
  the MDAC and OTA schematics, and the SHA, flash, bias, clock generator and logic have
  no layout.
- Stages 2 to 6 in the model take MDAC1's gain, settling and noise. The model's settling
  time and the analog wake-up are nominal values.
- Agreement of the model's codes with the transistor codes on the same staircase (row
  model_agreement). That bench is not built, because a second whole-ADC run at each
  corner does not yet fit the CI time.
- Mismatch in the whole ADC. The staircase runs without mismatch. Mismatch enters the
  comparator, offset and model rows through their own samples.
- Resistive parasitics of any layout, and the package.
