.subckt clock_gen vdd vss clk rst y p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb

* CLOCK INPUT
xcin cki clk vss vss sg13_lv_nmos w=2u l=0.13u
xcip cki clk vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xckn ck cki vss vss sg13_lv_nmos w=2u l=0.13u
xckp ck cki vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2

* NON-OVERLAP LATCH
* Each phase waits for the other phase's loaded complement line, then six inverters,
* so the gap includes the driver edge.
xfb1_1n f1_1 p2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb1_1p f1_1 p2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xfb1_2n f1_2 f1_1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb1_2p f1_2 f1_1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfb1_3n f1_3 f1_2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb1_3p f1_3 f1_2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfb1_4n f1_4 f1_3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb1_4p f1_4 f1_3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfb1_5n f1_5 f1_4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb1_5p f1_5 f1_4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfb1_6n f1_6 f1_5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb1_6p f1_6 f1_5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfb2_1n f2_1 p1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb2_1p f2_1 p1b vdd vdd sg13_lv_pmos w=1u l=0.13u
xfb2_2n f2_2 f2_1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb2_2p f2_2 f2_1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfb2_3n f2_3 f2_2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb2_3p f2_3 f2_2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfb2_4n f2_4 f2_3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb2_4p f2_4 f2_3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfb2_5n f2_5 f2_4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb2_5p f2_5 f2_4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfb2_6n f2_6 f2_5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb2_6p f2_6 f2_5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xs1na s1 ck s1_x vss sg13_lv_nmos w=2u l=0.13u
xs1nb s1_x f1_6 vss vss sg13_lv_nmos w=2u l=0.13u
xs1pa s1 ck vdd vdd sg13_lv_pmos w=2u l=0.13u
xs1pb s1 f1_6 vdd vdd sg13_lv_pmos w=2u l=0.13u
xt1n a1 s1 vss vss sg13_lv_nmos w=1u l=0.13u
xt1p a1 s1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xs2na s2 cki s2_x vss sg13_lv_nmos w=2u l=0.13u
xs2nb s2_x f2_6 vss vss sg13_lv_nmos w=2u l=0.13u
xs2pa s2 cki vdd vdd sg13_lv_pmos w=2u l=0.13u
xs2pb s2 f2_6 vdd vdd sg13_lv_pmos w=2u l=0.13u
xt2n a2 s2 vss vss sg13_lv_nmos w=1u l=0.13u
xt2p a2 s2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* EARLY LEAD
* The RC between the early tap and the late gate sets the lead of p1e and p2e.
xrd1n rd1 a1 vss vss sg13_lv_nmos w=1u l=0.13u
xrd1p rd1 a1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xrl1 rd1 rc1 vss rppd w=0.5u l=7u    ; RC sets most of the lead, so it tracks the corners less than gates
xcl1 rc1 vss cap_cmim w=4.5u l=4.5u
xrs1n l1 rc1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xrs1p l1 rc1 vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
xml1n vss l1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2    ; the two DAC select gates on l2, so both leads match
xml1p vdd l1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xrd2n rd2 a2 vss vss sg13_lv_nmos w=1u l=0.13u
xrd2p rd2 a2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xrl2 rd2 rc2 vss rppd w=0.5u l=7u
xcl2 rc2 vss cap_cmim w=4.5u l=4.5u
xrs2n l2 rc2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2    ; drives p2, p2y and p2n gates
xrs2p l2 rc2 vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3

* LATE PHASES
* NAND with one input tied high, so p1 and p2 match the DAC select gates.
xg1na g1 l1 g1_x vss sg13_lv_nmos w=2u l=0.13u
xg1nb g1_x vdd vss vss sg13_lv_nmos w=2u l=0.13u
xg1pa g1 l1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xg1pb g1 vdd vdd vdd sg13_lv_pmos w=2u l=0.13u
xh1n h1 g1 vss vss sg13_lv_nmos w=2u l=0.13u
xh1p h1 g1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xg2na g2 l2 g2_x vss sg13_lv_nmos w=2u l=0.13u
xg2nb g2_x vdd vss vss sg13_lv_nmos w=2u l=0.13u
xg2pa g2 l2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xg2pb g2 vdd vdd vdd sg13_lv_pmos w=2u l=0.13u
xh2n h2 g2 vss vss sg13_lv_nmos w=2u l=0.13u
xh2p h2 g2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2

* EARLY PHASES
* AND of the early tap and the late phase, so it rises after the late phase and falls before it.
xge1na ge1 a1 ge1_x vss sg13_lv_nmos w=2u l=0.13u
xge1nb ge1_x p1 vss vss sg13_lv_nmos w=2u l=0.13u
xge1pa ge1 a1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xge1pb ge1 p1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xhe1n he1 ge1 vss vss sg13_lv_nmos w=2u l=0.13u
xhe1p he1 ge1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xge2na ge2 a2 ge2_x vss sg13_lv_nmos w=2u l=0.13u
xge2nb ge2_x p2 vss vss sg13_lv_nmos w=2u l=0.13u
xge2pa ge2 a2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xge2pb ge2 p2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xhe2n he2 ge2 vss vss sg13_lv_nmos w=2u l=0.13u
xhe2p he2 ge2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2

* DECISION LATCH
* Transparent while p1 is high, so the DAC selects never see y move during phase 2.
xlyn y p1 yl vss sg13_lv_nmos w=0.5u l=0.13u
xlyp y p1b yl vdd sg13_lv_pmos w=1u l=0.13u
xyin ysb yl vss vss sg13_lv_nmos w=0.5u l=0.13u
xyip ysb yl vdd vdd sg13_lv_pmos w=1u l=0.13u
xyon ys ysb vss vss sg13_lv_nmos w=0.5u l=0.13u
xyop ys ysb vdd vdd sg13_lv_pmos w=1u l=0.13u
xlfn ys p1b yl vss sg13_lv_nmos w=0.5u l=0.13u
xlfp ys p1 yl vdd sg13_lv_pmos w=1u l=0.13u

* DAC SELECTS
* Same gate and chain as p2, so p2y and p2n switch with it.
xgyna gy l2 gy_x vss sg13_lv_nmos w=2u l=0.13u
xgynb gy_x ys vss vss sg13_lv_nmos w=2u l=0.13u
xgypa gy l2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xgypb gy ys vdd vdd sg13_lv_pmos w=2u l=0.13u
xhyn hy gy vss vss sg13_lv_nmos w=2u l=0.13u
xhyp hy gy vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xgnna gn l2 gn_x vss sg13_lv_nmos w=2u l=0.13u
xgnnb gn_x ysb vss vss sg13_lv_nmos w=2u l=0.13u
xgnpa gn l2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xgnpb gn ysb vdd vdd sg13_lv_pmos w=2u l=0.13u
xhnn hn gn vss vss sg13_lv_nmos w=2u l=0.13u
xhnp hn gn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2

* PHASE DRIVERS
xb1bn b1_b h1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xb1bp b1_b h1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xb1dn p1 b1_b vss vss sg13_lv_nmos w=16u l=0.13u ng=8    ; about 0.4 pF of line and switch gates
xb1dp p1 b1_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
xb1cn b1_c b1_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xb1cp b1_c b1_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xb1en p1b b1_c vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xb1ep p1b b1_c vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
xbe1bn be1_b he1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbe1bp be1_b he1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xbe1dn p1e be1_b vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xbe1dp p1e be1_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
xbe1cn be1_c be1_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbe1cp be1_c be1_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xbe1en p1eb be1_c vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xbe1ep p1eb be1_c vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
xb2bn b2_b h2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xb2bp b2_b h2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xb2dn p2 b2_b vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xb2dp p2 b2_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
xb2cn b2_c b2_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xb2cp b2_c b2_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xb2en p2b b2_c vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xb2ep p2b b2_c vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
xbe2bn be2_b he2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbe2bp be2_b he2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xbe2dn p2e be2_b vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xbe2dp p2e be2_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
xbe2cn be2_c be2_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbe2cp be2_c be2_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xbe2en p2eb be2_c vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xbe2ep p2eb be2_c vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
xbybn by_b hy vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbybp by_b hy vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xbydn p2y by_b vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xbydp p2y by_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
xbycn by_c by_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbycp by_c by_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xbyen p2yb by_c vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xbyep p2yb by_c vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
xbnbn bn_b hn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbnbp bn_b hn vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xbndn p2n bn_b vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xbndp p2n bn_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
xbncn bn_c bn_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbncp bn_c bn_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xbnen p2nb bn_c vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xbnep p2nb bn_c vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16

* RESET INPUT
xrin setb rst vss vss sg13_lv_nmos w=1u l=0.13u
xrip setb rst vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xrsn set setb vss vss sg13_lv_nmos w=1u l=0.13u
xrsp set setb vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* RESET SYNCHRONISER
* Two flip-flops clocked on the falling edge of clk, set asynchronously by rst.
xfm1n vss ck m1 vss sg13_lv_nmos w=0.5u l=0.13u
xfm1p vss cki m1 vdd sg13_lv_pmos w=1u l=0.13u
xfx1na mx1 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfx1nb mx1 set vss vss sg13_lv_nmos w=0.5u l=0.13u
xfx1pa fx1_x m1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xfx1pb mx1 set fx1_x vdd sg13_lv_pmos w=2u l=0.13u
xff1n mf1 mx1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xff1p mf1 mx1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfk1n mf1 cki m1 vss sg13_lv_nmos w=0.5u l=0.13u
xfk1p mf1 ck m1 vdd sg13_lv_pmos w=1u l=0.13u
xfs1n mx1 cki sl1 vss sg13_lv_nmos w=0.5u l=0.13u
xfs1p mx1 ck sl1 vdd sg13_lv_pmos w=1u l=0.13u
xfq1na q1 sl1 fq1_x vss sg13_lv_nmos w=1u l=0.13u
xfq1nb fq1_x setb vss vss sg13_lv_nmos w=1u l=0.13u
xfq1pa q1 sl1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfq1pb q1 setb vdd vdd sg13_lv_pmos w=1u l=0.13u
xfr1n qf1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfr1p qf1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfl1n qf1 ck sl1 vss sg13_lv_nmos w=0.5u l=0.13u
xfl1p qf1 cki sl1 vdd sg13_lv_pmos w=1u l=0.13u
xfm2n q1 ck m2 vss sg13_lv_nmos w=0.5u l=0.13u
xfm2p q1 cki m2 vdd sg13_lv_pmos w=1u l=0.13u
xfx2na mx2 m2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfx2nb mx2 set vss vss sg13_lv_nmos w=0.5u l=0.13u
xfx2pa fx2_x m2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xfx2pb mx2 set fx2_x vdd sg13_lv_pmos w=2u l=0.13u
xff2n mf2 mx2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xff2p mf2 mx2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfk2n mf2 cki m2 vss sg13_lv_nmos w=0.5u l=0.13u
xfk2p mf2 ck m2 vdd sg13_lv_pmos w=1u l=0.13u
xfs2n mx2 cki sl2 vss sg13_lv_nmos w=0.5u l=0.13u
xfs2p mx2 ck sl2 vdd sg13_lv_pmos w=1u l=0.13u
xfq2na q2 sl2 fq2_x vss sg13_lv_nmos w=1u l=0.13u
xfq2nb fq2_x setb vss vss sg13_lv_nmos w=1u l=0.13u
xfq2pa q2 sl2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfq2pb q2 setb vdd vdd sg13_lv_pmos w=1u l=0.13u
xfr2n qf2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfr2p qf2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xfl2n qf2 ck sl2 vss sg13_lv_nmos w=0.5u l=0.13u
xfl2p qf2 cki sl2 vdd sg13_lv_pmos w=1u l=0.13u

* RESET DRIVERS
xrqn qb2 q2 vss vss sg13_lv_nmos w=1u l=0.13u
xrqp qb2 q2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xrdn rsts qb2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xrdp rsts qb2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xrcn qc2 qb2 vss vss sg13_lv_nmos w=1u l=0.13u
xrcp qc2 qb2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xren rstsb qc2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xrep rstsb qc2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
* WIRE LOADS
* Estimated for a 60 x 40 um cell at 0.1 fF/um. The clock and the early taps cross the cell, and
* each driver chain is placed in a column beside its line.
cw_ck ck vss 5f
cw_cki cki vss 5f
cw_set set vss 3f
cw_setb setb vss 3f
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f
cw_a1 a1 vss 2f
cw_a2 a2 vss 2f
cw_l1 l1 vss 3f
cw_l2 l2 vss 3f
cw_g1 g1 vss 1f
cw_g2 g2 vss 1f
cw_ge1 ge1 vss 1f
cw_ge2 ge2 vss 1f
cw_gy gy vss 1f
cw_gn gn vss 1f
cw_h1 h1 vss 2f
cw_h2 h2 vss 2f
cw_he1 he1 vss 2f
cw_he2 he2 vss 2f
cw_hy hy vss 2f
cw_hn hn vss 2f
cw_b1_b b1_b vss 2f
cw_b1_c b1_c vss 2f
cw_b2_b b2_b vss 2f
cw_b2_c b2_c vss 2f
cw_be1_b be1_b vss 2f
cw_be1_c be1_c vss 2f
cw_be2_b be2_b vss 2f
cw_be2_c be2_c vss 2f
cw_by_b by_b vss 2f
cw_by_c by_c vss 2f
cw_bn_b bn_b vss 2f
cw_bn_c bn_c vss 2f
cw_yl yl vss 1f
cw_ys ys vss 2f
cw_ysb ysb vss 2f
.ends clock_gen
