Integrator 1 loop gain in its integrating and hold phases, differential and common mode

* SOLVER
* gear and a tight reltol, with which the short decks were validated; under trap the kit's MOS can
* stop with 'timestep too small'
.option method=gear reltol=1e-4
* int2's floating sampling nodes need a DC path in the probes' loads. With 1 TOhm the operating
* points at ss_cold failed under reltol=1e-4 with all eight probes in the deck (each half alone
* converged), and 1 GOhm lets them converge directly. Through the 1 MOhm closures it moves the
* probes' inputs by under 0.5 mV.
.option rshunt=1e9
* more DC iterations, because gmin and source stepping alone failed at ss_cold
.option itl1=500

.include cells/int1.spice
.include cells/int2.spice

.param rdc=1meg
.param period=31.25n
.param tp1=1n
.param tp2=16.2n
.param width=14.8n
.param lead=0.3n
.param trel={5*period+15.6n}

vsup vdd 0 {vdd}
vgnd vss 0 0

* BIASES AND REFERENCES
* Every copy has its own, so an injection in one copy can't reach another.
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
* int1's own sub-blocks wired as in the cell, with the loop cut at the OTA inputs (differential)
* and at the CMFB control node. Each cut is probed once by a series voltage and once by a shunt
* current (Middlebrook). Phase 2 is taken with y high.
.subckt probe vdd vss p1 p1b p1e p2 p2b p2e p2y p2yb p2n p2nb vsense vint params: vd=0 id=0 vc=0 ic=0
xbias vdd vss vbn vbnc vbp vbpc vcmi vcmo refp refn bench_bias

* INPUT
vin ins 0 0.6
rinp ins inp 500
rinn ins inn 500

* DEVICE UNDER TEST
xota vdd vss xp xn x1p x1n cmc vbn vbnc vbp vbpc int1_ota
xbrp vdd vss inp bp tp yp refp refn p1 p1b p1e p2e p2yb p2n vcmi int1_branch
xbrn vdd vss inn bn tn yn refp refn p1 p1b p1e p2e p2nb p2y vcmi int1_branch
xcip yp x1p int1_ci
xcin yn x1n int1_ci
xcm vdd vss x1p x1n cms p1 p1b p2 p2b vbn vcmo int1_cmfb
xrst vdd vss yp yn x1p x1n vss vdd vcmi int1_reset
cw_x1p x1p vss 20f
cw_x1n x1n vss 20f

* NEXT STAGE
* int2 samples x1 on Cs2a in phase 1. Its OTA side is held at its DC levels.
xnext vdd vss x1p x1n refp refn x2p x2n vgp vgn cm2 p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb
+ vss vdd vbn vcmi vcmo int2_network
ex2p x2p vss vcmo vss 1
ex2n x2n vss vcmo vss 1
evgp vgp vss vcmi vss 1
evgn vgn vss vcmi vss 1
ecm2 cm2 vss vbn vss 1
ep1eb p1eb vss vdd p1e 1
ep2eb p2eb vss vdd p2e 1

* INJECTION
vdp yp xp dc 0 ac {vd/2}
vdn yn xn dc 0 ac {vd/2} 180
idp 0 xp dc 0 ac {id/2}
idn 0 xn dc 0 ac {id/2} 180
vcm cms cmc dc 0 ac {vc}
icm 0 cmc dc 0 ac {ic}

* DC CLOSURE
* The OTA inputs and the CMFB node see only capacitors. Resistors across CI1 and across the sense
* capacitors, each in series with the voltage that the clocked cell keeps on that capacitor
* (vint and vsense, set from the transient before the operating point), give them the clocked DC
* point. The gate currents of the input pair (a few nA at tt) and of the CMFB pair would move
* their nodes by tens of mV through 10 MOhm, so both are closed through 1 MOhm. That puts the
* closing poles near 100 kHz (CI1) and 640 kHz (sense pair), over a decade under either crossover.
bcip cip vss v = v(x1p) - v(vint)
rcip cip yp {rdc}
bcin cin vss v = v(x1n) - v(vint)
rcin cin yn {rdc}
bcsp csp vss v = v(x1p) - v(vsense)
rcsp csp cms {rdc}
bcsn csn vss v = v(x1n) - v(vsense)
rcsn csn cms {rdc}
.ends probe

* CLOCKED CAPACITOR VOLTAGES
* Common-mode voltages across the sense capacitors and across CI1 at the end of each phase,
* replaced by the clocked cell's own before the operating point is taken
vsense_hold sense_hold 0 0.25
vint_hold int_hold 0 0.2
vsense_int sense_int 0 0.25
vint_int int_int 0 0.2

* HOLD, PHASE 1
xhv vdd vss vdd vss vdd vss vdd vss vss vdd vss vdd sense_hold int_hold probe vd=1
xhi vdd vss vdd vss vdd vss vdd vss vss vdd vss vdd sense_hold int_hold probe id=1
xhcv vdd vss vdd vss vdd vss vdd vss vss vdd vss vdd sense_hold int_hold probe vc=1
xhci vdd vss vdd vss vdd vss vdd vss vss vdd vss vdd sense_hold int_hold probe ic=1

* INTEGRATING, PHASE 2 WITH Y HIGH
xiv vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd sense_int int_int probe vd=1
xii vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd sense_int int_int probe id=1
xicv vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd sense_int int_int probe vc=1
xici vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd sense_int int_int probe ic=1

* WHOLE CELL, CLOCKED
* Phases with 0.8 ns gaps and 0.3 ns early leads from 50 Ohm sources, y toggling each cycle after
* five cycles of reset, so x1 steps up and down by the DAC step and stays bounded.
* The DC levels of the phase sources hold both phases and reset on in the operating points that
* the probes need, so every plate and the CMFB node of this copy is driven there. With the phases at
* their t = 0 levels those nodes touch only open switches and gmin and source stepping fail.
xcbias vdd vss cvbn cvbnc cvbp cvbpc cvcmi cvcmo crefp crefn bench_bias
vcin cins 0 0.6
rcinp cins cinp 500
rcinn cins cinn 500

vp1 p1s 0 dc {vdd} pulse(0 {vdd} {tp1} 0.2n 0.2n {width-0.2n} {period})
vp1b p1bs 0 dc 0 pulse({vdd} 0 {tp1} 0.2n 0.2n {width-0.2n} {period})
vp1e p1es 0 dc {vdd} pulse(0 {vdd} {tp1} 0.2n 0.2n {width-0.2n-lead} {period})
vp1eb p1ebs 0 dc 0 pulse({vdd} 0 {tp1} 0.2n 0.2n {width-0.2n-lead} {period})
vp2 p2s 0 dc {vdd} pulse(0 {vdd} {tp2} 0.2n 0.2n {width-0.2n} {period})
vp2b p2bs 0 dc 0 pulse({vdd} 0 {tp2} 0.2n 0.2n {width-0.2n} {period})
vp2e p2es 0 dc {vdd} pulse(0 {vdd} {tp2} 0.2n 0.2n {width-0.2n-lead} {period})
vp2eb p2ebs 0 dc 0 pulse({vdd} 0 {tp2} 0.2n 0.2n {width-0.2n-lead} {period})
vp2y p2ys 0 dc {vdd} pulse(0 {vdd} {tp2} 0.2n 0.2n {width-0.2n} {2*period})
vp2yb p2ybs 0 dc 0 pulse({vdd} 0 {tp2} 0.2n 0.2n {width-0.2n} {2*period})
vp2n p2ns 0 dc 0 pulse(0 {vdd} {tp2+period} 0.2n 0.2n {width-0.2n} {2*period})
vp2nb p2nbs 0 dc {vdd} pulse({vdd} 0 {tp2+period} 0.2n 0.2n {width-0.2n} {2*period})
vrst rstss 0 dc {vdd} pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
vrstb rstsbs 0 dc 0 pwl(0 0 {trel} 0 {trel+0.2n} {vdd})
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

xccell vdd vss cinp cinn crefp crefn cx1p cx1n cp1 cp1b cp1e cp1eb cp2 cp2b cp2e cp2eb cp2y cp2yb
+ cp2n cp2nb crsts crstsb cvbn cvbnc cvbp cvbpc cvcmi cvcmo int1
xcnext vdd vss cx1p cx1n crefp crefn cx2p cx2n cvgp cvgn ccm2 cp1 cp1b cp1e cp1eb cp2 cp2b cp2e cp2eb
+ cp2y cp2yb cp2n cp2nb vss vdd cvbn cvcmi cvcmo int2_network
ecx2p cx2p vss cvcmo vss 1
ecx2n cx2n vss cvcmo vss 1
ecvgp cvgp vss cvcmi vss 1
ecvgn cvgn vss cvcmi vss 1
eccm2 ccm2 vss cvbn vss 1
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
cw_crsts crsts vss 60f
cw_crstsb crstsb vss 60f

* INITIAL CHARGE
* The transient starts with both phases low, so the plates of Cs1, Cs2a, Cs2b and int2's refresh
* capacitors touch only open switches and the CMFB node only capacitors. They are held at these
* levels for its operating point and let go at t = 0.
.ic v(xccell.bp)=0.6 v(xccell.bn)=0.6 v(xccell.tp)=0.4 v(xccell.tn)=0.4 v(xccell.cmc)=0.35
.ic v(xcnext.bap)=0.6 v(xcnext.ban)=0.6 v(xcnext.tap)=0.4 v(xcnext.tan)=0.4
.ic v(xcnext.bbp)=0.6 v(xcnext.bbn)=0.6 v(xcnext.tbp)=0.4 v(xcnext.tbn)=0.4
.ic v(xcnext.rtp)=0.6 v(xcnext.rtn)=0.6 v(xcnext.rbp)=0.35 v(xcnext.rbn)=0.35

.control
set num_threads=1

* CLOCKED COMMON MODE
* x1's common mode against vcmo, the input common mode against vcmi as it stands before the
* first clock edge, and the common-mode voltages across the sense capacitors and
* across CI1, just before each early phase opens, averaged over the last two cycles (y high and
* y low)
* The run is 64 cycles long, because the common modes of the CMFB island and of the virtual grounds
* lose only about 12 % of their error a cycle. With 32 cycles, a start from the operating point and
* one from every node at 0 V still gave clocked output common modes 4 mV apart at tt.
save cx1p cx1n cvcmo cvcmi cp1e cp2e vdd xccell.cmc xccell.gp xccell.gn
tran 0.1n 2000n
let half = v(vdd)[0]/2
let cm1 = (v(cx1p) + v(cx1n))/2 - v(cvcmo)
let vsense = (v(cx1p) + v(cx1n))/2 - v(xccell.cmc)
let vint = (v(cx1p) + v(cx1n))/2 - (v(xccell.gp) + v(xccell.gn))/2
let incm = (v(xccell.gp) + v(xccell.gn))/2
meas tran t_int1 when v(cp2e)=$&half fall=62
meas tran t_int2 when v(cp2e)=$&half fall=63
meas tran t_hold1 when v(cp1e)=$&half fall=62
meas tran t_hold2 when v(cp1e)=$&half fall=63
let t_int1_read = t_int1 - 0.1n
let t_int2_read = t_int2 - 0.1n
let t_hold1_read = t_hold1 - 0.1n
let t_hold2_read = t_hold2 - 0.1n
meas tran cm_int1 find cm1 at=$&t_int1_read
meas tran cm_int2 find cm1 at=$&t_int2_read
meas tran cm_hold1 find cm1 at=$&t_hold1_read
meas tran cm_hold2 find cm1 at=$&t_hold2_read
meas tran sense_int1 find vsense at=$&t_int1_read
meas tran sense_int2 find vsense at=$&t_int2_read
meas tran sense_hold1 find vsense at=$&t_hold1_read
meas tran sense_hold2 find vsense at=$&t_hold2_read
meas tran ci_int1 find vint at=$&t_int1_read
meas tran ci_int2 find vint at=$&t_int2_read
meas tran ci_hold1 find vint at=$&t_hold1_read
meas tran ci_hold2 find vint at=$&t_hold2_read
meas tran incm_int1 find incm at=$&t_int1_read
meas tran incm_int2 find incm at=$&t_int2_read
meas tran incm_hold1 find incm at=$&t_hold1_read
meas tran incm_hold2 find incm at=$&t_hold2_read
let clocked_cm_mv = 1e3*(cm_int1 + cm_int2)/2
let clocked_hold_cm_mv = 1e3*(cm_hold1 + cm_hold2)/2
let clocked_in_cm_mv = 1e3*((incm_int1 + incm_int2)/2 - v(cvcmi)[0])
let clocked_hold_in_cm_mv = 1e3*((incm_hold1 + incm_hold2)/2 - v(cvcmi)[0])
let sense_int = (sense_int1 + sense_int2)/2
let sense_hold = (sense_hold1 + sense_hold2)/2
let ci_int = (ci_int1 + ci_int2)/2
let ci_hold = (ci_hold1 + ci_hold2)/2
let x1_swing = 1e3*abs(v(cx1p) - v(cx1n))
meas tran x1_swing_mv max x1_swing from=$&t_hold1 to=$&t_hold2
print clocked_cm_mv clocked_hold_cm_mv clocked_in_cm_mv clocked_hold_in_cm_mv x1_swing_mv
print sense_int sense_hold ci_int ci_hold
alter vsense_int dc = $&sense_int
alter vsense_hold dc = $&sense_hold
alter vint_int dc = $&ci_int
alter vint_hold dc = $&ci_hold

* OPERATING POINT
* The transient's figures are read from its own plot, tran1.
save all
op
let out_cm_mv = 1e3*((v(xiv.x1p) + v(xiv.x1n))/2 - v(xiv.vcmo))
let hold_cm_mv = 1e3*((v(xhv.x1p) + v(xhv.x1n))/2 - v(xhv.vcmo))
let closure_int_mv = out_cm_mv - tran1.clocked_cm_mv
let closure_hold_mv = hold_cm_mv - tran1.clocked_hold_cm_mv
print out_cm_mv hold_cm_mv closure_int_mv closure_hold_mv

* CLOSURE STEPS
* The clocked CMFB ends each phase short of its DC balance, so a DC point built on the clocked
* sense voltage can sit tens of mV off the clocked output common mode (39 mV at ss_hot with int1
* extracted), and the gate current through the CI closures moves the inputs (50 mV at ss_hot).
* The output common mode follows the sense source and the input common mode follows the CI
* source about one to one, so up to four steps move each source by the error left, and the
* gate below judges the last point.
let in_cm_mv = 1e3*((v(xiv.xp) + v(xiv.xn))/2 - v(xiv.vcmi))
let hold_in_cm_mv = 1e3*((v(xhv.xp) + v(xhv.xn))/2 - v(xhv.vcmi))
* vcmi of each copy sits where the clocked cell's did before the first edge
let in_closure_int_mv = in_cm_mv - tran1.clocked_in_cm_mv
let in_closure_hold_mv = hold_in_cm_mv - tran1.clocked_hold_in_cm_mv
print in_cm_mv hold_in_cm_mv in_closure_int_mv in_closure_hold_mv
repeat 4
  if abs(closure_int_mv) < 2 & abs(closure_hold_mv) < 2 & abs(in_closure_int_mv) < 5 & abs(in_closure_hold_mv) < 5
    break
  end
  let sense_int_dc = @vsense_int[dc] - closure_int_mv/1e3
  let sense_hold_dc = @vsense_hold[dc] - closure_hold_mv/1e3
  let ci_int_dc = @vint_int[dc] + (in_closure_int_mv - closure_int_mv)/1e3
  let ci_hold_dc = @vint_hold[dc] + (in_closure_hold_mv - closure_hold_mv)/1e3
  alter vsense_int dc = $&sense_int_dc
  alter vsense_hold dc = $&sense_hold_dc
  alter vint_int dc = $&ci_int_dc
  alter vint_hold dc = $&ci_hold_dc
  op
  let out_cm_mv = 1e3*((v(xiv.x1p) + v(xiv.x1n))/2 - v(xiv.vcmo))
  let hold_cm_mv = 1e3*((v(xhv.x1p) + v(xhv.x1n))/2 - v(xhv.vcmo))
  let closure_int_mv = out_cm_mv - tran1.clocked_cm_mv
  let closure_hold_mv = hold_cm_mv - tran1.clocked_hold_cm_mv
  let in_cm_mv = 1e3*((v(xiv.xp) + v(xiv.xn))/2 - v(xiv.vcmi))
  let hold_in_cm_mv = 1e3*((v(xhv.xp) + v(xhv.xn))/2 - v(xhv.vcmi))
  let in_closure_int_mv = in_cm_mv - tran1.clocked_in_cm_mv
  let in_closure_hold_mv = hold_in_cm_mv - tran1.clocked_hold_in_cm_mv
end
let sense_step_int_mv = 1e3*(@vsense_int[dc] - tran1.sense_int)
let sense_step_hold_mv = 1e3*(@vsense_hold[dc] - tran1.sense_hold)
let ci_step_int_mv = 1e3*(@vint_int[dc] - tran1.ci_int)
let ci_step_hold_mv = 1e3*(@vint_hold[dc] - tran1.ci_hold)
print sense_step_int_mv sense_step_hold_mv ci_step_int_mv ci_step_hold_mv
print out_cm_mv hold_cm_mv closure_int_mv closure_hold_mv in_cm_mv hold_in_cm_mv in_closure_int_mv in_closure_hold_mv
print v(xiv.vcmi) v(xiv.vcmo) v(xiv.vbn) v(xiv.vbnc) v(xiv.vbp) v(xiv.vbpc) v(xiv.cmc)

* HEADROOM
* Vds less Vdsat of every OTA1 device in the integrating phase (mV), and the least of them in hold
let least_int = 1e3
let least_hold = 1e3
foreach dev xtail xinp xinn xbnf xbpd xpcp xpcn xldp xldn
  let hr = 1e3*(@n.xiv.xota.{$dev}.nsg13_lv_pmos[vds] - @n.xiv.xota.{$dev}.nsg13_lv_pmos[vdss])
  let hh = 1e3*(@n.xhv.xota.{$dev}.nsg13_lv_pmos[vds] - @n.xhv.xota.{$dev}.nsg13_lv_pmos[vdss])
  echo headroom_{$dev}_mv = $&hr
  if hr < least_int
    let least_int = hr
  end
  if hh < least_hold
    let least_hold = hh
  end
end
foreach dev xbpf xbnd xskp xskn xscp xscn xncp xncn
  let hr = 1e3*(@n.xiv.xota.{$dev}.nsg13_lv_nmos[vds] - @n.xiv.xota.{$dev}.nsg13_lv_nmos[vdss])
  let hh = 1e3*(@n.xhv.xota.{$dev}.nsg13_lv_nmos[vds] - @n.xhv.xota.{$dev}.nsg13_lv_nmos[vdss])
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
let ota1_current_ua = 1e6*(@n.xiv.xota.xtail.nsg13_lv_pmos[ids] + @n.xiv.xota.xldp.nsg13_lv_pmos[ids] + @n.xiv.xota.xldn.nsg13_lv_pmos[ids] + @n.xiv.xota.xbnf.nsg13_lv_pmos[ids] + @n.xiv.xota.xbpd.nsg13_lv_pmos[ids])
print headroom_least_mv hold_headroom_least_mv ota1_current_ua

* OPERATING POINT CHECK
* Margins from an operating point that is not the clocked one mean nothing, so the figures are
* printed only when the DC output common modes are within 20 mV of the clocked ones and the DC
* input common modes within 50 mV.
* A vector missing after a failed operating point leaves op_valid at 0.
let op_valid = 0
if abs(closure_int_mv) <= 20 & abs(closure_hold_mv) <= 20 & abs(in_closure_int_mv) <= 50 & abs(in_closure_hold_mv) <= 50 & tran1.x1_swing_mv > 0
  let op_valid = 1
end
print op_valid

if op_valid > 0.5
  ac dec 40 10 10g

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

  let ti_db = db(ti)
  let th_db = db(th)
  let tic_db = db(tic)
  let thc_db = db(thc)
  let ti_ph = 180/pi*cph(ti)
  let th_ph = 180/pi*cph(th)
  let tic_ph = 180/pi*cph(tic)
  let thc_ph = 180/pi*cph(thc)

* LOOP-GAIN DATA
* Frequency, then |T| in dB and its phase in degrees, integrating and holding, for the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata int1_loop_gain.dat ti_db ti_ph th_db th_ph

* OTA GAIN
* The OTA's own gain with its integrating-phase load, output over input at its pins, at 10 Hz
  let ota = (v(xiv.x1p) - v(xiv.x1n))/(v(xiv.xp) - v(xiv.xn))
  let dc_gain_db = db(ota)[0]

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
  let phase_margin_deg = 180 + ph_i
  let hold_phase_margin_deg = 180 + ph_h
  let cm_int_margin_deg = 180 + ph_ic
  let cm_hold_margin_deg = 180 + ph_hc
  let cm_phase_margin_deg = cm_int_margin_deg
  if cm_hold_margin_deg < cm_int_margin_deg
    let cm_phase_margin_deg = cm_hold_margin_deg
  end
  let unity_mhz = fu_i/1e6
  let hold_unity_mhz = fu_h/1e6
  let cm_unity_mhz = fu_ic/1e6
  let cm_hold_unity_mhz = fu_hc/1e6
  print unity_mhz hold_unity_mhz cm_unity_mhz cm_hold_unity_mhz cm_int_margin_deg cm_hold_margin_deg
  print dc_gain_db
  print phase_margin_deg
  print hold_phase_margin_deg
  print cm_phase_margin_deg
end
.endc
.end
