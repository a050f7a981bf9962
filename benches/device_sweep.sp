Device sweep: threshold, gm/Id, intrinsic gain, flicker noise and switch resistance against length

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

* INTRINSIC GAIN
* W/L = 10 at 10 uA, drains at 0.3 V and 0.31 V on the same gate, so gds comes from the pair
vda dga 0 0.3
vdb dgb 0 0.31
vdpa dpga 0 -0.3
vdpb dpgb 0 -0.31
via013 dia013 dga 0
vib013 dib013 dgb 0
xia013 dia013 gn 0 0 sg13_lv_nmos w=1.3u l=0.13u
xib013 dib013 gn 0 0 sg13_lv_nmos w=1.3u l=0.13u
via030 dia030 dga 0
vib030 dib030 dgb 0
xia030 dia030 gn 0 0 sg13_lv_nmos w=3u l=0.3u
xib030 dib030 gn 0 0 sg13_lv_nmos w=3u l=0.3u
via050 dia050 dga 0
vib050 dib050 dgb 0
xia050 dia050 gn 0 0 sg13_lv_nmos w=5u l=0.5u
xib050 dib050 gn 0 0 sg13_lv_nmos w=5u l=0.5u
via100 dia100 dga 0
vib100 dib100 dgb 0
xia100 dia100 gn 0 0 sg13_lv_nmos w=10u l=1u
xib100 dib100 gn 0 0 sg13_lv_nmos w=10u l=1u
via200 dia200 dga 0
vib200 dib200 dgb 0
xia200 dia200 gn 0 0 sg13_lv_nmos w=20u l=2u
xib200 dib200 gn 0 0 sg13_lv_nmos w=20u l=2u
via400 dia400 dga 0
vib400 dib400 dgb 0
xia400 dia400 gn 0 0 sg13_lv_nmos w=40u l=4u
xib400 dib400 gn 0 0 sg13_lv_nmos w=40u l=4u
vipa013 pia013 dpga 0
vipb013 pib013 dpgb 0
xipa013 pia013 gp 0 0 sg13_lv_pmos w=1.3u l=0.13u
xipb013 pib013 gp 0 0 sg13_lv_pmos w=1.3u l=0.13u
vipa030 pia030 dpga 0
vipb030 pib030 dpgb 0
xipa030 pia030 gp 0 0 sg13_lv_pmos w=3u l=0.3u
xipb030 pib030 gp 0 0 sg13_lv_pmos w=3u l=0.3u
vipa050 pia050 dpga 0
vipb050 pib050 dpgb 0
xipa050 pia050 gp 0 0 sg13_lv_pmos w=5u l=0.5u
xipb050 pib050 gp 0 0 sg13_lv_pmos w=5u l=0.5u
vipa100 pia100 dpga 0
vipb100 pib100 dpgb 0
xipa100 pia100 gp 0 0 sg13_lv_pmos w=10u l=1u
xipb100 pib100 gp 0 0 sg13_lv_pmos w=10u l=1u
vipa200 pia200 dpga 0
vipb200 pib200 dpgb 0
xipa200 pia200 gp 0 0 sg13_lv_pmos w=20u l=2u
xipb200 pib200 gp 0 0 sg13_lv_pmos w=20u l=2u
vipa400 pia400 dpga 0
vipb400 pib400 dpgb 0
xipa400 pia400 gp 0 0 sg13_lv_pmos w=40u l=4u
xipb400 pib400 gp 0 0 sg13_lv_pmos w=40u l=4u

* FLICKER NOISE
* W/L = 10 at 10 uA, gate held at AC by 1 F and biased through 1 GOhm from the drain, so
* Vds = Vgs; the noise is referred to the gate
ifn013 0 fn013 10u
rfn013 fn013 fg013 1g noisy=0
cfn013 fg013 fs013 1
vfn013 fs013 0 dc 0 ac 1
xfn013 fn013 fg013 0 0 sg13_lv_nmos w=1.3u l=0.13u
ifn030 0 fn030 10u
rfn030 fn030 fg030 1g noisy=0
cfn030 fg030 fs030 1
vfn030 fs030 0 dc 0 ac 1
xfn030 fn030 fg030 0 0 sg13_lv_nmos w=3u l=0.3u
ifn050 0 fn050 10u
rfn050 fn050 fg050 1g noisy=0
cfn050 fg050 fs050 1
vfn050 fs050 0 dc 0 ac 1
xfn050 fn050 fg050 0 0 sg13_lv_nmos w=5u l=0.5u
ifn100 0 fn100 10u
rfn100 fn100 fg100 1g noisy=0
cfn100 fg100 fs100 1
vfn100 fs100 0 dc 0 ac 1
xfn100 fn100 fg100 0 0 sg13_lv_nmos w=10u l=1u
ifn200 0 fn200 10u
rfn200 fn200 fg200 1g noisy=0
cfn200 fg200 fs200 1
vfn200 fs200 0 dc 0 ac 1
xfn200 fn200 fg200 0 0 sg13_lv_nmos w=20u l=2u
ifn400 0 fn400 10u
rfn400 fn400 fg400 1g noisy=0
cfn400 fg400 fs400 1
vfn400 fs400 0 dc 0 ac 1
xfn400 fn400 fg400 0 0 sg13_lv_nmos w=40u l=4u
ifp013 fp013 0 10u
rfp013 fp013 fpg013 1g noisy=0
cfp013 fpg013 fps013 1
vfp013 fps013 0 dc 0 ac 1
xfp013 fp013 fpg013 0 0 sg13_lv_pmos w=1.3u l=0.13u
ifp030 fp030 0 10u
rfp030 fp030 fpg030 1g noisy=0
cfp030 fpg030 fps030 1
vfp030 fps030 0 dc 0 ac 1
xfp030 fp030 fpg030 0 0 sg13_lv_pmos w=3u l=0.3u
ifp050 fp050 0 10u
rfp050 fp050 fpg050 1g noisy=0
cfp050 fpg050 fps050 1
vfp050 fps050 0 dc 0 ac 1
xfp050 fp050 fpg050 0 0 sg13_lv_pmos w=5u l=0.5u
ifp100 fp100 0 10u
rfp100 fp100 fpg100 1g noisy=0
cfp100 fpg100 fps100 1
vfp100 fps100 0 dc 0 ac 1
xfp100 fp100 fpg100 0 0 sg13_lv_pmos w=10u l=1u
ifp200 fp200 0 10u
rfp200 fp200 fpg200 1g noisy=0
cfp200 fpg200 fps200 1
vfp200 fps200 0 dc 0 ac 1
xfp200 fp200 fpg200 0 0 sg13_lv_pmos w=20u l=2u
ifp400 fp400 0 10u
rfp400 fp400 fpg400 1g noisy=0
cfp400 fpg400 fps400 1
vfp400 fps400 0 dc 0 ac 1
xfp400 fp400 fpg400 0 0 sg13_lv_pmos w=40u l=4u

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

let ai013 = deriv(-i(via013))/((i(via013) - i(vib013))/0.01)
meas dc gmgds_n_l013 find ai013 when i(via013)=-10u
let ai030 = deriv(-i(via030))/((i(via030) - i(vib030))/0.01)
meas dc gmgds_n_l030 find ai030 when i(via030)=-10u
let ai050 = deriv(-i(via050))/((i(via050) - i(vib050))/0.01)
meas dc gmgds_n_l050 find ai050 when i(via050)=-10u
let ai100 = deriv(-i(via100))/((i(via100) - i(vib100))/0.01)
meas dc gmgds_n_l100 find ai100 when i(via100)=-10u
let ai200 = deriv(-i(via200))/((i(via200) - i(vib200))/0.01)
meas dc gmgds_n_l200 find ai200 when i(via200)=-10u
let ai400 = deriv(-i(via400))/((i(via400) - i(vib400))/0.01)
meas dc gmgds_n_l400 find ai400 when i(via400)=-10u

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

let ai013 = deriv(i(vipa013))/((i(vipa013) - i(vipb013))/0.01)
meas dc gmgds_p_l013 find ai013 when i(vipa013)=10u
let ai030 = deriv(i(vipa030))/((i(vipa030) - i(vipb030))/0.01)
meas dc gmgds_p_l030 find ai030 when i(vipa030)=10u
let ai050 = deriv(i(vipa050))/((i(vipa050) - i(vipb050))/0.01)
meas dc gmgds_p_l050 find ai050 when i(vipa050)=10u
let ai100 = deriv(i(vipa100))/((i(vipa100) - i(vipb100))/0.01)
meas dc gmgds_p_l100 find ai100 when i(vipa100)=10u
let ai200 = deriv(i(vipa200))/((i(vipa200) - i(vipb200))/0.01)
meas dc gmgds_p_l200 find ai200 when i(vipa200)=10u
let ai400 = deriv(i(vipa400))/((i(vipa400) - i(vipb400))/0.01)
meas dc gmgds_p_l400 find ai400 when i(vipa400)=10u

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
* FLICKER AGAINST LENGTH
* Input-referred density in nV/rtHz at 1 kHz (flicker) and 1 MHz (near the thermal floor)
noise v(fn013) vfn013 dec 10 1k 1meg
setplot previous
let noise_1k_n_l013 = 1e9*inoise_spectrum[0]
let noise_1m_n_l013 = 1e9*inoise_spectrum[30]
print noise_1k_n_l013 noise_1m_n_l013
noise v(fp013) vfp013 dec 10 1k 1meg
setplot previous
let noise_1k_p_l013 = 1e9*inoise_spectrum[0]
let noise_1m_p_l013 = 1e9*inoise_spectrum[30]
print noise_1k_p_l013 noise_1m_p_l013
noise v(fn030) vfn030 dec 10 1k 1meg
setplot previous
let noise_1k_n_l030 = 1e9*inoise_spectrum[0]
let noise_1m_n_l030 = 1e9*inoise_spectrum[30]
print noise_1k_n_l030 noise_1m_n_l030
noise v(fp030) vfp030 dec 10 1k 1meg
setplot previous
let noise_1k_p_l030 = 1e9*inoise_spectrum[0]
let noise_1m_p_l030 = 1e9*inoise_spectrum[30]
print noise_1k_p_l030 noise_1m_p_l030
noise v(fn050) vfn050 dec 10 1k 1meg
setplot previous
let noise_1k_n_l050 = 1e9*inoise_spectrum[0]
let noise_1m_n_l050 = 1e9*inoise_spectrum[30]
print noise_1k_n_l050 noise_1m_n_l050
noise v(fp050) vfp050 dec 10 1k 1meg
setplot previous
let noise_1k_p_l050 = 1e9*inoise_spectrum[0]
let noise_1m_p_l050 = 1e9*inoise_spectrum[30]
print noise_1k_p_l050 noise_1m_p_l050
noise v(fn100) vfn100 dec 10 1k 1meg
setplot previous
let noise_1k_n_l100 = 1e9*inoise_spectrum[0]
let noise_1m_n_l100 = 1e9*inoise_spectrum[30]
print noise_1k_n_l100 noise_1m_n_l100
noise v(fp100) vfp100 dec 10 1k 1meg
setplot previous
let noise_1k_p_l100 = 1e9*inoise_spectrum[0]
let noise_1m_p_l100 = 1e9*inoise_spectrum[30]
print noise_1k_p_l100 noise_1m_p_l100
noise v(fn200) vfn200 dec 10 1k 1meg
setplot previous
let noise_1k_n_l200 = 1e9*inoise_spectrum[0]
let noise_1m_n_l200 = 1e9*inoise_spectrum[30]
print noise_1k_n_l200 noise_1m_n_l200
noise v(fp200) vfp200 dec 10 1k 1meg
setplot previous
let noise_1k_p_l200 = 1e9*inoise_spectrum[0]
let noise_1m_p_l200 = 1e9*inoise_spectrum[30]
print noise_1k_p_l200 noise_1m_p_l200
noise v(fn400) vfn400 dec 10 1k 1meg
setplot previous
let noise_1k_n_l400 = 1e9*inoise_spectrum[0]
let noise_1m_n_l400 = 1e9*inoise_spectrum[30]
print noise_1k_n_l400 noise_1m_n_l400
noise v(fp400) vfp400 dec 10 1k 1meg
setplot previous
let noise_1k_p_l400 = 1e9*inoise_spectrum[0]
let noise_1m_p_l400 = 1e9*inoise_spectrum[30]
print noise_1k_p_l400 noise_1m_p_l400
.endc
.end
