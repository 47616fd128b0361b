* PD-gated threshold-referenced bias with the OTA bias voltages, CMFB reference and top-plate common mode
.subckt bias pd pdb vbn vbnc vbp vbpc vcmref vcmi vdda vssa

* core
* xm1 is a cascoded half of the OTA's nMOS unit, so its gate is vbn. xm2 copies vbn onto xr,
* xm4 carries that current and xm3 returns half of it to xm1, so Iu = vbn / R: 5.0 uA at tt,
* 4.2 to 5.6 uA over the corners. A constant-gm core gave 7.2 uA at ff_1v26_85, where the OTA's
* nMOS source and cascode then keep only 102 mV together at the bottom of the swing
xm1 na vbn vssa vssa sg13_lv_nmos w=2u l=2u
xm1c d1 vbnc na vssa sg13_lv_nmos w=10u l=2u ng=2
xm3 pa vbp vdda vdda sg13_lv_pmos w=32u l=1u ng=8
xm3c d1 vbpc pa vdda sg13_lv_pmos w=16u l=0.25u ng=4
* xm4 is a full pMOS unit, because the 13 pF of OTA gates on vbp settle with its gm
xm4 pb vbp vdda vdda sg13_lv_pmos w=64u l=1u ng=16
xm4c vbp vbpc pb vdda sg13_lv_pmos w=32u l=0.25u ng=8
* xm5 opens the core in power-down
xm5 vbp pdb m2d vssa sg13_lv_nmos w=2u l=0.13u
xm2 m2d d1 vbn vssa sg13_lv_nmos w=20u l=0.5u ng=4
xr vbn vssa vssa rppd w=0.5u l=135u
* d1 closes the xm1-xm2 loop: 0.6 pF gives at least 62 deg, 0.1 pF about 40 deg
xcc d1 vssa cap_cmim w=20u l=20u

* start-up, while vbn is low
* su is high until a half unit on vbn outruns the leak of xsu2. It lifts d1 so that xm2 draws
* from vbp, holds vbpc low so that every pMOS cascode conducts, lifts vbnc and gives the vcmi
* buffer a tail. Each injector is fully off once vbn is up, the sense taking at least eight
* times the leak
xsu1 su vbn vssa vssa sg13_lv_nmos w=2u l=2u
xsu2 su pd vdda vdda sg13_lv_pmos w=0.15u l=40u
xsu3 vdda su d1 vssa sg13_lv_nmos w=1u l=1u
xsu4 vbpc su vssa vssa sg13_lv_nmos w=1u l=1u
xsu5 su pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xsu6 vdda su vbnc vssa sg13_lv_nmos w=0.5u l=1u
xsu7 cb1 su vssa vssa sg13_lv_nmos w=0.5u l=2u

* start-up, vbp slew
* sp is low until a sixteenth of a pMOS unit outruns the leak of xsp2, mirrored from the vcmi
* divider's diode. Meanwhile xsp3 pulls vbp down, and it lets go within 25 mV of the final vbp.
* Sense and leak must stay at least 1.5 to 1 at every corner, or xsp3 stays partly on and the
* core settles at a higher current
xsp1 sp vbp vdda vdda sg13_lv_pmos w=4u l=1u
xsp2 sp cd3 vssa vssa sg13_lv_nmos w=0.15u l=10u
xsp3 vssa sp vbp vdda sg13_lv_pmos w=2u l=1u
xsp4 sp pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* start-up, vcmref slew
* sc is high while vcmref is low and vbp is up. The sense is a sixteenth of the replica tail and
* the leak a thirty-second of a pMOS unit, so xsc3 lets go within 80 mV of the final vcmref
xsc1 sc vbp vdda vdda sg13_lv_pmos w=2u l=1u
xsc2 sc vcmref vssa vssa sg13_lv_nmos w=1u l=8u
xsc3 vdda sc vcmref vssa sg13_lv_nmos w=1u l=0.5u
xsc4 sc pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* vbnc, half unit
* five 1 um devices in series over a triode replica of the source unit. A diode over a resistor
* cannot track: the core current follows vbn, which moves 35 % with process. The OTA's source and
* cascode leave a window of only 19 mV at ss_1v14_85 and 25 mV at ff_1v26_85 for the margin of
* 60 and 50 mV, and this stack keeps 63 to 78 mV on the source
xnc1 vbnc vbp vdda vdda sg13_lv_pmos w=32u l=1u ng=8
xnc2 vbnc vbnc nc1 vssa sg13_lv_nmos w=2.2u l=1u
xnc3 nc1 vbnc nc2 vssa sg13_lv_nmos w=2.2u l=1u
xnc4 nc2 vbnc nc3 vssa sg13_lv_nmos w=2.2u l=1u
xnc5 nc3 vbnc nc4 vssa sg13_lv_nmos w=2.2u l=1u
xnc6 nc4 vbnc nc5 vssa sg13_lv_nmos w=2.2u l=1u
xnc7 nc5 vbn vssa vssa sg13_lv_nmos w=4u l=2u ng=2

* vbpc, half unit
* the same scheme with six devices at the cascode's length, 67 to 75 mV on the source
xpc0 vbpc vbnc pc0 vssa sg13_lv_nmos w=10u l=2u ng=2
xpc1 pc0 vbn vssa vssa sg13_lv_nmos w=2u l=2u
xpc2 vbpc vbpc pc1 vdda sg13_lv_pmos w=3.8u l=0.25u
xpc3 pc1 vbpc pc2 vdda sg13_lv_pmos w=3.8u l=0.25u
xpc4 pc2 vbpc pc3 vdda sg13_lv_pmos w=3.8u l=0.25u
xpc5 pc3 vbpc pc4 vdda sg13_lv_pmos w=3.8u l=0.25u
xpc6 pc4 vbpc pc5 vdda sg13_lv_pmos w=3.8u l=0.25u
xpc7 pc5 vbpc pc6 vdda sg13_lv_pmos w=3.8u l=0.25u
xpc8 pc6 vbp vdda vdda sg13_lv_pmos w=64u l=1u ng=16

* vcmref replica loop
* xcr4 is the OTA's tail unit and xcr3 its input device on vcmi, fed with 1.125 Iu. xcr5 folds the
* remaining Iu/8 into vcmref, which is the loop's only high-impedance node, so the OTAs' preset
* load (6.5 pF) only slows it down. Its gate follows vcmi less an input vgs, which holds dcr at
* 0.74 to 0.75 V at every corner and keeps xcr3 saturated. A follower from dcr to vcmref could
* not do that: ff_1v26_85 needs dcr 0.33 V above vcmref, and ss_1v14_m40 has only 0.35 V left
* under the pMOS cascode. xcr5 sits in its own well, with the body on dcr
xcr1 crp vbp vdda vdda sg13_lv_pmos w=72u l=1u ng=18
xcr2 dcr vbpc crp vdda sg13_lv_pmos w=36u l=0.25u ng=9
xcr3 dcr vcmi tcr vssa sg13_lv_nmos w=15u l=0.5u ng=3
xcr4 tcr vcmref vssa vssa sg13_lv_nmos w=2u l=1u
xcr5 vcmref gcg dcr dcr sg13_lv_pmos w=8u l=1u ng=2
* Iu/8 from four half units in series, within 0.5 % of the replica current. One 2u/4u device
* took a third more, its threshold being lower
xcr6 vcmref vbn cs1 vssa sg13_lv_nmos w=2u l=2u
xcr7 cs1 vbn cs2 vssa sg13_lv_nmos w=2u l=2u
xcr8 cs2 vbn cs3 vssa sg13_lv_nmos w=2u l=2u
xcr9 cs3 vbn vssa vssa sg13_lv_nmos w=2u l=2u
xcr10 vdda vcmi gcg vssa sg13_lv_nmos w=4u l=0.5u
xcr11 gcg vbn gs1 vssa sg13_lv_nmos w=2u l=2u
xcr12 gs1 vbn gs2 vssa sg13_lv_nmos w=2u l=2u
xcr13 gs2 vbn gs3 vssa sg13_lv_nmos w=2u l=2u
xcr14 gs3 vbn vssa vssa sg13_lv_nmos w=2u l=2u
* 1 pF keeps at least 73 deg of phase margin with the preset switches open
xcr15 vcmref vssa cap_cmim w=25.8u l=25.8u

* vcmi reference, 1 uA
* vt is 0.33 vdd + 0.67 vgs(xcd4). The diode's threshold moves against the supply at the slow
* and fast corners, so vcmi stays within 14 mV of 0.65 V over the five corners, where a plain
* divider of vdd would move 33 mV. rhigh keeps the 820 kohm short, and only the ratio counts
xcd1 cd1 pd vdda vdda sg13_lv_pmos w=1u l=0.5u
xcd2 cd1 vt vssa rhigh w=0.5u l=186.4u
xcd3 vt cd3 vssa rhigh w=0.5u l=91u
xcd4 cd3 cd3 vssa vssa sg13_lv_nmos w=0.5u l=2u

* vcmi buffer
* 5T follower on a half-unit tail with a 1:8 mirror, so it sources up to 20 uA while the
* decoupling and the discharged top plates charge after power-down. The output half of the
* pair is eight times wider to keep the mirror balanced
xcb1 cb1 vbn vssa vssa sg13_lv_nmos w=2u l=2u
xcb2 cb2 vt cb1 vssa sg13_lv_nmos w=2u l=1u
xcb3 vcmi vcmi cb1 vssa sg13_lv_nmos w=16u l=1u ng=8
xcb4 cb2 cb2 vdda vdda sg13_lv_pmos w=1u l=1u
xcb5 vcmi cb2 vdda vdda sg13_lv_pmos w=8u l=1u ng=8
* xcb6 carries the first 0.3 V after release and is off near the target. Its drain is on the
* divider's switched supply, so it cannot leak in power-down
xcb6 cd1 vt vcmi vssa sg13_lv_nmos w=2u l=0.5u

* vcmi decoupling, 5 pF
* four stages' top-plate switches kick vcmi at each phase edge, and 5 pF holds the peak under
* 1 mV. Every cap_cmim here has its bottom plate on vssa, so its parasitic is shorted
xcb7 vcmi vssa cap_cmim w=57.7u l=57.7u

* power-down clamps
xpd1 vbn pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xpd2 vbp pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xpd3 vbnc pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xpd4 vbpc pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xpd5 vcmref pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xpd6 vcmi pd vssa vssa sg13_lv_nmos w=1u l=0.13u
* cb2 to vdda, or the 8 um mirror output leaks into the vcmi clamp at 85 C
xpd7 cb2 pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xpd8 dcr pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xpd9 d1 pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* wire load estimate
cwbn vbn vssa 50f
cwbp vbp vssa 50f
cwnc vbnc vssa 50f
cwpc vbpc vssa 50f
cwcr vcmref vssa 50f
cwcm vcmi vssa 50f
.ends bias
