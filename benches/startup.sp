startup: bias generator released from power-down with seven OTAs in their sampling loops as load
.include ../spice/tgate.sp
.include ../spice/ota.sp
.include ../spice/bias.sp

.param period=500n

* supply, with the bias on its own ammeter
vsup vdd 0 {vdd}
vibias vdd vddb 0

* pd high for 0.5 us, then released with a 1 ns edge through 100 ohm. pdb comes from an
* inverter as in the top level
vpd pd_s 0 pwl(0 {vdd} 500n {vdd} 501n 0)
rpd pd_s pd 100
xpdb pdb pd vdd 0 sg13g2_inv_1

xbias pd pdb vbn vbnc vbp vbpc vcmref vcm vddb 0 bias

* vcm through 50 ohm with the board's 1 nF
vcm vcm_s 0 0.6
rcm vcm_s vcm 50
ccm vcm 0 1n

* CMFB preset held and both phase sets open, as in the first cycles after release
vpre preset_s 0 {vdd}
vpreb presetb_s 0 0
vphl phl_s 0 0
vphh phh_s 0 {vdd}
rpre preset_s preset 100
rpreb presetb_s presetb 100
rphl phl_s phl 100
rphh phh_s phh 100

* early phases from the first clock cycle after release, 1 ns edges through 100 ohm
vp1e p1e_s 0 pulse(0 {vdd} 603n 1n 1n 236n {period})
vp1eb p1eb_s 0 pulse({vdd} 0 603n 1n 1n 236n {period})
vp2e p2e_s 0 pulse(0 {vdd} 853n 1n 1n 236n {period})
vp2eb p2eb_s 0 pulse({vdd} 0 853n 1n 1n 236n {period})
rp1e p1e_s p1e 100
rp1eb p1eb_s p1eb 100
rp2e p2e_s p2e 100
rp2eb p2eb_s p2eb 100

* one stage as the bias sees it: the top plates switched onto the OTA's own outputs in the
* sampling phase, so that it settles in unity feedback, and the next stage's capacitors on
* its outputs
.subckt stage en enb vbn vbnc vbp vbpc vcmref vcm phl phh preset presetb vdda vssa
xstp tp outn en enb vdda vssa tgate wn=1u wp=2u
xstn tn outp en enb vdda vssa tgate wn=1u wp=2u
ctp tp vssa 400f
ctn tn vssa 400f
xota tp tn outp outn vbn vbnc vbp vbpc vcmref vcm phl phh phl phh preset presetb vdda vssa ota
cop outp vssa 450f
con outn vssa 450f
.ends stage

* SHA and the even MDACs sample in p1, the odd MDACs in p2
xsha p1e p1eb vbn vbnc vbp vbpc vcmref vcm phl phh preset presetb vdd 0 stage
xm1 p2e p2eb vbn vbnc vbp vbpc vcmref vcm phl phh preset presetb vdd 0 stage
xm2 p1e p1eb vbn vbnc vbp vbpc vcmref vcm phl phh preset presetb vdd 0 stage
xm3 p2e p2eb vbn vbnc vbp vbpc vcmref vcm phl phh preset presetb vdd 0 stage
xm4 p1e p1eb vbn vbnc vbp vbpc vcmref vcm phl phh preset presetb vdd 0 stage
xm5 p2e p2eb vbn vbnc vbp vbpc vcmref vcm phl phh preset presetb vdd 0 stage
xm6 p1e p1eb vbn vbnc vbp vbpc vcmref vcm phl phh preset presetb vdd 0 stage

* reference units as the OTAs hold them: each source under its cascode, drains at vcm, and a
* tail unit under an input device on vcm
xprn prn vbnc prns 0 sg13_lv_nmos w=20u l=2u ng=4
xprns prns vbn 0 0 sg13_lv_nmos w=4u l=2u ng=2
xprp prp vbpc prps vdd sg13_lv_pmos w=32u l=0.25u ng=8
xprps prps vbp vdd vdd sg13_lv_pmos w=64u l=1u ng=16
xpri prt vcm prtt 0 sg13_lv_nmos w=15u l=0.5u ng=3
xprt prtt vcmref 0 0 sg13_lv_nmos w=2u l=1u
vprn prn 0 0.6
vprp prp 0 0.6
vprt prt 0 0.7

.control
set num_threads=1
save vbn vbp vbnc vbpc vcmref vibias#branch vprn#branch vprp#branch vprt#branch
tran 1n 3u 0 2n

let ibias = vibias#branch
let iref_n = -vprn#branch
let iref_p = vprp#branch
let iref_t = -vprt#branch

* power-down current over the last 0.2 us before release
meas tran idd_pd avg ibias from=300n to=500n
let idd_pd_na = idd_pd*1e9
print idd_pd_na

* final values, averaged over the last clock period because of the switching kicks
meas tran active avg ibias from=2.5u to=3u
meas tran iref_fin_n avg iref_n from=2.5u to=3u
meas tran iref_fin_p avg iref_p from=2.5u to=3u
meas tran iref_fin_t avg iref_t from=2.5u to=3u
meas tran vbn_v avg vbn from=2.5u to=3u
meas tran vbp_v avg vbp from=2.5u to=3u
meas tran vbnc_v avg vbnc from=2.5u to=3u
meas tran vbpc_v avg vbpc from=2.5u to=3u
meas tran vcmref_v avg vcmref from=2.5u to=3u
let active_ua = active*1e6
let ref_n_ua = iref_fin_n*1e6
let ref_p_ua = iref_fin_p*1e6
let ref_t_ua = iref_fin_t*1e6
print active_ua ref_n_ua ref_p_ua ref_t_ua
print vbn_v vbp_v vbnc_v vbpc_v vcmref_v

* settling of each output, as the last time it is outside its band. vbn and vbp are judged
* by the unit currents they set (5 %), the cascode gates within 5 mV, and vcmref within 2 mV
* because its error at the end of the preset passes almost whole to the output CM. pd is
* high until 0.5 us, so no time is before the release
let off_n = abs(iref_n - iref_fin_n) gt 0.05*iref_fin_n
let off_p = abs(iref_p - iref_fin_p) gt 0.05*iref_fin_p
let off_nc = abs(vbnc - vbnc_v) gt 5e-3
let off_pc = abs(vbpc - vbpc_v) gt 5e-3
let off_cr = abs(vcmref - vcmref_v) gt 2e-3
let vbn_us = (vecmax(off_n*time) - 500n)*1e6
let vbp_us = (vecmax(off_p*time) - 500n)*1e6
let vbnc_us = (vecmax(off_nc*time) - 500n)*1e6
let vbpc_us = (vecmax(off_pc*time) - 500n)*1e6
let vcmref_us = (vecmax(off_cr*time) - 500n)*1e6
print vbn_us vbp_us vbnc_us vbpc_us vcmref_us

* bias start-up: the last of them
let start_us = vbn_us
if vbp_us > start_us
  let start_us = vbp_us
end
if vbnc_us > start_us
  let start_us = vbnc_us
end
if vbpc_us > start_us
  let start_us = vbpc_us
end
if vcmref_us > start_us
  let start_us = vcmref_us
end
print start_us

* the tail unit, on vcmref, within 5 %
let off_t = abs(iref_t - iref_fin_t) gt 0.05*iref_fin_t
let start_tail_us = (vecmax(off_t*time) - 500n)*1e6
print start_tail_us

* largest vcmref kick over the last clock period
let vcmref_dev = abs(vcmref - vcmref_v)
meas tran vcmref_kick max vcmref_dev from=2.5u to=3u
let vcmref_kick_mv = vcmref_kick*1e3
print vcmref_kick_mv
.endc
.end
