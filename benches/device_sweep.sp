device sweep: threshold, gm/Id and switch resistance against length

* SOLVER
* gear and a tight reltol, with which this deck was validated; under trap the kit's MOS can
* stop with 'timestep too small' in short decks like this one
.option method=gear reltol=1e-4

* THRESHOLD AND GM/ID
* W/L = 10 for every length; threshold at 1 uA (100 nA a square, Vds 50 mV),
* gm/Id at 10 uA (1 uA a square, Vds 0.6 V)
vgn gn 0 0
vgp gp 0 0
vdlin dlin 0 50m
vdsat dsat 0 0.6
vdlinp dlinp 0 -50m
vdsatp dsatp 0 -0.6

vl013 dl013 dlin 0
vl020 dl020 dlin 0
vl030 dl030 dlin 0
vl050 dl050 dlin 0
vl100 dl100 dlin 0
xl013 dl013 gn 0 0 sg13_lv_nmos w=1.3u l=0.13u
xl020 dl020 gn 0 0 sg13_lv_nmos w=2u l=0.2u
xl030 dl030 gn 0 0 sg13_lv_nmos w=3u l=0.3u
xl050 dl050 gn 0 0 sg13_lv_nmos w=5u l=0.5u
xl100 dl100 gn 0 0 sg13_lv_nmos w=10u l=1u

vs013 ds013 dsat 0
vs020 ds020 dsat 0
vs030 ds030 dsat 0
vs050 ds050 dsat 0
vs100 ds100 dsat 0
xs013 ds013 gn 0 0 sg13_lv_nmos w=1.3u l=0.13u
xs020 ds020 gn 0 0 sg13_lv_nmos w=2u l=0.2u
xs030 ds030 gn 0 0 sg13_lv_nmos w=3u l=0.3u
xs050 ds050 gn 0 0 sg13_lv_nmos w=5u l=0.5u
xs100 ds100 gn 0 0 sg13_lv_nmos w=10u l=1u

vpl013 pl013 dlinp 0
vpl020 pl020 dlinp 0
vpl030 pl030 dlinp 0
vpl050 pl050 dlinp 0
vpl100 pl100 dlinp 0
xpl013 pl013 gp 0 0 sg13_lv_pmos w=1.3u l=0.13u
xpl020 pl020 gp 0 0 sg13_lv_pmos w=2u l=0.2u
xpl030 pl030 gp 0 0 sg13_lv_pmos w=3u l=0.3u
xpl050 pl050 gp 0 0 sg13_lv_pmos w=5u l=0.5u
xpl100 pl100 gp 0 0 sg13_lv_pmos w=10u l=1u

vps013 ps013 dsatp 0
vps020 ps020 dsatp 0
vps030 ps030 dsatp 0
vps050 ps050 dsatp 0
vps100 ps100 dsatp 0
xps013 ps013 gp 0 0 sg13_lv_pmos w=1.3u l=0.13u
xps020 ps020 gp 0 0 sg13_lv_pmos w=2u l=0.2u
xps030 ps030 gp 0 0 sg13_lv_pmos w=3u l=0.3u
xps050 ps050 gp 0 0 sg13_lv_pmos w=5u l=0.5u
xps100 ps100 gp 0 0 sg13_lv_pmos w=10u l=1u

* SWITCH RESISTANCE
* 10u/10u transmission gates at full gate drive, 1 mV across, signal swept
vdd vdd 0 {vdd}
vsig sig 0 0.6
vt013 ta013 sig 1m
vt020 ta020 sig 1m
vt030 ta030 sig 1m
xtn013 ta013 vdd sig 0 sg13_lv_nmos w=10u l=0.13u ng=2
xtp013 ta013 0 sig vdd sg13_lv_pmos w=10u l=0.13u ng=2
xtn020 ta020 vdd sig 0 sg13_lv_nmos w=10u l=0.2u ng=2
xtp020 ta020 0 sig vdd sg13_lv_pmos w=10u l=0.2u ng=2
xtn030 ta030 vdd sig 0 sg13_lv_nmos w=10u l=0.3u ng=2
xtp030 ta030 0 sig vdd sg13_lv_pmos w=10u l=0.3u ng=2

.control
set num_threads=1

dc vgn 0 1.2 2m
meas dc vth_n_l013 find v(gn) when i(vl013)=-1u
meas dc vth_n_l020 find v(gn) when i(vl020)=-1u
meas dc vth_n_l030 find v(gn) when i(vl030)=-1u
meas dc vth_n_l050 find v(gn) when i(vl050)=-1u
meas dc vth_n_l100 find v(gn) when i(vl100)=-1u
let gmid013 = deriv(-i(vs013))/(-i(vs013))
let gmid020 = deriv(-i(vs020))/(-i(vs020))
let gmid030 = deriv(-i(vs030))/(-i(vs030))
let gmid050 = deriv(-i(vs050))/(-i(vs050))
let gmid100 = deriv(-i(vs100))/(-i(vs100))
meas dc gmid_n_l013 find gmid013 when i(vs013)=-10u
meas dc gmid_n_l020 find gmid020 when i(vs020)=-10u
meas dc gmid_n_l030 find gmid030 when i(vs030)=-10u
meas dc gmid_n_l050 find gmid050 when i(vs050)=-10u
meas dc gmid_n_l100 find gmid100 when i(vs100)=-10u

dc vgp 0 -1.2 -2m
meas dc vth_p_l013 find v(gp) when i(vpl013)=1u
meas dc vth_p_l020 find v(gp) when i(vpl020)=1u
meas dc vth_p_l030 find v(gp) when i(vpl030)=1u
meas dc vth_p_l050 find v(gp) when i(vpl050)=1u
meas dc vth_p_l100 find v(gp) when i(vpl100)=1u
let gmid013 = deriv(i(vps013))/i(vps013)
let gmid020 = deriv(i(vps020))/i(vps020)
let gmid030 = deriv(i(vps030))/i(vps030)
let gmid050 = deriv(i(vps050))/i(vps050)
let gmid100 = deriv(i(vps100))/i(vps100)
meas dc gmid_p_l013 find gmid013 when i(vps013)=10u
meas dc gmid_p_l020 find gmid020 when i(vps020)=10u
meas dc gmid_p_l030 find gmid030 when i(vps030)=10u
meas dc gmid_p_l050 find gmid050 when i(vps050)=10u
meas dc gmid_p_l100 find gmid100 when i(vps100)=10u

dc vsig 0.3 0.9 10m
let r013 = 1m/abs(i(vt013))
let r020 = 1m/abs(i(vt020))
let r030 = 1m/abs(i(vt030))
meas dc rtg_max_l013 max r013
meas dc rtg_max_l020 max r020
meas dc rtg_max_l030 max r030
meas dc rtg_mid_l013 find r013 at=0.6
meas dc rtg_mid_l020 find r020 at=0.6
meas dc rtg_mid_l030 find r030 at=0.6
meas dc rn_low_l013 find r013 at=0.4
.endc
.end
