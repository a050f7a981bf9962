elkwave startup: supply ramp with the clock running, settling of the biases and output common modes

.include cells/elkwave.spice

.param period=31.25n
.param tclk=5n
.param tramp=1u
.param trel=1.2u
.param vin=0.25

* SOLVER
* rshunt gives every capacitor-only node a DC path. The clock and ramp corners are breakpoints.
* Under trap the current in each 0.3 Ohm supply strap rings from step to step by 6 % (int1) and 17 %
* (int2) about its true value, so the deck integrates with gear. KLU gave the same settling time as the
* default solver at every corner, and supply currents within 0.01 uA, in 7 % less CPU time.
.option rshunt=1e12 method=gear klu

* SUPPLY RAMP
* 0.1 to 1.1 us, then steady
vdd vdd 0 pwl(0 0 0.1u 0 {0.1u+tramp} {vdd})
vss vss 0 0

* CLOCK AND RESET
* Both swing to the ramping supply, as a driver on the same supply would. Reset is held through the ramp.
vclkn clkn 0 pulse(0 1 {tclk} 0.5n 0.5n {period/2-0.5n} {period})
bclk clks 0 v = v(vdd)*v(clkn)
rclk clks clk 50
vrstn rstn 0 pwl(0 1 {trel} 1 {trel+0.5n} 0)
brst rsts_bench 0 v = v(vdd)*v(rstn)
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
* The bias source ramps with the supply, as an off-chip reference on it would, so ibias is never
* forced above the rail while the IP is unpowered.
iibias vdd ibias pwl(0 0 0.1u 0 {0.1u+tramp} 10u)
ribias vdd ibias 10meg                ; source resistance, so the pin takes 10 uA within 1 %

xdut vdd vss clk rst inp inn refp refn ibias dout elkwave
cdout dout 0 32f

.tran 0.5n 5u
.csparam period={period}
.csparam tclk={tclk}
.csparam tramp={tramp}

.control
set num_threads=1
* BIAS CURRENTS
* The extracted int1 keeps no device names, so OTA1's legs are read together as int1's supply current,
* the current in its strap (cells/elkwave.spice). int2 and bias_gen are schematics: OTA2's tail and
* every leg of the bias generator are read by device, and int2's supply current as well.
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ @r.xdut.rs_int1[i] @r.xdut.rs_int2[i]
+ @n.xdut.xint2.xota.xtail.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xn0.nsg13_lv_nmos[ids] @n.xdut.xbias.xnp1.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xnp2.nsg13_lv_nmos[ids] @n.xdut.xbias.xp3.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xn5.nsg13_lv_nmos[ids]
run

* SAMPLES
* One sample a cycle, 1 ns before the rising edge of clk, when both integrators have settled in phase 2.
let t_ready = 0.1u + tramp
let cycles = floor((5u - tclk - 2n)/period)
let first_cycle = floor((t_ready - tclk)/period) + 1
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
let supply1 = @r.xdut.rs_int1[i]
let supply2 = @r.xdut.rs_int2[i]
let tail2 = @n.xdut.xint2.xota.xtail.nsg13_lv_pmos[ids]
let reference = @n.xdut.xbias.xn0.nsg13_lv_nmos[ids]
let leg_vbp = @n.xdut.xbias.xnp1.nsg13_lv_nmos[ids]
let leg_vbpc = @n.xdut.xbias.xnp2.nsg13_lv_nmos[ids]
let leg_vbnc = @n.xdut.xbias.xp3.nsg13_lv_pmos[ids]
let leg_vcmi = @n.xdut.xbias.xn5.nsg13_lv_nmos[ids]
let t_last = tclk + cycles*period - 1n
meas tran cm1_end find cm1 at=$&t_last
meas tran cm2_end find cm2 at=$&t_last
meas tran supply1_end find supply1 at=$&t_last
meas tran supply2_end find supply2 at=$&t_last

* LAST SAMPLE OUT OF TOLERANCE
* Output common modes within 20 mV and every bias current within 2 % of its final value
let t_settled = t_ready
let k = first_cycle
while k < cycles
  let t_k = tclk + k*period - 1n
  meas tran cm1_k find cm1 at=$&t_k
  meas tran cm2_k find cm2 at=$&t_k
  let bad = 0
  if abs(cm1_k - cm1_end) > 20m
    let bad = 1
  end
  if abs(cm2_k - cm2_end) > 20m
    let bad = 1
  end
  foreach name supply1 supply2 tail2 reference leg_vbp leg_vbpc leg_vbnc leg_vcmi
    meas tran current_end find $name at=$&t_last
    meas tran current_k find $name at=$&t_k
    if abs(current_k/current_end - 1) > 0.02
      let bad = 1
    end
  end
  if bad > 0
    let t_settled = t_k + period
  end
  let k = k + 1
end

* FIGURES
let settle_us = (t_settled - t_ready)*1e6
let x1_cm_mv = cm1_end*1e3
let x2_cm_mv = cm2_end*1e3
echo settle_us = $&settle_us
echo x1_cm_mv = $&x1_cm_mv
echo x2_cm_mv = $&x2_cm_mv
let int1_supply_ua = supply1_end*1e6
let int2_supply_ua = supply2_end*1e6
echo int1_supply_ua = $&int1_supply_ua
echo int2_supply_ua = $&int2_supply_ua
.endc
.end
