Shorter comparator, offset and powerdown benches
================================================

The comparator, offset and powerdown benches ran 35, 35 and 5 times in CI and took 2 to
16 minutes a run. Each was cut without changing its drive, loads, corners or figure
names, and each new figure was run beside the old one at the same corner and sample
(``signoff sim signoff/polstep.toml BENCH --corner C --samples 0`` or ``--corner
tt_1v20_27 --samples 3``, seeds as signoff numbers them). Times are per ngspice run, with
the machine shared by other jobs.

Comparator
----------

The old bench ran a 3 µs ramp of ±75 mV past every variant and read 300 decisions, so its
thresholds sat on a 0.5 mV grid (midpoints such as −1.737 mV). The new bench runs a
successive-approximation search in the circuit, as the model's threshold bench does. Each
variant's input starts on its target and steps toward the threshold after every decision
by 40 mV, 20 mV and so on. After 13 decisions it has covered ±80 mV around the target and
brackets the threshold within 0.02 mV. The drive (500 ohm sources, references through
50 ohm with 1 nF), the inverter loads, the latch clock and the rule that a decision is read
5 ns after the latch rises are unchanged.

The search moves its input on 1 pF with a current pulse centred on the read instant. A
first cut used a 0.9 ns window, as the model bench does, and a decision that came inside
it moved the input only part of a step. At tt_1v20_27 the zero variant's last three steps
came to less than 1 µV each and left its bracket at 0.078 mV, close to the limit below, so
the window is now 30 ps wide. The decisions are still read afterwards by
``polstep.post`` at 5 ns, and the threshold is the midpoint between the lowest input taken
and the highest one not taken. The post step fails when a variant never changes its
decision (threshold beyond ±80 mV), when fewer than 13 decisions were made, or when the
two inputs are more than 0.1 mV apart either way, which a wrong update or a decision
against the order of inputs would cause.

Old and new thresholds (mV):

===================  ================  ================  ================  ================  ================
Run                  error_mv          quarter_n         half_p            half_n            zero
===================  ================  ================  ================  ================  ================
tt_1v20_27           −1.74 / −1.75     +1.76 / +1.57     +0.76 / +0.91     −1.24 / −1.40     −0.24 / −0.26
ss_1v14_m40          −2.74 / −2.81     +2.76 / +2.54     +2.26 / +2.51     −3.74 / −3.47     −0.74 / −0.49
ff_1v26_85           −1.74 / −1.67     +1.76 / +1.53     −1.24 / −1.08     +0.26 / +0.39     −0.24 / −0.32
tt sample 1          +10.26 / +10.47   −4.24 / −4.02     +2.26 / +2.35     +1.26 / +1.32     +1.26 / +1.38
tt sample 2          −2.74 / −2.55     +10.76 / +10.56   −0.74 / −0.98     −0.74 / −0.57     −0.24 / −0.36
tt sample 3          −3.24 / −3.33     −8.74 / −8.79     +1.76 / +1.92     −3.24 / −3.23     −3.74 / −3.74
===================  ================  ================  ================  ================  ================

Every new value lies within 0.27 mV of the old one, which is the old grid's half step. The
mean shift (new minus old) over these six runs is +0.05 mV for error_mv, −0.11 mV for
quarter_n, +0.09 mV for half_p, +0.08 mV for half_n and +0.02 mV for zero, and
flash_error_max_mv moved by +0.01 mV on average and by 0.26 mV at most. Over the three
samples the flash_threshold row read 6.75 mV before and 6.50 mV after (mean plus 3 sigma,
row 10 mV), and comparator_threshold 24.39 and 24.78 mV (stretch row ±37.5 mV).

supply_ua is now the supply current averaged over time across the latch cycles. The old
deck took the mean of the current's time points, which the simulator places densely at
the latch edges, so it read 366.4 µA at tt_1v20_27 against 283.6 µA now (275.4 and
212.2 µA at ss_1v14_m40, 512.6 and 389.5 µA at ff_1v26_85). The old deck averaged over
time gives 250.8 µA at tt_1v20_27. The rest of the difference most likely comes from the
inputs, which the search holds within a few mV of each threshold for most decisions,
where a decision is slower, while the ramp spent most decisions far from it. This was not
checked further.
No row reads supply_ua.

A run took 270 to 300 s before and 14 to 20 s after.

Offset
------

The old bench ran 2850 ns at a 1 ns step, and a run at tt_1v20_27 took about 120 s, of
which the operating point was 5 s and the transient the rest (5087 time points). About
2850 of those points came from the 1 ns maximum step and the rest from the clock edges.
The bias has settled about 500 ns after pd falls (vcmref within 0.2 mV of its final
value), but preset held the OTAs until 1100 ns.

The residue does not settle at the first read after preset. In sample 1 it read −0.1805,
−0.1873 and −0.1915 LSB in the three amplify phases after preset, so the read stays in the
third one. Preset now ends on the clock edge at 600 ns, the read is at 2340 ns and the
transient ends at 2350 ns. The print step is 10 ns, so the step grows between edges, and
the deck uses KLU, since it has no noise analysis. A run with the clock held until the end
of preset saved another 8 % of the time points, but it changes the drive, so it was not
kept.

==================  ================  ================
Run (tt_1v20_27)    old offset_lsb    new offset_lsb
==================  ================  ================
nominal             −0.001238         −0.001239
sample 1            −0.191499         −0.191811
sample 2            +0.030400         +0.030293
sample 3            −0.124436         −0.124575
==================  ================  ================

The largest change is 0.0003 LSB. Over the three samples the offset row read −0.4366 and
−0.4371 LSB (mean minus 3 sigma, row ±1 LSB). A run took 110 to 127 s before and 71 to
87 s after, so the 60 s aim was not reached. The clock edges now take most of the time
points, and the three cycles after preset that the residue needs hold seven of them.

In the clean-clone CI run of bc10f0e (2026-12-24, from 21:10) the shorter deck stopped
with "timestep too small" (trouble with node vdd) in 7 of the 30 mismatch samples at
tt_1v20_27, at 0.607, 1.107 or 2.107 µs, each about 7 ns after a clk edge where a phase
starts. That is the stop of the whole-ADC decks with a long print step (doc/notes/
whole_adc_operating_point.rst), and three samples had not shown it. The offset row was
then not measured, so the deck went back to its 1 ns print step, preset to 1100 ns and
read at 2840 ns, as before this change.

Powerdown
---------

In a hand run of the old deck at tt_1v20_27 the operating point took 30 s and the
transient 176 s. Of its 1878 time points about 1700 came from the 1 ns print step, which
is also the maximum step, and each clock edge added only about 25. The print step is now
5 ns, so the step grows between edges, where nothing moves. The clock, the 1.7 µs
transient, the averaging window from 0.6 to 1.6 µs and both figures are unchanged.

A 10 ns print step was tried first. It gave 1.6700 µA at ff_1v26_85, but at tt_1v20_27 the
transient stopped at the clock edge at 1.1 µs (timestep too small, trouble with node
vdd), so the step is 5 ns.

=============  ======================  ======================
Corner         old idd_ua, ready_max   new idd_ua, ready_max
=============  ======================  ======================
tt_1v20_27     0.061719 µA, 0.51 µV    0.061524 µA, 0.48 µV
ss_1v14_85     0.091563 µA, 0.37 µV    0.091808 µA, 0.35 µV
ss_1v14_m40    0.022080 µA, 0.37 µV    0.021832 µA, 0.34 µV
ff_1v26_m40    0.073545 µA, 0.67 µV    0.073824 µA, 0.66 µV
ff_1v26_85     1.66988 µA, 1.37 µV     1.66969 µA, 1.36 µV
=============  ======================  ======================

The named corner moved by 0.01 %. Elsewhere idd_ua moved by 0.3 nA at most (1.1 % at
ss_1v14_m40, where it is smallest), against the 2 µA row. A run took 195 to 232 s before
and 116 to 130 s after.
