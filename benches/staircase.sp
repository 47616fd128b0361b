staircase: whole ADC from power-down, 32 levels one per clock after ready
.include ../spice/tgate.sp
.include ../spice/comparator.sp
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ../spice/clkgen.sp
.include ../spice/sha.sp
.include ../spice/mdac.sp
.include ../spice/flash_comparator.sp
.include ../spice/flash.sp
.include ../spice/polstep.sp
.include dec_cosim.sp

* levels: staircase length (4 for a wake-up run); pd_lead: pd falls this long before the
* rising clk edge at 600 ns (negative: after it)
.param levels=32 pd_lead=2n
.param period=500n vref=0.3 lsb={2*vref/256}
.param tstart=2100n
.csparam tstop={4800n+levels*period}
.csparam nlevels={levels}
.csparam period_cs={period}

* supply through its pin resistance
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5

* references: 50 ohm driver with the board's 1 nF decoupling at each pin
vrp vrefp_s 0 0.75
vrn vrefn_s 0 0.45
vcm vcm_s 0 0.6
rrp vrefp_s vrefp 50
rrn vrefn_s vrefn 50
rcm vcm_s vcm 50
crp vrefp 0 1n
crn vrefn 0 1n
ccm vcm 0 1n

* clock and pd, 1 ns edges through 100 ohm
* pd falls just ahead of a rising edge, which leaves the analog part the least time to
* settle before the first sample that ready vouches for
vclk clk_s 0 pulse(0 {vdd} 100n 1n 1n 249n {period})
rclk clk_s clk 100
vpd pd_s 0 pwl(0 {vdd} {600n-pd_lead-0.5n} {vdd} {600n-pd_lead+0.5n} 0)
rpd pd_s pd 100

* breakpoints around every clk edge, 0.1 ns apart over its first 2 ns and 1 ns apart from
* 3 to 18 ns after it
* Each phase starts one gap RC delay after its clk edge, and nothing marks that instant. A
* step that has grown to a few tenths of a nanosecond when it meets a phase start or the
* clock's own edge fails, and no shorter retry converges, probably because the OSDI
* devices (PSP, r3_cmc) restart from the failed attempt rather than from a predicted
* point. After each breakpoint ngspice starts again with a tenth of the interval to the
* next, so these hold the step short there, and xtrtol 7 with a 5 ns maximum step apply in
* the quiet rest of each half period.
vedge0 edge0 0 pulse(0 1 {100n} 0.1n 0.1n 0.1n {period/2})
vedge1 edge1 0 pulse(0 1 {100n+0.4n} 0.1n 0.1n 0.1n {period/2})
vedge2 edge2 0 pulse(0 1 {100n+0.8n} 0.1n 0.1n 0.1n {period/2})
vedge3 edge3 0 pulse(0 1 {100n+1.2n} 0.1n 0.1n 0.1n {period/2})
vedge4 edge4 0 pulse(0 1 {100n+1.6n} 0.1n 0.1n 0.1n {period/2})
vgrid0 grid0 0 pulse(0 1 {100n+3n} 1n 1n 1n {period/2})
vgrid1 grid1 0 pulse(0 1 {100n+7n} 1n 1n 1n {period/2})
vgrid2 grid2 0 pulse(0 1 {100n+11n} 1n 1n 1n {period/2})
vgrid3 grid3 0 pulse(0 1 {100n+15n} 1n 1n 1n {period/2})

* input: level j (centre of code 4 + 8 j) for the cycle that starts at tstart + j period,
* changed in the middle of the previous hold phase, through 100 ohm and a 10 pF
* anti-alias capacitor per side
bvd vd 0 v={(4.5+8*min(max(floor((time-tstart+125n)/period),0),levels-1))*lsb-vref}
bip vinp_s 0 v={0.6+v(vd)/2}
bin vinn_s 0 v={0.6-v(vd)/2}
rip vinp_s vinp 100
rin vinn_s vinn 100
cip vinp 0 10p
cin vinn 0 10p

xadc vinp vinn vrefp vrefn vcm clk pd
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 ready vdd 0 vdd 0 polstep

* output load: one gate input and a wire per pin
ccd0 code_0 0 20f
ccd1 code_1 0 20f
ccd2 code_2 0 20f
ccd3 code_3 0 20f
ccd4 code_4 0 20f
ccd5 code_5 0 20f
ccd6 code_6 0 20f
ccd7 code_7 0 20f
crdy ready 0 20f

* no .noise in this deck, so the sparse solver is safe here
.option klu

.control
set num_threads=1
* The d_cosim bridges force trtol to 1, and xtrtol sets it back to 7. The maximum step
* is 5 ns, so the step grows between the clk edges' bursts.
set xtrtol=7
save vdd_s clk pd ready code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 vd vsup#branch
+ xadc.s0p xadc.s0n xadc.s1p xadc.s1n xadc.s2p xadc.s2n xadc.s3p xadc.s3n
+ xadc.s4p xadc.s4n xadc.s5p xadc.s5n xadc.s6p xadc.s6n
tran 1n $&tstop 0 5n

* output common mode of every OTA for the first sample that ready vouches for
* ready rises on e1 + 8 periods, so that sample is taken at the falling clk edge
* e1 + 3.5 periods. The SHA and even stages are read 5 ns before the end of the p2 that
* follows it, odd stages 5 ns before the end of the next p1, one half period per stage.
* e1 is the first sample after a rising clk crossing with pd low, and 1 s when there is
* none, which puts every read past the end and prints no figure.
let half = vdd_s[0]/2
let released = pd lt half
let clk_high = clk gt half
let n = length(time)
let clk_rises = clk_high[1,n-1] * (1 - clk_high[0,n-2]) * released[1,n-1]
let t_e1 = vecmin(time[1,n-1] + 1 - clk_rises)
let t_read = vector(7)*period_cs/2 + t_e1 + 4*period_cs - 5n
let cm_sha = (xadc.s0p + xadc.s0n)/2
let cm_m1 = (xadc.s1p + xadc.s1n)/2
let cm_m2 = (xadc.s2p + xadc.s2n)/2
let cm_m3 = (xadc.s3p + xadc.s3n)/2
let cm_m4 = (xadc.s4p + xadc.s4n)/2
let cm_m5 = (xadc.s5p + xadc.s5n)/2
let cm_m6 = (xadc.s6p + xadc.s6n)/2
if t_read[6] lt time[n-1]
let t_sha = t_read[0]
let t_m1 = t_read[1]
let t_m2 = t_read[2]
let t_m3 = t_read[3]
let t_m4 = t_read[4]
let t_m5 = t_read[5]
let t_m6 = t_read[6]
meas tran cm_sha_at find cm_sha at=$&t_sha
meas tran cm_m1_at find cm_m1 at=$&t_m1
meas tran cm_m2_at find cm_m2 at=$&t_m2
meas tran cm_m3_at find cm_m3 at=$&t_m3
meas tran cm_m4_at find cm_m4 at=$&t_m4
meas tran cm_m5_at find cm_m5 at=$&t_m5
meas tran cm_m6_at find cm_m6 at=$&t_m6
let cms = vector(7)
let cms[0] = cm_sha_at
let cms[1] = cm_m1_at
let cms[2] = cm_m2_at
let cms[3] = cm_m3_at
let cms[4] = cm_m4_at
let cms[5] = cm_m5_at
let cms[6] = cm_m6_at
let cm_error_mv = vecmax(abs(cms-0.6))*1000
print cm_error_mv
else
echo "no rising clk edge after pd falls early enough to read the output common mode"
end
let supply_v = vdd_s[0]
print supply_v
echo "levels = $&nlevels"
let vin = vd
let idd = vsup#branch
set wr_singlescale
set wr_vecnames
wrdata staircase.dat clk pd ready code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 vin idd
.endc
.end
