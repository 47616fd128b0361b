model loops: SHA hold and MDAC1 amplify frozen after a settled transient, gain, Cs/Cf and noise
.include ../../spice/tgate.sp
.include ../../spice/comparator.sp
.include ../../spice/ota.sp
.include ../../spice/bias.sp

* sha_hold, mdac_amplify and mdac_load are the project's sha and mdac, rewired by
* polstep/model_params.py: zero sources at the switches that close the loop (the transfer
* from the Cf or hold source is the gain, from the reference source the gain times Cs/Cf),
* d = +1 wired in mdac_amplify, d = 0 in mdac_load, comparators held in reset and no decode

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

* inputs, 100 ohm per side: zero for the SHA, +0.15 V for MDAC1, so that d = +1 leaves its
* residue near zero
vsi sha_s 0 0.6
rsip sha_s ship 100
rsin sha_s shin 100
vmip m1p_s 0 0.675
vmin m1n_s 0 0.525
rmip m1p_s m1ip 100
rmin m1n_s m1in 100

* CMFB preset for the first cycle
vps preset_s 0 pwl(0 {vdd} 502n {vdd} 503n 0)
vpsb presetb_s 0 pwl(0 0 502n 0 503n {vdd})
rps preset_s preset 100
rpsb presetb_s presetb 100

* phases, 1 ns edges through 100 ohm, two cycles, then the clock stops. Sequence a stops
* in p2 and sequence b, the same generator with the phases swapped, in p1.
* For the first 4 ns both early phases are high and both main phases low, as in power-down,
* so every stage has its OTA in unity feedback and the operating point has no floating
* summing node. Started in the first phase the loads sat in amplify with their summing nodes
* held by off switches alone, and the operating point failed gmin and source stepping and
* took a third of the deck's time
.subckt phases first firstb firste firsteb second secondb seconde secondeb vdd=1.2
vm first_s 0 pwl(0n 0 3n 0 4n {vdd} 250n {vdd} 251n 0 504n 0 505n {vdd} 750n {vdd} 751n 0)
vmb firstb_s 0 pwl(0n {vdd} 3n {vdd} 4n 0 250n 0 251n {vdd} 504n {vdd} 505n 0 750n 0 751n {vdd})
ve firste_s 0 pwl(0n {vdd} 247n {vdd} 248n 0 504n 0 505n {vdd} 747n {vdd} 748n 0)
veb firsteb_s 0 pwl(0n 0 247n 0 248n {vdd} 504n {vdd} 505n 0 747n 0 748n {vdd})
vs second_s 0 pwl(0n 0 254n 0 255n {vdd} 500n {vdd} 501n 0 754n 0 755n {vdd})
vsb secondb_s 0 pwl(0n {vdd} 254n {vdd} 255n 0 500n 0 501n {vdd} 754n {vdd} 755n 0)
vse seconde_s 0 pwl(0n {vdd} 1n {vdd} 2n 0 254n 0 255n {vdd} 497n {vdd} 498n 0 754n 0 755n {vdd})
vseb secondeb_s 0 pwl(0n 0 1n 0 2n {vdd} 254n {vdd} 255n 0 497n 0 498n {vdd} 754n {vdd} 755n 0)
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

* SHA hold, MDAC1 sampling as its load
xsha ship shin shp shn vcm a1 a1b a1e a1eb a2 a2b a2e a2eb
+ preset presetb vbn vbnc vbp vbpc vcmref vdd 0 sha_hold
xshl shp shn shlp shln vrefp vrefn vcm a2 a2b a2e a2eb a1 a1b
+ preset presetb vbn vbnc vbp vbpc vcmref shldl shldh vdd 0 mdac_load
cshlp shlp 0 20f
cshln shln 0 20f

* MDAC1 amplify, MDAC2 sampling as its load
xm1 m1ip m1in m1p m1n vrefp vrefn vcm b2 b2b b2e b2eb b1 b1b
+ preset presetb vbn vbnc vbp vbpc vcmref m1dl m1dh vdd 0 mdac_amplify
xm1l m1p m1n m1lp m1ln vrefp vrefn vcm b1 b1b b1e b1eb b2 b2b
+ preset presetb vbn vbnc vbp vbpc vcmref m1ldl m1ldh vdd 0 mdac_load
cm1lp m1lp 0 20f
cm1ln m1ln 0 20f

* capacitors of every stage, each on its own AC source, for Cs/Cf of stages 2 to 6 and the
* absolute values behind kT/C
.subckt cap_probe
vc top 0 dc 0 ac 1
xc top 0 cap_cmim w=11.55u l=11.55u
.ends cap_probe
xcp_sha_p cap_probe
xcp_sha_n cap_probe
xcp1_sp cap_probe
xcp1_fp cap_probe
xcp1_sn cap_probe
xcp1_fn cap_probe
xcp2_sp cap_probe
xcp2_fp cap_probe
xcp2_sn cap_probe
xcp2_fn cap_probe
xcp3_sp cap_probe
xcp3_fp cap_probe
xcp3_sn cap_probe
xcp3_fn cap_probe
xcp4_sp cap_probe
xcp4_fp cap_probe
xcp4_sn cap_probe
xcp4_fn cap_probe
xcp5_sp cap_probe
xcp5_fp cap_probe
xcp5_sn cap_probe
xcp5_fn cap_probe
xcp6_sp cap_probe
xcp6_fp cap_probe
xcp6_sn cap_probe
xcp6_fn cap_probe

* DC holds, as in the loop bench: 1e10 H to a source set to the node's value at the end of
* the transient, with the series resistor dropped from 10 Gohm to 1 mohm for the analyses
.subckt hold node
vs node sense 0
rh sense coil 1e10
lh coil held 1e10
vh held 0 0.6
.ends hold
xhs1 shp hold
xhs2 shn hold
xhs3 xsha.tp hold
xhs4 xsha.tn hold
xhs5 xsha.xota.cmfb hold
xhs6 shlp hold
xhs7 shln hold
xhs8 xshl.xota.cmfb hold
xhm1 m1p hold
xhm2 m1n hold
xhm3 xm1.tp hold
xhm4 xm1.tn hold
xhm5 xm1.xota.cmfb hold
xhm6 m1lp hold
xhm7 m1ln hold
xhm8 xm1l.xota.cmfb hold

.control
set num_threads=1
tran 1n 1100n 0 10n
let sha_out_tran = v(shp)[length(v(shp)) - 1] - v(shn)[length(v(shn)) - 1]
let m1_out_tran = v(m1p)[length(v(m1p)) - 1] - v(m1n)[length(v(m1n)) - 1]
let sha_cm_tran = (v(shp)[length(v(shp)) - 1] + v(shn)[length(v(shn)) - 1]) / 2
let m1_cm_tran = (v(m1p)[length(v(m1p)) - 1] + v(m1n)[length(v(m1n)) - 1]) / 2
echo "model: sha_out_tran $&sha_out_tran"
echo "model: m1_out_tran $&m1_out_tran"
echo "model: sha_cm_tran $&sha_cm_tran"
echo "model: m1_cm_tran $&m1_cm_tran"

* sources to their final state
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

set holds = ( xhs1 xhs2 xhs3 xhs4 xhs5 xhs6 xhs7 xhs8 xhm1 xhm2 xhm3 xhm4 xhm5 xhm6 xhm7 xhm8 )
foreach hold $holds
  let trace = v({$hold}.sense)
  let value = trace[length(trace) - 1]
  alter v.{$hold}.vh dc = value
  alter r.{$hold}.rh = 1e-3
end
op
set hold_max = 0
foreach hold $holds
  let current = abs(i(v.{$hold}.vs))
  if current > $hold_max
    set hold_max = "$&current"
  end
end
let sha_out_op = v(shp) - v(shn)
let m1_out_op = v(m1p) - v(m1n)
echo "model: hold_current_max $hold_max"
echo "model: sha_out_op $&sha_out_op"
echo "model: m1_out_op $&m1_out_op"

* input-side sources and the capacitor probes
alter @v.xsha.vinjp[acmag] = 0.5
alter @v.xsha.vinjn[acmag] = 0.5
alter @v.xsha.vinjn[acphase] = 180
alter @v.xm1.vinjp[acmag] = 0.5
alter @v.xm1.vinjn[acmag] = 0.5
alter @v.xm1.vinjn[acphase] = 180
ac lin 1 1k 1k
set input_plot = $curplot

* reference-side sources alone
alter @v.xsha.vinjp[acmag] = 0
alter @v.xsha.vinjn[acmag] = 0
alter @v.xm1.vinjp[acmag] = 0
alter @v.xm1.vinjn[acmag] = 0
alter @v.xm1.vrefjp[acmag] = 0.5
alter @v.xm1.vrefjn[acmag] = 0.5
alter @v.xm1.vrefjn[acphase] = 180
ac lin 1 1k 1k
set reference_plot = $curplot
alter @v.xm1.vrefjp[acmag] = 0
alter @v.xm1.vrefjn[acmag] = 0

* output noise, default solver. Five points a decade give the total within 0.6 % of ten
noise v(shp, shn) v.xsha.vinjp dec 5 10k 1g
echo "model: sha_onoise $&onoise_total"
noise v(m1p, m1n) v.xm1.vinjp dec 5 10k 1g
echo "model: m1_onoise $&onoise_total"

setplot $input_plot
let sha_in_re = real(v(shp) - v(shn))
let sha_in_im = imag(v(shp) - v(shn))
let m1_in_re = real(v(m1p) - v(m1n))
let m1_in_im = imag(v(m1p) - v(m1n))
let omega = 2 * pi * real(frequency)
echo "model: sha_in_re $&sha_in_re"
echo "model: sha_in_im $&sha_in_im"
echo "model: m1_in_re $&m1_in_re"
echo "model: m1_in_im $&m1_in_im"
foreach probe xcp_sha_p xcp_sha_n xcp1_sp xcp1_fp xcp1_sn xcp1_fn xcp2_sp xcp2_fp xcp2_sn xcp2_fn xcp3_sp xcp3_fp xcp3_sn xcp3_fn xcp4_sp xcp4_fp xcp4_sn xcp4_fn xcp5_sp xcp5_fp xcp5_sn xcp5_fn xcp6_sp xcp6_fp xcp6_sn xcp6_fn
  let capacitance = abs(imag(i(v.{$probe}.vc))) / omega
  echo "model: cap_$probe $&capacitance"
end
setplot $reference_plot
let m1_ref_re = real(v(m1p) - v(m1n))
let m1_ref_im = imag(v(m1p) - v(m1n))
echo "model: m1_ref_re $&m1_ref_re"
echo "model: m1_ref_im $&m1_ref_im"
.endc
.end
