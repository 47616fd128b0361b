logic_cells: synthesised correction logic in power-down, wake-up and a static code
.include ../build/logic/polstep_dec.sp

.param period=500n

* Every node gets 1 pA/V to ground. Without it the solver crawled at ss_1v14_m40, where
* the cells' internal nodes see only femtoamperes, and stopped on a clock edge there
* ("timestep too small"). It adds about 1.5 nA to idd_pd at that corner and 0.2 % at
* ff_1v26_85.
.option rshunt=1e12
* With the switched datapath rail the step stopped on a clock edge at tt_1v20_27 and
* ff_1v26_m40 (timestep too small at clk). Tighter charge and current tolerances carry it.
.option abstol=1e-13 chgtol=1e-16

vdd vddd 0 {vdd}
vss vssd 0 0

* clock from 0.5 us; pd falls 1 ns before the rising edge at 2.0 us, which must still be e1
vclk clk_s 0 pulse(0 {vdd} {period-0.5n} 1n 1n {period/2-1n} {period})
rclk clk_s clk 100
vpd pd_s 0 pwl(0 {vdd} 1.9985u {vdd} 1.9995u 0)
rpd pd_s pd 100

* input wire loads from the pins to the logic
cclk clk 0 10f
cpd pd 0 10f

* decisions d = 2 1 0 2 0 1 and flash 1, so the code is 179
vhigh high 0 {vdd}
vlow low 0 0
rsb0 high stage_bits_0 1k
rsb1 high stage_bits_1 1k
rsb2 high stage_bits_2 1k
rsb3 low stage_bits_3 1k
rsb4 low stage_bits_4 1k
rsb5 low stage_bits_5 1k
rsb6 high stage_bits_6 1k
rsb7 high stage_bits_7 1k
rsb8 low stage_bits_8 1k
rsb9 low stage_bits_9 1k
rsb10 high stage_bits_10 1k
rsb11 low stage_bits_11 1k
rfb0 high flash_bits_0 1k
rfb1 low flash_bits_1 1k
rfb2 low flash_bits_2 1k

xdec clk pd stage_bits_0 stage_bits_1 stage_bits_2 stage_bits_3 stage_bits_4 stage_bits_5
+ stage_bits_6 stage_bits_7 stage_bits_8 stage_bits_9 stage_bits_10 stage_bits_11
+ flash_bits_0 flash_bits_1 flash_bits_2 code_core_0 code_core_1 code_core_2 code_core_3
+ code_core_4 code_core_5 code_core_6 code_core_7 ready preset_logic vddd vssd vdds polstep_dec

* switched supply and output clamps, as the top level places them
xhead vdds pd vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2
xcdds vdds vssd cap_cmim w=25.8u l=25.8u
xdis vdds pd vssd vssd sg13_lv_nmos w=1u l=0.13u
xpdb pdb pd vddd vssd sg13g2_inv_1
xiso0 code_0 code_core_0 pdb vddd vssd sg13g2_and2_1
xiso1 code_1 code_core_1 pdb vddd vssd sg13g2_and2_1
xiso2 code_2 code_core_2 pdb vddd vssd sg13g2_and2_1
xiso3 code_3 code_core_3 pdb vddd vssd sg13g2_and2_1
xiso4 code_4 code_core_4 pdb vddd vssd sg13g2_and2_1
xiso5 code_5 code_core_5 pdb vddd vssd sg13g2_and2_1
xiso6 code_6 code_core_6 pdb vddd vssd sg13g2_and2_1
xiso7 code_7 code_core_7 pdb vddd vssd sg13g2_and2_1
xpreset preset preset_logic pd vddd vssd sg13g2_or2_2

* output wire loads
cc0 code_0 0 10f
cc1 code_1 0 10f
cc2 code_2 0 10f
cc3 code_3 0 10f
cc4 code_4 0 10f
cc5 code_5 0 10f
cc6 code_6 0 10f
cc7 code_7 0 10f
cready ready 0 50f
cpreset preset 0 100f

* sparse solver: 0.81 times the run time at tt_1v20_27 with the same code and periods (no
* .noise in this deck)
.option klu
.control
set num_threads=1
save clk pd ready preset code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 vddd vdd#branch
tran 5n 6.7u

* power-down current over 1.2 us, clock running
let idd = -vdd#branch
meas tran idd_pd avg idd from=0.55u to=1.75u
let idd_pd_na = idd_pd * 1e9
meas tran ready_pd_v max v(ready) from=0.1u to=1.95u
meas tran preset_pd_v min v(preset) from=0.1u to=1.95u

* wake-up
* Each time is the first sample at which its condition holds, 1 s when it never does, so
* a missing edge gives a huge count and no measure can fail. e1 is the first sample
* interval in which clk rises with pd low.
let half = vecmax(v(vddd)) / 2
let released = v(pd) lt half
let clk_high = v(clk) gt half
let ready_high = v(ready) gt half
let preset_low = v(preset) lt half
let n = length(time)
let clk_rises = clk_high[1,n-1] * (1 - clk_high[0,n-2]) * released[1,n-1]
let t_e1 = vecmin(time[1,n-1] + 1 - clk_rises)
let t_ready = vecmin(time + 1 - ready_high * released)
let t_preset = vecmin(time + 1 - preset_low * released)
let ready_periods = floor((t_ready - t_e1) / 500n + 0.25)
let preset_periods = floor((t_preset - t_e1) / 500n + 0.25)

* static code 0.4 us after ready
meas tran c0 find v(code_0) at=6.4u
meas tran c1 find v(code_1) at=6.4u
meas tran c2 find v(code_2) at=6.4u
meas tran c3 find v(code_3) at=6.4u
meas tran c4 find v(code_4) at=6.4u
meas tran c5 find v(code_5) at=6.4u
meas tran c6 find v(code_6) at=6.4u
meas tran c7 find v(code_7) at=6.4u
let code_low = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half) + 8 * (c3 gt half)
let code_high = (c4 gt half) + 2 * (c5 gt half) + 4 * (c6 gt half) + 8 * (c7 gt half)
let code = code_low + 16 * code_high
let code_error = abs(code - 179)

echo "idd_pd_na = $&idd_pd_na"
echo "ready_pd_v = $&ready_pd_v"
echo "preset_pd_v = $&preset_pd_v"
echo "ready_periods = $&ready_periods"
echo "preset_periods = $&preset_periods"
echo "code = $&code"
echo "code_error = $&code_error"
.endc

.end
