comparator thresholds: each variant on a slow ramp around its own target
.include ../spice/comparator.sp
.include ../spice/flash_comparator.sp

* The ramp spans +-Vref/4 around each target, which holds a sample far beyond 3 sigma, in
* 0.5 mV steps. Each decision is read 5 ns after the latch rises, so a decision slower than
* that reads as not taken.
.param vref=0.3 span=0.075 tramp=3u tlatch=10n
.param vcmv=0.6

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
vlat latch_s 0 pulse(0 {vdd} 20n 0.5n 0.5n 6n {tlatch})
rlat latch_s latch 100

* the ramp that every variant sees relative to its own target
vind vind 0 pwl(0 {-span} {tramp} {span})

* one input pair for each variant: vcm +- (vind + target)/2, through 500 ohm
.subckt ramp_drive p n target=0
vp ps 0 pwl(0 {vcmv+(target-span)/2} {tramp} {vcmv+(target+span)/2})
vn ns 0 pwl(0 {vcmv-(target-span)/2} {tramp} {vcmv-(target+span)/2})
rp ps p 500
rn ns n 500
.ends ramp_drive

xdqp inqp innqp ramp_drive target={vref/4}
xdqn inqn innqn ramp_drive target={-vref/4}
xdhp inhp innhp ramp_drive target={vref/2}
xdhn inhn innhn ramp_drive target={-vref/2}
xdz inz innz ramp_drive target=0

* variants
xqp inqp innqp vrefp vrefn latch qqp qqpn vdd 0 comparator
xqn inqn innqn vrefn vrefp latch qqn qqnn vdd 0 comparator
xhp inhp innhp vrefp vrefn latch qhp qhpn vdd 0 flash_comparator
xhn inhn innhn vrefn vrefp latch qhn qhnn vdd 0 flash_comparator
xz inz innz vrefp vrefp latch qz qzn vdd 0 flash_comparator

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

.control
set num_threads=1
save vind latch qqp qqn qhp qhn qz vsup#branch
tran 0.1n 3u 0 0.2n
let i_avg = mean(vsup#branch)
let supply_ua = -i_avg*1e6
print supply_ua
let q_quarter_p = qqp
let q_quarter_n = qqn
let q_half_p = qhp
let q_half_n = qhn
let q_zero = qz
set wr_singlescale
set wr_vecnames
wrdata comparator.dat vind latch q_quarter_p q_quarter_n q_half_p q_half_n q_zero
.endc
.end
