* 2-bit flash: three comparators at -Vref/2, 0 and +Vref/2 on the last residue.
* It decides when the last MDAC's amplify phase ends (latch rises) and holds until it
* restarts.
.subckt flash vinp vinn vrefp vrefn latch f0 f1 f2 vdda vssa
xc0 vinp vinn vrefn vrefp latch f0 f0n vdda vssa flash_comparator
* zero threshold: both reference gates on vrefp, so each side carries the same reference load
xc1 vinp vinn vrefp vrefp latch f1 f1n vdda vssa flash_comparator
xc2 vinp vinn vrefp vrefn latch f2 f2n vdda vssa flash_comparator
* next-stage load: one gate each on the unused outputs
xl0 f0nb f0n vdda vssa sg13g2_inv_1
xl1 f1nb f1n vdda vssa sg13g2_inv_1
xl2 f2nb f2n vdda vssa sg13g2_inv_1
.ends flash
