int1 settling: 0.33 V differential output steps of both signs in the first phase 2 after thirty cycles of reset

* SOLVER
* gear and a tight reltol, with which this deck was validated; under trap the kit's MOS can
* stop with 'timestep too small' in short decks like this one
.option method=gear reltol=1e-4

* int2's floating sampling nodes need a DC path
.option rshunt=1e12

.include cells/int2.spice

.param period=31.25n
.param tp1=1n
.param tp2=16.2n
* The CMFB island loses only about 15 % of its error a cycle, so with ten cycles a start from every
* node at 0 V read 0.24 ns less than a start from the operating point at tt. Thirty bring the two
* within 0.02 ns.
.param cycles=30
.param trel={cycles*period+15.6n}
.param width=14.8n
.param lead=0.3n
.param vin=0.49

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* PHASES
* 0.8 ns gaps, early phases lead by 0.3 ns
vp1 p1s 0 pulse(0 {vdd} {tp1} 0.2n 0.2n {width-0.2n} {period})
vp1b p1bs 0 pulse({vdd} 0 {tp1} 0.2n 0.2n {width-0.2n} {period})
vp1e p1es 0 pulse(0 {vdd} {tp1} 0.2n 0.2n {width-0.2n-lead} {period})
vp1eb p1ebs 0 pulse({vdd} 0 {tp1} 0.2n 0.2n {width-0.2n-lead} {period})
vp2 p2s 0 pulse(0 {vdd} {tp2} 0.2n 0.2n {width-0.2n} {period})
vp2b p2bs 0 pulse({vdd} 0 {tp2} 0.2n 0.2n {width-0.2n} {period})
vp2e p2es 0 pulse(0 {vdd} {tp2} 0.2n 0.2n {width-0.2n-lead} {period})
vp2eb p2ebs 0 pulse({vdd} 0 {tp2} 0.2n 0.2n {width-0.2n-lead} {period})
vrst rstss 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
vrstb rstsbs 0 pwl(0 0 {trel} 0 {trel+0.2n} {vdd})

* ONE STEP
* The DAC select lines come in as ports: with y low p2n carries the DAC and the step is positive,
* with y high p2y carries it and the input's sign is turned, so the step is negative.
.subckt stepper vdd vss p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs p2ys p2ybs p2ns p2nbs rstss rstsbs x1p x1n
+ params: vdiff=0.49
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1e p1es p1e 50
rp1eb p1ebs p1eb 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp2e p2es p2e 50
rp2eb p2ebs p2eb 50
rp2n p2ns p2n 50
rp2nb p2nbs p2nb 50
rp2y p2ys p2y 50
rp2yb p2ybs p2yb 50
rrst rstss rsts 50
rrstb rstsbs rstsb 50

* INPUT AND REFERENCE
vinp inps 0 {0.6+vdiff/2}
vinn inns 0 {0.6-vdiff/2}
rinp inps inp 500
rinn inns inn 500
vrefp refps 0 0.85
vrefn refns 0 0.35
rrefp refps refp 50
rrefn refns refn 50

* BIAS
ibias vdd ibias 10u
ribias vdd ibias 10meg                ; source resistance, so the pin takes 10 uA within 1 %
xbias vdd vss ibias vbn vbnc vbp vbpc vcmi vcmo bias_gen

xdut vdd vss inp inn refp refn x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb
+ vbn vbnc vbp vbpc vcmi vcmo int1

* NEXT STAGE
* int2 samples x1 on Cs2a in phase 1. Its OTA side is held at its DC levels.
xnext vdd vss x1p x1n refp refn x2p x2n vgp vgn cm2 p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb
+ vss vdd vbn vcmi vcmo int2_network
ex2p x2p vss vcmo vss 1
ex2n x2n vss vcmo vss 1
evgp vgp vss vcmi vss 1
evgn vgn vss vcmi vss 1
ecm2 cm2 vss vbn vss 1
cw_x1p x1p 0 20f
cw_x1n x1n 0 20f
cw_p1 p1 0 60f
cw_p1b p1b 0 60f
cw_p1e p1e 0 60f
cw_p1eb p1eb 0 60f
cw_p2 p2 0 60f
cw_p2b p2b 0 60f
cw_p2e p2e 0 60f
cw_p2eb p2eb 0 60f
cw_p2y p2y 0 60f
cw_p2yb p2yb 0 60f
cw_p2n p2n 0 60f
cw_p2nb p2nb 0 60f
cw_rsts rsts 0 60f
cw_rstsb rstsb 0 60f
cw_vbn vbn 0 40f
cw_vbnc vbnc 0 40f
cw_vbp vbp 0 40f
cw_vbpc vbpc 0 40f
cw_vcmi vcmi 0 40f
cw_vcmo vcmo 0 40f
.ends stepper

xpos vdd vss p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs vss vdd p2s p2bs rstss rstsbs xpp xpn stepper vdiff={vin}
xneg vdd vss p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs p2s p2bs vss vdd rstss rstsbs xnp xnn stepper vdiff={-vin}

* INITIAL CHARGE
* At t = 0 both phases are low, so the plates of Cs1, Cs2a, Cs2b and int2's refresh capacitors touch
* only open switches, and int1's CMFB node only capacitors. They are held at these levels for the
* operating point and let go at t = 0, and the reset cycles take them to the clocked state. Without
* them gmin and source stepping fail and the operating point comes from ngspice's transient fallback.
.ic v(xpos.xdut.bp)=0.6 v(xpos.xdut.bn)=0.6 v(xpos.xdut.tp)=0.4 v(xpos.xdut.tn)=0.4 v(xpos.xdut.cmc)=0.35
.ic v(xpos.xnext.bap)=0.6 v(xpos.xnext.ban)=0.6 v(xpos.xnext.tap)=0.4 v(xpos.xnext.tan)=0.4
.ic v(xpos.xnext.bbp)=0.6 v(xpos.xnext.bbn)=0.6 v(xpos.xnext.tbp)=0.4 v(xpos.xnext.tbn)=0.4
.ic v(xpos.xnext.rtp)=0.6 v(xpos.xnext.rtn)=0.6 v(xpos.xnext.rbp)=0.35 v(xpos.xnext.rbn)=0.35
.ic v(xneg.xdut.bp)=0.6 v(xneg.xdut.bn)=0.6 v(xneg.xdut.tp)=0.4 v(xneg.xdut.tn)=0.4 v(xneg.xdut.cmc)=0.35
.ic v(xneg.xnext.bap)=0.6 v(xneg.xnext.ban)=0.6 v(xneg.xnext.tap)=0.4 v(xneg.xnext.tan)=0.4
.ic v(xneg.xnext.bbp)=0.6 v(xneg.xnext.bbn)=0.6 v(xneg.xnext.tbp)=0.4 v(xneg.xnext.tbn)=0.4
.ic v(xneg.xnext.rtp)=0.6 v(xneg.xnext.rtn)=0.6 v(xneg.xnext.rbp)=0.35 v(xneg.xnext.rbn)=0.35

* MEASUREMENT GRID
* Breakpoints every 20 ps from just before the measured phase 2 hold every step there under 10 ps,
* while the reset cycles before it run at the solver's own step. Without them the 0.2 ns bound
* reads the settling 0.12 ns early at tt. A 10 ps bound over the whole run gave the same settling
* times as this grid within 2 ps at tt and ss_hot, in three times the CPU time.
vgrid grid 0 pulse(0 1 {cycles*period+tp2-0.2n} 20p 20p 20p 80p)
rgrid grid 0 1meg

.control
set num_threads=1
save vdd xpp xpn xnp xnn p2s p2es rstss
* the first phase 2 after reset ends 2.4 ns before the stop time
tran 0.2n 971n

let half = v(vdd)[0]/2

* PHASE 2 WINDOW
* the first phase 2 after reset is released
meas tran t_release when v(rstss)=$&half fall=1
meas tran t_start when v(p2s)=$&half rise=1 from=$&t_release
meas tran t_end when v(p2es)=$&half fall=1 from=$&t_start
let t_final = t_end - 0.1n

* POSITIVE STEP
let xpos = v(xpp) - v(xpn)
meas tran pos_final find xpos at=$&t_final
meas tran pos_before find xpos at=$&t_start
let tol_pos = 1e-3*abs(pos_final - pos_before)
let err_pos = abs(xpos - pos_final)
meas tran t_pos when err_pos=$&tol_pos cross=last from=$&t_start to=$&t_final

* NEGATIVE STEP
let xneg = v(xnp) - v(xnn)
meas tran neg_final find xneg at=$&t_final
meas tran neg_before find xneg at=$&t_start
let tol_neg = 1e-3*abs(neg_final - neg_before)
let err_neg = abs(xneg - neg_final)
meas tran t_neg when err_neg=$&tol_neg cross=last from=$&t_start to=$&t_final

let step_pos_v = pos_final - pos_before
let step_neg_v = neg_final - neg_before
let settle_pos_ns = (t_pos - t_start)*1e9
let settle_neg_ns = (t_neg - t_start)*1e9
let settle_ns = settle_pos_ns
if settle_neg_ns > settle_pos_ns
  let settle_ns = settle_neg_ns
end
print step_pos_v step_neg_v
print settle_pos_ns settle_neg_ns
print settle_ns
.endc
.end
