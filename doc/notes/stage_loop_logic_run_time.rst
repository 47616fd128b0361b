Run time of the stage, loop and logic_cells benches
===================================================

We looked for where the stage, loop and logic_cells benches spend their time, and tried
cheaper settings on hand-run copies of the decks that ``signoff sim`` wrote at
tt_1v20_27. None of the tries kept every figure within a small tolerance and also gave a
worthwhile cut, so the benches are unchanged. This note records what was run and what it
gave, so that the next attempt can start from it.

Every run was on one ngspice thread, but other agents shared the machine and one
other run of ours was often beside it, so the times are good to about 10 %. The ngspice
counts come from ``rusage all`` after the analysis.

Where the time goes
-------------------

In all three decks the cost is the number of time points, at about 4 Newton iterations a
point, and device evaluation is 80 to 88 % of each iteration. The time points go to two
things: the maximum step over the whole run, and the few hundred points that every clock
edge takes.

=========== ========= ======== =============== ==========================
Bench       Equations Time (s) Accepted points Largest share of points
=========== ========= ======== =============== ==========================
stage       3477      483      12353           8900 from the 0.5 ns step
loop        3576      440      3848            2000 from the 2 ns step
logic_cells 8049      835      5898 (a)        wake-up clock edges
=========== ========= ======== =============== ==========================

(a) With a 50 ns maximum step, which took 738 s.

In the stage the remaining points are on clock edges, about 190 each. The loop spends 75 s
on its first operating point, 304 s on the transient and about 5 s on each AC run and on
the second ``op``. The logic takes about 80 points a half period in power-down and 200 to
400 after wake-up.

The loop's first operating point fails dynamic gmin, true gmin and source stepping before
the transient operating point converges. With ``gminsteps=0 srcsteps=0`` the transient
operating point starts cold and fails at the first time point (trouble with node vdd), so
the stepping runs must stay.

Stage
-----

Each setting is the maximum step of the transient.

=================== ========== ============== ==================================
Setting             Time (s)   Accepted pts   settle_error_lsb, residue_error_lsb
=================== ========== ============== ==================================
0.5 ns (today)      483        12353          0.008470, 0.194818
1 ns                387        8165           0.006894, 0.191351
2 ns or 5 ns        --         --             stopped at 1.107 µs
5 ns and limiter    333        5620           0.000816, 0.177505
=================== ========== ============== ==================================

With a maximum step of 2 ns or 5 ns the transient stops 7 ns after the preset release at
1.1 µs (timestep too small, trouble with node vdd), so a larger step needs a smaller one
around that edge. We held the step near 0.8 ns there with a 50 MHz sine on a 1 pF
capacitor that is connected to nothing else and switched on only from 1.09 to 1.3 µs (the
limiter in the table), because ngspice has no maximum step that changes during a run, and
a breakpoint cuts the next step to a tenth of the gap.

Note that settle_error_lsb is about 20 µV, which is below what reltol = 1e-4 resolves on a
0.28 V residue (28 µV), so it moves with the time step from 0.0085 to 0.0008 LSB. Any
change of step will move it by about 0.01 LSB, against the 0.25 LSB limit. Even without a
maximum step the clock edges keep 5600 points, so the stage cannot reach a third of its
time by step control alone. It would also need a shorter run, such as a shorter hold and
amplify of the held copy (1 µs and 1.1 µs today) or fewer cycles before the measured one,
and either changes what is simulated.

Loop
----

A 20 ns maximum step with the sine limiter (20 MHz, on from 3375 ns) over the step
response gave 2667 points and a 267 s transient, 385 s in all against 440 s.

==================== =========== ============
Figure               2 ns        20 ns and
                     (today)     limiter
==================== =========== ============
pm_deg               68.393      68.3931
cm_pm_deg            86.3723     86.3717
hold_current_max_na  0.222677    0.221924
out_cm_error_mv      11.7994     11.8299
step_overshoot_pct   2.3479      2.38133
==================== =========== ============

The output CM stays within 0.1 mV and the overshoot within 0.1 %, but the saving is only
12 %, because the eleven phase boundaries keep about 200 points each. The overshoot is read
from the samples on the 2 ns grid, about 2 ns apart at the peak, so it depends on where the
samples fall. By our estimate from the ringing at tt_1v20_27, a sample 1 ns from the 9.8 %
peak at ss_1v14_m40 would read it about 0.3 % low, so any change of step in that window
needs a run at that corner before it is taken.

Logic cells
-----------

========================== ======== ==================================
Setting                    Time (s) Result
========================== ======== ==================================
today                      835      idd_pd_na 31.5161, ready_periods 8,
                                    preset_periods 2, code 179
50 ns maximum step         738      idd_pd_na 31.7917, same counts
default abstol and chgtol  --       stopped at 2.75 µs on a clk edge
chgtol 1e-16 only          --       stopped by us after 12 minutes
reltol 1e-3 as well        --       stopped at 2.75 µs on a clk edge
default tolerances, trap   --       stopped at 2.75 µs on a clk edge
default, itl4 50 or 200    --       stopped at 2.75 µs on a clk edge
========================== ======== ==================================

Today's deck has abstol = 1e-13, chgtol = 1e-16 and a 5 ns step, and each other row
changes only what it names.

The maximum step is not what makes this bench slow. The clock edges after wake-up are, and
the default tolerances take 1021 points up to 2.75 µs against 1680 with the tight ones
(with the 50 ns step), but that run stops on the falling clk edge at 2.75 µs, the second
after wake-up, at tt_1v20_27, as the deck's own comment says. A looser reltol (1e-3, with
the tight abstol and chgtol kept) stops on the same edge, and so do the trapezoidal method
and a transient iteration limit (itl4) of 50 or 200 with the default tolerances. In every
case the step falls to 6e-21 s, and a larger itl4 left the run exactly as it was (1021
points, the same idd_pd), so the iteration limit is not the cause. That edge is the one to
study next. The power-down part (up to 1.75 µs) is under a tenth of the points, so taking
idd_pd from a separate short run saves nothing unless the wake-up can run with looser
tolerances.

At ff_1v26_85 today's deck took 758 s and gave idd_pd_na = 367.589, ready_periods = 8,
preset_periods = 2 and code 179.
