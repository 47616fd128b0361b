Whole-ADC operating point fails at −40 °C
=========================================

What we saw
-----------

In the CI run of 2026-12-23 the ``staircase`` deck stopped before its transient at
ss_1v14_m40 and ff_1v26_m40: gmin stepping, source stepping and the transient operating
point all failed ("Transient op failed, timestep too small"), and every node voltage of
the last iteration was NaN. The same deck converged at tt_1v20_27 (through the transient
operating point, after gmin and source stepping failed). A copy of the ss_1v14_m40 deck
with ``itl1=1000 gminsteps=200 srcsteps=200`` failed in the same way.

Cause
-----

The power-down state was not defined. With pd high the clock generator held every phase
low and every early phase's complement high, so:

- the top plates and the OTA summing nodes, the SHA's bottom plates and the MDACs' DAC
  and feedback bottom plates were held only by off switches, whose conductance at −40 °C
  is far below what the solver can resolve;
- every comparator has an early phase's complement as its latch input, so all fifteen
  sat in evaluation with equal inputs (the preset holds every OTA output at vcm), which
  is the latch's metastable point;
- with the logic in d_cosim the operating point sees the logic's outputs at 0, so preset
  was low there, and the OTA outputs and CMFB gates had no path either.

``rshunt=1e9`` converged because it gives every node a path, which is what the circuit
itself lacked.

Fix
---

The power-down state now has a path for every node:

- In power-down the clock generator holds both early phases high (and their complements
  low) while the main phases stay low. The top-plate switches are closed, so the top
  plates and summing nodes follow their reset node, and every comparator is held in
  reset with its internal nodes at vdda.
- Each bottom plate has a 0.15 µm pull-down to vssa that only the power-down state
  turns on. In the SHA it is a stack on p1e and p2e, which are never high together in
  operation. In the MDAC an early phase high with its main phase low and preset high
  drives a small NAND3. That state can recur only during the two preset periods after
  release, for a gate delay at the start of a sampling phase.
- preset reaches the analog part through an OR with pd at the top level, so it is high
  in power-down whatever the logic's state.

The early phases now pass through a NOR2 (p1e, p2e) or NAND2 (p1eb, p2eb) with pd ahead
of their drivers, which moves the early phases' edges by about one gate delay.

Check
-----

A plain ``op`` of a copy of the staircase deck (pd high, clock running, no solver option
added) converges at both −40 °C corners, with the standard-cell logic and with d_cosim:

================  ===============  =======  ===========
corner            logic            op time  vdd current
================  ===============  =======  ===========
ss_1v14_m40       standard cells   22 s     1.2 nA
ff_1v26_m40       standard cells   37 s     28 nA
ss_1v14_m40       d_cosim          9 s      0.8 nA
ff_1v26_m40       d_cosim          11 s     20 nA
================  ===============  =======  ===========

Each took ngspice's dynamic gmin stepping after the first Newton attempt from zero, and
none needed source stepping or the transient operating point. In the solution the top
plates sit on vcmi (0 V in power-down), the bottom plates within 1 µV of vssa, the OTA
outputs at vcm and the comparators' latch nodes at vdda.

The switched logic supply vdds is a node of the same kind. Left to the leakage of its
header and cells, the standard-cell operating point at ss_1v14_m40 failed again, so an
nMOS on pd now pulls vdds to vssd in power-down.

Transient stops at phase edges at −40 °C
----------------------------------------

With the operating point in place, the staircase's transient stopped at ss_1v14_m40 and
ff_1v26_m40 with "timestep too small", always within a few nanoseconds of a clock edge
or the start of a phase (for example 1.61 µs at ss_1v14_m40, where p1 starts 10 ns after
e3). With d_cosim the log gave no cause, and with the standard-cell logic it named the
supply node. The time of the stop moved with every small change of the netlist. A larger
print step (5 ns) made it stop earlier, and neither leaving out KLU, nor a delay gate
ahead of the MDAC's power-down detector, nor ``rshunt=1e12`` moved it past the edge.
On-chip decoupling (5 pF on vdda, 2 pF on vddd) took the standard-cell run past its
first stop at ff_1v26_m40 and is kept.

The tolerance is what decides. The d_cosim bridges force trtol to 1 unless ``xtrtol``
is set, and ``set xtrtol=7`` is what gave the review's 0.61×. At ss_1v14_m40 the run
stopped at 1.1 to 1.6 µs with xtrtol = 7 and at 14.1 µs with 3, and ran to its end with
1. At ff_1v26_m40 it ran to its end with 3, and at tt_1v20_27 it stopped at 7.1 µs
with 7. The deck therefore leaves xtrtol unset and keeps only KLU, which costs the
speed-up of the tolerance.


Run time of the staircase
-------------------------

At ss_1v14_m40 the 32-level staircase took 59 minutes and the four-level wake run
20 minutes, each on one thread of a machine that was running six to eight ngspice jobs
on its eight cores. In the wake run 89 % of the time is device evaluation, a quarter of
the time points are rejected, and two thirds of the accepted ones fall in the first
25 ns after a clock edge, in three bursts of a few picoseconds per step: the clock edge
itself, the end of the main phase about 6 ns later and the start of the next phase
about 12 ns later. The quiet rest of each half period runs at the 1 ns print step.

The only levers that shorten this are a looser trtol and a longer print step, and both
stop the run with "timestep too small". The stop is always at a switching event that
the solver reaches with a long step:

- With ``set xtrtol=7`` the step grows to 0.4 to 0.9 ns over the quiet 10 ns of the gap,
  while the gap RC brings ``lowhold`` or ``highhold`` to the threshold of the inverter
  that starts the next phase. The stop comes on that phase start (1.3606 µs at
  ss_1v14_m40, the start of p2 after the falling clk edge at 1.35 µs). Nothing in the
  source marks that instant, so no breakpoint shortens the step ahead of it.
- With trtol at 1 and a 10 ns print step the run stopped on the rising clk edge at
  1.1 µs.
- Once the first attempt fails, every retry fails as well, down to a step of
  1.25e-21 s, and each stop spent 1212 or 1414 iterations on its last time point.

The cause is in the solver, not in the netlist. The same stop came with the logic as
standard cells instead of d_cosim (no XSPICE device, so trtol is 7 by default; stop at
the p1 start at 0.6106 µs, "trouble with node vdd"), with ideal resistors in place of
every ``rppd`` (stop at the p1 start at 1.1099 µs) and with ``itl4=100`` (unchanged).
With the step held to 0.25 ns, ``set xtrtol=7`` ran through every phase start to
2.2 µs. So no node lacks a path and no bridge edge is to blame, and neither the clock
generator nor the bridges were changed. A retry that never converges at any step
suggests that the models are evaluated at the failed attempt's solution rather than at
one predicted from the accepted points (the PSP and r3_cmc models are OSDI devices), and
the gmin stepping of the operating point already reports NaN at vdd.

The deck keeps trtol at 1 and the 1 ns print step. ``set xtrtol=2`` ran the wake run
with the same codes in 0.85 of the time, which does not reach the 12 minute target and
sits next to the value 3 that stopped, so it is not used. At ss_1v14_85 the wake run
with trtol 2 ended with ready still low and the output common mode up to 90 mV from vcm.
That run has not yet been compared with one at trtol 1.

Runs at ss_1v14_m40 (d_cosim logic unless noted):

======================  =======  ========  ===========================  ======
deck                    xtrtol   print     result                       time
======================  =======  ========  ===========================  ======
staircase, 32 levels    1        1 ns      codes exact, 6.859 mV CM     59 min
wake, 4 levels          1        1 ns      codes exact, 6.859 mV CM     1215 s
wake, 4 levels          2        1 ns      codes exact, 6.861 mV CM     1027 s
wake, 4 levels          1        10 ns     stop at 1.100 µs
to 1.37 µs              7        1 ns      stop at 1.3606 µs
standard-cell logic     7        1 ns      stop at 0.6106 µs
ideal resistors         7        1 ns      stop at 1.1099 µs
step at most 0.25 ns    7        1 ns      to 2.2 µs, 10267 points
======================  =======  ========  ===========================  ======

The last row took 1.7 times the time points of the trtol 1 run over the same 2.2 µs, so
a shorter maximum step is no way round the stop either.


Breakpoints after the clk edges (2026-12-24)
--------------------------------------------

On the current tree ``set xtrtol=7`` no longer stops at 0.6 to 1.6 µs at ss_1v14_m40. It
stops at 2.6106 µs, at the start of p1 10.6 ns after the rising clk edge at 2.6 µs. The
solver came to that instant with a 0.69 ns step from 2.6099 µs, and every retry failed
down to 1.25e-21 s.

The OSDI load routine in the ngspice sources evaluates the models at the last Newton
iterate in every mode, while the built-in devices predict their terminal voltages from
the accepted points when a step is retried. After a failed attempt, the PSP and r3_cmc
devices therefore restart from the failed solution. We could not show that this solution
holds NaN: with ``set ngdebug`` the gmin stepping of the operating point already prints
ngspice's ten NaN warnings (all at vdd) and the later ones are suppressed, and a copy
paused at 2.605 µs with ``stop when`` and resumed with ngdebug set took a different step
sequence and ran past the phase start. That second run does show how narrow the margin
is, since a 0.67 ns step from 2.6101 µs across the same phase start was accepted.

A copy of the deck placed breakpoints 3 to 18 ns after every clk edge, 1 ns apart, from
four idle pulse sources. After a breakpoint ngspice restarts the step at a tenth of the
interval to the next one, so every phase start is crossed with a step of 1 ns or less,
while xtrtol = 7 and a 5 ns maximum step apply in the rest of each half period. The
window holds the main-phase end (about 6 ns) and the next phase start (10.6 ns) at
ss_1v14_m40, and both come earlier at the faster corners.

Four-level wake runs with the d_cosim logic, one thread each, on a machine that ran eight
to ten ngspice jobs (CPU time from ``time``, wall time where no CPU time was taken):

=====================================  ===========  ===================================  =========
deck                                   corner       result                               time
=====================================  ===========  ===================================  =========
trtol 1, 1 ns                          ss_1v14_m40  codes exact, 6.133 mV, 20654 points  1108 s
trtol 1, 1 ns (``make wake``)          tt_1v20_27   codes exact, 3.068 mV, 20115 points  18.8 min
xtrtol 7, 1 ns, to 2.5 µs              ss_1v14_m40  to 2.5 µs, 4576 points               228 s
xtrtol 7, 1 ns, trap, to 2.5 µs        ss_1v14_m40  to 2.5 µs, 3913 points               238 s
xtrtol 7, 5 ns, to 2.5 µs              ss_1v14_m40  to 2.5 µs, 2958 points               196 s
xtrtol 7, 1 ns                         ss_1v14_m40  stop at 2.6106 µs                    261 s
xtrtol 7, 1 ns, trap                   ss_1v14_m40  stop at 2.6111 µs                    230 s
xtrtol 7, 1 ns, ngdebug                ss_1v14_m40  stop at 2.6106 µs                    270 s
xtrtol 7, 1 ns, paused at 2.605 µs     ss_1v14_m40  past the stop to 2.62 µs             251 s
xtrtol 7, 1 ns, 10 fF at gap outputs   ss_1v14_m40  stop at 1.1110 µs                    140 s
breakpoints, xtrtol 7, 5 ns            ss_1v14_m40  codes exact, 6.064 mV, 10294 points  605 s
same (``make wake``)                   ss_1v14_m40  codes exact, 6.064 mV                  10.8 min
same, 10 fF at gap outputs, to 3.2 µs  ss_1v14_m40  to 3.2 µs                            359 s
breakpoints, xtrtol 7, 5 ns            tt_1v20_27   codes exact, 3.071 mV, 9982 points   583 s
=====================================  ===========  ===================================  =========

The trap runs had a second ``.option method=trap`` after the global ``method=gear``. It
took effect, as the number of points and the time of the stop changed, but trap stopped
on the same phase start. With the breakpoints the wake run gives the same codes in 0.55
of the CPU time at ss_1v14_m40 and 0.56 of the wall time at tt_1v20_27, with half the
time points. The output common-mode figure moves by 0.07 mV at ss_1v14_m40 and 0.003 mV
at tt_1v20_27.

The copy with 10 fF on the outputs of the gap and lead inverters (highlate, lowlate,
late1, late2) stopped earlier, at the p1 start after the rising clk edge at 1.1 µs, so a
slower edge there does not help, and the clock generator was left as it is. With the
breakpoints the same copy ran past that edge to 3.2 µs. Values of ``maxord``,
``chgtol``, ``abstol`` and ``vntol`` have not been run for lack of time.

In the breakpoint run 80 % of the points after the release still fall within 25 ns of a
clk edge, at about 400 points a half period, so step control alone will not bring the
32-level staircase to 12 minutes. Scaled from the wake run it should take roughly 20 to
30 minutes at ss_1v14_m40, depending on the machine's load.

The 32-level staircase with the breakpoints was then started at all five corners
(2026-12-24, 04:14, on a tree that also had a wider SHA T switch and 600 fF OTA outputs).
At ff_1v26_85 it stopped with "timestep too small" at 5.3503 µs, 0.3 ns after the rising
clk edge at 5.35 µs, which is a source breakpoint already, so the short step did not save
it there. The other four were stopped unfinished after 23 minutes, when that tree was
dropped. So the breakpoints are not in the deck, and trtol stays at 1.


Breakpoints on the clk edges as well (2026-12-24, evening)
----------------------------------------------------------

The ff_1v26_85 stop of the breakpoint deck came 0.3 ns into a rising clk edge, where the
step had grown again after the source's own breakpoint at the start of the edge. The deck
now also places breakpoints 0.1 ns apart over the first 1.9 ns of every clk edge (five
more idle pulse sources), next to the 1 ns grid from 3 to 18 ns, with ``set xtrtol=7``
and a 5 ns maximum step.

The 32-level staircase with this deck ran at all five corners at once on the tree of
4ddbd2f plus the new deck (``signoff sim signoff/polstep.toml staircase --corner C -j 1``,
2026-12-24 from 20:09, with the model bench and other helpers' runs sharing the eight
cores, twelve ngspice jobs at the peak):

============  ==========  ============  =======  ==============  ========
corner        code error  wake          CM       CPU time        wall
============  ==========  ============  =======  ==============  ========
tt_1v20_27    0 LSB       4.5002 µs     3.06 mV  2150 s          2443 s
ss_1v14_85    0 LSB       4.5002 µs     3.15 mV  2079 s          2358 s
ss_1v14_m40   0 LSB       4.5002 µs     6.06 mV  2233 s          2536 s
ff_1v26_m40   0 LSB       4.5002 µs     3.66 mV  2265 s          2590 s
ff_1v26_85    0 LSB       4.5002 µs     5.53 mV  2072 s          2342 s
============  ==========  ============  =======  ==============  ========

Every corner gave exact codes and the same wake time as the trtol 1 deck. The output
common mode reads 3.06 mV at tt_1v20_27 and 6.06 mV at ss_1v14_m40, against 3.07 and
6.13 mV for the trtol 1 wake runs in the table above (an earlier tree). The CI run of 3e686d6 took 83 to 92 minutes of wall time a
staircase with the trtol 1 deck under a similar load, so the deck now takes about 0.45 of
that time. It still misses the 12 minute target.
