* Small bias cell for the sizing tool's tests; not a design
.param unit=1u

.subckt bias pd pdb vbn vbnc vbp vbpc vcmref vcm
+ vdda vssa lb=1u

* reference branch
xr1 vdda vbn vssa rppd w=0.5u l=20u

* mirrors
* long devices for matching
xm1 vbn vbn vssa vssa sg13_lv_nmos w={4*unit} l={lb}
+ ng=2
xm2 vbp vbn vssa vssa sg13_lv_nmos w=4u l=1u ng=2 $ copy of xm1
xm3 vbp vbp vdda vdda sg13_lv_pmos w = 8u l = 1u ng = 4 ; pmos diode
xm4 vbnc vbnc vssa vssa sg13_lv_nmos w=1u l=1u
xm5 vbnc vbp vdda vdda sg13_lv_pmos w=2u l=1u
xm6 vbpc vbpc vdda vdda sg13_lv_pmos w=2u l=1u
xm7 vbpc vbn vssa vssa sg13_lv_nmos w=1u l=1u

xm8 vbn pd vssa vssa sg13_lv_nmos w=1u l=0.13u
xm9 vbp pdb vdda vdda sg13_lv_pmos w=1u l=0.13u

* divider
xr2 vdda vcmref vssa rppd w=0.5u l=10u
xr3 vcmref vcm vssa rppd w=0.5u l=10u
xr4 vcm vssa vssa rppd w=0.5u l=10u

xc1 vbn vssa cap_cmim w=5u l=5u
* wire load estimate
cw1 vbn vssa 2f
.ends bias
