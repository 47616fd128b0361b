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

Not found yet. Every block's own bench converges at −40 °C (``stage``, ``loop``,
``startup``, ``phases``), so the failure comes with the whole macro in power-down, where
most internal nodes (OTA inputs, CMFB gates, top plates) are held only by off switches.

Status
------

Open, and listed in signoff/pending under the rows it hides (codes, wake and the wake
common mode at the −40 °C corners). The next step is to run the PD operating point with
the blocks added one at a time, and to give the floating nodes of the PD state a
defined path (for example a PD pull-down on the OTA inputs) rather than a simulator
option.
