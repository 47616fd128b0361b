* Non-overlapping two-phase clock generator with early phases
.subckt clkgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdda vssa

* clock gate
* pd meets clk at the first gate, so in power-down nothing behind it toggles
xlow low clk pd vdda vssa sg13g2_nor2_1
xhigh high low pd vdda vssa sg13g2_nor2_1
xpdb pdb pd vdda vssa sg13g2_inv_1

* Gap delays
* Each phase starts one RC delay after its clk edge and ends at the next one, so the gap
* is this delay less the lead delay below. The generator takes no feedback from its
* outputs: with a kit resistor inside such a loop, the power-down operating point did not
* converge at ss_1v14_m40 with reltol=1e-4.
* The capacitors' bottom plates sit on vssa, so their parasitic needs no estimate.
xhighn highn high vdda vssa sg13g2_inv_2               $ the RC sees a driver well below 52 kohm
xrgap1 highn highhold vssa rppd w=0.5e-6 l=101e-6      $ 52 kohm, sets the gap with the cap
xcgap1 highhold vssa cap_cmim w=11.55e-6 l=11.55e-6    $ 200 fF
xhighlate highlate highhold vdda vssa sg13g2_inv_1
xlown lown low vdda vssa sg13g2_inv_2
xrgap2 lown lowhold vssa rppd w=0.5e-6 l=101e-6
xcgap2 lowhold vssa cap_cmim w=11.55e-6 l=11.55e-6
xlowlate lowlate lowhold vdda vssa sg13g2_inv_1

* p1 early phase
* In power-down both early phases are held high and the main phases low. The top plates
* then stay on their reset switches and every comparator stays in reset (its latch input
* is an early phase's complement), so no node of the power-down state is held by off
* switches alone and no latch waits at its metastable point.
xreq1n req1n high highlate vdda vssa sg13g2_nand2_2     $ drives the lead RC and req1
xreq1 req1 req1n vdda vssa sg13g2_inv_2
xe1n e1n req1 pd vdda vssa sg13g2_nor2_2
xe1 e1 req1n pdb vdda vssa sg13g2_nand2_2
xp1e p1e e1n vdda vssa sg13g2_inv_4                    $ 0.6 ns 10-90 % into its line at ss
xp1eb p1eb e1 vdda vssa sg13g2_inv_4

* p1 main phase
* it rises with p1e and falls one lead delay after it
xrlead1 req1n hold1 vssa rppd w=0.5e-6 l=39e-6         $ 20 kohm, sets the lead with the cap
xclead1 hold1 vssa cap_cmim w=11.55e-6 l=11.55e-6      $ 200 fF
xlate1 late1 hold1 vdda vssa sg13g2_inv_1
xmain1n main1n req1 late1 vdda vssa sg13g2_nor2_1
xmain1p main1p main1n vdda vssa sg13g2_inv_1
xp1 p1 main1n vdda vssa sg13g2_inv_4                   $ 0.6 ns 10-90 % into its line at ss
xp1b p1b main1p vdda vssa sg13g2_inv_4

* p2 early phase
xreq2n req2n low lowlate vdda vssa sg13g2_nand2_2
xreq2 req2 req2n vdda vssa sg13g2_inv_2
xe2n e2n req2 pd vdda vssa sg13g2_nor2_2
xe2 e2 req2n pdb vdda vssa sg13g2_nand2_2
xp2e p2e e2n vdda vssa sg13g2_inv_4
xp2eb p2eb e2 vdda vssa sg13g2_inv_4

* p2 main phase
xrlead2 req2n hold2 vssa rppd w=0.5e-6 l=39e-6
xclead2 hold2 vssa cap_cmim w=11.55e-6 l=11.55e-6
xlate2 late2 hold2 vdda vssa sg13g2_inv_1
xmain2n main2n req2 late2 vdda vssa sg13g2_nor2_1
xmain2p main2p main2n vdda vssa sg13g2_inv_1
xp2 p2 main2n vdda vssa sg13g2_inv_4
xp2b p2b main2p vdda vssa sg13g2_inv_4

* phase line wire load estimate
* each line runs past the SHA, six MDACs and the flash, about 1 mm
cwp1 p1 vssa 150f
cwp1b p1b vssa 150f
cwp1e p1e vssa 150f
cwp1eb p1eb vssa 150f
cwp2 p2 vssa 150f
cwp2b p2b vssa 150f
cwp2e p2e vssa 150f
cwp2eb p2eb vssa 150f
.ends clkgen
