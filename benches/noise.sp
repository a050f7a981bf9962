Elkwave input noise, 0 to 500 kHz: sampled-data estimate from .noise of each phase network of int1 and int2

* Each network is held in one phase by DC levels on its switch gates. What a sampling edge freezes
* is the whole variance of the voltage across the capacitor it opens. Noise under fB = 500 kHz stays
* in band as it is, noise above fs/2 = 16 MHz folds into 0 to fs/2 evenly so 1/32 of it lands in
* band, and noise between the two lands out of band. The OTAs' low-frequency noise is taken with
* their inputs held at AC by 1 F, because at a virtual ground that only capacitors hold the gate
* current reads as i/(2 pi f C), while the sampled loop sees it as a charge i T a cycle. That
* current is referred separately as i T/Cs1.

.include cells/int1.spice
.include cells/int2.spice

* SOLVER
* Plates that only capacitors and off switches touch need a DC path. The shunt makes no noise in .noise.
* Where gmin and source stepping fail, ngspice takes the operating point from a transient, which
* integrates with gear. With int1's 8 um fingers, under trap, the model bench's copy of this deck (at
* each corner's own temperature) stopped on a timestep too small in every analysis at ff_cold (-40 C),
* and its 14 operating points took 20 minutes of CPU at tt (27 C), against 2 minutes for that whole
* copy under gear.
.option rshunt=1e12 method=gear

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iibias vdd ibias 10u
ribias vdd ibias 10meg                ; source resistance, so the pin takes 10 uA within 1 %
xbias vdd 0 ibias vbn vbnc vbp vbpc vcmi vcmo bias_gen
cw_vbn vbn 0 40f
cw_vbnc vbnc 0 40f
cw_vbp vbp 0 40f
cw_vbpc vbpc 0 40f
cw_vcmi vcmi 0 40f
cw_vcmo vcmo 0 40f

* BENCH SOURCES
vinp inps 0 0.6 ac 1
vinn inns 0 0.6
rinp inps inp 500
rinn inns inn 500
vrefp refps 0 0.85
vrefn refns 0 0.35
rrefp refps refp 50
rrefn refns refn 50

* INT1 SAMPLING, PHASE 1
* Both sides, so the noise of vcmi, common to both top plates, cancels in the differential charge.
xsp vdd 0 inp sbp stp sgp refp refn vdd 0 vdd 0 vdd 0 vcmi int1_branch
xsn vdd 0 inn sbn stn sgn refp refn vdd 0 vdd 0 vdd 0 vcmi int1_branch
csgp sgp 0 1.5p
csgn sgn 0 1.5p
rsgp sgp vcmi 1g noisy=0
rsgn sgn vcmi 1g noisy=0
bsd sd 0 v = v(sbp) - v(stp) - v(sbn) + v(stn)

* OTA1 ALONE, INPUTS HELD
* va1 is the input-referred port. vhp and vhn sense the current out of the gates into the 1 F holds.
xoa vdd 0 agp agn axp axn acmc vbn vbnc vbp vbpc int1_ota
va1 agp agh dc 0 ac 1
vhp agh agc dc 0
vhn agn agd dc 0
chp agc 0 1
chn agd 0 1
bqap aqp 0 v = v(vcmi) + (v(axp) - v(axn))/2
bqan aqn 0 v = v(vcmi) - (v(axp) - v(axn))/2
rqap aqp agc 1g noisy=0
rqan aqn agd 1g noisy=0
xcma vdd 0 axp axn acmc 0 vdd vdd 0 vbn vcmo int1_cmfb
bcma acm 0 v = v(vbn) + (v(axp) + v(axn))/2 - v(vcmo)
rcma acm acmc 1g noisy=0
cwap axp 0 20f
cwan axn 0 20f
bim im 0 v = i(vhp) - i(vhn)

* INT1 INTEGRATING, PHASE 2
* y high, so the positive side takes refp through its PMOS and the negative side refn through its NMOS.
xbp vdd 0 inp bp tp gp refp refn 0 vdd 0 vdd 0 0 vcmi int1_branch
xbn vdd 0 inn bn tn gn refp refn 0 vdd 0 vdd vdd vdd vcmi int1_branch
xcip gp x1p int1_ci
xcin gn x1n int1_ci
vn3 gp gpo dc 0 ac 1
xo1 vdd 0 gpo gn x1p x1n cmc vbn vbnc vbp vbpc int1_ota
xcm1 vdd 0 x1p x1n cmc 0 vdd vdd 0 vbn vcmo int1_cmfb
xrs1 vdd 0 gp gn x1p x1n 0 vdd vcmi int1_reset
cw_x1p x1p 0 20f
cw_x1n x1n 0 20f
bdx dx 0 v = v(x1p) - v(gp) - v(x1n) + v(gn)

* DC CLOSURE
* The virtual grounds and the CMFB node have no DC path. Noiseless 1G resistors give the inputs vcmi
* with the differential output fed back at unity, and the CMFB node the level that the refresh
* capacitors keep across the sense pair (vcmo - vbn), far below every pole of interest.
bq1p q1p 0 v = v(vcmi) + (v(x1p) - v(x1n))/2
bq1n q1n 0 v = v(vcmi) - (v(x1p) - v(x1n))/2
rq1p q1p gp 1g noisy=0
rq1n q1n gn 1g noisy=0
bcm1 h1 0 v = v(vbn) + (v(x1p) + v(x1n))/2 - v(vcmo)
rcm1 h1 cmc 1g noisy=0

* INT2 INTEGRATING, PHASE 2
* int2's sampling switches hang on int1's outputs here, as in the loop. The comparator is precharged
* and held in reset, because with rsts low its R-S latch has two stable states at DC and the operating
* point then converges only by ngspice's transient fallback.
xn5 vdd 0 x1p x1n refp refn y5p y5n v5gp v5gn cmf5 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 vdd vbn vcmi vcmo int2_network
vn5 v5gp v5gpo dc 0 ac 1
xo5 vdd 0 v5gpo v5gn y5p y5n cmf5 cmf5 vbn vbnc vbp vbpc int2_ota
xcmp5 vdd 0 y5p y5n 0 vdd vdd c5y c5yb c5d comparator
cw_y5p y5p 0 15f
cw_y5n y5n 0 15f
bq5p q5p 0 v = v(vcmi) - (v(y5p) - v(y5n))/2
bq5n q5n 0 v = v(vcmi) + (v(y5p) - v(y5n))/2
rq5p q5p v5gp 1g noisy=0
rq5n q5n v5gn 1g noisy=0
bcm5 h5 0 v = v(vbn) + (v(y5p) + v(y5n))/2 - v(vcmo)
rcm5 h5 cmf5 1g noisy=0
bd5 d5 0 v = v(y5p) - v(v5gn) - v(y5n) + v(v5gp)

* INT1 HOLDING, INT2 SAMPLING, PHASE 1
xb4p vdd 0 inp b4p t4p g4p refp refn vdd 0 vdd 0 vdd 0 vcmi int1_branch
xb4n vdd 0 inn b4n t4n g4n refp refn vdd 0 vdd 0 vdd 0 vcmi int1_branch
xci4p g4p x4p int1_ci
xci4n g4n x4n int1_ci
vn4 g4p g4po dc 0 ac 1
xo4 vdd 0 g4po g4n x4p x4n cmc4 vbn vbnc vbp vbpc int1_ota
xcm4 vdd 0 x4p x4n cmc4 vdd 0 0 vdd vbn vcmo int1_cmfb
xrs4 vdd 0 g4p g4n x4p x4n 0 vdd vcmi int1_reset
cw_x4p x4p 0 20f
cw_x4n x4n 0 20f
bq4p q4p 0 v = v(vcmi) + (v(x4p) - v(x4n))/2
bq4n q4n 0 v = v(vcmi) - (v(x4p) - v(x4n))/2
rq4p q4p g4p 1g noisy=0
rq4n q4n g4n 1g noisy=0
bcm4 h4 0 v = v(vbn) + (v(x4p) + v(x4n))/2 - v(vcmo)
rcm4 h4 cmc4 1g noisy=0

xn4 vdd 0 x4p x4n refp refn y4p y4n v4gp v4gn cmf4 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vbn vcmi vcmo int2_network
xo24 vdd 0 v4gp v4gn y4p y4n cmf4 cmf4 vbn vbnc vbp vbpc int2_ota
cw_y4p y4p 0 15f
cw_y4n y4n 0 15f
bq24p q24p 0 v = v(vcmi) - (v(y4p) - v(y4n))/2
bq24n q24n 0 v = v(vcmi) + (v(y4p) - v(y4n))/2
rq24p q24p v4gp 1g noisy=0
rq24n q24n v4gn 1g noisy=0
bcm24 h24 0 v = v(vbn) + (v(y4p) + v(y4n))/2 - v(vcmo)
rcm24 h24 cmf4 1g noisy=0
bd4 d4 0 v = v(xn4.bap) - v(xn4.tap) - v(xn4.ban) + v(xn4.tan)

* OTA2 ALONE, INPUTS HELD
xob vdd 0 bgp bgn bxp bxn bcmc bcmc vbn vbnc vbp vbpc int2_ota
vb6 bgp bgh dc 0 ac 1
cbh bgh 0 1
cbn bgn 0 1
bqbp qbp 0 v = v(vcmi) - (v(bxp) - v(bxn))/2
bqbn qbn 0 v = v(vcmi) + (v(bxp) - v(bxn))/2
rqbp qbp bgh 1g noisy=0
rqbn qbn bgn 1g noisy=0
bcmb hb 0 v = v(vbn) + (v(bxp) + v(bxn))/2 - v(vcmo)
rcmb hb bcmc 1g noisy=0
cwbp bxp 0 15f
cwbn bxn 0 15f

.control
set num_threads=1
set sqrnoise

* OPERATING POINT
op
let int1_cm_mv = 1e3*((v(x1p) + v(x1n))/2 - v(vcmo))
let int2_cm_mv = 1e3*((v(y5p) + v(y5n))/2 - v(vcmo))
let ota1_cm_mv = 1e3*((v(axp) + v(axn))/2 - v(vcmo))
print int1_cm_mv int2_cm_mv ota1_cm_mv

* NOISE RUNS
* Low sweeps cover 1 Hz to fB, high sweeps fs/2 to 100 GHz. The plots are taken by name below.
noise v(sd) vinp dec 20 1 500k
noise v(sd) vinp dec 20 16meg 100g
noise v(axp, axn) va1 dec 20 1 500k
noise v(axp, axn) va1 dec 20 16meg 100g
noise v(im) va1 dec 20 1 500k
noise v(dx) vn3 dec 20 1 500k
noise v(dx) vn3 dec 20 16meg 100g
noise v(d4) vn4 dec 20 1 500k
noise v(d4) vn4 dec 20 16meg 100g
noise v(bxp, bxn) vb6 dec 20 1 500k
noise v(bxp, bxn) vb6 dec 20 16meg 100g
noise v(d5) vn5 dec 20 1 500k
noise v(d5) vn5 dec 20 16meg 100g

* REFERRING FACTORS
* Phase-2 charge on CI1 refers to the input by (CI1/Cs1)^2 = 9. An error on x1 refers through
* (1 - z^-1)/a_i1, so by 9 |1 - z^-1|^2, whose mean over the band is 9 (2 pi fB/fs)^2/3. An error
* across CI2 is (CI2/Cs2a)^2 = 25/9 times an error on x1.
let kx = 9*(2*pi*500e3/32e6)^2/3
set kx = "$&kx"

* INT1 SAMPLING
setplot noise1
let lo = integ(onoise_spectrum)
setplot noise3
let hi = integ(onoise_spectrum)
let v_ktc1 = noise1.lo[length(noise1.lo)-1] + hi[length(hi)-1]/32

* OTA1 ALONE
* Flicker refers to the input as it is, not by the network's low-frequency gain, because the charge
* that the input capacitance takes in phase 2 it gives back in phase 1. The white floor is read at
* 16 MHz, where the OTA still has gain.
setplot noise5
let svn1_lo = inoise_spectrum
let cum = integ(svn1_lo)
let ota1_lo = cum[length(cum)-1]
let spot1k = sqrt(svn1_lo[60])*1e9
echo ota1_spot_1khz_nv = $&spot1k
setplot noise7
let floor1 = inoise_spectrum[0]
let spot16m = sqrt(floor1)*1e9
echo ota1_spot_16mhz_nv = $&spot16m
let v_ota1_white = floor1*500e3
let v_ota1_flicker = noise5.ota1_lo - v_ota1_white

* GATE CURRENT
setplot noise9
let cum = integ(onoise_spectrum)
let v_gate = cum[length(cum)-1]*(1/(32e6*0.5e-12))^2
let gate_spot = sqrt(onoise_spectrum[60])*1e15
echo gate_current_spot_1khz_fa = $&gate_spot

* INT1 PHASE 2
* Switches, reference and OTA1 together. Their white floor in band is the network's noise at
* 16 MHz less OTA1's share there.
setplot noise13
let cum = integ(onoise_spectrum)
let all3 = cum[length(cum)-1]
let g3 = onoise_spectrum[0]/inoise_spectrum[0]
let floor3 = onoise_spectrum[0] - noise7.floor1*g3
let v_integrating = 9*(all3/32 + floor3*500e3)

* INT2 SAMPLING WITH OTA1 HOLDING
* Cs2a's kT/C and OTA1's noise on x1; the low band is OTA1's held-input noise through the network.
setplot noise15
let w = 4*sin(pi*frequency/32e6)^2
let g4 = onoise_spectrum/inoise_spectrum
let cum = integ(real(noise5.svn1_lo*g4*w))
let low4 = cum[length(cum)-1]
setplot noise17
let cum = integ(onoise_spectrum)
let all4 = cum[length(cum)-1]
let v_int2_sampling = 9*noise15.low4 + $kx*all4/32

* INT2 PHASE 2
* Switches, reference and OTA2 together; the low band is OTA2's held-input noise through the network.
setplot noise23
let w = 4*sin(pi*frequency/32e6)^2
let g5 = onoise_spectrum/inoise_spectrum
let cum = integ(real(noise19.inoise_spectrum*g5*w))
let low5 = cum[length(cum)-1]
setplot noise25
let cum = integ(onoise_spectrum)
let all5 = cum[length(cum)-1]
let v_int2_integrating = 25/9*(9*noise23.low5 + $kx*all5/32)

* CONTRIBUTORS, INPUT REFERRED (uVrms)
let v_ktc1 = noise3.v_ktc1
let v_ota1_white = noise7.v_ota1_white
let v_ota1_flicker = noise7.v_ota1_flicker
let v_gate = noise9.v_gate
let v_integrating = noise13.v_integrating
let v_int2_sampling = noise17.v_int2_sampling
let v_int2 = v_int2_sampling + v_int2_integrating
let total = v_ktc1 + v_integrating + v_ota1_white + v_ota1_flicker + v_gate + v_int2
let sampling_ktc_uv = sqrt(v_ktc1)*1e6
let integrating_uv = sqrt(v_integrating)*1e6
let ota1_white_inband_uv = sqrt(v_ota1_white)*1e6
let ota1_flicker_uv = sqrt(v_ota1_flicker)*1e6
let gate_current_uv = sqrt(v_gate)*1e6
let int2_sampling_uv = sqrt(v_int2_sampling)*1e6
let int2_integrating_uv = sqrt(v_int2_integrating)*1e6
let int2_uv = sqrt(v_int2)*1e6
let input_noise_uvrms = sqrt(total)*1e6
print sampling_ktc_uv integrating_uv ota1_white_inband_uv ota1_flicker_uv gate_current_uv
print int2_sampling_uv int2_integrating_uv int2_uv
print input_noise_uvrms
.endc
.end
