model flash seeds: the three flash comparators, each searched alone from an ideal 500 ohm source

* flash_comparator comes from the cell netlist that polstep/thresholds.py places ahead of
* this deck. These isolated thresholds only seed the model's narrow searches in the
* converter deck benches/flash.sp, where MDAC6 drives the flash and its kick moves them.
* The searches are those of thresholds.sp: 11 cycles from the target, +-Vref/4 of reach.
.param vcmv=0.6 vref=0.3 step0={vref/8} cycle=10n cycles=11
.csparam supply={vdd}

* supplies and references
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

* update window and step
vwin window 0 pulse(0 1 6.5n 0.1n 0.1n 0.8n {cycle})
bstep step 0 v={step0*pow(2, -floor(time/cycle))}

.subckt search_drive p n d
bp ps 0 v={vcmv+v(d)/2}
bn ns 0 v={vcmv-v(d)/2}
rp ps p 500
rn ns n 500
.ends search_drive

.subckt search_node d q window step vdda target=0
vtarget t 0 {target}
rhold d t 1e12
cd d 0 1p
bupdate 0 d i={1p/0.9n*v(step)*v(window)*(1-2*0.5*(1+tanh(50*(v(q)-v(vdda)/2))))}
.ends search_node

.subckt load_inv a vdda vssa
cw a vssa 7f
.ends load_inv

* flash comparators at -Vref/2, 0 and +Vref/2, wired as in the flash
xn0 d0 q0 window step vdd search_node target={-vref/2}
xn1 d1 q1 window step vdd search_node target=0
xn2 d2 q2 window step vdd search_node target={vref/2}
xd0 in0 inn0 d0 search_drive
xd1 in1 inn1 d1 search_drive
xd2 in2 inn2 d2 search_drive
xf0 in0 inn0 vrefn vrefp latch q0 q0n vdd 0 flash_comparator
xf1 in1 inn1 vrefp vrefp latch q1 q1n vdd 0 flash_comparator
xf2 in2 inn2 vrefp vrefn latch q2 q2n vdd 0 flash_comparator
xl0 q0 vdd 0 load_inv
xl1 q0n vdd 0 load_inv
xl2 q1 vdd 0 load_inv
xl3 q1n vdd 0 load_inv
xl4 q2 vdd 0 load_inv
xl5 q2n vdd 0 load_inv

.csparam tstop={cycles*cycle}
.csparam reach={2*step0*(1-pow(2, -cycles))}
.csparam vrefc={vref}

.control
set num_threads=1
save d0 d1 d2
tran 0.25n $&tstop 0 0.25n
set result = $curplot
setplot const
let last = length({$result}.time) - 1
let threshold = vector(3)*0
let threshold[0] = {$result}.d0[last]
let threshold[1] = {$result}.d1[last]
let threshold[2] = {$result}.d2[last]
let target = vector(3)*0
let target[0] = -vrefc/2
let target[1] = 0
let target[2] = vrefc/2

* a search that ran into the end of its reach found no threshold
let at_end = abs(threshold - target) gt 0.95*reach
let bad_ends = 3*mean(at_end)
print bad_ends
let threshold_mv = threshold*1000
let error_mv = (threshold - target)*1000
print threshold_mv error_mv
.endc
.end
