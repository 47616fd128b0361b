stage: first MDAC residue after a full-scale step, against the same step with the SHA hold and MDAC1 amplify held
.include ../spice/tgate.sp
.include ../spice/comparator.sp
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ../spice/clkgen.sp
.include ../spice/sha.sp
.include ../spice/mdac.sp

.param period=500n vref=0.3

* two copies of SHA, MDAC1 and MDAC2: one on the normal clock, and one whose clock stays
* low for 1 us from 2350 ns and then high for 1.1 us, so that both the SHA's hold and
* MDAC1's amplify phase are held and give the final value
.include chain.sp

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
* board decoupling at the supply pin: without it the step stopped on a phase edge at
* ff_1v26_m40 (timestep too small, trouble with node vdd)
cdd vdd 0 1n

* references: 50 ohm driver with the board's 1 nF decoupling
vrp vrefp_s 0 0.75
vrn vrefn_s 0 0.45
vcm vcm_s 0 0.6
rrp vrefp_s vrefp 50
rrn vrefn_s vrefn 50
rcm vcm_s vcm 50
crp vrefp 0 1n
crn vrefn 0 1n
ccm vcm 0 1n

* pd released at 100 ns, and the CMFB preset held for the first two cycles as the logic does.
* The chain starts from its power-down state: an operating point with every stage awake did
* not converge at ss_1v14_m40 once the top-plate switches were 8u/16u
vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vpdb pdb_s 0 pwl(0 0 100n 0 101n {vdd})
rpd pd_s pd 100
rpdb pdb_s pdb 100
vps preset_s 0 pwl(0 {vdd} 1100n {vdd} 1101n 0)
vpsb presetb_s 0 pwl(0 0 1100n 0 1101n {vdd})
rps preset_s preset 100
rpsb presetb_s presetb 100

xbias pd pdb vbn vbnc vbp vbpc vcmref vcm vdd 0 bias

* clocks, 1 ns edges through 100 ohm
vclk clk_s 0 pulse(0 {vdd} 100n 1n 1n 249n {period})
vclkh clkh_s 0 pwl(0 0 100n 0 101n {vdd} 350n {vdd} 351n 0 600n 0 601n {vdd} 850n {vdd} 851n 0
+ 1100n 0 1101n {vdd} 1350n {vdd} 1351n 0 1600n 0 1601n {vdd} 1850n {vdd} 1851n 0
+ 2100n 0 2101n {vdd} 2350n {vdd} 2351n 0 3350n 0 3351n {vdd} 4450n {vdd} 4451n 0)
rclk clk_s clk 100
rclkh clkh_s clkh 100

* input: -0.29 V to +0.29 V differential, stepped in the hold phase before the cycle
* that starts at 2100 ns, through 100 ohm and 10 pF per side
vip vinp_s 0 pwl(0 0.455 1975n 0.455 1976n 0.745)
vin vinn_s 0 pwl(0 0.745 1975n 0.745 1976n 0.455)
rip vinp_s vinp 100
rin vinn_s vinn 100
cip vinp 0 10p
cin vinn 0 10p

xnormal vinp vinn clk pd preset presetb vrefp vrefn vcm vbn vbnc vbp vbpc vcmref
+ s1p s1n p1 vdd 0 chain
xheld vinp vinn clkh pd preset presetb vrefp vrefn vcm vbn vbnc vbp vbpc vcmref
+ h1p h1n p1h vdd 0 chain

.control
set num_threads=1
save vdd_s p1 p1h s1p s1n h1p h1n vinp vinn vrefp vrefn
tran 0.5n 4450n 0 0.5n
let half = vdd_s[0]/2
meas tran amp_start when p1=half rise=1 from=2500n
meas tran held_sample when p1h=half fall=1 from=2300n
meas tran held_start when p1h=half rise=1 from=3000n
let amp_start_ns = amp_start*1e9
let held_sample_ns = held_sample*1e9
let held_start_ns = held_start*1e9
echo "amp_start_ns = $&amp_start_ns"
echo "held_sample_ns = $&held_sample_ns"
echo "held_start_ns = $&held_start_ns"
let vres = s1p - s1n
let vres_held = h1p - h1n
let vind = vinp - vinn
let vref = vrefp - vrefn
set wr_singlescale
set wr_vecnames
wrdata stage.dat vres vres_held vind vref
.endc
.end
