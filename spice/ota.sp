* Fully differential folded-cascode OTA, NMOS input, switched-capacitor CMFB with preset
.subckt ota inp inn outp outn vbn vbnc vbp vbpc vcmref vcm phr phrb pht phtb preset presetb
+ vdda vssa

* input pair
* weak inversion at 10 uA each, gm/ID 22 to 26; L = 0.5 um keeps the gate near 30 fF, so
* the MDAC feedback factor stays near 0.45
xmip dn inp tail vssa sg13_lv_nmos w=30u l=0.5u ng=6
xmin dp inn tail vssa sg13_lv_nmos w=30u l=0.5u ng=6

* input cascodes, gates on vdda
* the input pair's own output resistance would load the folding node and cost 7 dB.
* Narrow and in strong inversion, so that vgs stays above the pMOS source's vds plus its own
* vdsat at ff_1v26_85
xmcp fn vdda dn vssa sg13_lv_nmos w=1u l=0.5u
xmcn fp vdda dp vssa sg13_lv_nmos w=1u l=0.5u

* tail, 20 uA: half on vcmref, half on the CMFB gate
* vcmref comes from a replica tail whose drain sits where this one does (vcm less an input
* vgs), and a copy of vbn at a fixed vds gave 15 mV of output CM error. Half the tail on the
* CMFB gate halves the CM loop's crossover, which reached 87 MHz in the idle phase with the
* full tail. In unity feedback the tail's own conductance sets the CM loop gain (about 12).
* L = 2 um gave less, as its gate loads the CMFB divider more than its conductance drops
xmtf tail vcmref vssa vssa sg13_lv_nmos w=4u l=1u ng=2
xmtc tail cmfb vssa vssa sg13_lv_nmos w=4u l=1u ng=2

* pMOS sources, 12.5 uA each (2.5 units)
* deep weak inversion, vdsat 0.13 V at ss_1v14_85: at vdd = 1.14 V the top of the swing
* (0.75 V) leaves 0.39 V for this device and its cascode. L = 1 um for 1.9 dB more gain
xmpsp fp vbp vdda vdda sg13_lv_pmos w=160u l=1u ng=40
xmpsn fn vbp vdda vdda sg13_lv_pmos w=160u l=1u ng=40

* pMOS cascodes, 2.5 uA each (half unit)
* the output branches carry a quarter of the input current, because the gain scales with
* the input gm over the output branch current
xmpcp outp vbpc fp vdda sg13_lv_pmos w=16u l=0.25u ng=4
xmpcn outn vbpc fn vdda sg13_lv_pmos w=16u l=0.25u ng=4

* nMOS cascodes, half unit
* L = 2 um: the nMOS intrinsic gain is only about 25 at vds = 0.2 V
xmncp outp vbnc sp vssa sg13_lv_nmos w=10u l=2u ng=2
xmncn outn vbnc sn vssa sg13_lv_nmos w=10u l=2u ng=2

* nMOS sources, half unit
xmnsp sp vbn vssa vssa sg13_lv_nmos w=2u l=2u
xmnsn sn vbn vssa vssa sg13_lv_nmos w=2u l=2u

* CMFB capacitors, main 100 fF and refresh 50 fF
* bottom plates on the outputs and the vcm side, so the CMFB gate carries none. The flash's
* latch edge kicks MDAC6's outputs 3 ns before the transfer switches open, and the refresh
* capacitors leave with part of that error unless the CMFB gate follows the outputs: with
* 50 fF main capacitors and a 60 fF gate the idle output CM sat 52 mV high
xccp cmfb outp cap_cmim w=8.1u l=8.1u
xccn cmfb outn cap_cmim w=8.1u l=8.1u
xcrp rtp rbp cap_cmim w=5.7u l=5.7u
xcrn rtn rbn cap_cmim w=5.7u l=5.7u

* refresh: refresh capacitors between vcm and vcmref
* small switches, as 50 fF settles in a few ns even at 100 kohm, and half-size dummies
* wherever a floating node would keep the charge of a switch that opens
xsrtp rtp phr vcmref vssa sg13_lv_nmos w=0.3u l=0.13u
xsrtn rtn phr vcmref vssa sg13_lv_nmos w=0.3u l=0.13u
xsrbpn rbp phr vcm vssa sg13_lv_nmos w=0.3u l=0.13u
xsrbpp rbp phrb vcm vdda sg13_lv_pmos w=0.3u l=0.13u
xsrbnn rbn phr vcm vssa sg13_lv_nmos w=0.3u l=0.13u
xsrbnp rbn phrb vcm vdda sg13_lv_pmos w=0.3u l=0.13u
xdrtp rtp phrb rtp vssa sg13_lv_nmos w=0.15u l=0.13u
xdrtn rtn phrb rtn vssa sg13_lv_nmos w=0.15u l=0.13u

* transfer: refresh capacitors across the main ones
xsttp rtp pht cmfb vssa sg13_lv_nmos w=0.3u l=0.13u
xsttn rtn pht cmfb vssa sg13_lv_nmos w=0.3u l=0.13u
xstbpn rbp pht outp vssa sg13_lv_nmos w=0.3u l=0.13u
xstbpp rbp phtb outp vdda sg13_lv_pmos w=0.3u l=0.13u
xstbnn rbn pht outn vssa sg13_lv_nmos w=0.3u l=0.13u
xstbnp rbn phtb outn vdda sg13_lv_pmos w=0.3u l=0.13u
xdtcm cmfb phtb cmfb vssa sg13_lv_nmos w=0.3u l=0.13u

* preset: both switch sets closed, so the outputs go to vcm and the CMFB gate to vcmref
* parallel devices rather than gates on the phases, so that no logic delay eats the
* non-overlap. They are wide because the OTA's CM gain multiplies the main capacitors onto
* vcmref: with 0.3 um devices the seven OTAs loaded it like 23 pF and it settled 1.6 us
* after release at ss_1v14_85. Their charge at release stays on the outputs and the refresh
* plates, which the refresh clears, except for an estimated 1 mV on the CMFB gate
xprtp rtp preset vcmref vssa sg13_lv_nmos w=1.2u l=0.13u
xprtn rtn preset vcmref vssa sg13_lv_nmos w=1.2u l=0.13u
xprbpn rbp preset vcm vssa sg13_lv_nmos w=2.4u l=0.13u
xprbpp rbp presetb vcm vdda sg13_lv_pmos w=2.4u l=0.13u
xprbnn rbn preset vcm vssa sg13_lv_nmos w=2.4u l=0.13u
xprbnp rbn presetb vcm vdda sg13_lv_pmos w=2.4u l=0.13u
xpttp rtp preset cmfb vssa sg13_lv_nmos w=1.2u l=0.13u
xpttn rtn preset cmfb vssa sg13_lv_nmos w=1.2u l=0.13u
xptbpn rbp preset outp vssa sg13_lv_nmos w=2.4u l=0.13u
xptbpp rbp presetb outp vdda sg13_lv_pmos w=2.4u l=0.13u
xptbnn rbn preset outn vssa sg13_lv_nmos w=2.4u l=0.13u
xptbnp rbn presetb outn vdda sg13_lv_pmos w=2.4u l=0.13u

* output load, 300 fF per side
* at ss_1v14_m40 the transmission gates at mid-rail are near 17 kohm, which hides the next
* stage's capacitors from the SHA and MDAC6: their loops crossed near 70 MHz at 51 deg. The
* bottom plates sit on vssa, so they need no parasitic estimate
xcop outp vssa cap_cmim w=14.1u l=14.1u
xcon outn vssa cap_cmim w=14.1u l=14.1u

.ends ota
