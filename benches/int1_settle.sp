int1 settling: 0.33 V differential output step in the first phase 2 after ten cycles of reset

* SOLVER
* gear and a tight reltol, with which this deck was validated; under trap the kit's MOS can
* stop with 'timestep too small' in short decks like this one
.option method=gear reltol=1e-4

.param period=31.25n
.param tp1=1n
.param tp2=16.2n
.param cycles=10
.param trel={cycles*period+15.6n}
.param width=14.8n
.param lead=0.3n
.param vin=0.49

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* PHASES
* 0.8 ns gaps, early phases lead by 0.3 ns, y held low so p2n carries the DAC
vp1 p1s 0 pulse(0 {vdd} {tp1} 0.2n 0.2n {width-0.2n} {period})
vp1b p1bs 0 pulse({vdd} 0 {tp1} 0.2n 0.2n {width-0.2n} {period})
vp1e p1es 0 pulse(0 {vdd} {tp1} 0.2n 0.2n {width-0.2n-lead} {period})
vp1eb p1ebs 0 pulse({vdd} 0 {tp1} 0.2n 0.2n {width-0.2n-lead} {period})
vp2 p2s 0 pulse(0 {vdd} {tp2} 0.2n 0.2n {width-0.2n} {period})
vp2b p2bs 0 pulse({vdd} 0 {tp2} 0.2n 0.2n {width-0.2n} {period})
vp2e p2es 0 pulse(0 {vdd} {tp2} 0.2n 0.2n {width-0.2n-lead} {period})
vp2eb p2ebs 0 pulse({vdd} 0 {tp2} 0.2n 0.2n {width-0.2n-lead} {period})
vp2n p2ns 0 pulse(0 {vdd} {tp2} 0.2n 0.2n {width-0.2n} {period})
vp2nb p2nbs 0 pulse({vdd} 0 {tp2} 0.2n 0.2n {width-0.2n} {period})
vp2y p2ys 0 0
vp2yb p2ybs 0 {vdd}
vrst rstss 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
vrstb rstsbs 0 pwl(0 0 {trel} 0 {trel+0.2n} {vdd})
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
vinp inps 0 {0.6+vin/2}
vinn inns 0 {0.6-vin/2}
rinp inps inp 500
rinn inns inn 500
vrefp refps 0 0.85
vrefn refns 0 0.35
rrefp refps refp 50
rrefn refns refn 50

* BIAS
ibias vdd ibias 10u
ribias vdd ibias 1meg
xbias vdd vss ibias vbn vbnc vbp vbpc vcmi vcmo bias_gen

xdut vdd vss inp inn refp refn x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb
+ vbn vbnc vbp vbpc vcmi vcmo int1

* LOADS
* int2 samples x1 on Cs2a in phase 1
xlsp x1p p1 cs2p vss sg13_lv_nmos w=4u l=0.3u
xlsq x1p p1b cs2p vdd sg13_lv_pmos w=4u l=0.3u
xlnp x1n p1 cs2n vss sg13_lv_nmos w=4u l=0.3u
xlnq x1n p1b cs2n vdd sg13_lv_pmos w=4u l=0.3u
xcs2p1 cs2p vcmi cap_cmim w=10u l=10u
xcs2p2 cs2p vcmi cap_cmim w=10u l=10u
xcs2p3 cs2p vcmi cap_cmim w=10u l=10u
xcs2n1 cs2n vcmi cap_cmim w=10u l=10u
xcs2n2 cs2n vcmi cap_cmim w=10u l=10u
xcs2n3 cs2n vcmi cap_cmim w=10u l=10u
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

.control
set num_threads=1
save vdd x1p x1n p2 p2e
tran 10p 346n

let x1 = v(x1p) - v(x1n)
let half = v(vdd)[0]/2

* PHASE 2 WINDOW
meas tran t_start when v(p2)=$&half rise=11
meas tran t_end when v(p2e)=$&half fall=11
let t_final = t_end - 0.1n
meas tran x1_final find x1 at=$&t_final
meas tran x1_before find x1 at=$&t_start
let tol = 1e-3*abs(x1_final - x1_before)
let err = abs(x1 - x1_final)
meas tran t_settle when err=$&tol cross=last from=$&t_start to=$&t_final

let settle_ns = (t_settle - t_start)*1e9
print settle_ns
.endc
.end
