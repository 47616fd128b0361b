model thresholds: the twelve MDAC comparators of the converter, each found by bisection

* comparator comes from the cell netlist that polstep/thresholds.py places ahead of this
* deck, with the kit's models and the corner. The flash thresholds come from the converter
* deck benches/flash.sp.
* Each comparator tracks its own threshold in one transient, as a successive-approximation
* search in the circuit: after every decision its input steps toward the threshold by a step
* that halves each cycle, so after n cycles the input sits within step0 / 2^(n-1) of it.
* Starting on the target, it reaches +-2 step0 = +-Vref/4 around the target.
.param vcmv=0.6 vref=0.3 step0={vref/8} cycle=10n cycles=11
.csparam supply={vdd}

* supplies, and references through a 50 ohm driver with the board's 1 nF decoupling
vsup vdd 0 {vdd}
vrp vrefp_s 0 0.75
vrn vrefn_s 0 0.45
rrp vrefp_s vrefp 50
rrn vrefn_s vrefn 50
crp vrefp 0 1n
crn vrefn 0 1n

* latch: reset low for 2 ns, then 5.5 ns high, every cycle
vlat latch_s 0 pulse(0 {vdd} 2n 0.5n 0.5n 5.5n {cycle})
rlat latch_s latch 100

* update window 4.5 ns after each latch edge, 0.9 ns of area, and the step for the cycle
vwin window 0 pulse(0 1 6.5n 0.1n 0.1n 0.8n {cycle})
bstep step 0 v={step0*pow(2, -floor(time/cycle))}

* input pair vcm +- vd/2 through 500 ohm
.subckt search_drive p n d
bp ps 0 v={vcmv+v(d)/2}
bn ns 0 v={vcmv-v(d)/2}
rp ps p 500
rn ns n 500
.ends search_drive

* The search node: 1 pF that the window charges by one step, down after a 1 and up after
* a 0. The 1 Tohm to the target only gives the operating point a value.
.subckt search_node d q window step vdda target=0
vtarget t 0 {target}
rhold d t 1e12
cd d 0 1p
bupdate 0 d i={1p/0.9n*v(step)*v(window)*(1-2*0.5*(1+tanh(50*(v(q)-v(vdda)/2))))}
.ends search_node

* on each output, a wire and the gate of the next stage's inverter
.subckt load_inv a vdda vssa
cw a vssa 7f
.ends load_inv

* MDAC comparators, low then high for stages 1 to 6, wired as in the MDAC
.subckt mdac_pair ql qh latch window step vrefp vrefn vdda vssa
xnl dl ql window step vdda search_node target={-vref/4}
xnh dh qh window step vdda search_node target={vref/4}
xdl inl innl dl search_drive
xdh inh innh dh search_drive
xcl inl innl vrefn vrefp latch ql qln vdda vssa comparator
xch inh innh vrefp vrefn latch qh qhn vdda vssa comparator
xl1 ql vdda vssa load_inv
xl2 qln vdda vssa load_inv
xl3 qh vdda vssa load_inv
xl4 qhn vdda vssa load_inv
.ends mdac_pair

xs1 q0 q1 latch window step vrefp vrefn vdd 0 mdac_pair
xs2 q2 q3 latch window step vrefp vrefn vdd 0 mdac_pair
xs3 q4 q5 latch window step vrefp vrefn vdd 0 mdac_pair
xs4 q6 q7 latch window step vrefp vrefn vdd 0 mdac_pair
xs5 q8 q9 latch window step vrefp vrefn vdd 0 mdac_pair
xs6 q10 q11 latch window step vrefp vrefn vdd 0 mdac_pair

.csparam tstop={cycles*cycle}
.csparam reach={2*step0*(1-pow(2, -cycles))}
.csparam vrefc={vref}

.control
set num_threads=1
save xs1.dl xs1.dh xs2.dl xs2.dh xs3.dl xs3.dh xs4.dl xs4.dh xs5.dl xs5.dh xs6.dl xs6.dh
tran 0.25n $&tstop 0 0.25n
* results go to the const plot, so that they print without the transient's time scale
set result = $curplot
setplot const
let last = length({$result}.time) - 1
let threshold = vector(12)*0
let threshold[0] = {$result}.xs1.dl[last]
let threshold[1] = {$result}.xs1.dh[last]
let threshold[2] = {$result}.xs2.dl[last]
let threshold[3] = {$result}.xs2.dh[last]
let threshold[4] = {$result}.xs3.dl[last]
let threshold[5] = {$result}.xs3.dh[last]
let threshold[6] = {$result}.xs4.dl[last]
let threshold[7] = {$result}.xs4.dh[last]
let threshold[8] = {$result}.xs5.dl[last]
let threshold[9] = {$result}.xs5.dh[last]
let threshold[10] = {$result}.xs6.dl[last]
let threshold[11] = {$result}.xs6.dh[last]
let target = vector(12)*0
let target[0] = -vrefc/4
let target[1] = vrefc/4
let target[2] = -vrefc/4
let target[3] = vrefc/4
let target[4] = -vrefc/4
let target[5] = vrefc/4
let target[6] = -vrefc/4
let target[7] = vrefc/4
let target[8] = -vrefc/4
let target[9] = vrefc/4
let target[10] = -vrefc/4
let target[11] = vrefc/4

* a search that ran into the end of its reach found no threshold
let at_end = abs(threshold - target) gt 0.95*reach
let bad_ends = 12*mean(at_end)
print bad_ends
let threshold_mv = threshold*1000
let error_mv = (threshold - target)*1000
print threshold_mv error_mv
.endc
.end
