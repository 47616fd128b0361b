loop: differential and CM loop phase margins of the OTA in the SHA and MDACs with real loads
.include ../spice/tgate.sp
.include ../spice/comparator.sp
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ../spice/flash.sp

* top-plate switches onto the OTA outputs, as drawn in the SHA and MDAC. In unity feedback
* they sit inside the loop with the top-plate capacitors: at ss_1v14_m40, 1u/2u leaves the
* sampling loops 40 to 43 deg, 4u/8u 57 (SHA) and 63 (MDAC), 8u/16u 62 (SHA)
.param top_wn=8u top_wp=16u

* SHA around its OTA, as in spice/sha.sp, with the loop broken at the OTA outputs: a series
* source (ap to voutp) and a current source into voutp on each side. While it tracks, the top
* plates sit on the OTA's own outputs, so the OTA is in unity feedback and stores its offset
.subckt sha_stage vinp vinn voutp voutn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ preset presetb vbn vbnc vbp vbpc vcmref vdda vssa step=0
xchp tn bp cap_cmim w=11.55u l=11.55u
xchn tp bn cap_cmim w=11.55u l=11.55u
cbpp bp vssa 10f
cbpn bn vssa 10f
xsip vinp bp p1 p1b vdda vssa tgate
xsin vinn bn p1 p1b vdda vssa tgate
xstp tn voutp p1e p1eb vdda vssa tgate wn={top_wn} wp={top_wp}
xstn tp voutn p1e p1eb vdda vssa tgate wn={top_wn} wp={top_wp}
xshp bp voutp p2 p2b vdda vssa tgate
xshn bn voutn p2 p2b vdda vssa tgate
xota tp tn ap an vbn vbnc vbp vbpc vcmref vcm p1 p1b p2 p2b preset presetb vdda vssa ota
vbrp ap voutp dc 0 pwl(0 0 3400n 0 3401n {step}) ac 0
vbrn an voutn dc 0 pwl(0 0 3400n 0 3401n {-step}) ac 0
ibrp 0 voutp dc 0 ac 0
ibrn 0 voutn dc 0 ac 0
cwtp tp vssa 5f
cwtn tn vssa 5f
cwop voutp vssa 10f
cwon voutn vssa 10f
.ends sha_stage

* MDAC around its OTA, as in spice/mdac.sp, broken the same way. The input is at zero, so the
* sub-ADC decides d = 0 and the short between the Cs bottom plates closes in the amplify
* phase: the DAC is wired in that state, and its other switches stay open
.subckt mdac_stage vinp vinn voutp voutn vrefp vrefn vcm ps psb pse pseb pa pab
+ preset presetb vbn vbnc vbp vbpc vcmref vdda vssa step=0
xcsp tn bsp cap_cmim w=11.55u l=11.55u
xcfp tn bfp cap_cmim w=11.55u l=11.55u
xcsn tp bsn cap_cmim w=11.55u l=11.55u
xcfn tp bfn cap_cmim w=11.55u l=11.55u
cbsp bsp vssa 10f
cbfp bfp vssa 10f
cbsn bsn vssa 10f
cbfn bfn vssa 10f
xssp vinp bsp ps psb vdda vssa tgate
xsfp vinp bfp ps psb vdda vssa tgate
xssn vinn bsn ps psb vdda vssa tgate
xsfn vinn bfn ps psb vdda vssa tgate
xstp tn voutp pse pseb vdda vssa tgate wn={top_wn} wp={top_wp}
xstn tp voutn pse pseb vdda vssa tgate wn={top_wn} wp={top_wp}
xafp bfp voutp pa pab vdda vssa tgate
xafn bfn voutn pa pab vdda vssa tgate
xrup1 bsp vrefp vssa vdda vdda vssa tgate
xrup2 bsn vrefn vssa vdda vdda vssa tgate
xrdn1 bsp vrefn vssa vdda vdda vssa tgate
xrdn2 bsn vrefp vssa vdda vdda vssa tgate
xrmd bsp bsn pa pab vdda vssa tgate
xota tp tn ap an vbn vbnc vbp vbpc vcmref vcm ps psb pa pab preset presetb vdda vssa ota
vbrp ap voutp dc 0 pwl(0 0 3400n 0 3401n {step}) ac 0
vbrn an voutn dc 0 pwl(0 0 3400n 0 3401n {-step}) ac 0
ibrp 0 voutp dc 0 ac 0
ibrn 0 voutn dc 0 ac 0
cwtp tp vssa 5f
cwtn tn vssa 5f
cwop voutp vssa 10f
cwon voutn vssa 10f
.ends mdac_stage

* next MDAC while it samples: a whole stage in its unity-feedback phase, so that the top
* plates load the driving stage through their switches and the next OTA's own output, and
* its comparators in reset
.subckt mdac_sampling vinp vinn vcm vrefp vrefn ps psb pse pseb pa pab preset presetb
+ vbn vbnc vbp vbpc vcmref vdda vssa
xstage vinp vinn outp outn vrefp vrefn vcm ps psb pse pseb pa pab preset presetb
+ vbn vbnc vbp vbpc vcmref vdda vssa mdac_stage
cwop outp vssa 20f
cwon outn vssa 20f
xch vinp vinn vrefp vrefn vssa dh dhn vdda vssa comparator
xcl vinp vinn vrefn vrefp vssa dl dln vdda vssa comparator
.ends mdac_sampling

* next MDAC while it amplifies: open switches onto its capacitors, comparators holding
* the far side of each open switch is taken to vcm, which the next stage's plates are near
.subckt mdac_amplifying vinp vinn vcm vrefp vrefn vdda vssa
xssp vinp vcm vssa vdda vdda vssa tgate
xsfp vinp vcm vssa vdda vdda vssa tgate
xssn vinn vcm vssa vdda vdda vssa tgate
xsfn vinn vcm vssa vdda vdda vssa tgate
xch vinp vinn vrefp vrefn vdda dh dhn vdda vssa comparator
xcl vinp vinn vrefn vrefp vdda dl dln vdda vssa comparator
.ends mdac_amplifying

* supply and references through a real source impedance
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
vrp vrefp_s 0 0.75
vrn vrefn_s 0 0.45
vcms vcm_s 0 0.6
rrp vrefp_s vrefp 50
rrn vrefn_s vrefn 50
rcm vcm_s vcm 50
crp vrefp 0 1n
crn vrefn 0 1n
ccm vcm 0 1n

* bias awake from the start
vpdb pdb_s 0 {vdd}
rpdb pdb_s pdb 100
xbias 0 pdb vbn vbnc vbp vbpc vcmref vcm vdd 0 bias

* zero differential input, 100 ohm per side
vin vin_s 0 0.6
rinp vin_s vinp 100
rinn vin_s vinn 100

* CMFB preset for the first two cycles, as after power-down
vps preset_s 0 pwl(0 {vdd} 1002n {vdd} 1003n 0)
vpsb presetb_s 0 pwl(0 0 1002n 0 1003n {vdd})
rps preset_s preset 100
rpsb presetb_s presetb 100

* phases, 1 ns edges through 100 ohm, five clock cycles so that the CMFB refresh reaches its
* steady state, then the clock stops. Sequence a stops in p2 and sequence b, the same
* generator with the phases swapped, in p1: the configurations that the AC analysis holds
.subckt phases first firstb firste firsteb second secondb seconde secondeb vdd=1.2
vm first_s 0 pwl(0n {vdd} 250n {vdd} 251n 0 504n 0 505n {vdd} 750n {vdd} 751n 0 1004n 0 1005n {vdd}
+ 1250n {vdd} 1251n 0 1504n 0 1505n {vdd} 1750n {vdd} 1751n 0 2004n 0 2005n {vdd} 2250n {vdd} 2251n 0
+ 2504n 0 2505n {vdd} 2750n {vdd} 2751n 0)
vmb firstb_s 0 pwl(0n 0 250n 0 251n {vdd} 504n {vdd} 505n 0 750n 0 751n {vdd} 1004n {vdd} 1005n 0
+ 1250n 0 1251n {vdd} 1504n {vdd} 1505n 0 1750n 0 1751n {vdd} 2004n {vdd} 2005n 0 2250n 0 2251n {vdd}
+ 2504n {vdd} 2505n 0 2750n 0 2751n {vdd})
ve firste_s 0 pwl(0n {vdd} 247n {vdd} 248n 0 504n 0 505n {vdd} 747n {vdd} 748n 0 1004n 0 1005n {vdd}
+ 1247n {vdd} 1248n 0 1504n 0 1505n {vdd} 1747n {vdd} 1748n 0 2004n 0 2005n {vdd} 2247n {vdd} 2248n 0
+ 2504n 0 2505n {vdd} 2747n {vdd} 2748n 0)
veb firsteb_s 0 pwl(0n 0 247n 0 248n {vdd} 504n {vdd} 505n 0 747n 0 748n {vdd} 1004n {vdd} 1005n 0
+ 1247n 0 1248n {vdd} 1504n {vdd} 1505n 0 1747n 0 1748n {vdd} 2004n {vdd} 2005n 0 2247n 0 2248n {vdd}
+ 2504n {vdd} 2505n 0 2747n 0 2748n {vdd})
vs second_s 0 pwl(0n 0 254n 0 255n {vdd} 500n {vdd} 501n 0 754n 0 755n {vdd} 1000n {vdd} 1001n 0
+ 1254n 0 1255n {vdd} 1500n {vdd} 1501n 0 1754n 0 1755n {vdd} 2000n {vdd} 2001n 0 2254n 0 2255n {vdd}
+ 2500n {vdd} 2501n 0 2754n 0 2755n {vdd})
vsb secondb_s 0 pwl(0n {vdd} 254n {vdd} 255n 0 500n 0 501n {vdd} 754n {vdd} 755n 0 1000n 0 1001n {vdd}
+ 1254n {vdd} 1255n 0 1500n 0 1501n {vdd} 1754n {vdd} 1755n 0 2000n 0 2001n {vdd} 2254n {vdd} 2255n 0
+ 2500n 0 2501n {vdd} 2754n {vdd} 2755n 0)
vse seconde_s 0 pwl(0n 0 254n 0 255n {vdd} 497n {vdd} 498n 0 754n 0 755n {vdd} 997n {vdd} 998n 0
+ 1254n 0 1255n {vdd} 1497n {vdd} 1498n 0 1754n 0 1755n {vdd} 1997n {vdd} 1998n 0 2254n 0 2255n {vdd}
+ 2497n {vdd} 2498n 0 2754n 0 2755n {vdd})
vseb secondeb_s 0 pwl(0n {vdd} 254n {vdd} 255n 0 497n 0 498n {vdd} 754n {vdd} 755n 0 997n 0 998n {vdd}
+ 1254n {vdd} 1255n 0 1497n 0 1498n {vdd} 1754n {vdd} 1755n 0 1997n 0 1998n {vdd} 2254n {vdd} 2255n 0
+ 2497n 0 2498n {vdd} 2754n {vdd} 2755n 0)
rm first_s first 100
rmb firstb_s firstb 100
re firste_s firste 100
reb firsteb_s firsteb 100
rs second_s second 100
rsb secondb_s secondb 100
rse seconde_s seconde 100
rseb secondeb_s secondeb 100
.ends phases
xpa a1 a1b a1e a1eb a2 a2b a2e a2eb phases vdd={vdd}
xpb b2 b2b b2e b2eb b1 b1b b1e b1eb phases vdd={vdd}

* Configurations. Each measured stage gets a 2 mV step per side in series with its OTA
* outputs at 3400 ns, so that they answer with T / (1 + T), for the overshoot check

* SHA hold, MDAC1 sampling as its load
xsha vinp vinn xshap xshan vcm a1 a1b a1e a1eb a2 a2b a2e a2eb
+ preset presetb vbn vbnc vbp vbpc vcmref vdd 0 sha_stage step=2m
cws0p xshap 0 20f
cws0n xshan 0 20f
xshal xshap xshan vcm vrefp vrefn a2 a2b a2e a2eb a1 a1b preset presetb
+ vbn vbnc vbp vbpc vcmref vdd 0 mdac_sampling

* MDAC1 amplify, MDAC2 sampling as its load
xm1 vinp vinn xm1p xm1n vrefp vrefn vcm b2 b2b b2e b2eb b1 b1b
+ preset presetb vbn vbnc vbp vbpc vcmref vdd 0 mdac_stage step=2m
xm1l xm1p xm1n vcm vrefp vrefn b1 b1b b1e b1eb b2 b2b preset presetb
+ vbn vbnc vbp vbpc vcmref vdd 0 mdac_sampling

* MDAC6 amplify into the flash, which resets while MDAC6 amplifies
xm6 vinp vinn xm6p xm6n vrefp vrefn vcm a1 a1b a1e a1eb a2 a2b
+ preset presetb vbn vbnc vbp vbpc vcmref vdd 0 mdac_stage step=2m
xm6l xm6p xm6n vrefp vrefn a2eb f0 f1 f2 vdd 0 flash

* SHA tracking in unity feedback, MDAC1 amplifying as its load
xshat vinp vinn xshatp xshatn vcm b1 b1b b1e b1eb b2 b2b b2e b2eb
+ preset presetb vbn vbnc vbp vbpc vcmref vdd 0 sha_stage step=2m
cwt0p xshatp 0 20f
cwt0n xshatn 0 20f
xshatl xshatp xshatn vcm vrefp vrefn vdd 0 mdac_amplifying

* MDAC1 sampling in unity feedback, MDAC2 amplifying as its load
xm1s vinp vinn xm1sp xm1sn vrefp vrefn vcm a2 a2b a2e a2eb a1 a1b
+ preset presetb vbn vbnc vbp vbpc vcmref vdd 0 mdac_stage step=2m
xm1sl xm1sp xm1sn vcm vrefp vrefn vdd 0 mdac_amplifying

* MDAC6 sampling in unity feedback, the flash deciding on the last residue
xm6s vinp vinn xm6sp xm6sn vrefp vrefn vcm b1 b1b b1e b1eb b2 b2b
+ preset presetb vbn vbnc vbp vbpc vcmref vdd 0 mdac_stage step=2m
xm6sl xm6sp xm6sn vrefp vrefn b2eb g0 g1 g2 vdd 0 flash

* DC holds: every node that floats at DC goes through 1e10 H to a source that the control
* section sets to its value at the end of the transient. The series resistor is 10 Gohm for
* the transient and 1 mohm afterwards, so the hold carries no current worth the name while
* the circuit settles. At 1 Tohm the first operating point failed at ss_1v14_m40. With
* 1e8 H a hold resonated near 30 Hz with the SHA's 0.25 pF summing node and cut the CM loop
* gain at 100 Hz
.subckt hold node
vs node sense 0
rh sense coil 1e10
lh coil held 1e10
vh held 0 0.6
.ends hold
xhs1 xshap hold
xhs2 xshan hold
xhs3 xsha.tp hold
xhs4 xsha.tn hold
xhs5 xsha.xota.cmfb hold
xhs6 xshal.outp hold
xhs7 xshal.outn hold
xhs8 xshal.xstage.xota.cmfb hold
xh11 xm1p hold
xh12 xm1n hold
xh13 xm1.tp hold
xh14 xm1.tn hold
xh15 xm1.xota.cmfb hold
xh16 xm1.bsp hold
xh17 xm1.bsn hold
xh18 xm1l.outp hold
xh19 xm1l.outn hold
xh10 xm1l.xstage.xota.cmfb hold
xh61 xm6p hold
xh62 xm6n hold
xh63 xm6.tp hold
xh64 xm6.tn hold
xh65 xm6.xota.cmfb hold
xh66 xm6.bsp hold
xh67 xm6.bsn hold
xht1 xshatp hold
xht2 xshatn hold
xht3 xshat.xota.cmfb hold
xht4 xm1sp hold
xht5 xm1sn hold
xht6 xm1s.xota.cmfb hold
xht7 xm6sp hold
xht8 xm6sn hold
xht9 xm6s.xota.cmfb hold
* latches that evaluate in the final state, so that the operating point keeps the decisions
* of the transient and does not settle on a metastable point
xhl01 xshatl.xch.xa hold
xhl02 xshatl.xch.xb hold
xhl03 xshatl.xcl.xa hold
xhl04 xshatl.xcl.xb hold
xhl05 xm1sl.xch.xa hold
xhl06 xm1sl.xch.xb hold
xhl07 xm1sl.xcl.xa hold
xhl08 xm1sl.xcl.xb hold
xhl09 xm6sl.xc0.xa hold
xhl10 xm6sl.xc0.xb hold
xhl11 xm6sl.xc1.xa hold
xhl12 xm6sl.xc1.xb hold
xhl13 xm6sl.xc2.xa hold
xhl14 xm6sl.xc2.xb hold
* the middle nodes of the stacked latch switches of the resetting flash, which only off
* switches hold: without these the first operating point failed at ss_1v14_m40
xhm1 xm6l.xc0.ma hold
xhm2 xm6l.xc0.mb hold
xhm3 xm6l.xc1.ma hold
xhm4 xm6l.xc1.mb hold
xhm5 xm6l.xc2.ma hold
xhm6 xm6l.xc2.mb hold

* CM loop-gain injection, in parallel with the CMFB half of the tail: with that device's gm
* from the operating point, T = -gm v(cmfb) / (1 + gm v(cmfb)). The CM loop closes inside the
* OTA, so no break at its pins reaches it. The gm comes from a replica of that device on the
* OTA's labelled tail and cmfb nets, through VCVSs that load nothing, because an extracted
* OTA renames its devices
.subckt inject tail cmfb vssa
icm tail vssa dc 0 ac 0
ed rd 0 tail vssa 1
eg rg 0 cmfb vssa 1
xm rd rg 0 0 sg13_lv_nmos w=4u l=1u ng=2
.ends inject
xixsha xsha.xota.tail xsha.xota.cmfb 0 inject
xixm1 xm1.xota.tail xm1.xota.cmfb 0 inject
xixm6 xm6.xota.tail xm6.xota.cmfb 0 inject
xixshat xshat.xota.tail xshat.xota.cmfb 0 inject
xixm1s xm1s.xota.tail xm1s.xota.cmfb 0 inject
xixm6s xm6s.xota.tail xm6s.xota.cmfb 0 inject

.control
set num_threads=1
set stages = ( xsha xm1 xm6 xshat xm1s xm6s )
tran 1n 4000n 0 2n

* step overshoot of each configuration, on its OTA outputs
set overshoot_max = 0
set overshoots = ""
foreach stage $stages
  let vd = v({$stage}.ap) - v({$stage}.an)
  meas tran step_start find vd at=3395n
  meas tran step_end find vd at=3995n
  meas tran step_high max vd from=3400n to=3995n
  meas tran step_low min vd from=3400n to=3995n
  let step_size = step_end - step_start
  if step_size > 0
    let step_peak = step_high - step_end
  else
    let step_peak = step_end - step_low
  end
  let overshoot = 100 * step_peak / abs(step_size)
  let size = 1000 * step_size
  set overshoots = "$overshoots $stage $&overshoot % of $&size mV,"
  if overshoot > $overshoot_max
    set overshoot_max = "$&overshoot"
  end
end

* output CM at the end of the transient, worst configuration
set cm_worst = 0.6
set cm_error = 0
set cm_stage = none
set cms = ""
foreach stage $stages
  let cm = (v({$stage}p) + v({$stage}n)) / 2
  let value = cm[length(cm) - 1]
  let error = abs(value - 0.6)
  let cm_mv = 1000 * (value - 0.6)
  set cms = "$cms $stage $&cm_mv mV,"
  if error > $cm_error
    set cm_error = "$&error"
    set cm_worst = "$&value"
    set cm_stage = $stage
  end
end

* sources to their final state, which the operating point takes from their dc values
let supply = v(vdd_s)[0]
foreach sequence xpa xpb
  alter v.{$sequence}.vm dc = 0
  alter v.{$sequence}.vmb dc = supply
  alter v.{$sequence}.ve dc = 0
  alter v.{$sequence}.veb dc = supply
  alter v.{$sequence}.vs dc = supply
  alter v.{$sequence}.vsb dc = 0
  alter v.{$sequence}.vse dc = supply
  alter v.{$sequence}.vseb dc = 0
end
alter vps dc = 0
alter vpsb dc = supply
foreach stage $stages
  alter v.{$stage}.vbrp dc = 2m
  alter v.{$stage}.vbrn dc = -2m
end

* hold sources to the final values
set holds = ( xhs1 xhs2 xhs3 xhs4 xhs5 xhs6 xhs7 xhs8 xh11 xh12 xh13 xh14 xh15 xh16 xh17 xh18 xh19 xh10 xh61 xh62 xh63 xh64 xh65 xh66 xh67 xht1 xht2 xht3 xht4 xht5 xht6 xht7 xht8 xht9 xhl01 xhl02 xhl03 xhl04 xhl05 xhl06 xhl07 xhl08 xhl09 xhl10 xhl11 xhl12 xhl13 xhl14 xhm1 xhm2 xhm3 xhm4 xhm5 xhm6 )
foreach hold $holds
  let trace = v({$hold}.sense)
  let value = trace[length(trace) - 1]
  alter v.{$hold}.vh dc = value
  alter r.{$hold}.rh = 1e-3
end
op
set hold_max = 0
set hold_worst = none
foreach hold $holds
  let current = abs(i(v.{$hold}.vs))
  if current > $hold_max
    set hold_max = "$&current"
    set hold_worst = $hold
  end
end

* differential loops by Middlebrook's double injection at the OTA outputs: a voltage run,
* a current run, then T = (Tv Ti - 1) / (Tv + Ti + 2)
foreach stage $stages
  alter @v.{$stage}.vbrp[acmag] = 1
  alter @v.{$stage}.vbrn[acmag] = 1
  alter @v.{$stage}.vbrn[acphase] = 180
end
ac dec 40 100 2g
set voltage_plot = $curplot
foreach stage $stages
  alter @v.{$stage}.vbrp[acmag] = 0
  alter @v.{$stage}.vbrn[acmag] = 0
  alter @i.{$stage}.ibrp[acmag] = 1
  alter @i.{$stage}.ibrn[acmag] = 1
  alter @i.{$stage}.ibrn[acphase] = 180
end
ac dec 40 100 2g
set current_plot = $curplot
foreach stage $stages
  alter @i.{$stage}.ibrp[acmag] = 0
  alter @i.{$stage}.ibrn[acmag] = 0
end

* CM loops
foreach stage $stages
  alter @i.xi{$stage}.icm[acmag] = 1
end
ac dec 40 100 2g
set cm_plot = $curplot

* Phase margin at the first unity crossing. Three cases leave the margin at -999, and each is
* named in the summary: a loop gain under 10 at 10 kHz, no crossing, or a crossing below
* 100 kHz. A bias that did not fit the OTA once gave crossings with margins of 150 to 300 deg.
* The low gain is read at 10 kHz, not 100 Hz: with the switches frozen, the CMFB gate leaks
* through its open switches and |T| falls below about 1 kHz at ff_1v26_85 (8.3 at 100 Hz
* against 12.5 at 1 kHz), while in the converter the refresh restores that node every cycle
set pm_min = 360
set cm_pm_min = 360
set a0_min = 1000
set cm_gain_min = 1e9
set summary = ""
foreach loop 1 2
  foreach stage $stages
    if $loop = 1
      setplot $voltage_plot
      let tv = -(v({$stage}.ap) - v({$stage}.an)) / (v({$stage}p) - v({$stage}n))
      let a0 = db(mag((v({$stage}.ap) - v({$stage}.an)) / (v({$stage}.tp) - v({$stage}.tn))))
      let a0_first = a0[0]
      if a0_first < $a0_min
        set a0_min = "$&a0_first"
      end
      setplot $current_plot
      let out = i(v.{$stage}.vbrp) - i(v.{$stage}.vbrn)
      let ti = -out / (out + 2)
      let tv = {$voltage_plot}.tv
      let t = (tv * ti - 1) / (tv + ti + 2)
    else
      setplot $cm_plot
      let gm = @n.xi{$stage}.xm.nsg13_lv_nmos[gm]
      let u = v({$stage}.xota.cmfb)
      let t = -gm * u / (1 + gm * u)
    end
    let magnitude = mag(t)
    let phase = 180 * cph(t) / pi
    let f = real(frequency)
    let n = length(f)
    let pm = -999
    let fu = 0
    let t_first = real(t[80])
    set reason = "no crossing"
    if t_first > 10
      let k = 81
      while k < n
        if magnitude[k] < 1
          let x = log10(magnitude[k - 1]) / (log10(magnitude[k - 1]) - log10(magnitude[k]))
          let fu = 10^(log10(f[k - 1]) + x * (log10(f[k]) - log10(f[k - 1])))
          let pm = 180 + phase[k - 1] + x * (phase[k] - phase[k - 1])
          set reason = ""
          if fu < 1e5
            let pm = -999
            set reason = "crossing under 100 kHz"
          end
          break
        end
        let k = k + 1
      end
    else
      set reason = "loop gain $&t_first at 10 kHz under 10"
    end
    let fu_mhz = fu / 1e6
    if $loop = 1
      set label = dm
    else
      set label = cm
    end
    set summary = "$summary $label $stage $&pm deg at $&fu_mhz MHz $reason,"
    if $loop = 1
      if pm < $pm_min
        set pm_min = "$&pm"
      end
      set gbw_{$stage} = "$&fu_mhz"
    else
      if pm < $cm_pm_min
        set cm_pm_min = "$&pm"
      end
      if t_first < $cm_gain_min
        set cm_gain_min = "$&t_first"
      end
    end
  end
end
set gbw = $gbw_xm1

setplot const
let pm_deg = $pm_min
let cm_pm_deg = $cm_pm_min
let cm_gain_min = $cm_gain_min
let gbw_mhz = $gbw
let a0_db = $a0_min
let hold_current_max_na = $hold_max * 1e9
let out_cm_v = $cm_worst
let out_cm_error_mv = $cm_error * 1000
let step_overshoot_pct = $overshoot_max
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_gain_min = $&cm_gain_min"
echo "gbw_mhz = $&gbw_mhz"
echo "a0_db = $&a0_db"
echo "hold_current_max_na = $&hold_current_max_na"
echo "out_cm_v = $&out_cm_v"
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "worst hold: $hold_worst, worst output CM: $cm_stage"
echo "steps:$overshoots"
echo "output CM from vcm:$cms"
echo "loops:$summary"
.endc
.end
