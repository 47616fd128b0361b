* SHA, MDAC1 and MDAC2 on their own clock generator, with MDAC3's input as the last load
.subckt chain vinp vinn clk pd preset presetb vrefp vrefn vcm vbn vbnc vbp vbpc vcmref
+ s1p s1n p1 vdda vssa
xclk clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vssa clkgen
xsha vinp vinn s0p s0n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ preset presetb vbn vbnc vbp vbpc vcmref vdda vssa sha
xm1 s0p s0n s1p s1n vrefp vrefn vcm p2 p2b p2e p2eb p1 p1b
+ preset presetb vbn vbnc vbp vbpc vcmref b0 b1 vdda vssa mdac
xm2 s1p s1n s2p s2n vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b
+ preset presetb vbn vbnc vbp vbpc vcmref b2 b3 vdda vssa mdac
* MDAC3's input as the last load
cl3p s2p vssa 420f
cl3n s2n vssa 420f
* logic inputs that the decisions drive
cb0 b0 vssa 10f
cb1 b1 vssa 10f
cb2 b2 vssa 10f
cb3 b3 vssa 10f
.ends chain
