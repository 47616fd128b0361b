comparator thresholds: each variant searches its own threshold around its target
.include ../spice/comparator.sp
.include ../spice/flash_comparator.sp

* Each variant runs a successive-approximation search in the circuit. Its input starts on
* the target and, after every decision, steps toward the threshold by a step that halves
* each cycle: 40 mV, 20 mV and so on, so the search reaches +-80 mV around the target and
* the last of 13 decisions brackets the threshold within 0.02 mV.
.param vref=0.3 vcmv=0.6 step0=40m cycle=20n cycles=13 tfirst=20n
.param tstop={tfirst+cycles*cycle}

* supplies, and references through a 50 ohm driver with the board's 1 nF decoupling
* Without the decoupling the flash comparators' reference gates kicked vrefp and vrefn at
* every latch edge and pulled each threshold 9 to 16 mV toward zero.
vsup vdd 0 {vdd}
vrp vrefp_s 0 0.75
vrn vrefn_s 0 0.45
rrp vrefp_s vrefp 50
rrn vrefn_s vrefn 50
crp vrefp 0 1n
crn vrefn 0 1n

* latch clock, 0.5 ns edges through 100 ohm, 6 ns high
* Both clocks give one decision ahead of the search, which the post skips: after the long
* reset of the operating point the first decision of a flash comparator fell 0.1 to
* 0.15 mV from the later ones (tt_1v20_27, one mismatch sample).
vlat latch_s 0 pulse(0 {vdd} {tfirst-cycle} 0.5n 0.5n 6n {cycle})
rlat latch_s latch 100

* A decision is read 5 ns after the latch crosses half supply, 0.265 ns into its edge, so a
* slower decision counts as not taken. The update window is centred on that instant and
* holds 30 ps of area. A wider one moved the input only part of a step for a decision that
* came during it, and such partial steps can stall the search short of its resolution.
vwin window 0 pulse(0 1 {tfirst+5.265n-0.02n} 0.01n 0.01n 0.02n {cycle})
bstep step 0 v={step0*pow(2, -floor((time-tfirst)/cycle))*(time > tfirst)}

* flash clock: 14 ns high, read 12 ns after the edge
* In the converter the flash latches once a period and the logic takes its outputs about
* 240 ns later. Within 0.2 mV of the threshold its large latch takes about 5 ns to decide,
* and at 5 ns those decisions were read half made. Both clocks rise together: with the
* flash on a 20 ns cycle and the MDAC comparators on 10 ns, one MDAC comparator's search
* stopped at a 0.12 mV bracket (tt_1v20_27, one mismatch sample), and on the shared cycle
* all 30 samples converged.
vlatf latchf_s 0 pulse(0 {vdd} {tfirst-cycle} 0.5n 0.5n 14n {cycle})
rlatf latchf_s latchf 100
vwinf windowf 0 pulse(0 1 {tfirst+12.265n-0.02n} 0.01n 0.01n 0.02n {cycle})

* The search node holds the input relative to the target on 1 pF, which the window charges
* by one step, down after a 1 and up after a 0. The 1 Tohm only gives the operating point
* a value.
.subckt search_node d q window step vdda
rhold d 0 1e12
cd d 0 1p
bupdate 0 d i={1p/30p*v(step)*v(window)*(1-2*0.5*(1+tanh(50*(v(q)-v(vdda)/2))))}
.ends search_node

* input pair vcm +- (target + d)/2 through 500 ohm
.subckt search_drive p n d target=0
bp ps 0 v={vcmv+(target+v(d))/2}
bn ns 0 v={vcmv-(target+v(d))/2}
rp ps p 500
rn ns n 500
.ends search_drive

xsqp dqp qqp window step vdd search_node
xsqn dqn qqn window step vdd search_node
xshp dhp qhp windowf step vdd search_node
xshn dhn qhn windowf step vdd search_node
xsz dz qz windowf step vdd search_node

xdqp inqp innqp dqp search_drive target={vref/4}
xdqn inqn innqn dqn search_drive target={-vref/4}
xdhp inhp innhp dhp search_drive target={vref/2}
xdhn inhn innhn dhn search_drive target={-vref/2}
xdz inz innz dz search_drive target=0

* variants
xqp inqp innqp vrefp vrefn latch qqp qqpn vdd 0 comparator
xqn inqn innqn vrefn vrefp latch qqn qqnn vdd 0 comparator
xhp inhp innhp vrefp vrefn latchf qhp qhpn vdd 0 flash_comparator
xhn inhn innhn vrefn vrefp latchf qhn qhnn vdd 0 flash_comparator
xz inz innz vrefp vrefp latchf qz qzn vdd 0 flash_comparator

* next stage: one inverter and a wire on each output
.subckt load_inv a vdda vssa
xn y a vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xp y a vdda vdda sg13_lv_pmos w=1u l=0.13u
cw a vssa 5f
.ends load_inv
xl1 qqp vdd 0 load_inv
xl2 qqpn vdd 0 load_inv
xl3 qqn vdd 0 load_inv
xl4 qqnn vdd 0 load_inv
xl5 qhp vdd 0 load_inv
xl6 qhpn vdd 0 load_inv
xl7 qhn vdd 0 load_inv
xl8 qhnn vdd 0 load_inv
xl9 qz vdd 0 load_inv
xl10 qzn vdd 0 load_inv

.csparam tstop={tstop}
.csparam tfirst={tfirst}

.control
set num_threads=1
save latch latchf dqp dqn dhp dhn dz qqp qqn qhp qhn qz vsup#branch
tran 0.1n $&tstop 0 0.2n
* supply current, averaged over time across the latch cycles
let isup = -vsup#branch*1e6
meas tran supply_ua avg isup from=$&tfirst to=$&tstop
let d_quarter_p = dqp
let d_quarter_n = dqn
let d_half_p = dhp
let d_half_n = dhn
let d_zero = dz
let q_quarter_p = qqp
let q_quarter_n = qqn
let q_half_p = qhp
let q_half_n = qhn
let q_zero = qz
set wr_singlescale
set wr_vecnames
let search_start_ns = $&tfirst*1e9
print search_start_ns
wrdata comparator.dat latch latchf d_quarter_p d_quarter_n d_half_p d_half_n d_zero
+ q_quarter_p q_quarter_n q_half_p q_half_n q_zero
.endc
.end
