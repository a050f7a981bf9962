.subckt int1_ota vdd vss gp gn outp outn cmc vbn vbnc vbp vbpc
* FINGERS
* Each mirror's fingers are as wide as its reference's (2 um for the bias_gen units, 6 um for the
* local diodes), so the kit's narrow-width shift is the same on both sides. Devices that mirror
* nothing take fingers of about 8 um, so the drawn cell has half the one-finger instances to extract
* and simulate. Every pair has an even count, so ABBA rows put both centroids on the row's centre.

* INPUT PAIR
xtail tail vbp vdd vdd sg13_lv_pmos w=136u l=0.5u ng=68       ; 17 units, about 210 uA
xinp fp gp tail tail sg13_lv_pmos w=128u l=0.5u ng=16          ; 64 um2 each for flicker, gm about 1.5 mS
xinn fn gn tail tail sg13_lv_pmos w=128u l=0.5u ng=16

* LOCAL BIAS FOR THE LONG SINKS AND LOADS
* The sinks and loads are long for flicker noise and output resistance, so they can't mirror the
* 0.5 um units of bias_gen. Each gets a diode of its own length fed by one unit.
xbnf vbl vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xbnd vbl vbl vss vss sg13_lv_nmos w=12u l=3u ng=2
xbpf vpl vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xbpd vpl vpl vdd vdd sg13_lv_pmos w=24u l=2u ng=4

* FOLDING SINKS
* The sinks take half the tail and the load less the CMFB pair's current with cmc at vbn, so the
* clocked output common mode sits near vcmo. Far from it, one side's cascode loses its headroom
* at ss_hot and the common mode at the end of phase 2 moves with each step.
xskp fp vbl vss vss sg13_lv_nmos w=144u l=3u ng=24            ; about 155 uA, 6 um fingers as xbnd
xskn fn vbl vss vss sg13_lv_nmos w=144u l=3u ng=24
xscp fp cmc vss vss sg13_lv_nmos w=12u l=2u ng=2              ; about 18 uA with cmc at vbn
xscn fn cmc vss vss sg13_lv_nmos w=12u l=2u ng=2

* CASCODES AND LOADS
xncp outp vbnc fp vss sg13_lv_nmos w=96u l=1u ng=12            ; 1 um, since 2 um put a slow pole at the fold
xncn outn vbnc fn vss sg13_lv_nmos w=96u l=1u ng=12
xpcp outp vbpc sp vdd sg13_lv_pmos w=64u l=1u ng=8            ; output resistance, PMOS side
xpcn outn vbpc sn vdd sg13_lv_pmos w=64u l=1u ng=8
* While the input pair steers the whole tail into one folding node, that side's cascode is off and
* its output rises on the load current alone, so the loads set the slewing at ss_hot. 6 um fingers
* as xbpd.
xldp sp vpl vdd vdd sg13_lv_pmos w=132u l=2u ng=22             ; about 70 uA
xldn sn vpl vdd vdd sg13_lv_pmos w=132u l=2u ng=22
.ends int1_ota

.subckt int1_branch vdd vss in bot top vg refp refn p1 p1b p1e p2e refpsel refnsel vcmi

* INPUT SAMPLING
* 0.3 um gates, because a minimum-length gate barely conducts at 0.6 V at ss_cold
xsinn in p1 bot vss sg13_lv_nmos w=12u l=0.3u ng=2
xsinp in p1b bot vdd sg13_lv_pmos w=12u l=0.3u ng=2
xstop top p1e vcmi vss sg13_lv_nmos w=4u l=0.3u               ; top plate at vcmi, NMOS alone

* REFERENCE
* refn passes through NMOS alone and refp through PMOS alone, sized for the 800 Ohm path budget
xdp bot refpsel refp vdd sg13_lv_pmos w=60u l=0.13u ng=6
xdn bot refnsel refn vss sg13_lv_nmos w=20u l=0.13u ng=2

* VIRTUAL GROUND
xsv top p2e vg vss sg13_lv_nmos w=20u l=0.13u ng=2

* SAMPLING CAPACITOR
xcs bot top int1_cs
.ends int1_branch

* Cs1, four units of Cu1. The MIM top plate (first terminal) is on the virtual-ground side, so the
* bottom plate's substrate capacitance stays on the driven side.
.subckt int1_cs bot top
xc1 top bot cap_cmim w=9.1u l=9.1u
xc2 top bot cap_cmim w=9.1u l=9.1u
xc3 top bot cap_cmim w=9.1u l=9.1u
xc4 top bot cap_cmim w=9.1u l=9.1u
.ends int1_cs

* CI1, twelve units of Cu1
.subckt int1_ci g x
xc1 g x cap_cmim w=9.1u l=9.1u
xc2 g x cap_cmim w=9.1u l=9.1u
xc3 g x cap_cmim w=9.1u l=9.1u
xc4 g x cap_cmim w=9.1u l=9.1u
xc5 g x cap_cmim w=9.1u l=9.1u
xc6 g x cap_cmim w=9.1u l=9.1u
xc7 g x cap_cmim w=9.1u l=9.1u
xc8 g x cap_cmim w=9.1u l=9.1u
xc9 g x cap_cmim w=9.1u l=9.1u
xc10 g x cap_cmim w=9.1u l=9.1u
xc11 g x cap_cmim w=9.1u l=9.1u
xc12 g x cap_cmim w=9.1u l=9.1u
.ends int1_ci

.subckt int1_cmfb vdd vss x1p x1n cmc p1 p1b p2 p2b vbn vcmo

xccp x1p cmc cap_cmim w=9.1u l=9.1u                          ; sense, one Cu1 each
xccn x1n cmc cap_cmim w=9.1u l=9.1u
xcrp rtp rbp cap_cmim w=9.1u l=9.1u                          ; refresh, equal to sense for fast start-up
xcrn rtn rbn cap_cmim w=9.1u l=9.1u
* Refresh caps charge to vcmo - vbn in phase 2 and join the sense caps in phase 1.
* The phase-1 switches on the island are minimum width, because their charge lifts the output common mode.
xrcpn rtp p2 vcmo vss sg13_lv_nmos w=1u l=0.3u
xrcpp rtp p2b vcmo vdd sg13_lv_pmos w=1u l=0.3u
xrcnn rtn p2 vcmo vss sg13_lv_nmos w=1u l=0.3u
xrcnp rtn p2b vcmo vdd sg13_lv_pmos w=1u l=0.3u
xrbp rbp p2 vbn vss sg13_lv_nmos w=1u l=0.3u
xrbn rbn p2 vbn vss sg13_lv_nmos w=1u l=0.3u
xjtpn rtp p1 x1p vss sg13_lv_nmos w=1u l=0.3u
xjtpp rtp p1b x1p vdd sg13_lv_pmos w=1u l=0.3u
xjtnn rtn p1 x1n vss sg13_lv_nmos w=1u l=0.3u
xjtnp rtn p1b x1n vdd sg13_lv_pmos w=1u l=0.3u
xjbp rbp p1 cmc vss sg13_lv_nmos w=0.5u l=0.3u
xjbn rbn p1 cmc vss sg13_lv_nmos w=0.5u l=0.3u
.ends int1_cmfb

.subckt int1_reset vdd vss gp gn x1p x1n rsts rstsb vcmi

* CI is shorted differentially and its input plates are held at vcmi, so CI keeps vcmo - vcmi and never goes to zero.
* The CMFB keeps running, and the island reaches its clocked state within about ten cycles of reset.
xrgn gp rsts gn vss sg13_lv_nmos w=2u l=0.3u
xrgp gp rsts vcmi vss sg13_lv_nmos w=1u l=0.3u
xrgq gn rsts vcmi vss sg13_lv_nmos w=1u l=0.3u
xrxn x1p rsts x1n vss sg13_lv_nmos w=4u l=0.3u
xrxp x1p rstsb x1n vdd sg13_lv_pmos w=4u l=0.3u
.ends int1_reset

.subckt int1 vdd vss inp inn refp refn x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb
+ vbn vbnc vbp vbpc vcmi vcmo

xota vdd vss gp gn x1p x1n cmc vbn vbnc vbp vbpc int1_ota

* SAMPLING BRANCHES
* y high sends refp to the positive side and refn to the negative side
xbrp vdd vss inp bp tp gp refp refn p1 p1b p1e p2e p2yb p2n vcmi int1_branch
xbrn vdd vss inn bn tn gn refp refn p1 p1b p1e p2e p2nb p2y vcmi int1_branch

* INTEGRATING CAPACITORS
xcip gp x1p int1_ci
xcin gn x1n int1_ci

xcm vdd vss x1p x1n cmc p1 p1b p2 p2b vbn vcmo int1_cmfb
xrst vdd vss gp gn x1p x1n rsts rstsb vcmi int1_reset
.ends int1
