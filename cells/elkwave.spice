.subckt elkwave vdd vss clk rst inp inn refp refn ibias dout

* SUPPLY STRAPS
* Each block takes vdd through its own strap from the supply pin: TopMetal1, 20 um wide over about
* 300 um, is 15 squares at 18 mohm/sq, 0.27 ohm, and its vias bring it to 0.3 ohm. A strap's current
* is its block's supply current, which the start-up bench reads where device names are not kept.
rs_int1 vdd vdd_int1 0.3
rs_int2 vdd vdd_int2 0.3
rs_cmp vdd vdd_cmp 0.3
rs_clk vdd vdd_clk 0.3
rs_bias vdd vdd_bias 0.3

* LOOP
xint1 vdd_int1 vss inp inn refp refn x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb
+ vbn vbnc vbp vbpc vcmi vcmo int1
xint2 vdd_int2 vss x1p x1n refp refn x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb
+ vbn vbnc vbp vbpc vcmi vcmo int2
xcmp vdd_cmp vss x2p x2n p1 p1b rsts y yb dout comparator

* CLOCKS AND BIAS
xclk vdd_clk vss clk rst y p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb clock_gen
xbias vdd_bias vss ibias vbn vbnc vbp vbpc vcmi vcmo bias_gen

* WIRE LOADS BETWEEN BLOCKS
* 0.2 fF/um on Metal2-3 over the routes of a 300 x 200 um floorplan
cw_x1p x1p vss 20f
cw_x1n x1n vss 20f
cw_x2p x2p vss 15f
cw_x2n x2n vss 15f
cw_y y vss 20f
cw_yb yb vss 20f
cw_p1 p1 vss 60f
cw_p1b p1b vss 60f
cw_p1e p1e vss 60f
cw_p1eb p1eb vss 60f
cw_p2 p2 vss 60f
cw_p2b p2b vss 60f
cw_p2e p2e vss 60f
cw_p2eb p2eb vss 60f
cw_p2y p2y vss 60f
cw_p2yb p2yb vss 60f
cw_p2n p2n vss 60f
cw_p2nb p2nb vss 60f
cw_rsts rsts vss 60f
cw_rstsb rstsb vss 60f
cw_vbn vbn vss 40f
cw_vbnc vbnc vss 40f
cw_vbp vbp vss 40f
cw_vbpc vbpc vss 40f
cw_vcmi vcmi vss 40f
cw_vcmo vcmo vss 40f
.ends elkwave
