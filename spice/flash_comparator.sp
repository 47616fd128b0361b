* Resistive-divider latched comparator of the flash, with large devices for matching. Its
* threshold is (W_ref / W_in) (refp - refn) with two input fingers against one reference
* finger, so +-Vref/2 with refp and refn on vrefp and vrefn (swapped for the negative one)
* and 0 with both on one node.

.subckt flash_comparator inp inn refp refn latch outp outn vdda vssa

* triode input and reference devices, sources on vssa
* Their drains rest at 0 V between decisions, so the channels stay formed and the latch
* edge moves no channel charge onto MDAC6's outputs.
* 16 times the comparator cell's area at the same W/L: with 1 um x 0.5 um fingers each
* flash threshold was 34 mV off at 3 sigma. The flash decides once per 250 ns, so the
* extra gate charge costs no time
xmia da inp vssa vssa sg13_lv_nmos w=8u l=2u ng=2
xmib db inn vssa vssa sg13_lv_nmos w=8u l=2u ng=2
* reference finger 4.38 um against 4 um, set with MDAC6 driving the flash: there 4.44 um
* put the half thresholds at +151.0 and -153.5 mV, 4.38 um at +148.9 and -151.0 mV
* (tt_1v20_27, no mismatch)
xmra da refn vssa vssa sg13_lv_nmos w=4.38u l=2u
xmrb db refp vssa vssa sg13_lv_nmos w=4.38u l=2u

* two stacked switches a side between the triode pair and the latch, so that reset draws
* no current
* The side whose switch conducts first gets a head start, so they are large for matching:
* with 8u/0.13u switches 1 sigma of one switch's threshold voltage moved the zero
* threshold by 0.9 mV. Stacked because in power-down sa sits at vdda and da at 0 V: one
* 16u/0.25u switch leaked 280 nA at ff_1v26_85, the stack 23 nA.
xmfa sa latchd ma vssa sg13_lv_nmos w=16u l=0.13u ng=8
xmfc ma latchd da vssa sg13_lv_nmos w=16u l=0.13u ng=8
xmfb sb latchd mb vssa sg13_lv_nmos w=16u l=0.13u ng=8
xmfd mb latchd db vssa sg13_lv_nmos w=16u l=0.13u ng=8

* local latch drivers
* The reset devices let go one buffer delay before the switches close, and both edges are
* sharp whatever drives latch. On a shared, slower edge the half thresholds moved by up to
* 11 mV with the edge rate.
xlb latchi latch vdda vssa sg13g2_buf_4
xld latchd latchi vdda vssa sg13g2_buf_4

* cross-coupled latch
* long devices: with 2u/0.13u the latch's own mismatch was about 12 mV at the input
xmna xa xb sa vssa sg13_lv_nmos w=16u l=1.3u ng=4
xmnb xb xa sb vssa sg13_lv_nmos w=16u l=1.3u ng=4
xmpa xa xb vdda vdda sg13_lv_pmos w=8u l=1u
xmpb xb xa vdda vdda sg13_lv_pmos w=8u l=1u

* reset to vdda while latch is low
* four times the comparator cell's reset devices, for the latch's 0.3 pF gates, so that a
* 4 ns reset leaves no memory of the last decision
xmrsa xa latchi vdda vdda sg13_lv_pmos w=2u l=0.13u
xmrsb xb latchi vdda vdda sg13_lv_pmos w=2u l=0.13u
xmrta sa latchi vdda vdda sg13_lv_pmos w=1.2u l=0.13u
xmrtb sb latchi vdda vdda sg13_lv_pmos w=1.2u l=0.13u

* output inverters
* side a falls when inp - inn is above the threshold, so outp is the inverse of xa
xmopn outp xa vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmopp outp xa vdda vdda sg13_lv_pmos w=1u l=0.13u
xmonn outn xb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmonp outn xb vdda vdda sg13_lv_pmos w=1u l=0.13u

* wire load estimate
cwa xa vssa 2f
cwb xb vssa 2f
.ends flash_comparator
