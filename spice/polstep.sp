* Polstep top level: SHA, six MDACs, flash, clock generator, bias and the correction logic.
.subckt polstep vinp vinn vrefp vrefn vcm clk pd
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 ready vdda vssa vddd vssd

* control
xclk clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vssa clkgen
xpdb pdb pd vdda vssa sg13g2_inv_1
xpsb presetb preset vdda vssa sg13g2_inv_1
xbias pd pdb vbn vbnc vbp vbpc vcmref vcm vdda vssa bias

* signal path
* odd stages sample in p2 and amplify in p1, even stages the other way round
xsha vinp vinn s0p s0n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ preset presetb vbn vbnc vbp vbpc vcmref vdda vssa sha
xm1 s0p s0n s1p s1n vrefp vrefn vcm p2 p2b p2e p2eb p1 p1b
+ preset presetb vbn vbnc vbp vbpc vcmref b0 b1 vdda vssa mdac
xm2 s1p s1n s2p s2n vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b
+ preset presetb vbn vbnc vbp vbpc vcmref b2 b3 vdda vssa mdac
xm3 s2p s2n s3p s3n vrefp vrefn vcm p2 p2b p2e p2eb p1 p1b
+ preset presetb vbn vbnc vbp vbpc vcmref b4 b5 vdda vssa mdac
xm4 s3p s3n s4p s4n vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b
+ preset presetb vbn vbnc vbp vbpc vcmref b6 b7 vdda vssa mdac
xm5 s4p s4n s5p s5n vrefp vrefn vcm p2 p2b p2e p2eb p1 p1b
+ preset presetb vbn vbnc vbp vbpc vcmref b8 b9 vdda vssa mdac
xm6 s5p s5n s6p s6n vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b
+ preset presetb vbn vbnc vbp vbpc vcmref b10 b11 vdda vssa mdac
xfl s6p s6n vrefp vrefn p2eb f0 f1 f2 vdda vssa flash

* correction logic
* The sums and the code register sit on vdds, which the header cuts in power-down: they
* leaked 0.8 uA of the logic's 1.46 uA at ff_1v26_85. The synchroniser, ready counter
* and preset stay on vddd, so the wake-up count does not wait for vdds.
xdec clk pd b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 f0 f1 f2
+ code_core_0 code_core_1 code_core_2 code_core_3 code_core_4 code_core_5 code_core_6
+ code_core_7 ready preset_logic vddd vssd vdds polstep_dec

* switched supply
* vdds is back within a few ns of pd falling, and the datapath reloads every register
* within four periods of e1
xhead vdds pd vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2   $ under 100 ohm on, about 10 nA off at ff 85 C
xcdds vdds vssd cap_cmim w=25.8u l=25.8u                 $ 1 pF for the clock-edge charge
* vdds is pulled to vssd in power-down: left to the leakage of the header and the cells,
* the power-down operating point with the standard-cell logic failed at ss_1v14_m40
xdis vdds pd vssd vssd sg13_lv_nmos w=1u l=0.13u

* output clamps on vddd
* the code pins are held low while vdds is off; preset is forced high by pd, so the
* power-down state of the OTAs never rests on the logic's state (d_cosim hands its outputs
* over as 0 in the operating point)
xiso0 code_0 code_core_0 pdb vddd vssd sg13g2_and2_1
xiso1 code_1 code_core_1 pdb vddd vssd sg13g2_and2_1
xiso2 code_2 code_core_2 pdb vddd vssd sg13g2_and2_1
xiso3 code_3 code_core_3 pdb vddd vssd sg13g2_and2_1
xiso4 code_4 code_core_4 pdb vddd vssd sg13g2_and2_1
xiso5 code_5 code_core_5 pdb vddd vssd sg13g2_and2_1
xiso6 code_6 code_core_6 pdb vddd vssd sg13g2_and2_1
xiso7 code_7 code_core_7 pdb vddd vssd sg13g2_and2_1
xpreset preset preset_logic pd vddd vssd sg13g2_or2_2

* supply decoupling
* Without it each supply node has only junction capacitance behind the pin, and the
* staircase with the logic as standard cells stopped on a phase edge at ff_1v26_m40
* ("timestep too small", trouble with node vdd). The bottom plates sit on the grounds.
xcdda vdda vssa cap_cmim w=57.7u l=57.7u     $ 5 pF
xcddd vddd vssd cap_cmim w=36.5u l=36.5u     $ 2 pF

* wire load estimate
cws0p s0p vssa 20f
cws0n s0n vssa 20f
.ends polstep
