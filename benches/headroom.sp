headroom: OTA open-loop gain and vds - vdsat of every amplifying device, outputs swept to vcm +- 0.15 V
.include ../spice/ota.sp
.include ../spice/bias.sp

* supply and vcm through a real source impedance
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
vcms vcm_s 0 0.6
rcm vcm_s vcm 50
ccm vcm 0 1n

* bias awake from the start
vpdb pdb_s 0 {vdd}
rpdb pdb_s pdb 100
xbias 0 pdb vbn vbnc vbp vbpc vcmref vcm vdd 0 bias

* amplify phase held: transfer switches closed, refresh and preset open
vpht pht_s 0 {vdd}
vphtb phtb_s 0 0
vphr phr_s 0 0
vphrb phrb_s 0 {vdd}
vpre preset_s 0 0
vpreb presetb_s 0 {vdd}
rpht pht_s pht 100
rphtb phtb_s phtb 100
rphr phr_s phr 100
rphrb phrb_s phrb 100
rpre preset_s preset 100
rpreb presetb_s presetb 100

* OTA supply on its own meter
vota vdd vdd_ota 0
xdut inp inn outp outn vbn vbnc vbp vbpc vcmref vcm phr phrb pht phtb preset presetb vdd_ota 0
+ ota

* MDAC amplify network and the next stage's capacitors, whose top plates sit on its own
* OTA's outputs near vcm
xcfp inn outp cap_cmim w=11.55u l=11.55u
xcfn inp outn cap_cmim w=11.55u l=11.55u
xcsp inn vcm cap_cmim w=11.55u l=11.55u
xcsn inp vcm cap_cmim w=11.55u l=11.55u
xclp vcm outp cap_cmim w=16.33u l=16.33u
xcln vcm outn cap_cmim w=16.33u l=16.33u
cbfp outp 0 10f
cbfn outn 0 10f
cbsp vcm 0 20f
cblp outp 0 20f
cbln outn 0 20f

* DC feedback through 1e8 H, open at the 100 Hz test frequency: each input sits at its
* opposite output plus an offset, so the loop sets outp - outn = 2 x with the inputs at the
* output CM, as after the sampling phase
lfp outp dcp 1e8
vofp inn dcp 0
lfn outn dcn 1e8
vofn inp dcn 0

* CM loop at DC: the steady state of the switched-capacitor CMFB, whose main capacitors hold
* vcm - vcmref, rebuilt from the output average and a level shift
lsp outp avp 1e8
lsn outn avn 1e8
rsp avp avg 10meg
rsn avn avg 10meg
vlev avg cmt 0.25
lcm cmt xdut.cmfb 1e8

* Replicas of the amplifying devices
* Each copies its OTA device's four terminal voltages through VCVSs and is read in its
* place, because an extracted OTA renames its devices but keeps the labelled nets. The
* replicas load nothing, so the same deck reads the schematic and the extracted cell.
.subckt nreplica d g s b w=1u l=1u ng=1
ed rd 0 d 0 1
eg rg 0 g 0 1
es rs 0 s 0 1
eb rb 0 b 0 1
xm rd rg rs rb sg13_lv_nmos w={w} l={l} ng={ng}
.ends nreplica
.subckt preplica d g s b w=1u l=1u ng=1
ed rd 0 d 0 1
eg rg 0 g 0 1
es rs 0 s 0 1
eb rb 0 b 0 1
xm rd rg rs rb sg13_lv_pmos w={w} l={l} ng={ng}
.ends preplica
xmip xdut.dn inp xdut.tail 0 nreplica w=30u l=0.5u ng=6
xmin xdut.dp inn xdut.tail 0 nreplica w=30u l=0.5u ng=6
xmcp xdut.fn vdd_ota xdut.dn 0 nreplica w=1u l=0.5u
xmcn xdut.fp vdd_ota xdut.dp 0 nreplica w=1u l=0.5u
xmtf xdut.tail vcmref 0 0 nreplica w=4u l=1u ng=2
xmtc xdut.tail xdut.cmfb 0 0 nreplica w=4u l=1u ng=2
xmncp outp vbnc xdut.sp 0 nreplica w=10u l=2u ng=2
xmncn outn vbnc xdut.sn 0 nreplica w=10u l=2u ng=2
xmnsp xdut.sp vbn 0 0 nreplica w=2u l=2u
xmnsn xdut.sn vbn 0 0 nreplica w=2u l=2u
xmpsp xdut.fp vbp vdd_ota vdd_ota preplica w=160u l=1u ng=40
xmpsn xdut.fn vbp vdd_ota vdd_ota preplica w=160u l=1u ng=40
xmpcp outp vbpc xdut.fp vdd_ota preplica w=16u l=0.25u ng=4
xmpcn outn vbpc xdut.fn vdd_ota preplica w=16u l=0.25u ng=4

* 100 Hz drive straight onto the inputs, open at DC
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp inp 1
cacn acn inn 1

.control
set num_threads=1
op
let shift = 0.6 - v(vcmref)
alter vlev dc = shift
op
let shift = 0.6 - v(vcmref)
alter vlev dc = shift

setplot const
let gain_min = 1000
let margin_min = 1
let swing_max = 0
let idd_max = 0
let tail_vds = 10
let tail_margin = 10

* The sweep's operating points run at reltol 1e-3. At 1e-4 the point x = 0.1 failed at
* tt_1v20_27 with the inputs at vcm, and the transient fallback railed both outputs
option reltol=1e-3
let off_point = 0
let unread = 0
let balance_max = 0

* switches are left out: they work in triode
foreach x -0.15 -0.1 -0.05 0 0.05 0.1 0.15
  let offset_n = $x
  let offset_p = -offset_n
  alter vofp dc = offset_p
  alter vofn dc = offset_n
  op
  set swing = "$&v(outp)"
  set swing_n = "$&v(outn)"
  set idd = "$&i(vota)"
  setplot const
  let swing_now = abs($swing - $swing_n) / 2
  if swing_now > swing_max
    let swing_max = swing_now
  end
  if abs(swing_now - abs($x)) > 0.005
    let off_point = 1
  end
  let idd_now = $idd
  if idd_now > idd_max
    let idd_max = idd_now
  end
  foreach device xmip xmin xmcp xmcn xmtf xmtc xmncp xmncn xmnsp xmnsn
    let margin = 1000
    let margin = abs(@n.{$device}.xm.nsg13_lv_nmos[vds]) - @n.{$device}.xm.nsg13_lv_nmos[vdss]
    if margin > 100
      let unread = unread + 1
    end
    if margin < margin_min
      let margin_min = margin
      set worst = "$device at $x"
    end
  end
  let tail_vds_now = @n.xmtf.xm.nsg13_lv_nmos[vds]
  let tail_margin_now = tail_vds_now - @n.xmtf.xm.nsg13_lv_nmos[vdss]
  if tail_vds_now < tail_vds
    let tail_vds = tail_vds_now
  end
  if tail_margin_now < tail_margin
    let tail_margin = tail_margin_now
  end
  foreach device xmpsp xmpsn xmpcp xmpcn
    let margin = 1000
    let margin = abs(@n.{$device}.xm.nsg13_lv_pmos[vds]) - @n.{$device}.xm.nsg13_lv_pmos[vdss]
    if margin > 100
      let unread = unread + 1
    end
    if margin < margin_min
      let margin_min = margin
      set worst = "$device at $x"
    end
  end

  * The replicas must balance at every node they share, within 1 %. A probe on a node
  * that is not the OTA's own (a name lost in extraction) breaks this
  let current_mip = abs(@n.xmip.xm.nsg13_lv_nmos[ids])
  let current_min = abs(@n.xmin.xm.nsg13_lv_nmos[ids])
  let current_mcp = abs(@n.xmcp.xm.nsg13_lv_nmos[ids])
  let current_mcn = abs(@n.xmcn.xm.nsg13_lv_nmos[ids])
  let current_mtf = abs(@n.xmtf.xm.nsg13_lv_nmos[ids])
  let current_mtc = abs(@n.xmtc.xm.nsg13_lv_nmos[ids])
  let current_ncp = abs(@n.xmncp.xm.nsg13_lv_nmos[ids])
  let current_ncn = abs(@n.xmncn.xm.nsg13_lv_nmos[ids])
  let current_nsp = abs(@n.xmnsp.xm.nsg13_lv_nmos[ids])
  let current_nsn = abs(@n.xmnsn.xm.nsg13_lv_nmos[ids])
  let current_psp = abs(@n.xmpsp.xm.nsg13_lv_pmos[ids])
  let current_psn = abs(@n.xmpsn.xm.nsg13_lv_pmos[ids])
  let current_pcp = abs(@n.xmpcp.xm.nsg13_lv_pmos[ids])
  let current_pcn = abs(@n.xmpcn.xm.nsg13_lv_pmos[ids])
  let error_tail = abs(current_mtf + current_mtc - current_mip - current_min) / (current_mtf + current_mtc)
  let error_fp = abs(current_psp - current_mcn - current_pcp) / current_psp
  let error_fn = abs(current_psn - current_mcp - current_pcn) / current_psn
  let error_sp = abs(current_nsp - current_ncp) / current_nsp
  let error_sn = abs(current_nsn - current_ncn) / current_nsn
  let balance = 1
  let balance = error_tail
  if error_fp > balance
    let balance = error_fp
  end
  if error_fn > balance
    let balance = error_fn
  end
  if error_sp > balance
    let balance = error_sp
  end
  if error_sn > balance
    let balance = error_sn
  end
  if balance > balance_max
    let balance_max = balance
  end
  ac lin 1 100 100
  let gain = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
  set gain = "$&gain"
  setplot const
  let gain_now = $gain
  if gain_now < gain_min
    let gain_min = gain_now
  end
end

let gain_min_db = gain_min
let margin_min_mv = margin_min * 1000
let swing_max_mv = swing_max * 1000

* A sweep that never reached the full swing, or missed a point's swing, proves nothing, and
* neither does a replica whose operating point could not be read (a failed let keeps the
* sentinel) or that does not balance
if swing_max_mv < 149 or off_point > 0 or unread > 0 or balance_max > 0.01
  let gain_min_db = -999
  let margin_min_mv = -999
end
let ota_current_ua = idd_max * 1e6
let replica_balance_pct = balance_max * 100
echo "replica_balance_pct = $&replica_balance_pct"
echo "gain_min_db = $&gain_min_db"
echo "margin_min_mv = $&margin_min_mv"
echo "swing_max_mv = $&swing_max_mv"
echo "ota_current_ua = $&ota_current_ua"
let tail_vds_mv = tail_vds * 1000
let tail_margin_mv = tail_margin * 1000
echo "tail_vds_mv = $&tail_vds_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "least margin: $worst"
.endc
.end
