* Polstep top level: SHA, six MDACs, flash, clock generator, bias and the correction logic.
.subckt polstep vinp vinn vrefp vrefn vcm clk pd
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 ready vdda vssa vddd vssd

* control
xclk clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vssa clkgen
xpdb pdb pd vdda vssa sg13g2_inv_1
xpsb presetb preset vdda vssa sg13g2_inv_1
xbias pd pdb vbn vbnc vbp vbpc vcmref vcmi vdda vssa bias

* signal path
* odd stages sample in p2 and amplify in p1, even stages the other way round
xsha vinp vinn s0p s0n vcmi vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ preset presetb vbn vbnc vbp vbpc vcmref vdda vssa sha
xm1 s0p s0n s1p s1n vrefp vrefn vcm vcmi p2 p2b p2e p2eb p1 p1b
+ preset presetb vbn vbnc vbp vbpc vcmref b0 b1 vdda vssa mdac
xm2 s1p s1n s2p s2n vrefp vrefn vcm vcmi p1 p1b p1e p1eb p2 p2b
+ preset presetb vbn vbnc vbp vbpc vcmref b2 b3 vdda vssa mdac
xm3 s2p s2n s3p s3n vrefp vrefn vcm vcmi p2 p2b p2e p2eb p1 p1b
+ preset presetb vbn vbnc vbp vbpc vcmref b4 b5 vdda vssa mdac
xm4 s3p s3n s4p s4n vrefp vrefn vcm vcmi p1 p1b p1e p1eb p2 p2b
+ preset presetb vbn vbnc vbp vbpc vcmref b6 b7 vdda vssa mdac
xm5 s4p s4n s5p s5n vrefp vrefn vcm vcmi p2 p2b p2e p2eb p1 p1b
+ preset presetb vbn vbnc vbp vbpc vcmref b8 b9 vdda vssa mdac
xm6 s5p s5n s6p s6n vrefp vrefn vcm vcmi p1 p1b p1e p1eb p2 p2b
+ preset presetb vbn vbnc vbp vbpc vcmref b10 b11 vdda vssa mdac
xfl s6p s6n vrefp vrefn p2eb f0 f1 f2 vdda vssa flash

* correction logic
xdec clk pd b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 f0 f1 f2
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 ready preset vddd vssd polstep_dec

* wire load estimate
cws0p s0p vssa 20f
cws0n s0n vssa 20f
.ends polstep
