model step: SHA and MDAC1 offsets after their store-and-cancel, then a full-scale step through both
.include ../../spice/tgate.sp
.include ../../spice/comparator.sp
.include ../../spice/ota.sp
.include ../../spice/bias.sp
.include ../../spice/sha.sp
.include ../../spice/mdac.sp

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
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

* bias awake from the start, CMFB preset for the first half cycle
vpdb pdb_s 0 {vdd}
rpdb pdb_s pdb 100
xbias 0 pdb vbn vbnc vbp vbpc vcmref vcm vdd 0 bias
vps preset_s 0 pwl(0 {vdd} 252n {vdd} 253n 0)
vpsb presetb_s 0 pwl(0 0 252n 0 253n {vdd})
rps preset_s preset 100
rpsb presetb_s presetb 100

* Phases at the nominal timing, 1 ns edges through 100 ohm, cycle n starting at 500n - 250 ns
* with p1 first. They start as in power-down (both early phases high, main phases low),
* because then every comparator is in reset and no latch sits at its metastable point in the
* operating point. The first half cycle is p2, with the CMFB preset on.
vp1 p1_s 0 pwl(0 0 253n 0 254n {vdd} 500n {vdd} 501n 0 753n 0 754n {vdd} 1000n {vdd} 1001n 0
+ 1253n 0 1254n {vdd} 1500n {vdd} 1501n 0)
vp1b p1b_s 0 pwl(0 {vdd} 253n {vdd} 254n 0 500n 0 501n {vdd} 753n {vdd} 754n 0 1000n 0 1001n {vdd}
+ 1253n {vdd} 1254n 0 1500n 0 1501n {vdd})
vp1e p1e_s 0 pwl(0 {vdd} 1n {vdd} 2n 0 253n 0 254n {vdd} 497n {vdd} 498n 0 753n 0 754n {vdd}
+ 997n {vdd} 998n 0 1253n 0 1254n {vdd} 1497n {vdd} 1498n 0)
vp1eb p1eb_s 0 pwl(0 0 1n 0 2n {vdd} 253n {vdd} 254n 0 497n 0 498n {vdd} 753n {vdd} 754n 0
+ 997n 0 998n {vdd} 1253n {vdd} 1254n 0 1497n 0 1498n {vdd})
vp2 p2_s 0 pwl(0 0 3n 0 4n {vdd} 250n {vdd} 251n 0 503n 0 504n {vdd} 750n {vdd} 751n 0
+ 1003n 0 1004n {vdd} 1250n {vdd} 1251n 0 1503n 0 1504n {vdd})
vp2b p2b_s 0 pwl(0 {vdd} 3n {vdd} 4n 0 250n 0 251n {vdd} 503n {vdd} 504n 0 750n 0 751n {vdd}
+ 1003n {vdd} 1004n 0 1250n 0 1251n {vdd} 1503n {vdd} 1504n 0)
vp2e p2e_s 0 pwl(0 {vdd} 1n {vdd} 2n 0 3n 0 4n {vdd} 247n {vdd} 248n 0 503n 0 504n {vdd}
+ 747n {vdd} 748n 0 1003n 0 1004n {vdd} 1247n {vdd} 1248n 0 1503n 0 1504n {vdd})
vp2eb p2eb_s 0 pwl(0 0 1n 0 2n {vdd} 3n {vdd} 4n 0 247n 0 248n {vdd} 503n {vdd} 504n 0
+ 747n 0 748n {vdd} 1003n {vdd} 1004n 0 1247n 0 1248n {vdd} 1503n {vdd} 1504n 0)
rp1 p1_s p1 100
rp1b p1b_s p1b 100
rp1e p1e_s p1e 100
rp1eb p1eb_s p1eb 100
rp2 p2_s p2 100
rp2b p2b_s p2b 100
rp2e p2e_s p2e 100
rp2eb p2eb_s p2eb 100

* input through 100 ohm and 10 pF per side: zero until the SHA tracks in cycle 2, then
* +0.29 V differential
vip vinp_s 0 pwl(0 0.6 754n 0.6 755n 0.745)
vin vinn_s 0 pwl(0 0.6 754n 0.6 755n 0.455)
rip vinp_s vinp 100
rin vinn_s vinn 100
cip vinp 0 10p
cin vinn 0 10p

* SHA, MDAC1 and MDAC2 as in the converter, with MDAC3's input as the last load
xsha vinp vinn s0p s0n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ preset presetb vbn vbnc vbp vbpc vcmref vdd 0 sha
xm1 s0p s0n s1p s1n vrefp vrefn vcm p2 p2b p2e p2eb p1 p1b
+ preset presetb vbn vbnc vbp vbpc vcmref b0 b1 vdd 0 mdac
xm2 s1p s1n s2p s2n vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b
+ preset presetb vbn vbnc vbp vbpc vcmref b2 b3 vdd 0 mdac
cl3p s2p 0 420f
cl3n s2n 0 420f
cb0 b0 0 10f
cb1 b1 0 10f
cb2 b2 0 10f
cb3 b3 0 10f

.control
set num_threads=1
save s0p s0n s1p s1n b0 b1
* A 2 ns step limit keeps tau and the slew rate within 1 % of a 0.5 ns limit in half the time
tran 0.5n 1502n 0 2n

* offsets: the SHA holds zero in cycle 1 and MDAC1 amplifies it in cycle 2
let s0 = s0p - s0n
let s1 = s1p - s1n
meas tran sha_held find s0 at=746n
meas tran m1_residue find s1 at=996n
meas tran m1_low find b0 at=996n
meas tran m1_high find b1 at=996n
echo "model: sha_held $&sha_held"
echo "model: m1_residue $&m1_residue"
echo "model: m1_low $&m1_low"
echo "model: m1_high $&m1_high"

* step waveforms, SHA hold of cycle 2 and MDAC1 amplify of cycle 3
set wr_singlescale
set wr_vecnames
set numdgt=10
option numdgt=10
wrdata step.dat s0 s1
.endc
.end
