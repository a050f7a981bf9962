.subckt bias_gen vdd vss ibias vbn vbnc vbp vbpc vcmi vcmo

* NMOS REFERENCE
* ibias is sunk here, so vbn is the gate of a unit sink at 10 uA
xn0 vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xnin ibias vdd vbn vss sg13_lv_nmos w=2u l=0.13u   ; always on, joins the ibias pin to the diode

* MIRRORED LEGS
xnp1 vbp vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xnp2 vbpc vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* PMOS REFERENCE
xp1 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4

* PMOS CASCODE GATE
* A replica of OTA1's PMOS cascode at its current density sits on a triode device that stands in for
* the load's Vds, so the gate follows the cascode's Vgs and the load's saturation voltage over corners.
xp2 vbpc vbpc pct vdd sg13_lv_pmos w=16u l=1u ng=4
xp4 pct vbpc vdd vdd sg13_lv_pmos w=3u l=2u

* NMOS CASCODE GATE
xp3 vbnc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xn3 vbnc vbnc nct vss sg13_lv_nmos w=16u l=1u ng=4
xn4 nct vbnc vss vss sg13_lv_nmos w=1.5u l=2u

* INPUT COMMON MODE
* A replica of one OTA1 input device at its current density, under a resistor that stands in for
* the tail's Vds (about 0.35 V), so vcmi sits one input Vsg below the tail at every corner.
xrcm vdd vct vss rppd w=0.5u l=58u
xp5 vct vcmi vcmi vct sg13_lv_pmos w=8u l=0.5u ng=2
xn5 vcmi vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* OUTPUT COMMON MODE
xr1 vdd vcmo vss rhigh w=0.5u l=60u                   ; about 4 uA at 1.2 V
xr2 vcmo vss vss rhigh w=0.5u l=60u
.ends bias_gen
