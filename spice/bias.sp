* PD-gated threshold-referenced bias with the OTA bias voltages and the CMFB reference
.subckt bias pd pdb vbn vbnc vbp vbpc vcmref vcm vdda vssa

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
* from vbp, holds vbpc low so that every pMOS cascode conducts and lifts vbnc. Each injector
* is fully off once vbn is up, the sense taking at least eight times the leak
xsu1 su vbn vssa vssa sg13_lv_nmos w=2u l=2u
xsu2 su pd vdda vdda sg13_lv_pmos w=0.15u l=40u
xsu3 vdda su d1 vssa sg13_lv_nmos w=1u l=1u
xsu4 vbpc su vssa vssa sg13_lv_nmos w=1u l=1u
xsu5 su pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xsu6 vdda su vbnc vssa sg13_lv_nmos w=0.5u l=1u

* start-up, vbp slew
* sp is low until a sixteenth of a pMOS unit outruns the leak of xsp2. Meanwhile xsp3 pulls
* vbp down, and it lets go near the final vbp. Sense and leak must stay at least 1.5 to 1 at
* every corner, or xsp3 stays partly on and the core settles at a higher current. sp is held
* low in PD and xsp3 has a series switch on pdb, so that it pulls from the release: with sp
* held high the leak took 200 ns to bring it down. The switch is long to keep its leak in PD
* small at ff_1v26_85
xsp1 sp vbp vdda vdda sg13_lv_pmos w=4u l=1u
xsp2 sp sl vssa vssa sg13_lv_nmos w=0.15u l=10u
xsp3 spd sp vbp vdda sg13_lv_pmos w=2u l=1u
xsp4 sp pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xsp5 spd pdb vssa vssa sg13_lv_nmos w=1u l=0.5u
* leak reference, a twin of xsu2 into a diode, so that it is on from the release and off in PD
xsl1 sl pd vdda vdda sg13_lv_pmos w=0.15u l=40u
xsl2 sl sl vssa vssa sg13_lv_nmos w=0.15u l=10u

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
* xcr4 is the OTA's tail unit and xcr3 its input device on vcm, fed with 1.125 Iu. xcr5 folds the
* remaining Iu/8 into vcmref, which is the loop's only high-impedance node, so the OTAs' preset
* load only slows it down. After release vcmref slews on the replica's own current, about Iu.
* A slew injector with a 1u/8u sense let go 145 mV above the final vcmref at ff_1v26_85, and
* the Iu/8 sink then took 1 us to bring it back. xcr5's gate follows vcm less an input vgs,
* which holds dcr near 0.7 V at every corner and keeps xcr3 saturated. A follower from dcr to
* vcmref could not do that: ff_1v26_85 needs dcr 0.33 V above vcmref, and ss_1v14_m40 has only
* 0.35 V left under the pMOS cascode. xcr5 sits in its own well, with the body on dcr
xcr1 crp vbp vdda vdda sg13_lv_pmos w=72u l=1u ng=18
xcr2 dcr vbpc crp vdda sg13_lv_pmos w=36u l=0.25u ng=9
xcr3 dcr vcm tcr vssa sg13_lv_nmos w=15u l=0.5u ng=3
xcr4 tcr vcmref vssa vssa sg13_lv_nmos w=2u l=1u
xcr5 vcmref gcg dcr dcr sg13_lv_pmos w=8u l=1u ng=2
* Iu/8 from four half units in series, within 0.5 % of the replica current. One 2u/4u device
* took a third more, its threshold being lower
xcr6 vcmref vbn cs1 vssa sg13_lv_nmos w=2u l=2u
xcr7 cs1 vbn cs2 vssa sg13_lv_nmos w=2u l=2u
xcr8 cs2 vbn cs3 vssa sg13_lv_nmos w=2u l=2u
xcr9 cs3 vbn vssa vssa sg13_lv_nmos w=2u l=2u
xcr10 vdda vcm gcg vssa sg13_lv_nmos w=4u l=0.5u
xcr11 gcg vbn gs1 vssa sg13_lv_nmos w=2u l=2u
xcr12 gs1 vbn gs2 vssa sg13_lv_nmos w=2u l=2u
xcr13 gs2 vbn gs3 vssa sg13_lv_nmos w=2u l=2u
xcr14 gs3 vbn vssa vssa sg13_lv_nmos w=2u l=2u
* gcg carries 0.2 pF, or xcr5's gate follows its well (dcr) up to 1.3 V at release and shuts
* the fold until the Iu/8 sink brings it back, which cost 0.1 us at ss_1v14_m40
xcr16 gcg vssa cap_cmim w=11.55u l=11.55u
* 1 pF keeps at least 73 deg of phase margin with the preset switches open
xcr15 vcmref vssa cap_cmim w=25.8u l=25.8u

* power-down clamps
xpd1 vbn pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xpd2 vbp pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xpd3 vbnc pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xpd4 vbpc pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xpd5 vcmref pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xpd8 dcr pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xpd9 d1 pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* wire load estimate
cwbn vbn vssa 50f
cwbp vbp vssa 50f
cwnc vbnc vssa 50f
cwpc vbpc vssa 50f
cwcr vcmref vssa 50f
.ends bias
