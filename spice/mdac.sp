* 1.5-bit flip-around MDAC: residue = 2 vin - d Vref, d in {-1, 0, +1}.
* Cs = Cf = 200 fF cap_cmim per side. Samples in ps (top plates opened first by pse)
* and amplifies in pa. The two comparators latch when pse falls and hold through pa.
.subckt mdac vinp vinn voutp voutn vrefp vrefn vcm ps psb pse pseb pa pab
+ preset presetb vbn vbnc vbp vbpc vcmref dl dh vdda vssa

* capacitors, top plates on the OTA inputs
* equal Cs and Cf: 200 fF keeps the ratio error at 0.087 % (3 sigma budget 0.19 LSB DNL)
xcsp tn bsp cap_cmim w=11.55u l=11.55u
xcfp tn bfp cap_cmim w=11.55u l=11.55u
xcsn tp bsn cap_cmim w=11.55u l=11.55u
xcfn tp bfn cap_cmim w=11.55u l=11.55u

* sample
xssp vinp bsp ps psb vdda vssa tgate
xsfp vinp bfp ps psb vdda vssa tgate
xssn vinn bsn ps psb vdda vssa tgate
xsfn vinn bfn ps psb vdda vssa tgate
* top plates to the opposite outputs: the OTA samples in unity feedback, so Cs and Cf store
* its offset and the amplify phase cancels it
* Each is a T switch whose middle node goes to vcm while it is open. A single switch left
* its drain to source capacitance from the summing node to its own output, in parallel
* with Cf in the amplify phase (3.3 fF, a 1.6 % gain error)
* 16u/32u halves: in series they give the resistance of one 8u/16u switch, which the
* sampling loop needs inside its unity feedback (1u/2u left it 40 deg of phase margin at
* ss_1v14_m40)
xstp1 tn tnm pse pseb vdda vssa tgate wn=16u wp=32u
xstp2 tnm voutp pse pseb vdda vssa tgate wn=16u wp=32u
xstn1 tp tpm pse pseb vdda vssa tgate wn=16u wp=32u
xstn2 tpm voutn pse pseb vdda vssa tgate wn=16u wp=32u
* 1u/2u pull: it only has to bring the middle node back to vcm within a few ns after the
* output steps, and while sampling its capacitance is inside the loop
xstpc tnm vcm pseb pse vdda vssa tgate wn=1u wp=2u
xstnc tpm vcm pseb pse vdda vssa tgate wn=1u wp=2u

* amplify: Cf onto the outputs
xafp bfp voutp pa pab vdda vssa tgate
xafn bfn voutn pa pab vdda vssa tgate

* sub-ADC at +-Vref/4
* the low comparator is the same cell with its references swapped
xch vinp vinn vrefp vrefn pseb dh dhn vdda vssa comparator
xcl vinp vinn vrefn vrefp pseb dl dln vdda vssa comparator

* DAC decode
* an enable rises only once its comparator has decided (one of its outputs high), so Cs
* never sees a wrong reference while a slow decision is still resolving
xgup upb pa dh vdda vssa sg13g2_nand2_1
xgdn dnb pa dln vdda vssa sg13g2_nand2_1
xgmd midb pa dl dhn vdda vssa sg13g2_nand3_1
xiup up upb vdda vssa sg13g2_inv_1
xidn dn dnb vdda vssa sg13g2_inv_1
ximd mid midb vdda vssa sg13g2_inv_1

* DAC switches: up subtracts Vref, dn adds it, mid shorts the two Cs bottom plates
xrup1 bsp vrefp up upb vdda vssa tgate
xrup2 bsn vrefn up upb vdda vssa tgate
xrdn1 bsp vrefn dn dnb vdda vssa tgate
xrdn2 bsn vrefp dn dnb vdda vssa tgate
xrmd bsp bsn mid midb vdda vssa tgate

xota tp tn voutp voutn vbn vbnc vbp vbpc vcmref vcm ps psb pa pab preset presetb vdda vssa ota


* power-down clamps
* In power-down the clock generator holds pse high with ps low, and preset is high. Only
* the first two periods after release can give that state again, for a gate delay at the
* start of sampling. The clamps then hold the bottom plates at vssa, which off switches
* alone cannot do: the power-down operating point did not converge at -40 C.
xpdd pdn preset pse psb vdda vssa sg13g2_nand3_1
xpdi pdl pdn vdda vssa sg13g2_inv_1
xpcs1 bsp pdl vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xpcs2 bsn pdl vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xpcf1 bfp pdl vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xpcf2 bfn pdl vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends mdac
