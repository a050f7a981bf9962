elkwave loop: ones density and supply power for a 0.25 V differential DC input, 256 cycles from reset

.include cells/elkwave.spice

.param period=31.25n
.param tclk=5n
.param vin=0.25

* SOLVER
* Every node needs a DC path, or the operating point fails at ss_cold (only capacitors and off
* switches touch the virtual grounds and the CMFB islands); 1 GOhm shunts. The clock edges are
* breakpoints, so the 0.5 ns step bound costs nothing at the switching instants. Under trap the
* 50 Ohm clock source and the pin's 20 fF (1 ps) ring from step to step, and on the first edges
* after reset the step then fell to nothing at clk in one run or another (a corner or a mismatch
* sample, moved by any change of netlist or option); gear damps that mode.
.option rshunt=1e9 method=gear

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND RESET
* 50 Ohm sources with 0.5 ns edges; reset released mid-cycle, the IP aligns it
vclk clks 0 pulse(0 {vdd} {tclk} 0.5n 0.5n {period/2-0.5n} {period})
rclk clks clk 50
* clock pin wire
cw_clk clk 0 20f
vrst rsts_bench 0 pwl(0 {vdd} 150n {vdd} 150.5n 0)
rrst rsts_bench rst 50

* INPUT AND REFERENCE
vinp inps 0 {0.6+vin/2}
vinn inns 0 {0.6-vin/2}
rinp inps inp 500
rinn inns inn 500
vrefp refps 0 0.85
vrefn refns 0 0.35
rrefp refps refp 50
rrefn refns refn 50

* BIAS
* drawn from the same supply, so its power is counted
iibias vdd ibias 10u
ribias vdd ibias 10meg                ; source resistance, so the pin takes 10 uA within 1 %

* DEVICE UNDER TEST
xdut vdd vss clk rst inp inn refp refn ibias dout elkwave

* DOUT LOAD
* decimator flip-flop input and 30 fF of wire
cdout dout 0 32f

* The last counted cycle ends near 8.22 us, so the run stops at 8.3 us.
.tran 0.5n 8.3u
.csparam vsup={vdd}
.csparam period={period}
.csparam tclk={tclk}

.control
set num_threads=1
save v(dout) v(xdut.rsts) vdd#branch v(xdut.xint1.gp) v(xdut.xint1.gn) @r.xdut.rs_int1[i] @r.xdut.rs_int2[i] @r.xdut.rs_cmp[i] @r.xdut.rs_clk[i] @r.xdut.rs_bias[i]
run

* RESET RELEASE AND FIRST DECISION
let half = vsup/2
meas tran trel when v(xdut.rsts)=$&half fall=1
let first = tclk + 0.25n + period*ceil((trel - tclk - 0.25n)/period)
let last = first + 256*period
meas tran ivdd avg i(vdd) from=$&first to=$&last

* each block's supply current, from its strap
meas tran i_int1 avg @r.xdut.rs_int1[i] from=$&first to=$&last
meas tran i_int2 avg @r.xdut.rs_int2[i] from=$&first to=$&last
meas tran i_cmp avg @r.xdut.rs_cmp[i] from=$&first to=$&last
meas tran i_clk avg @r.xdut.rs_clk[i] from=$&first to=$&last
meas tran i_bias avg @r.xdut.rs_bias[i] from=$&first to=$&last

* int1's input common mode at the first decision after reset
meas tran gp_first find v(xdut.xint1.gp) at=$&first
meas tran gn_first find v(xdut.xint1.gn) at=$&first
let int1_input_cm_mv = (gp_first + gn_first)/2*1e3

* and its range over the 256 cycles, switching spikes included
let int1_cm = (v(xdut.xint1.gp) + v(xdut.xint1.gn))/2
meas tran int1_cm_low min int1_cm from=$&first to=$&last
meas tran int1_cm_high max int1_cm from=$&first to=$&last
let int1_input_cm_min_mv = int1_cm_low*1e3
let int1_input_cm_max_mv = int1_cm_high*1e3

* DECISIONS AND DOUT EDGES
* Each decision is read 20 ns after its clk edge. Where it differs from the one before, dout
* crossed mid-rail between the two reads, and that crossing is timed against the clk edge. An
* edge before the clk edge reads negative. The level before the first decision is read, not
* taken from the reset preset, and printed as reset_state, which is 1 if the latch left reset high.
let t_before = first + 20n - period
meas tran dout_before find v(dout) at=$&t_before
let previous = dout_before gt half
let reset_state = previous
let ones = 0
let edges = 0
let latest = -1
let earliest = 1
let k = 0
while k < 256
  let t_edge = first + k*period
  let t_read = t_edge + 20n
  meas tran dout_k find v(dout) at=$&t_read
  let bit = dout_k gt half
  let ones = ones + bit
  if bit ne previous
    let t_from = t_read - period
    meas tran t_cross when v(dout)=$&half cross=1 from=$&t_from to=$&t_read
    let delay = t_cross - t_edge
    if delay > latest
      let latest = delay
    end
    if delay < earliest
      let earliest = delay
    end
    let edges = edges + 1
  end
  let previous = bit
  let k = k + 1
end

* FIGURES
let ones_density = ones/256
let power_mw = -ivdd*vsup*1e3
let dout_delay_ns = latest*1e9
let dout_hold_ns = earliest*1e9
let release_ns = trel*1e9
* a count that runs past the transient prints no density and no power, so its rows fail
if last < 8.3u
  echo ones = $&ones
  echo ones_density = $&ones_density
  echo power_mw = $&power_mw
  let supply_int1_ua = i_int1*1e6
  let supply_int2_ua = i_int2*1e6
  let supply_comparator_ua = i_cmp*1e6
  let supply_clock_ua = i_clk*1e6
  let supply_bias_ua = i_bias*1e6
  echo supply_int1_ua = $&supply_int1_ua
  echo supply_int2_ua = $&supply_int2_ua
  echo supply_comparator_ua = $&supply_comparator_ua
  echo supply_clock_ua = $&supply_clock_ua
  echo supply_bias_ua = $&supply_bias_ua
end
echo dout_edges = $&edges
* with no edge there is no timing figure, and the missing figure fails its rows
if edges > 0
  echo dout_delay_ns = $&dout_delay_ns
  echo dout_hold_ns = $&dout_hold_ns
end
echo reset_state = $&reset_state
echo release_ns = $&release_ns
echo int1_input_cm_mv = $&int1_input_cm_mv
echo int1_input_cm_min_mv = $&int1_input_cm_min_mv
echo int1_input_cm_max_mv = $&int1_input_cm_max_mv
.endc
.end
