flash thresholds in the converter: MDAC6 amplifying into the flash, latched by the clock generator
.include ../spice/tgate.sp
.include ../spice/comparator.sp
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ../spice/clkgen.sp
.include ../spice/mdac.sp
.include ../spice/flash_comparator.sp
.include ../spice/flash.sp

* Three successive-approximation searches in the circuit, one residue level a clock period,
* taken in turn: the +Vref/2 comparator (f2) with MDAC6 at d = +1, the -Vref/2 comparator
* (f0) at d = -1, and the zero comparator (f1) at d = 0. Each search sets MDAC6's input so
* that its ideal residue 2 vin - d Vref sits on the search node, which starts on the target,
* and after each decision steps the node toward the threshold by a step that halves. The
* threshold is then read from MDAC6's own outputs 2 ns before the latch edge of the search's
* last decision, so MDAC6's gain and offset errors do not enter it.
.param decisions=8
.param period=500n vref=0.3
* the half-scale searches reach +-160 mV around +-Vref/2, the zero search +-40 mV, and the
* last of 8 decisions steps 0.63 mV and 0.16 mV
.param step_half=80m step_zero=20m
.param target_pos={vref/2} target_neg={-vref/2} target_zero=0
* clk rises at 100 ns + k period; the searches start with the cycle that samples from t0,
* one period after the CMFB preset ends
.param t0=1600n
.csparam tstop={t0+3*decisions*period+10n}
.csparam reach_half={2*step_half*(1-pow(2, -decisions))}
.csparam reach_zero={2*step_zero*(1-pow(2, -decisions))}
.csparam t0c={t0}
.csparam periodc={period}
.csparam ndec={decisions}
.csparam tpos_c={target_pos}
.csparam tneg_c={target_neg}
.csparam tzer_c={target_zero}
.csparam vrefc={vref}

* supply through its pin resistance, with the board's decoupling
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
cdd vdd 0 1n

* references and vcm: 50 ohm driver with the board's 1 nF decoupling, as in the staircase
vrp vrefp_s 0 0.75
vrn vrefn_s 0 0.45
vcm vcm_s 0 0.6
rrp vrefp_s vrefp 50
rrn vrefn_s vrefn 50
rcm vcm_s vcm 50
crp vrefp 0 1n
crn vrefn 0 1n
ccm vcm 0 1n

* clock with 1 ns edges through 100 ohm; pd released 10 ns before the first rising edge,
* and the CMFB preset held for the first two periods as the logic does
vclk clk_s 0 pulse(0 {vdd} 100n 1n 1n 249n {period})
rclk clk_s clk 100
vpd pd_s 0 pwl(0 {vdd} 89.5n {vdd} 90.5n 0)
rpd pd_s pd 100
xpdb pdb pd vdd 0 sg13g2_inv_1
vps preset_s 0 pwl(0 {vdd} 1100n {vdd} 1101n 0)
vpsb presetb_s 0 pwl(0 0 1100n 0 1101n {vdd})
rps preset_s preset 100
rpsb presetb_s presetb 100

xbias pd pdb vbn vbnc vbp vbpc vcmref vcm vdd 0 bias
xclk clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

* breakpoints around every clk edge, as in the staircase deck: 0.1 ns apart over the first
* 2 ns, 1 ns apart from 3 to 18 ns
vedge0 edge0 0 pulse(0 1 {100n} 0.1n 0.1n 0.1n {period/2})
vedge1 edge1 0 pulse(0 1 {100n+0.4n} 0.1n 0.1n 0.1n {period/2})
vedge2 edge2 0 pulse(0 1 {100n+0.8n} 0.1n 0.1n 0.1n {period/2})
vedge3 edge3 0 pulse(0 1 {100n+1.2n} 0.1n 0.1n 0.1n {period/2})
vedge4 edge4 0 pulse(0 1 {100n+1.6n} 0.1n 0.1n 0.1n {period/2})
vgrid0 grid0 0 pulse(0 1 {100n+3n} 1n 1n 1n {period/2})
vgrid1 grid1 0 pulse(0 1 {100n+7n} 1n 1n 1n {period/2})
vgrid2 grid2 0 pulse(0 1 {100n+11n} 1n 1n 1n {period/2})
vgrid3 grid3 0 pulse(0 1 {100n+15n} 1n 1n 1n {period/2})

* the other gate loads on p2e and p2eb: MDAC1, MDAC3 and MDAC5 each hang four top-plate
* switch halves (16u/32u), two vcm pulls (1u/2u) and two comparators' latch inputs (an 8u
* footer, 1.6u of reset devices) on them. They are lumped here into one device of each
* kind, channels on vcm or on the rail that the device's source sits on; as 18 switches
* and 6 comparators they doubled the run time.
xlpt vcm p2eb vcm vdd sg13_lv_pmos w=384u l=0.13u ng=96
xlnt vcm p2e vcm 0 sg13_lv_nmos w=192u l=0.13u ng=48
xlnc vcm p2eb vcm 0 sg13_lv_nmos w=6u l=0.13u ng=6
xlpc vcm p2e vcm vdd sg13_lv_pmos w=12u l=0.13u ng=6
xlnf 0 p2eb 0 0 sg13_lv_nmos w=48u l=0.13u ng=24
xlpr vdd p2eb vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=12

* search steps and update windows
* The flash decides on the rising clk edge that ends MDAC6's amplify phase (p2e falls). The
* window 20 to 30 ns after that edge moves the node that the decision belongs to, and the
* drive changes to the next search at 30 ns, 220 ns before MDAC6 stops sampling.
.subckt search_node d q window step vdda target=0
vtarget t 0 {target}
rhold d t 1e12
cd d 0 1p
bupdate 0 d i={1p/10n*v(step)*v(window)*(1-2*0.5*(1+tanh(50*(v(q)-v(vdda)/2))))}
.ends search_node
* cycle k (from t0) is search k mod 3; its decision comes at t0 + (k + 1) period
vwpos winpos 0 pulse(0 1 {t0+period+20n} 0.1n 0.1n 9.9n {3*period})
vwneg winneg 0 pulse(0 1 {t0+2*period+20n} 0.1n 0.1n 9.9n {3*period})
vwzer winzer 0 pulse(0 1 {t0+3*period+20n} 0.1n 0.1n 9.9n {3*period})
bstpos steppos 0 v={step_half*pow(2, -max(floor((time-t0-period)/(3*period)), 0))}
bstneg stepneg 0 v={step_half*pow(2, -max(floor((time-t0-2*period)/(3*period)), 0))}
bstzer stepzer 0 v={step_zero*pow(2, -max(floor((time-t0-3*period)/(3*period)), 0))}
xspos dpos f2 winpos steppos vdd search_node target={target_pos}
xsneg dneg f0 winneg stepneg vdd search_node target={target_neg}
xszer dzer f1 winzer stepzer vdd search_node target={target_zero}

* MDAC6's input, vcm +- vin/2 through 100 ohm per side, with vin = (residue + d Vref) / 2
* for the search whose cycle it is: cycle k from t0 (clamped at 0 before it) is search k mod 3.
bcyc cyc 0 v={max(floor((time-t0-30n)/period), 0)}
bsel sel 0 v={v(cyc) - 3*floor(v(cyc)/3 + 0.01)}
bvd vd 0 v={(v(sel) < 0.5 ? (v(dpos)+vref)/2 : (v(sel) < 1.5 ? (v(dneg)-vref)/2 : v(dzer)/2))}
bip vinp_s 0 v={0.6+v(vd)/2}
bin vinn_s 0 v={0.6-v(vd)/2}
rip vinp_s s5p 100
rin vinn_s s5n 100

* MDAC6 samples in p1 and amplifies in p2 into the flash, which latches on p2eb
xm6 s5p s5n s6p s6n vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b
+ preset presetb vbn vbnc vbp vbpc vcmref b10 b11 vdd 0 mdac
xfl s6p s6n vrefp vrefn p2eb f0 f1 f2 vdd 0 flash

* the logic's inputs and a wire on each decision
cf0 f0 0 10f
cf1 f1 0 10f
cf2 f2 0 10f
cb10 b10 0 10f
cb11 b11 0 10f

* No .option klu: with the search sources' node dependence, KLU took 20 Newton iterations
* a time point against 3.5 for the default solver, and ten times the run time.

.control
set num_threads=1
save vdd_s clk p2eb s6p s6n dpos dneg dzer f0 f1 f2
tran 1n $&tstop 0 5n
* clk's rising edges cross half supply at 100.5 ns + k period. Cycle k's decision comes on
* edge k + 1 after t0's; search s has its last decision in cycle 3 (decisions - 1) + s.
let kpos = 3*(ndec-1)
let kneg = 3*(ndec-1) + 1
let kzer = 3*(ndec-1) + 2
let tpos = t0c + (kpos+1)*periodc + 0.5n - 2n
let tneg = t0c + (kneg+1)*periodc + 0.5n - 2n
let tzer = t0c + (kzer+1)*periodc + 0.5n - 2n
let tcm = t0c + (kpos+1)*periodc + 0.5n + 1n
let res = s6p - s6n
let cm6 = (s6p + s6n)/2
meas tran half_pos find res at=$&tpos
meas tran half_neg find res at=$&tneg
meas tran zero find res at=$&tzer
meas tran cm_before find cm6 at=$&tpos
meas tran cm_after find cm6 at=$&tcm
* each search must have stayed inside its reach: the search node on the end of its reach
* means the threshold lies beyond it
let end_pos = dpos[length(time)-1]
let end_neg = dneg[length(time)-1]
let end_zer = dzer[length(time)-1]
let at_end = (abs(end_pos - tpos_c) gt 0.95*reach_half) + (abs(end_neg - tneg_c) gt 0.95*reach_half) + (abs(end_zer - tzer_c) gt 0.95*reach_zero)
print at_end
let half_pos_mv = half_pos*1000
let half_neg_mv = half_neg*1000
let zero_mv = zero*1000
let errors = vector(3)
let errors[0] = half_pos_mv - vrefc/2*1000
let errors[1] = half_neg_mv + vrefc/2*1000
let errors[2] = zero_mv
let error_max_mv = vecmax(abs(errors))
let cm_kick_mv = (cm_after - cm_before)*1000
print half_pos_mv half_neg_mv zero_mv cm_kick_mv
print error_max_mv
.endc
.end
