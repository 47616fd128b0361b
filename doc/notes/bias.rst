Bias generator design failures
==============================

Cascode bias tracking
---------------------

With one long or one short diode the source device's margin spread from 45 to 100 mV
over the corners with the wrong temperature slope. A series stack of short devices over
a triode replica of the source brought the spread to 15 mV (nMOS) and 5 mV (pMOS). The
cascode bias's own feed device then lost 13 mV of margin from 1.26 to 1.14 V through
channel-length modulation, so it is cascoded too.

vcmref offset
-------------

A half-width unit sat 8 mV above vbn because of its narrow-width threshold. vcmref got a
full unit pair, and later a replica tail for the OTA's sake (see the OTA notes).

Power-down leakage
------------------

The first PD switches left 231 nA at ff_1v26_85 against 200 nA, from the core's 8 µm
device (90 nA), the vcmi buffer's mirror (70 nA) and the boost device (29 nA). A drain
switch in the core, a clamp on the mirror node and the boost device's drain on the
switched divider supply brought it to 34 nA.

Start-up
--------

* With half a pMOS unit as the start-up's sense device, the injector let go early and the
  core crept up from below, reaching 95 % after 0.58 µs. A 1u/4u sense device gives 0.15
  to 0.36 µs.
* A start-up leak gated by pdb drew 0.7 to 1.2 µA. Its gate now sits on the divider's
  diode (58 to 174 nA).
* With su preset high in PD, the pdb edge coupled it to 1.68 V. su is now held low in PD
  and the injector has a series switch on pd.

vcmi
----

* A supply ratio gives ±32.5 mV over the corners. Dividing against an nMOS diode gives
  ±12.5 mV.
* The top plates discharge in PD, and a 1:1 buffer needed 2.5 µs at ss_1v14_m40 to
  recharge them. A 1:8 mirror and a boost device cut it to 1.38 µs.
* 4 pF of decoupling let the top-plate switching kick vcmi by 1.18 mV at ff_1v26_85. 5 pF
  keeps it under 0.94 mV.

A unit contract that the OTA could not use
------------------------------------------

The bias and OTA were first designed in parallel to a contract of unit devices (nMOS 2u/1u,
pMOS 4u/1u at 5 µA). That pMOS unit cannot leave the OTA its headroom at ss_1v14_85, so
the OTA moved to weak-inversion units, and with the first bias it drew 217 µA and railed
(stage bench at tt: residue −31 mV where +280 mV was due). The bias was then re-targeted
to the OTA's units.

After the re-target
-------------------

* The constant-gm core, re-sized to the OTA's units, reached 7.2 µA at ff_1v26_85, where
  the OTA's nMOS source and cascode then have 102 mV between them at the bottom of the
  swing and need 110 mV. The core is now threshold-referenced (Iu = vbn/R), 4.19 to
  5.61 µA over the corners.
* A diode over rppd for vbnc and vbpc does not track process, because the I·R drop
  follows vbn. Stacks at L = 1 µm (nMOS) and 0.25 µm (pMOS) over triode replicas are used.
* A follower from the replica tail's drain to vcmref could not cover both ff_1v26_85 and
  ss_1v14_m40 (the replica input went into triode). vcmref now comes from a folded
  replica loop with 1 pF of cap_cmim.
* A folding pMOS gated on the replica tail node gave a second stable state at
  ss_1v14_m40 (drain at vdd, vcmref at 0). Its gate is now driven by its own follower of
  vcmi.
* A 32 µm single-finger pMOS used as a start-up sense carried 0.15 µA where 8 × 4 µm
  fingers carry 5.3 µA, and left a second operating point. Fingers stay at 10 µm or less.
* Start-up with 13.4 pF of OTA gates on vbp took 1.1 to 2 µs and overshot 6 times when
  vbp was pulled hard. Three injectors that each let go near the final point and a
  full-unit vbp diode give 0.37 to 0.89 µs (startup bench, CI run of 2026-12-23).

vcmi retired
------------

The OTAs now store their offsets in unity feedback, so their input common mode equals the
output common mode, vcm, in every phase. The vcmi divider, its buffer and its 5 pF went,
and the replica's input device and the fold's follower take their gates from vcm. The sp
leak had been mirrored from the divider's diode; it now comes from a twin of xsu2 into its
own diode, which is off in PD. With the inputs at 0.6 V the OTA tail keeps 227 mV of vds
and 94 mV above its saturation voltage at ss_1v14_m40 (headroom bench).

Start-up of every output
------------------------

bias_startup now ends when the last output has settled: vbn and vbp by the unit currents
they set (5 %), vbnc and vbpc within 5 mV, and vcmref within 2 mV, because a vcmref error
at the end of the preset passes almost whole to the output CM. On those terms the first cut
took 1.60 µs at ss_1v14_85, nearly all of it in vcmref.

* The seven OTAs in preset loaded vcmref like 23 pF. With the outputs held by 0.3 µm
  preset switches, the OTAs' CM gain multiplied the CMFB main capacitors. Wider preset
  switches brought vcmref to 1.21 µs (see the OTA notes).
* The sp leak took 200 ns to pull sp down from the rail, so xsp3 started late. sp is now
  held low in PD and xsp3 has a series switch on pdb: vbn settles in 0.41 µs instead of
  0.86 µs at ss_1v14_85.
* The vcmref slew injector (1u/8u sense) let go 80 mV short of the final vcmref at
  ss_1v14_85 but 145 mV above it at ff_1v26_85, where the Iu/8 sink then needed 1 µs. The
  injector is gone, and vcmref slews on the replica's own current.
* At release xcr5's gate followed its well up to 1.3 V and held the fold shut for 0.1 µs
  at ss_1v14_m40. 0.2 pF on gcg stops it.

These did not work and were dropped:

* 20 µm leaks in place of 40 µm. vbn was faster at ss_1v14_85 (0.80 µs), but at
  ff_1v26_85 the su leak reached 319 nA against a 2.1 µA sense (6.6 to 1) and the sp leak
  came within 1.5 to 1, so the core overshot and took 1.65 µs.
* A vcmref sense of ten 2u/1u tail fingers in series with a sixteenth-unit leak. It let go
  late at ff_1v26_85 (vcmref 0.49 V against 0.27 V) and had not settled at 3 µs.
* A doubled vcmref injector leak, which overshot by 16 mV at ss_1v14_85.
* A capacitor from pdb onto su, which gained nothing (1.15 µs).

Startup bench after these changes, schematic, with seven OTAs in preset and their sampling
loops as load:

=============  ========  =========  ===========  ===========
Corner         start µs  vcmref µs  PD current   awake
=============  ========  =========  ===========  ===========
tt_1v20_27     0.58      0.58       3.6 nA       19.3 µA
ss_1v14_85     0.83      0.83       5.8 nA       17.8 µA
ss_1v14_m40    0.79      0.79       1.1 nA       21.6 µA
ff_1v26_m40    0.42      0.42       2.1 nA       21.3 µA
ff_1v26_85     0.72      0.72       83.9 nA      16.3 µA
=============  ========  =========  ===========  ===========

