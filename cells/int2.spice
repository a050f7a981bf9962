.subckt int2 vdd vss x1p x1n refp refn x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb
+ vbn vbnc vbp vbpc vcmi vcmo
xota vdd vss vgp vgn x2p x2n cmfb cmfb vbn vbnc vbp vbpc int2_ota
xnet vdd vss x1p x1n refp refn x2p x2n vgp vgn cmfb p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb
+ rsts rstsb vbn vcmi vcmo int2_network
.ends int2

* The OTA and its switched network are separate subcircuits so that the loop-gain bench can break
* the loop at the OTA inputs and at the CMFB control node with every device of the cell in place.
* outp - outn follows inp - inn.
.subckt int2_ota vdd vss inp inn outp outn cmsense cmctrl vbn vbnc vbp vbpc

* INPUT PAIR
xtail tail vbp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=32     ; 8 bias units, 80 uA
xinp foldn inp tail tail sg13_lv_pmos w=24u l=0.3u ng=8      ; bulk on tail for headroom at ss_cold
xinn foldp inn tail tail sg13_lv_pmos w=24u l=0.3u ng=8

* FOLDING SINKS
* Six of the seven units on each side follow the CMFB control, so the loop can absorb the error of
* bias_gen's PMOS currents (13.5 uA a unit at tt, not 10) with a static offset of 15 to 25 mV.
xsfn foldn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xsfp foldp vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xscn foldn cmctrl vss vss sg13_lv_nmos w=24u l=0.5u ng=12
xscp foldp cmctrl vss vss sg13_lv_nmos w=24u l=0.5u ng=12

* CASCODES
xncn outn vbnc foldn vss sg13_lv_nmos w=24u l=1u ng=12       ; long for output resistance
xncp outp vbnc foldp vss sg13_lv_nmos w=24u l=1u ng=12
xpcn outn vbpc srcn vdd sg13_lv_pmos w=48u l=1u ng=24
xpcp outp vbpc srcp vdd sg13_lv_pmos w=48u l=1u ng=24
xpsn srcn vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12     ; 3 bias units, 30 uA a branch
xpsp srcp vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12

* CMFB SENSE
* One Cu2 each, so the charge of the refresh switches on the control node moves the clocked
* common mode by only a few mV against the DC level.
xccp outp cmsense cap_cmim w=9.8u l=9.8u
xccn outn cmsense cap_cmim w=9.8u l=9.8u

* HOLD COMPENSATION
xclp outp vss cap_cmim w=7u l=7u
xcln outn vss cap_cmim w=7u l=7u
.ends int2_ota

.subckt int2_network vdd vss x1p x1n refp refn x2p x2n vgp vgn cmfb p1 p1b p1e p1eb p2 p2b p2e p2eb
+ p2y p2yb p2n p2nb rsts rstsb vbn vcmi vcmo

* CAPACITORS
* Cu2 is a 9.8 um square, about 150 fF.
xsap1 bap tap cap_cmim w=9.8u l=9.8u
xsap2 bap tap cap_cmim w=9.8u l=9.8u
xsap3 bap tap cap_cmim w=9.8u l=9.8u
xsan1 ban tan cap_cmim w=9.8u l=9.8u
xsan2 ban tan cap_cmim w=9.8u l=9.8u
xsan3 ban tan cap_cmim w=9.8u l=9.8u
xsbp1 bbp tbp cap_cmim w=9.8u l=9.8u
xsbp2 bbp tbp cap_cmim w=9.8u l=9.8u
xsbn1 bbn tbn cap_cmim w=9.8u l=9.8u
xsbn2 bbn tbn cap_cmim w=9.8u l=9.8u
xcip1 vgn x2p cap_cmim w=9.8u l=9.8u
xcip2 vgn x2p cap_cmim w=9.8u l=9.8u
xcip3 vgn x2p cap_cmim w=9.8u l=9.8u
xcip4 vgn x2p cap_cmim w=9.8u l=9.8u
xcip5 vgn x2p cap_cmim w=9.8u l=9.8u
xcin1 vgp x2n cap_cmim w=9.8u l=9.8u
xcin2 vgp x2n cap_cmim w=9.8u l=9.8u
xcin3 vgp x2n cap_cmim w=9.8u l=9.8u
xcin4 vgp x2n cap_cmim w=9.8u l=9.8u
xcin5 vgp x2n cap_cmim w=9.8u l=9.8u

* X1 SAMPLING
* x1 sits near vcmo, where a short gate barely conducts at ss_cold, so these are 0.3 um long.
xs1pn bap p1 x1p vss sg13_lv_nmos w=10u l=0.3u ng=2
xs1pp bap p1b x1p vdd sg13_lv_pmos w=10u l=0.3u ng=2
xs1nn ban p1 x1n vss sg13_lv_nmos w=10u l=0.3u ng=2
xs1np ban p1b x1n vdd sg13_lv_pmos w=10u l=0.3u ng=2
xs2an bap p2 ban vss sg13_lv_nmos w=5u l=0.3u            ; bottom plates shorted in phase 2
xs2ap bap p2b ban vdd sg13_lv_pmos w=5u l=0.3u

* REFERENCE
* Positive side to refp when y is high, so the DAC subtracts.
xrpp bbp p2yb refp vdd sg13_lv_pmos w=4u l=0.13u
xrpn bbp p2n refn vss sg13_lv_nmos w=2u l=0.13u
xrnp bbn p2nb refp vdd sg13_lv_pmos w=4u l=0.13u
xrnn bbn p2y refn vss sg13_lv_nmos w=2u l=0.13u
xr1n bbp p1 bbn vss sg13_lv_nmos w=3u l=0.3u             ; bottom plates shorted in phase 1
xr1p bbp p1b bbn vdd sg13_lv_pmos w=3u l=0.3u

* TOP PLATES
* Near vcmi only NMOS conducts.
xtap tap p1e vcmi vss sg13_lv_nmos w=4u l=0.13u
xtan tan p1e vcmi vss sg13_lv_nmos w=4u l=0.13u
xtbp tbp p1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xtbn tbn p1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xvap tap p2e vgn vss sg13_lv_nmos w=6u l=0.13u
xvan tan p2e vgp vss sg13_lv_nmos w=6u l=0.13u
xvbp tbp p2e vgn vss sg13_lv_nmos w=4u l=0.13u
xvbn tbn p2e vgp vss sg13_lv_nmos w=4u l=0.13u

* RESET
* Only differential charge is cleared, so the common-mode charge on CI survives.
xrsi vgp rsts vgn vss sg13_lv_nmos w=2u l=0.13u
xrson x2p rsts x2n vss sg13_lv_nmos w=2u l=0.3u
xrsop x2p rstsb x2n vdd sg13_lv_pmos w=2u l=0.3u

* CMFB REFRESH
xcrp rtp rbp cap_cmim w=7u l=7u                           ; half the sense capacitance
xcrn rtn rbn cap_cmim w=7u l=7u
xr1tp rtp p1 vcmo vss sg13_lv_nmos w=1u l=0.3u
xr1tq rtp p1b vcmo vdd sg13_lv_pmos w=1u l=0.3u
xr1tn rtn p1 vcmo vss sg13_lv_nmos w=1u l=0.3u
xr1tm rtn p1b vcmo vdd sg13_lv_pmos w=1u l=0.3u
xr1bp rbp p1 vbn vss sg13_lv_nmos w=0.5u l=0.13u
xr1bn rbn p1 vbn vss sg13_lv_nmos w=0.5u l=0.13u
xr2tp rtp p2 x2p vss sg13_lv_nmos w=1u l=0.3u
xr2tq rtp p2b x2p vdd sg13_lv_pmos w=1u l=0.3u
xr2tn rtn p2 x2n vss sg13_lv_nmos w=1u l=0.3u
xr2tm rtn p2b x2n vdd sg13_lv_pmos w=1u l=0.3u
xr2bp rbp p2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u
xr2bn rbn p2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u
.ends int2_network
