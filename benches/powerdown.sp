powerdown: whole ADC held in power-down with the clock running, logic as routed standard cells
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
.include ../build/logic/polstep_dec_routed.sp

.param period=500n

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5

* references, input and vcm stay driven: the bench's own sources draw no supply current
vrp vrefp_s 0 0.75
vrn vrefn_s 0 0.45
vcm vcm_s 0 0.6
rrp vrefp_s vrefp 50
rrn vrefn_s vrefn 50
rcm vcm_s vcm 50
crp vrefp 0 1n
crn vrefn 0 1n
ccm vcm 0 1n
vip vinp_s 0 0.7
vin vinn_s 0 0.5
rip vinp_s vinp 100
rin vinn_s vinn 100
cip vinp 0 10p
cin vinn 0 10p

* clock running, pd high
vclk clk_s 0 pulse(0 {vdd} 100n 1n 1n 249n {period})
rclk clk_s clk 100
vpd pd_s 0 {vdd}
rpd pd_s pd 100

xadc vinp vinn vrefp vrefn vcm clk pd
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 ready vdd 0 vdd 0 polstep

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
set xtrtol=7
save vsup#branch ready
* The power-down state is the operating point, so two clock periods after a settling
* period give the static current with the clock's edges included. The 5 ns print step lets
* the step grow between clock edges, where nothing moves. At 10 ns the run at tt_1v20_27
* stopped on the clock edge at 1.1 us (timestep too small, trouble with node vdd).
tran 5n 1.7u
* idd is what the macro draws from its supply pins; the clock pin's input charge comes
* from the bench's clock source
let idd = -vsup#branch
meas tran idd_avg avg idd from=0.6u to=1.6u
meas tran ready_max max ready from=0.1u to=1.7u
let idd_ua = idd_avg*1e6
print idd_ua
print ready_max
.endc
.end
