offset: input-referred offset of the SHA and MDAC1 with the input at zero
.include ../spice/tgate.sp
.include ../spice/comparator.sp
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ../spice/clkgen.sp
.include ../spice/sha.sp
.include ../spice/mdac.sp
.include chain.sp

.param period=500n lsb={0.6/256}

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
* board decoupling at the supply pin: without it the step stopped on a phase edge at
* ff_1v26_m40 (timestep too small, trouble with node vdd)
cdd vdd 0 1n
vrp vrefp_s 0 0.75
vrn vrefn_s 0 0.45
vcm vcm_s 0 0.6
rrp vrefp_s vrefp 50
rrn vrefn_s vrefn 50
rcm vcm_s vcm 50
crp vrefp 0 1n
crn vrefn 0 1n
ccm vcm 0 1n

vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vpdb pdb_s 0 pwl(0 0 100n 0 101n {vdd})
rpd pd_s pd 100
rpdb pdb_s pdb 100
vps preset_s 0 pwl(0 {vdd} 1100n {vdd} 1101n 0)
vpsb presetb_s 0 pwl(0 0 1100n 0 1101n {vdd})
rps preset_s preset 100
rpsb presetb_s presetb 100
xbias pd pdb vbn vbnc vbp vbpc vcmref vcm vdd 0 bias

vclk clk_s 0 pulse(0 {vdd} 100n 1n 1n 249n {period})
rclk clk_s clk 100

* zero differential input: MDAC1 decides d = 0 and its residue is twice the input offset
vip vinp_s 0 0.6
vin vinn_s 0 0.6
rip vinp_s vinp 100
rin vinn_s vinn 100
cip vinp 0 10p
cin vinn 0 10p

xchain vinp vinn clk pd preset presetb vrefp vrefn vcm vbn vbnc vbp vbpc vcmref
+ s1p s1n p1 vdd 0 chain

* sparse solver: 0.89 times the run time at tt_1v20_27, offset within 0.02 uV (no .noise in
* this deck)
.option klu
.control
set num_threads=1
save s1p s1n
tran 1n 2850n 0 1n
let vres = s1p - s1n
meas tran residue find vres at=2840n
let offset_lsb = residue/2/(0.6/256)
print offset_lsb
.endc
.end
