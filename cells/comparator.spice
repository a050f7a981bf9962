.subckt comparator vdd vss x2p x2n p1 p1b rsts y yb dout

* STRONGARM LATCH
* The input pair is 0.5 um long because short devices have no overdrive left at vcmo (0.54 V) at ss_cold.
xtail tail p1 tailen vss sg13_lv_nmos w=2u l=0.13u ng=2
xten tailen en vss vss sg13_lv_nmos w=4u l=0.13u ng=2     ; wide, so it costs little speed
xinp dp x2p tail vss sg13_lv_nmos w=4u l=0.5u ng=2    ; input pair, offset and vth at ss_cold
xinn dn x2n tail vss sg13_lv_nmos w=4u l=0.5u ng=2
xlnp outa outb dp vss sg13_lv_nmos w=1u l=0.13u
xlnn outb outa dn vss sg13_lv_nmos w=1u l=0.13u
xlpp outa outb vdd vdd sg13_lv_pmos w=1u l=0.13u
xlpn outb outa vdd vdd sg13_lv_pmos w=1u l=0.13u
xrsa outa p1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; precharge while p1 is low
xrsb outb p1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrsp dp p1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrsn dn p1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* EVALUATION ENABLE
* rsts is released shortly after the falling clk edge, while p1 is still high. The enable follows
* reset only while p1 is low, so the latch never fires during reset and never leaves it holding
* a decision that reset made from the offset.
xrin rstn rsts vss vss sg13_lv_nmos w=0.5u l=0.13u
xrip rstn rsts vdd vdd sg13_lv_pmos w=1u l=0.13u
xetn rstn p1b enl vss sg13_lv_nmos w=0.5u l=0.13u
xetp rstn p1 enl vdd sg13_lv_pmos w=1u l=0.13u
xeib enb enl vss vss sg13_lv_nmos w=0.5u l=0.13u
xeip enb enl vdd vdd sg13_lv_pmos w=1u l=0.13u
xeon en enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xeop en enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xekn en p1 enl vss sg13_lv_nmos w=0.5u l=0.13u
xekp en p1b enl vdd sg13_lv_pmos w=1u l=0.13u

* LATCH OUTPUT INVERTERS
* Both latch nodes see the same inverter, so the state of the R-S latch adds no offset.
xsan seta outa vss vss sg13_lv_nmos w=0.5u l=0.13u
xsap seta outa vdd vdd sg13_lv_pmos w=1u l=0.13u
xsbn setb outb vss vss sg13_lv_nmos w=0.5u l=0.13u
xsbp setb outb vdd vdd sg13_lv_pmos w=1u l=0.13u

* R-S LATCH
* q = nor(setb, rsts, qb), so rsts forces y low
xqn1 q setb vss vss sg13_lv_nmos w=0.5u l=0.13u
xqn2 q rsts vss vss sg13_lv_nmos w=0.5u l=0.13u
xqn3 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xqp1 qx setb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   ; three in series
xqp2 qy rsts qx vdd sg13_lv_pmos w=2u l=0.13u ng=2
xqp3 q qb qy vdd sg13_lv_pmos w=2u l=0.13u ng=2
* qb = nor(seta, q)
xbn1 qb seta vss vss sg13_lv_nmos w=0.5u l=0.13u
xbn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 bx seta vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xbp2 qb q bx vdd sg13_lv_pmos w=2u l=0.13u ng=2

* OUTPUT BUFFERS
xqin qn q vss vss sg13_lv_nmos w=0.5u l=0.13u
xqip qn q vdd vdd sg13_lv_pmos w=1u l=0.13u
xyn y qn vss vss sg13_lv_nmos w=1u l=0.13u            ; 20 fF of DAC select gates
xyp y qn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xdn dout qn vss vss sg13_lv_nmos w=1u l=0.13u         ; 30 fF of wire and the flip-flop
xdp dout qn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xqbin qbn qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xqbip qbn qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xybn yb qbn vss vss sg13_lv_nmos w=1u l=0.13u
xybp yb qbn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* WIRE LOADS
* Estimated for a 20 x 15 um cell, Metal1 and Metal2 at 0.1 fF/um. The latch nodes are kept short
* and equal, so they carry the same load.
cw_tail tail vss 1f
cw_dp dp vss 1f
cw_dn dn vss 1f
cw_outa outa vss 1.5f
cw_outb outb vss 1.5f
cw_en en vss 2f
cw_seta seta vss 1.5f
cw_setb setb vss 1.5f
cw_q q vss 2f
cw_qb qb vss 2f
cw_qn qn vss 2f
cw_qbn qbn vss 2f
.ends comparator
