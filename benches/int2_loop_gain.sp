Integrator 2 loop gain in its integrating and hold phases, differential and common mode

* SOLVER
* gear and a tight reltol, with which this deck was validated; under trap the kit's MOS can
* stop with 'timestep too small' in short decks like this one
.option method=gear reltol=1e-4

.param rdc=1g

vsup vdd 0 {vdd}
vgnd vss 0 0

* BIASES AND REFERENCES
* Every copy has its own, so an injection in one copy cannot reach another.
.subckt bench_bias vdd vss vbn vbnc vbp vbpc vcmi vcmo refp refn
ibias vdd ibias 10u
ribias vdd ibias 1meg
xgen vdd vss ibias vbn vbnc vbp vbpc vcmi vcmo bias_gen

cw_vbn vbn vss 40f
cw_vbnc vbnc vss 40f
cw_vbp vbp vss 40f
cw_vbpc vbpc vss 40f
cw_vcmi vcmi vss 40f
cw_vcmo vcmo vss 40f

vrefp refps 0 0.85
rrefp refps refp 50
vrefn refns 0 0.35
rrefn refns refn 50
.ends bench_bias

* ONE CONFIGURATION
* The loop is cut at the OTA inputs (differential) and at the CMFB control node, and each cut is
* probed twice, once by a series voltage and once by a shunt current (Middlebrook).
.subckt probe vdd vss p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb params: vd=0 id=0 vc=0 ic=0
xbias vdd vss vbn vbnc vbp vbpc vcmi vcmo refp refn bench_bias

* INT1 OUTPUT
rx1p vcmo x1p 300
rx1n vcmo x1n 300
cw_x1p x1p vss 20f
cw_x1n x1n vss 20f

* DEVICE UNDER TEST
xota vdd vss xp xn x2p x2n cms cmc vbn vbnc vbp vbpc int2_ota
xnet vdd vss x1p x1n refp refn x2p x2n yp yn cms p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb
+ vss vdd vbn vcmi vcmo int2_network

* INJECTION
vdp yp xp dc 0 ac {vd/2}
vdn yn xn dc 0 ac {vd/2} 180
idp 0 xp dc 0 ac {id/2}
idn 0 xn dc 0 ac {id/2} 180
vcm cms cmc dc 0 ac {vc}
icm 0 cmc dc 0 ac {ic}

* DC CLOSURE
* The OTA inputs and the CMFB node see only capacitors, so large resistors with the clocked
* offsets (vcmo - vcmi across CI, vcmo - vbn across the sense capacitors) give them a DC point.
ecip cip x2p vcmi vcmo 1
rcip cip yn {rdc}
ecin cin x2n vcmi vcmo 1
rcin cin yp {rdc}
ecsp csp x2p vbn vcmo 1
rcsp csp cms {rdc}
ecsn csn x2n vbn vcmo 1
rcsn csn cms {rdc}

* COMPARATOR AND WIRING
xcmp vdd vss x2p x2n p1 p1b vss y yb dout comparator
cw_x2p x2p vss 15f
cw_x2n x2n vss 15f
cw_y y vss 20f
cw_yb yb vss 20f
cw_dout dout vss 30f
.ends probe

* HOLD, PHASE 1
xhv vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vss vdd probe vd=1
xhi vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vss vdd probe id=1
xhcv vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vss vdd probe vc=1
xhci vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vss vdd probe ic=1

* INTEGRATING, PHASE 2 WITH Y HIGH
xiv vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd probe vd=1
xii vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd probe id=1
xicv vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd probe vc=1
xici vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd probe ic=1

* WHOLE CELL IN RESET
* The top-level resistors reach the cell's inner nodes by their flattened names and give the
* virtual grounds and the CMFB node the DC point that the clocked cell would hold.
xcbias vdd vss cvbn cvbnc cvbp cvbpc cvcmi cvcmo crefp crefn bench_bias
rcx1p cvcmo cx1p 300
rcx1n cvcmo cx1n 300
xcell vdd vss cx1p cx1n crefp crefn cx2p cx2n vdd vss vdd vss vss vdd vss vdd vss vdd vss vdd
+ vdd vss cvbn cvbnc cvbp cvbpc cvcmi cvcmo int2
rcmdc xcell.cmfb cvbn 1g
rvgp xcell.vgp cvcmi 1g
rvgn xcell.vgn cvcmi 1g
xccmp vdd vss cx2p cx2n vdd vss vdd cy cyb cdout comparator
cw_cx2p cx2p vss 15f
cw_cx2n cx2n vss 15f

.control
set num_threads=1
op

* OPERATING POINT CHECK
* A point from a failed op gives margins that look fine, so the figures are printed only when
* the output common mode, the tail and the inputs of both phases are where they must be.
let out_cm_mv = 1e3*((v(xiv.x2p) + v(xiv.x2n))/2 - v(xiv.vcmo))
let hold_cm_mv = 1e3*((v(xhv.x2p) + v(xhv.x2n))/2 - v(xhv.vcmo))
let tail_v = v(vdd) - v(xiv.xota.tail)
let hold_tail_v = v(vdd) - v(xhv.xota.tail)
let in_p = v(xiv.xp)
let in_n = v(xiv.xn)
let hold_in_p = v(xhv.xp)
let hold_in_n = v(xhv.xn)
let reset_cm_mv = 1e3*((v(cx2p) + v(cx2n))/2 - v(cvcmo))
print out_cm_mv hold_cm_mv reset_cm_mv tail_v hold_tail_v in_p in_n hold_in_p hold_in_n
print v(xiv.vcmi) v(xiv.vcmo) v(xiv.vbn) v(xiv.vbnc) v(xiv.vbp) v(xiv.vbpc) v(xiv.cms) v(xiv.xota.foldn) v(xiv.xota.srcn) v(xiv.x2p) v(xiv.x2n)
let op_valid = 1
if abs(out_cm_mv) > 20 | abs(hold_cm_mv) > 20
  let op_valid = 0
end
if tail_v < 0.05 | hold_tail_v < 0.05
  let op_valid = 0
end
if in_p < 0.2 | in_p > 0.6 | in_n < 0.2 | in_n > 0.6
  let op_valid = 0
end
if hold_in_p < 0.2 | hold_in_p > 0.6 | hold_in_n < 0.2 | hold_in_n > 0.6
  let op_valid = 0
end
print op_valid
if op_valid > 0.5
  ac dec 40 1 10g

* LOOP GAINS
* Each cut gives T = (Tv Ti - 1)/(Tv + Ti + 2); the injected current is 1 A differential.
  let tvh = -(v(xhv.yp) - v(xhv.yn))/(v(xhv.xp) - v(xhv.xn))
  let iyh = i(v.xhi.vdp) - i(v.xhi.vdn)
  let tih = -iyh/(iyh + 1)
  let th = (tvh*tih - 1)/(tvh + tih + 2)
  let tvi = -(v(xiv.yp) - v(xiv.yn))/(v(xiv.xp) - v(xiv.xn))
  let iyi = i(v.xii.vdp) - i(v.xii.vdn)
  let tii = -iyi/(iyi + 1)
  let ti = (tvi*tii - 1)/(tvi + tii + 2)
  let tvhc = -v(xhcv.cms)/v(xhcv.cmc)
  let iyhc = i(v.xhci.vcm)
  let tihc = -iyhc/(iyhc + 1)
  let thc = (tvhc*tihc - 1)/(tvhc + tihc + 2)
  let tvic = -v(xicv.cms)/v(xicv.cmc)
  let iyic = i(v.xici.vcm)
  let tiic = -iyic/(iyic + 1)
  let tic = (tvic*tiic - 1)/(tvic + tiic + 2)

  let th_db = db(th)
  let ti_db = db(ti)
  let thc_db = db(thc)
  let tic_db = db(tic)
  let th_ph = 180/pi*cph(th)
  let ti_ph = 180/pi*cph(ti)
  let thc_ph = 180/pi*cph(thc)
  let tic_ph = 180/pi*cph(tic)

* MARGINS
  meas ac fu_i when ti_db=0 fall=last
  meas ac ph_i find ti_ph at=$&fu_i
  meas ac fu_h when th_db=0 fall=last
  meas ac ph_h find th_ph at=$&fu_h
  meas ac fu_ic when tic_db=0 fall=last
  meas ac ph_ic find tic_ph at=$&fu_ic
  meas ac fu_hc when thc_db=0 fall=last
  meas ac ph_hc find thc_ph at=$&fu_hc

* FIGURES
* At 1 Hz the resistors close the loop with unity feedback, so the loop gain is the OTA gain.
  let dc_gain_db = ti_db[0]
  let phase_margin_deg = 180 + ph_i
  let hold_phase_margin_deg = 180 + ph_h
  let cm_int_margin = 180 + ph_ic
  let cm_hold_margin = 180 + ph_hc
  let cm_phase_margin_deg = cm_int_margin
  if cm_hold_margin < cm_int_margin
    let cm_phase_margin_deg = cm_hold_margin
  end
  let unity_mhz = fu_i/1e6
  let hold_unity_mhz = fu_h/1e6
  print unity_mhz hold_unity_mhz cm_int_margin cm_hold_margin
  print dc_gain_db
  print phase_margin_deg
  print hold_phase_margin_deg
  print cm_phase_margin_deg
end
.endc
.end
