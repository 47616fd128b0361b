* Flip-around sample-and-hold, 200 fF cap_cmim per side, bottom-plate sampling.
* Tracks in p1 and holds in p2. The capacitor that samples vinp sits on the OTA's inn
* input, so that turning its bottom plate onto outp closes a negative loop.
.subckt sha vinp vinn voutp voutn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ preset presetb vbn vbnc vbp vbpc vcmref vdda vssa

* hold capacitors
* 200 fF: kT/C of 0.23 mV rms input-referred at ff_1v26_85, inside the noise budget
xchp tn bp cap_cmim w=11.55u l=11.55u
xchn tp bn cap_cmim w=11.55u l=11.55u
* bottom-plate parasitic estimate, 5 %
cbpp bp vssa 10f
cbpn bn vssa 10f

* track
xsip vinp bp p1 p1b vdda vssa tgate
xsin vinn bn p1 p1b vdda vssa tgate
* top plates to the opposite outputs, opened first by the early phase
* The OTA tracks in unity feedback, so the hold capacitors store its offset and the hold
* cancels it. The inputs then sit at the output common mode (vcm), and no output reset is
* needed, because the loop itself resets the outputs.
* 8u/16u: the switch sits inside the unity-feedback loop, and at 1u/2u its resistance left
* the sampling loop 40 deg of phase margin at ss_1v14_m40
xstp tn voutp p1e p1eb vdda vssa tgate wn=8u wp=16u
xstn tp voutn p1e p1eb vdda vssa tgate wn=8u wp=16u

* hold: bottom plates onto the outputs
xshp bp voutp p2 p2b vdda vssa tgate
xshn bn voutn p2 p2b vdda vssa tgate

xota tp tn voutp voutn vbn vbnc vbp vbpc vcmref vcm p1 p1b p2 p2b preset presetb vdda vssa ota

* wire load estimate
cwtp tp vssa 5f
cwtn tn vssa 5f
cwop voutp vssa 10f
cwon voutn vssa 10f

* power-down clamps
* In power-down the clock generator holds p1e and p2e high together, which never happens
* in operation, so a NAND2 of the two turns on a pull-down on each bottom plate. Without
* them the bottom plates are held only by off switches, and the power-down operating
* point does not converge at -40 C. A stack of two devices on the early phases left its
* middle node floating in operation, kicked to -0.17 V at ss_1v14_m40.
xpdd pdn p1e p2e vdda vssa sg13g2_nand2_1
xpdi pdl pdn vdda vssa sg13g2_inv_1
xpcp bp pdl vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xpcn bn pdl vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends sha
