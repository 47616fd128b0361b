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
