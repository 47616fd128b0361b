* Resistive-divider latched comparator, after figure 7 of "Design of an 8-bit Pipelined ADC
* with Lower than 0.5 LSB DNL and INL without Calibration" (section II.F).
* The threshold is (nb / na) (refp - refn): the input and reference devices of each side
* are unit fingers in parallel, so the ratio is a finger count and not a drawn width.
*   quarter (+-Vref/4): na = 4, nb = 1
*   half    (+-Vref/2): na = 2, nb = 1
*   zero    (0)       : na = 2, nb = 1, refp and refn tied to one node at the instance
* A negative threshold is the same cell with refp and refn swapped at the instance.
* The reference fingers are drawn a little narrower (wr) than the input fingers. The
* reference devices swing 150 mV from the common mode against a few tens of mV for the
* inputs, so the triode conductance's curvature shrinks their difference: the quarter
* threshold sat 7.6 to 9.9 mV high and the half 2.3 to 6.1 mV high with equal fingers
* (comparator bench, tt_1v20_27, ss_1v14_m40 and ff_1v26_85).
*   quarter: wr = 0.89 um, half: wr = 0.97 um, zero: wr = 1 um

.subckt comparator inp inn refp refn latch outp outn vdda vssa na=4 nb=1 wr=1u

* triode input and reference devices
* 1 um fingers at L = 0.5 um: long enough for matching, short enough that the
* conductance difference still decides in a few ns at 1 mV
xmia sa inp ssrc vssa sg13_lv_nmos w={na*1u} l=0.5u ng={na}
xmib sb inn ssrc vssa sg13_lv_nmos w={na*1u} l=0.5u ng={na}
xmra sa refn ssrc vssa sg13_lv_nmos w={nb*wr} l=0.5u ng={nb}
xmrb sb refp ssrc vssa sg13_lv_nmos w={nb*wr} l=0.5u ng={nb}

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

* wire load estimate
cwa xa vssa 2f
cwb xb vssa 2f
.ends comparator
