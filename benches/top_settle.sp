int1 settling in the whole modulator: x1 steps of 1/3 V from zero with the decision forced

.include cells/elkwave.spice
.include sg13g2_stdcell.spice

.param period=31.25n
.param tclk=5n
.param tramp=0.1u
.param hold=1u
.param trel={tramp+hold}

* SOLVER
* as int1_settle, whose figures this deck repeats on the chip
.option method=gear reltol=1e-4
.option rshunt=1e9

* SUPPLY
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* CLOCK AND RESET
* 100 ps edges into the kit's buffers, which run from the same supply
vclk clks 0 pulse(0 {vdd} {tclk} 100p 100p {period/2-100p} {period})
xbclk clk clks vdd vss sg13g2_buf_4
cw_clk clk 0 20f
vrst rsts_bench 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
xbrst rst rsts_bench vdd vss sg13g2_buf_1

* STEP SEQUENCE
* Each level is set in the middle of a phase 2, where the input switches are open and the
* decision latch holds. vy forces the comparator's output y, which clock_gen latches. The sequence
* starts four cycles after reset is released, and until then u = +0.5 V with y high adds nothing
* to x1. The cycles then step x1 by +, -, -, +, + a third of a volt, so it goes 0, 1/3, 0, -1/3,
* 0, 1/3, and the first, third and fifth steps start from zero.
.param first={ceil((trel-tclk)/period)+4}
.param tset={tclk+first*period-8n}
.param edge=0.2n
vu u 0 pwl(0 0.5 {tset+period} 0.5 {tset+period+edge} -0.5
+ {tset+3*period} -0.5 {tset+3*period+edge} 0.5)
vy xdut.y 0 pwl(0 {vdd} {tset} {vdd} {tset+edge} 0
+ {tset+period} 0 {tset+period+edge} {vdd}
+ {tset+3*period} {vdd} {tset+3*period+edge} 0)

* INPUT AND REFERENCE
binp inps 0 v=0.6+v(u)/2
binn inns 0 v=0.6-v(u)/2
rinp inps inp 500
rinn inns inn 500
vrefp refps 0 0.85
vrefn refns 0 0.35
rrefp refps refp 50
rrefn refns refn 50

* BIAS
iibias vdd ibias 10u
ribias vdd ibias 10meg                ; source resistance, so the pin takes 10 uA within 1 %

xdut vdd vss clk rst inp inn refp refn ibias dout elkwave
cdout dout 0 20f

* MEASUREMENT GRID
* 20 ps breakpoints through the measured cycles, as in int1_settle
vgrid grid 0 pulse(0 1 {tset} 20p 20p 20p 80p)
rgrid grid 0 1meg

.param tstop={tclk+(first+5)*period+5n}
.tran 0.2n {tstop}
.csparam vsup={vdd}
.csparam period={period}
.csparam tclk={tclk}
.csparam first={first}

.control
set num_threads=1
save v(xdut.x1p) v(xdut.x1n) v(xdut.p2) v(xdut.p2e)
run

let half = vsup/2
let x1 = v(xdut.x1p) - v(xdut.x1n)

* STEPS FROM ZERO
* measured as int1_settle measures, in the first, third and fifth cycles of the sequence; a failed
* measure keeps its old value, so each is cleared first and a step without all of them prints nothing
let worst = 0
let found = 0
let k = 0
while k < 5
  let t_from = tclk + (first + k)*period
  let t_start = 0
  let t_end = 0
  let t_in = 0
  meas tran t_start when v(xdut.p2)=$&half rise=1 from=$&t_from
  meas tran t_end when v(xdut.p2e)=$&half fall=1 from=$&t_start
  let t_final = t_end - 0.1n
  meas tran x_final find x1 at=$&t_final
  meas tran x_before find x1 at=$&t_start
  let tol = 1e-3*abs(x_final - x_before)
  let err = abs(x1 - x_final)
  meas tran t_in when err=$&tol cross=last from=$&t_start to=$&t_final
  if t_start > t_from and t_end > t_start and t_in > t_start
    let step_v = x_final - x_before
    let settle = (t_in - t_start)*1e9
    echo cycle $&k step_v = $&step_v settle_ns = $&settle
    let found = found + 1
    if settle > worst
      let worst = settle
    end
  end
  let k = k + 2
end
if found eq 3
  echo settle_ns = $&worst
end
.endc
.end
