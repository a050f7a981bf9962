elkwave input noise, 0 to 500 kHz: sampling and integrating networks of int1 and int2's sampling network

* SOLVER
* gear and a tight reltol, with which this deck was validated; under trap the kit's MOS can
* stop with 'timestep too small' in short decks like this one
.option method=gear reltol=1e-4

.include cells/int1.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iibias vdd ibias 10u
ribias vdd ibias 1meg
xbias vdd 0 ibias vbn vbnc vbp vbpc vcmi vcmo bias_gen
cw_vbn vbn 0 40f
cw_vbnc vbnc 0 40f
cw_vbp vbp 0 40f
cw_vbpc vbpc 0 40f
cw_vcmi vcmi 0 40f
cw_vcmo vcmo 0 40f

* INT1 SAMPLING, PHASE 1
* Both sides, switches as in int1 with their gates at the rails. The charge held when p1e opens is
* Cs1 times v(sd), and the noise of vcmi, common to both top plates, cancels in it.
vsip sips 0 0.725 ac 1
vsin sins 0 0.475
rsip sips sip 500
rsin sins sin 500
xsnp sip vdd sbp 0 sg13_lv_nmos w=12u l=0.3u ng=2
xspp sip 0 sbp vdd sg13_lv_pmos w=12u l=0.3u ng=2
xsnn sin vdd sbn 0 sg13_lv_nmos w=12u l=0.3u ng=2
xspn sin 0 sbn vdd sg13_lv_pmos w=12u l=0.3u ng=2
xcsap1 sbp stp cap_cmim w=9.1u l=9.1u
xcsap2 sbp stp cap_cmim w=9.1u l=9.1u
xcsap3 sbp stp cap_cmim w=9.1u l=9.1u
xcsap4 sbp stp cap_cmim w=9.1u l=9.1u
xcsan1 sbn stn cap_cmim w=9.1u l=9.1u
xcsan2 sbn stn cap_cmim w=9.1u l=9.1u
xcsan3 sbn stn cap_cmim w=9.1u l=9.1u
xcsan4 sbn stn cap_cmim w=9.1u l=9.1u
xstp stp vdd vcmi 0 sg13_lv_nmos w=4u l=0.3u
xstn stn vdd vcmi 0 sg13_lv_nmos w=4u l=0.3u
bsd sd 0 v = v(sbp) - v(stp) - v(sbn) + v(stn)

* INT1 INTEGRATING, PHASE 2
* Both sides, y = 1, so Cs1p takes refp through its PMOS and Cs1n refn through its NMOS.
vrefp refps 0 0.85
vrefn refns 0 0.35
rrefp refps refp 50
rrefn refns refn 50
xdpp bp 0 refp vdd sg13_lv_pmos w=60u l=0.13u ng=12
xdnn bn vdd refn 0 sg13_lv_nmos w=20u l=0.13u ng=4
xcsp1 bp tp cap_cmim w=9.1u l=9.1u
xcsp2 bp tp cap_cmim w=9.1u l=9.1u
xcsp3 bp tp cap_cmim w=9.1u l=9.1u
xcsp4 bp tp cap_cmim w=9.1u l=9.1u
xcsn1 bn tn cap_cmim w=9.1u l=9.1u
xcsn2 bn tn cap_cmim w=9.1u l=9.1u
xcsn3 bn tn cap_cmim w=9.1u l=9.1u
xcsn4 bn tn cap_cmim w=9.1u l=9.1u
xsvp tp vdd gp 0 sg13_lv_nmos w=20u l=0.13u ng=4
xsvn tn vdd gn 0 sg13_lv_nmos w=20u l=0.13u ng=4
xcip1 gp x1p cap_cmim w=9.1u l=9.1u
xcip2 gp x1p cap_cmim w=9.1u l=9.1u
xcip3 gp x1p cap_cmim w=9.1u l=9.1u
xcip4 gp x1p cap_cmim w=9.1u l=9.1u
xcip5 gp x1p cap_cmim w=9.1u l=9.1u
xcip6 gp x1p cap_cmim w=9.1u l=9.1u
xcip7 gp x1p cap_cmim w=9.1u l=9.1u
xcip8 gp x1p cap_cmim w=9.1u l=9.1u
xcip9 gp x1p cap_cmim w=9.1u l=9.1u
xcip10 gp x1p cap_cmim w=9.1u l=9.1u
xcip11 gp x1p cap_cmim w=9.1u l=9.1u
xcip12 gp x1p cap_cmim w=9.1u l=9.1u
xcin1 gn x1n cap_cmim w=9.1u l=9.1u
xcin2 gn x1n cap_cmim w=9.1u l=9.1u
xcin3 gn x1n cap_cmim w=9.1u l=9.1u
xcin4 gn x1n cap_cmim w=9.1u l=9.1u
xcin5 gn x1n cap_cmim w=9.1u l=9.1u
xcin6 gn x1n cap_cmim w=9.1u l=9.1u
xcin7 gn x1n cap_cmim w=9.1u l=9.1u
xcin8 gn x1n cap_cmim w=9.1u l=9.1u
xcin9 gn x1n cap_cmim w=9.1u l=9.1u
xcin10 gn x1n cap_cmim w=9.1u l=9.1u
xcin11 gn x1n cap_cmim w=9.1u l=9.1u
xcin12 gn x1n cap_cmim w=9.1u l=9.1u

* OTA and its loads in phase 2: CMFB sense capacitors and wiring
* vnin is the OTA's input-referred noise port, in series with one gate.
vnin gp gpo dc 0 ac 1
xota vdd 0 gpo gn x1p x1n cmc vbn vbnc vbp vbpc int1_ota
xccp x1p cmc cap_cmim w=9.1u l=9.1u
xccn x1n cmc cap_cmim w=9.1u l=9.1u
cwp x1p 0 20f
cwn x1n 0 20f
bdx dx 0 v = v(x1p) - v(gp) - v(x1n) + v(gn)

* DC CLOSURE
* The CMFB island and the virtual grounds have no DC path. Noiseless 1G resistors from bench sources give
* the island vbn + (cm - vcmo) and each input vcmi + (x1 - vcmo), far below every pole of interest.
ecmp hp x1p vbn vcmo 1
ecmn hn x1n vbn vcmo 1
rcmp hp cmc 1G noisy=0
rcmn hn cmc 1G noisy=0
eicp qp x1p vcmi vcmo 1
eicn qn x1n vcmi vcmo 1
ricp qp gp 1G noisy=0
ricn qn gn 1G noisy=0

* INT2 SAMPLING, PHASE 1
* Cs2a = 3 Cu2 from x1 at vcmo through transmission gates, as in int2, both sides
vs2p s2ps 0 0.6 ac 1
vs2n s2ns 0 0.6
rs2p s2ps s2p 2k noisy=0
rs2n s2ns s2n 2k noisy=0
xs2np s2p vdd b2p 0 sg13_lv_nmos w=6u l=0.3u
xs2pp s2p 0 b2p vdd sg13_lv_pmos w=6u l=0.3u
xs2nn s2n vdd b2n 0 sg13_lv_nmos w=6u l=0.3u
xs2pn s2n 0 b2n vdd sg13_lv_pmos w=6u l=0.3u
xc2p1 b2p t2p cap_cmim w=9.8u l=9.8u
xc2p2 b2p t2p cap_cmim w=9.8u l=9.8u
xc2p3 b2p t2p cap_cmim w=9.8u l=9.8u
xc2n1 b2n t2n cap_cmim w=9.8u l=9.8u
xc2n2 b2n t2n cap_cmim w=9.8u l=9.8u
xc2n3 b2n t2n cap_cmim w=9.8u l=9.8u
xt2p t2p vdd vcmi 0 sg13_lv_nmos w=2u l=0.3u
xt2n t2n vdd vcmi 0 sg13_lv_nmos w=2u l=0.3u
b2d d2 0 v = v(b2p) - v(t2p) - v(b2n) + v(t2n)

.control
set num_threads=1
set sqrnoise

* SAMPLED NOISE
* Each figure is the whole variance, taken to 100 GHz, of the voltage that a sampling edge freezes.
noise v(sd) vsip dec 10 1k 100g
noise v(dx) vnin dec 10 1k 100g
noise v(d2) vs2p dec 10 1k 100g

* OTA1 LOW-FREQUENCY NOISE
* In-band noise of the charge on CI1 less its white floor at 5 MHz, which the sampled figure already holds
noise v(dx) vnin dec 20 1 500k
noise v(dx) vnin lin 1 5meg 5meg
let var_sample1 = noise2.onoise_total
let var_x1 = noise4.onoise_total
let var_sample2 = noise6.onoise_total
let white = noise9.onoise_spectrum
let var_flicker = noise8.onoise_total - white*(500k - 1)

* INPUT REFERRED, 0 TO 500 KHZ
* Sampled white noise spreads over fs/2, so 1/OSR of it falls in band (OSR 32).
* The charge left on CI1 when p2e opens is CI1 times v(dx), the voltage across it, not x1 alone.
* It holds Cs1's phase-2 sample and OTA1's noise, and refers to the input by CI1/Cs1 = 3.
* int2's errors refer through (1 - z^-1)/a_i1, whose mean square over the band is 9 (2 pi / 64)^2 / 3.
let osr = 32
let ktc1 = var_sample1/osr
let phase2 = 9*var_x1/osr
let shaped = 9*(2*3.14159265/64)^2/3
let int2 = (2*var_sample2 + 2*1.5*var_sample2)*shaped/osr
let flicker = 9*var_flicker
let total = ktc1 + phase2 + int2 + flicker

let input_noise_uvrms = sqrt(total)*1e6
let sampling_uvrms = sqrt(ktc1)*1e6
let integrating_uvrms = sqrt(phase2)*1e6
let flicker_uvrms = sqrt(abs(flicker))*1e6
let int2_uvrms = sqrt(int2)*1e6
echo sampling_uvrms = $&sampling_uvrms
echo integrating_uvrms = $&integrating_uvrms
echo flicker_uvrms = $&flicker_uvrms
echo int2_uvrms = $&int2_uvrms
echo input_noise_uvrms = $&input_noise_uvrms

* DC CLOSURE AGAINST THE CLOCKED STATE
op
let cm_mv = ((v(x1p) + v(x1n))/2 - v(vcmo))*1e3
echo dc_cm_offset_mv = $&cm_mv
.endc
.end
