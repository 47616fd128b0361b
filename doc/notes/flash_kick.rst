The flash's kick on MDAC6
=========================

Each flash comparator has two 8u/2u triode input devices on MDAC6's outputs, sized for
flash_threshold. Their channels form when the footer opens at the end of MDAC6's amplify
phase and vanish at reset, so each latch edge moves about 70 fC on or off every MDAC6
output. In the loop bench at ss_1v14_m40 the output CM is 131 mV below vcm just after the
decision and 142 mV above it just after reset.

The decision comes on the early phase's edge, 3 ns before the CMFB transfer switches open,
so the refresh capacitors leave with the kicked output. In steady state the output CM is
then right just after the kick and off by the kick's remainder for the rest of the
amplify phase. loop_output_cm read 11.8 to 17.2 mV over the corners (CI run of
2026-12-23, 16:32), worst in MDAC6 amplifying into the flash.

Attempts
--------

All figures are from ``signoff sim signoff/polstep.toml BENCH --corner C --samples 0``
on copies of the tree, run on 2026-12-23.

================================================  =====================  ====================
Change                                            loop_output_cm         flash half thresholds
                                                  (ss_1v14_m40)          (tt_1v20_27)
================================================  =====================  ====================
none                                              17.2 mV                +0.8, -1.7 mV
twins on a buffered latch in each comparator      4.9 mV                 -32.2, +31.8 mV
flash latched on p2b (main phase's complement)    10.7 mV                not run
twins on the flash's own buffered latch line      no figure (operating   -3.2, +2.3 mV
                                                  point failed)
twins on the latch line itself                    6.1 mV                 -3.2, +2.3 mV
same, reference finger 3.44 to 3.5 um             not run (5.45 mV at    -0.2, -0.2 mV
                                                  ff_1v26_85)
================================================  =====================  ====================

A twin is a copy of the input device with source and drain on the latch line. It loses its
channel on the edge that forms the input's channel, so the charge moves between the two
gates and not onto the MDAC6 output. The cancellation must happen on the same edge. Driven
through a buffer, the twins switched about 0.1 ns after the footer, inside the decision,
and pulled both half thresholds 32 mV toward zero. Latching on p2b made the kick come after
the nMOS transfer switches open, but their pMOS halves (on p2b) were still on, and it would
leave the flash deciding in power-down, where p2b is high.

The twins on the latch line met loop_output_cm at ss_1v14_m40 (6.1 mV) and ff_1v26_85
(5.45 mV) and kept the phases rows at ss_1v14_m40 (5.75 ns gap, 3.98 ns lead), but the
retrimmed flash moved with the corner:

===========  ===========================  ===========================
Corner       half thresholds, no twins    half thresholds, twins and
                                          3.5 um reference finger
===========  ===========================  ===========================
tt_1v20_27   +0.8, -1.7 mV                -0.2, -0.2 mV
ss_1v14_m40  not run                      +2.3, -3.2 mV
ff_1v26_85   -1.2, +0.3 mV                -9.7, +9.3 mV
===========  ===========================  ===========================

The twins' charge reaches the inputs during the decision, and the part of it that follows
the input difference changes with the corner. At ff_1v26_85 that would leave the flash
with about 17 mV at 3 sigma, and every flash error is DNL at the output, while the CM
error it removes costs MDAC6's OTA some of its swing margin only. We kept the flash as it
was.

Outcome
-------

The kick was later removed at its source. The flash comparator of 39386d1 keeps its triode
channels formed between decisions and joins them to the latch through switches
(``doc/notes/flash_thresholds.rst``), so the latch edge moves no channel charge onto
MDAC6. With it the loop bench read loop_output_cm at 2.1 to 4.2 mV at the five corners
(``signoff sim signoff/polstep.toml loop``, 2026-12-25), and the row left
``signoff/pending``.
