* CMOS transmission gate
* Default sizes suit the 200 fF sampling capacitors: about 1 kohm on, so the RC is under
* 1 ns, and the pMOS twice the nMOS so that neither device carries the whole swing alone.
.subckt tgate a b en enb vdda vssa wn=2u wp=4u
xmn a en b vssa sg13_lv_nmos w={wn} l=0.13u
xmp a enb b vdda sg13_lv_pmos w={wp} l=0.13u
.ends tgate
