* Resistive-divider latched comparator of the flash, the same circuit as the comparator
* cell with large devices for matching. Its threshold is (W_ref / W_in) (refp - refn) with
* two input fingers against one reference finger, so +-Vref/2 with refp and refn on vrefp
* and vrefn (swapped for the negative one) and 0 with both on one node.

.subckt flash_comparator inp inn refp refn latch outp outn vdda vssa

* triode input and reference devices
* 16 times the comparator cell's area at the same W/L: with 1 um x 0.5 um fingers each
* flash threshold was 34 mV off at 3 sigma. The flash decides once per 250 ns, so the
* extra gate charge costs no time
xmia sa inp ssrc vssa sg13_lv_nmos w=8u l=2u ng=2
xmib sb inn ssrc vssa sg13_lv_nmos w=8u l=2u ng=2
* reference finger 3.44 um against 4 um: at L = 2 um a 3.3 um finger put the half
* threshold 6.5 mV low and a 3.46 um finger 1.2 mV high (tt, no mismatch)
xmra sa refn ssrc vssa sg13_lv_nmos w=3.44u l=2u
xmrb sb refp ssrc vssa sg13_lv_nmos w=3.44u l=2u

* footer, so that reset draws no current
xmf ssrc latch vssa vssa sg13_lv_nmos w=8u l=0.13u ng=4

* cross-coupled latch
* long devices: with 2u/0.13u the latch's own mismatch was about 12 mV at the input
xmna xa xb sa vssa sg13_lv_nmos w=16u l=1.3u ng=4
xmnb xb xa sb vssa sg13_lv_nmos w=16u l=1.3u ng=4
xmpa xa xb vdda vdda sg13_lv_pmos w=8u l=1u
xmpb xb xa vdda vdda sg13_lv_pmos w=8u l=1u

* reset to vdda while latch is low
* four times the comparator cell's reset devices, for the latch's 0.3 pF gates, so that a
* 4 ns reset leaves no memory of the last decision
xmrsa xa latch vdda vdda sg13_lv_pmos w=2u l=0.13u
xmrsb xb latch vdda vdda sg13_lv_pmos w=2u l=0.13u
xmrta sa latch vdda vdda sg13_lv_pmos w=1.2u l=0.13u
xmrtb sb latch vdda vdda sg13_lv_pmos w=1.2u l=0.13u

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
