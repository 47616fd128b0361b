* Resistive-divider latched comparator, after figure 7 of "Design of an 8-bit Pipelined ADC
* with Lower than 0.5 LSB DNL and INL without Calibration" (section II.F).
* The threshold is (W_ref / W_in) (refp - refn). This is the MDAC's +-Vref/4 variant: four
* input fingers against one reference finger. A negative threshold is the same cell with
* refp and refn swapped at the instance. The flash variants are the cell flash_comparator.

.subckt comparator inp inn refp refn latch outp outn vdda vssa

* triode input and reference devices
* 1 um fingers at L = 0.5 um: long enough for matching, short enough that the
* conductance difference still decides in a few ns at 1 mV
xmia sa inp ssrc vssa sg13_lv_nmos w=4u l=0.5u ng=4
xmib sb inn ssrc vssa sg13_lv_nmos w=4u l=0.5u ng=4
* reference finger 0.89 um, not 1 um: the triode curvature at +-150 mV put the threshold
* 7.6 to 9.9 mV high with equal fingers
xmra sa refn ssrc vssa sg13_lv_nmos w=0.89u l=0.5u
xmrb sb refp ssrc vssa sg13_lv_nmos w=0.89u l=0.5u

* footer, so that reset draws no current
* wide, so its drop in evaluation stays a few tens of mV and common to both sides
xmf ssrc latch vssa vssa sg13_lv_nmos w=8u l=0.13u ng=4

* cross-coupled latch
xmna xa xb sa vssa sg13_lv_nmos w=2u l=0.13u ng=2
xmnb xb xa sb vssa sg13_lv_nmos w=2u l=0.13u ng=2
xmpa xa xb vdda vdda sg13_lv_pmos w=1u l=0.13u
xmpb xb xa vdda vdda sg13_lv_pmos w=1u l=0.13u

* reset to vdda while latch is low
* the inner source nodes are reset too, so every decision starts from the same state
xmrsa xa latch vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmrsb xb latch vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmrta sa latch vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xmrtb sb latch vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* output inverters
* side a falls when inp - inn is above the threshold, so outp is the inverse of xa
xmopn outp xa vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmopp outp xa vdda vdda sg13_lv_pmos w=1u l=0.13u
xmonn outn xb vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmonp outn xb vdda vdda sg13_lv_pmos w=1u l=0.13u

.ends comparator
