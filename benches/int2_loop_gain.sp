Integrator 2 loop gain in its integrating and hold phases, differential and common mode, with its clocked common mode

* SOLVER
* gear and a tight reltol, with which this deck was validated; under trap the kit's MOS can
* stop with 'timestep too small' in short decks like this one. The shunt gives the clocked
* copy's floating plates a DC point and is far above every closure below. At ss_cold the operating
* point needs more Newton iterations than the default, and without them ngspice falls back to a
* pseudo-transient point that the 10 MOhm closures have not settled.
.option method=gear reltol=1e-4 rshunt=1e12 itl1=2000

.param rdc=10meg
.param period=31.25n
.param tp1=1n
.param tp2=16.2n
.param width=14.8n
.param lead=0.3n
.param cycles=8
.param trel={cycles*period+15.6n}

vsup vdd 0 {vdd}
vgnd vss 0 0

* BIASES AND REFERENCES
* Every copy has its own, so an injection in one copy cannot reach another.
.subckt bench_bias vdd vss vbn vbnc vbp vbpc vcmi vcmo refp refn
ibias vdd ibias 10u
ribias vdd ibias 10meg                ; source resistance, so the pin takes 10 uA within 1 %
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
.subckt probe vdd vss p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb
xbias vdd vss vbn vbnc vbp vbpc vcmi vcmo refp refn bench_bias

* INT1 OUTPUT
vx1 x1s 0 {vdd/2}
rx1p x1s x1p 300
rx1n x1s x1n 300
cw_x1p x1p vss 20f
cw_x1n x1n vss 20f

* DEVICE UNDER TEST
xota vdd vss xp xn x2p x2n cms cmc vbn vbnc vbp vbpc int2_ota
xnet vdd vss x1p x1n refp refn x2p x2n yp yn cms p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb
+ vss vdd vbn vcmi vcmo int2_network

* INJECTION
* Each source is switched on by alter for its own AC run.
vdp yp xp dc 0 ac 0
vdn yn xn dc 0 ac 0
idp 0 xp dc 0 ac 0
idn 0 xn dc 0 ac 0
vcm cms cmc dc 0 ac 0
icm 0 cmc dc 0 ac 0

* DC CLOSURE
* The OTA inputs and the CMFB node see only capacitors. The clocked circuit holds the inputs' common
* mode at vcmi (the sampling tops return there every cycle) and keeps vcmo - vbn on the sense pair,
* so resistors from those levels, with the differential output fed back at unity, give the clocked
* DC point. 10 MOhm keeps the input pair's gate current (about 10 pA) from moving the inputs, and
* puts the closing pole near 20 kHz, four decades under crossover.
bcip cip 0 v = v(vcmi) + (v(x2p) - v(x2n))/2
rcip cip yn {rdc}
bcin cin 0 v = v(vcmi) - (v(x2p) - v(x2n))/2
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
xh vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vss vdd probe

* INTEGRATING, PHASE 2 WITH Y HIGH
xi vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd probe

* WHOLE CELL, CLOCKED
* Phases with 0.8 ns gaps and 0.3 ns early leads from 50 Ohm sources. After eight cycles of reset
* y alternates, so x2 swings by the DAC step each cycle and stays bounded with x1 at zero.
* The whole cell runs here through its own ports, reset included. The run starts in phase 1, so the
* operating point finds the sampling plates tied, and 1 TOhm closures like the ones above give the
* CMFB node and the inputs a DC point without loading them.
xcbias vdd vss cvbn cvbnc cvbp cvbpc cvcmi cvcmo crefp crefn bench_bias
vcx1 cx1s 0 {vdd/2}
rcx1p cx1s cx1p 300
rcx1n cx1s cx1n 300

vp1 p1s 0 pulse({vdd} 0 {tp1+width} 0.2n 0.2n {period-width-0.2n} {period})
vp1b p1bs 0 pulse(0 {vdd} {tp1+width} 0.2n 0.2n {period-width-0.2n} {period})
vp1e p1es 0 pulse({vdd} 0 {tp1+width-lead} 0.2n 0.2n {period-width-0.2n+lead} {period})
vp1eb p1ebs 0 pulse(0 {vdd} {tp1+width-lead} 0.2n 0.2n {period-width-0.2n+lead} {period})
vp2 p2s 0 pulse(0 {vdd} {tp2} 0.2n 0.2n {width-0.2n} {period})
vp2b p2bs 0 pulse({vdd} 0 {tp2} 0.2n 0.2n {width-0.2n} {period})
vp2e p2es 0 pulse(0 {vdd} {tp2} 0.2n 0.2n {width-0.2n-lead} {period})
vp2eb p2ebs 0 pulse({vdd} 0 {tp2} 0.2n 0.2n {width-0.2n-lead} {period})
vp2y p2ys 0 pulse(0 {vdd} {tp2} 0.2n 0.2n {width-0.2n} {2*period})
vp2yb p2ybs 0 pulse({vdd} 0 {tp2} 0.2n 0.2n {width-0.2n} {2*period})
vp2n p2ns 0 pulse(0 {vdd} {tp2+period} 0.2n 0.2n {width-0.2n} {2*period})
vp2nb p2nbs 0 pulse({vdd} 0 {tp2+period} 0.2n 0.2n {width-0.2n} {2*period})
vrst rstss 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
vrstb rstsbs 0 pwl(0 0 {trel} 0 {trel+0.2n} {vdd})
rp1 p1s cp1 50
rp1b p1bs cp1b 50
rp1e p1es cp1e 50
rp1eb p1ebs cp1eb 50
rp2 p2s cp2 50
rp2b p2bs cp2b 50
rp2e p2es cp2e 50
rp2eb p2ebs cp2eb 50
rp2y p2ys cp2y 50
rp2yb p2ybs cp2yb 50
rp2n p2ns cp2n 50
rp2nb p2nbs cp2nb 50
rrst rstss crsts 50
rrstb rstsbs crstsb 50

xccell vdd vss cx1p cx1n crefp crefn cx2p cx2n cp1 cp1b cp1e cp1eb cp2 cp2b cp2e cp2eb cp2y cp2yb
+ cp2n cp2nb crsts crstsb cvbn cvbnc cvbp cvbpc cvcmi cvcmo int2
xccmp vdd vss cx2p cx2n cp1 cp1b crsts cy cyb cdout comparator
cw_cx2p cx2p vss 15f
cw_cx2n cx2n vss 15f
eccs ccs cx2p cvbn cvcmo 1
rccs ccs xccell.cmfb 1t
eccn ccn cx2n cvbn cvcmo 1
rccn ccn xccell.cmfb 1t
rcvp xccell.vgp cvcmi 1t
rcvn xccell.vgn cvcmi 1t
cw_cx1p cx1p vss 20f
cw_cx1n cx1n vss 20f
cw_cp1 cp1 vss 60f
cw_cp1b cp1b vss 60f
cw_cp1e cp1e vss 60f
cw_cp1eb cp1eb vss 60f
cw_cp2 cp2 vss 60f
cw_cp2b cp2b vss 60f
cw_cp2e cp2e vss 60f
cw_cp2eb cp2eb vss 60f
cw_cp2y cp2y vss 60f
cw_cp2yb cp2yb vss 60f
cw_cp2n cp2n vss 60f
cw_cp2nb cp2nb vss 60f

.control
set num_threads=1

* OPERATING POINT
op
let out_cm_mv = 1e3*((v(xi.x2p) + v(xi.x2n))/2 - v(xi.vcmo))
let hold_cm_mv = 1e3*((v(xh.x2p) + v(xh.x2n))/2 - v(xh.vcmo))
let in_cm_mv = 1e3*((v(xi.xp) + v(xi.xn))/2 - v(xi.vcmi))
let hold_in_cm_mv = 1e3*((v(xh.xp) + v(xh.xn))/2 - v(xh.vcmi))
print out_cm_mv hold_cm_mv in_cm_mv hold_in_cm_mv
print v(xi.vcmi) v(xi.vcmo) v(xi.vbn) v(xi.vbnc) v(xi.vbp) v(xi.vbpc) v(xi.cms)
set out_cm = "$&out_cm_mv"
set hold_cm = "$&hold_cm_mv"
set in_cm = "$&in_cm_mv"
set hold_in_cm = "$&hold_in_cm_mv"

* HEADROOM
* Vds less Vdsat of every OTA2 device in the integrating phase (mV), and the least in each phase
let least_int = 1e3
let least_hold = 1e3
foreach dev xtail xinp xinn xpsp xpsn xpcp xpcn
  let hr = 1e3*(@n.xi.xota.{$dev}.nsg13_lv_pmos[vds] - @n.xi.xota.{$dev}.nsg13_lv_pmos[vdss])
  let hh = 1e3*(@n.xh.xota.{$dev}.nsg13_lv_pmos[vds] - @n.xh.xota.{$dev}.nsg13_lv_pmos[vdss])
  echo headroom_{$dev}_mv = $&hr
  if hr < least_int
    let least_int = hr
  end
  if hh < least_hold
    let least_hold = hh
  end
end
foreach dev xsfp xsfn xscp xscn xncp xncn
  let hr = 1e3*(@n.xi.xota.{$dev}.nsg13_lv_nmos[vds] - @n.xi.xota.{$dev}.nsg13_lv_nmos[vdss])
  let hh = 1e3*(@n.xh.xota.{$dev}.nsg13_lv_nmos[vds] - @n.xh.xota.{$dev}.nsg13_lv_nmos[vdss])
  echo headroom_{$dev}_mv = $&hr
  if hr < least_int
    let least_int = hr
  end
  if hh < least_hold
    let least_hold = hh
  end
end
let headroom_least_mv = least_int
let hold_headroom_least_mv = least_hold
let ota2_current_ua = 1e6*(@n.xi.xota.xtail.nsg13_lv_pmos[ids] + @n.xi.xota.xpsp.nsg13_lv_pmos[ids] + @n.xi.xota.xpsn.nsg13_lv_pmos[ids])
print headroom_least_mv hold_headroom_least_mv ota2_current_ua

* LOOP GAINS
* Four AC runs, one probe source each, in both probes at once. Each cut gives
* T = (Tv Ti - 1)/(Tv + Ti + 2), and the injected current is 1 A. The whole set runs again with
* the closing resistors doubled, to show that they do not move the margins.
foreach rclose 10meg 20meg
  alterparam rdc=$rclose
  reset

  alter @v.xh.vdp[acmag]=0.5
  alter @v.xh.vdn[acmag]=0.5
  alter @v.xh.vdn[acphase]=180
  alter @v.xi.vdp[acmag]=0.5
  alter @v.xi.vdn[acmag]=0.5
  alter @v.xi.vdn[acphase]=180
  ac dec 40 1 10g
  let tvh = -(v(xh.yp) - v(xh.yn))/(v(xh.xp) - v(xh.xn))
  let tvi = -(v(xi.yp) - v(xi.yn))/(v(xi.xp) - v(xi.xn))
  set vplot = $curplot
  alter @v.xh.vdp[acmag]=0
  alter @v.xh.vdn[acmag]=0
  alter @v.xi.vdp[acmag]=0
  alter @v.xi.vdn[acmag]=0

  alter @i.xh.idp[acmag]=0.5
  alter @i.xh.idn[acmag]=0.5
  alter @i.xh.idn[acphase]=180
  alter @i.xi.idp[acmag]=0.5
  alter @i.xi.idn[acmag]=0.5
  alter @i.xi.idn[acphase]=180
  ac dec 40 1 10g
  let iyh = i(v.xh.vdp) - i(v.xh.vdn)
  let tih = -iyh/(iyh + 1)
  let iyi = i(v.xi.vdp) - i(v.xi.vdn)
  let tii = -iyi/(iyi + 1)
  set iplot = $curplot
  alter @i.xh.idp[acmag]=0
  alter @i.xh.idn[acmag]=0
  alter @i.xi.idp[acmag]=0
  alter @i.xi.idn[acmag]=0

  alter @v.xh.vcm[acmag]=1
  alter @v.xi.vcm[acmag]=1
  ac dec 40 1 10g
  let tvhc = -v(xh.cms)/v(xh.cmc)
  let tvic = -v(xi.cms)/v(xi.cmc)
  set cplot = $curplot
  alter @v.xh.vcm[acmag]=0
  alter @v.xi.vcm[acmag]=0

  alter @i.xh.icm[acmag]=1
  alter @i.xi.icm[acmag]=1
  ac dec 40 1 10g
  let iyhc = i(v.xh.vcm)
  let tihc = -iyhc/(iyhc + 1)
  let iyic = i(v.xi.vcm)
  let tiic = -iyic/(iyic + 1)

  let th = ({$vplot}.tvh*{$iplot}.tih - 1)/({$vplot}.tvh + {$iplot}.tih + 2)
  let ti = ({$vplot}.tvi*{$iplot}.tii - 1)/({$vplot}.tvi + {$iplot}.tii + 2)
  let thc = ({$cplot}.tvhc*tihc - 1)/({$cplot}.tvhc + tihc + 2)
  let tic = ({$cplot}.tvic*tiic - 1)/({$cplot}.tvic + tiic + 2)
  let ti_db = db(ti)
  let th_db = db(th)
  let tic_db = db(tic)
  let thc_db = db(thc)
  let ti_ph = 180/pi*cph(ti)
  let th_ph = 180/pi*cph(th)
  let tic_ph = 180/pi*cph(tic)
  let thc_ph = 180/pi*cph(thc)

  meas ac fu_i when ti_db=0 fall=last
  meas ac ph_i find ti_ph at=$&fu_i
  meas ac fu_h when th_db=0 fall=last
  meas ac ph_h find th_ph at=$&fu_h
  meas ac fu_ic when tic_db=0 fall=last
  meas ac ph_ic find tic_ph at=$&fu_ic
  meas ac fu_hc when thc_db=0 fall=last
  meas ac ph_hc find thc_ph at=$&fu_hc

* At 1 Hz the closure resistors feed the whole output back, so the loop gain is the OTA's gain.
  let gain = ti_db[0]
  let pm_int = 180 + ph_i
  let pm_hold = 180 + ph_h
  let pm_cm_int = 180 + ph_ic
  let pm_cm_hold = 180 + ph_hc
  echo closure $rclose: int $&pm_int hold $&pm_hold cm $&pm_cm_int $&pm_cm_hold deg, gain $&gain dB
  if $rclose eq 10meg
    set gain_first = "$&gain"
    set pm_int_first = "$&pm_int"
    set pm_hold_first = "$&pm_hold"
    set pm_cm_int_first = "$&pm_cm_int"
    set pm_cm_hold_first = "$&pm_cm_hold"
    set fu_int = "$&fu_i"
    set fu_hold = "$&fu_h"
    set fu_cm_int = "$&fu_ic"
    set fu_cm_hold = "$&fu_hc"
  end
end
let shifts = vector(4)
let shifts[0] = abs(pm_int - $pm_int_first)
let shifts[1] = abs(pm_hold - $pm_hold_first)
let shifts[2] = abs(pm_cm_int - $pm_cm_int_first)
let shifts[3] = abs(pm_cm_hold - $pm_cm_hold_first)
let closure_shift_deg = vecmax(shifts)
print closure_shift_deg

* CLOCKED COMMON MODE
* x2's common mode just before each early phase opens, averaged over the last two cycles (y high
* and y low), against vcmo
save cx2p cx2n cvcmo cp1e cp2e vdd
tran 0.1n 2u
let half = v(vdd)[0]/2
let cm2 = (v(cx2p) + v(cx2n))/2 - v(cvcmo)
let swing = abs(v(cx2p) - v(cx2n))
meas tran t_int1 when v(cp2e)=$&half fall=61
meas tran t_int2 when v(cp2e)=$&half fall=62
meas tran t_hold1 when v(cp1e)=$&half fall=62
meas tran t_hold2 when v(cp1e)=$&half fall=63
meas tran t_early when v(cp2e)=$&half fall=46
let t_int1_read = t_int1 - 0.1n
let t_int2_read = t_int2 - 0.1n
let t_hold1_read = t_hold1 - 0.1n
let t_hold2_read = t_hold2 - 0.1n
let t_early_read = t_early - 0.1n
meas tran cm_int1 find cm2 at=$&t_int1_read
meas tran cm_int2 find cm2 at=$&t_int2_read
meas tran cm_hold1 find cm2 at=$&t_hold1_read
meas tran cm_hold2 find cm2 at=$&t_hold2_read
meas tran cm_early find cm2 at=$&t_early_read
meas tran x2_swing max swing from=$&t_hold1 to=$&t_hold2
let clocked_cm_mv = 1e3*(cm_int1 + cm_int2)/2
let clocked_hold_cm_mv = 1e3*(cm_hold1 + cm_hold2)/2
let clocked_drift_mv = 1e3*(cm_int2 - cm_early)
let x2_swing_mv = 1e3*x2_swing
let closure_int_mv = $out_cm - clocked_cm_mv
let closure_hold_mv = $hold_cm - clocked_hold_cm_mv
print clocked_cm_mv clocked_hold_cm_mv clocked_drift_mv x2_swing_mv
print closure_int_mv closure_hold_mv

* OPERATING POINT CHECK
* Margins from an operating point that is not the clocked one look fine and mean nothing, so the
* figures are printed only when every DC common mode is within 20 mV of the clocked one, the
* clocked one has settled, and the inputs sit within 50 mV of vcmi.
let op_valid = 1
if abs(closure_int_mv) > 20 | abs(closure_hold_mv) > 20
  let op_valid = 0
end
if abs(clocked_drift_mv) > 2
  let op_valid = 0
end
if abs($in_cm) > 50 | abs($hold_in_cm) > 50
  let op_valid = 0
end
print op_valid

* FIGURES
if op_valid > 0.5
  let unity_mhz = $fu_int/1e6
  let hold_unity_mhz = $fu_hold/1e6
  print unity_mhz hold_unity_mhz
  echo dc_gain_db = $gain_first
  echo phase_margin_deg = $pm_int_first
  echo hold_phase_margin_deg = $pm_hold_first
  let cm_worse = $pm_cm_int_first
  if $pm_cm_hold_first < $pm_cm_int_first
    let cm_worse = $pm_cm_hold_first
  end
  echo cm_int_margin_deg = $pm_cm_int_first
  echo cm_hold_margin_deg = $pm_cm_hold_first
  print cm_worse
  let cm_phase_margin_deg = cm_worse
  print cm_phase_margin_deg
end
.endc
.end
