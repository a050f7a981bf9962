Comparator resolve time, delay, supply current and kickback

* SOLVER
* gear and a tight reltol, with which this deck was validated; under trap the kit's MOS can
* stop with 'timestep too small' in short decks like this one
.option method=gear reltol=1e-4

.param period=31.25n
.param t0=2n
.param res=1k

vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK AND RESET
vp1 p1 0 pulse(0 {vdd} {t0} 0.2n 0.2n 13.8n {period})
vp1b p1b 0 pulse({vdd} 0 {t0} 0.2n 0.2n 13.8n {period})
vrst rsts 0 pwl(0 {vdd} 17n {vdd} 17.2n 0)

* INPUT, +1 MV AND -1 MV ON ALTERNATE CYCLES
* The sign changes 8 ns before each rising edge of p1, as x2 would in phase 2.
vcm cm 0 {vdd/2}
vinp sp cm pulse(-0.5m 0.5m {t0+period-9n} 1n 1n {period-1n} {2*period})
vinn sn cm pulse(0.5m -0.5m {t0+period-9n} 1n 1n {period-1n} {2*period})

* INT2 OUTPUT
* Closed-loop output resistance of int2 in hold and the capacitance on its output node.
rsp sp x2p {res}
rsn sn x2n {res}
cop x2p 0 200f
con x2n 0 200f

xcmp vdd vss x2p x2n p1 p1b rsts y yb dout comparator

* LOADS
cw_y y 0 20f
cw_yb yb 0 20f
cw_dout dout 0 30f
cff dout 0 3f

.control
set num_threads=1
tran 5p 316n

let half = v(vdd)[0]/2
let kick = abs(v(x2p) - v(x2n) - v(sp) + v(sn))
let wrong = 0
let worst_resolve = 0
let worst_dout = 0
let worst_kick = 0

* PRESET
meas tran y_preset find v(y) at=30n
if y_preset > half
  let wrong = wrong + 1
end

* DECISIONS
* Cycles 1 to 8: the odd ones take +1 mV, so y must rise there and fall on the even ones.
let cycle = 1
while cycle <= 8
  let t_edge = 2e-9 + cycle*31.25e-9
  let t_before = t_edge - 1e-9
  let t_end = t_edge + 29e-9
  let t_kick_end = t_edge + 10e-9
  let odd = cycle - 2*floor(cycle/2)
  meas tran y_end find v(y) at=$&t_end
  meas tran yb_end find v(yb) at=$&t_end
  if odd > 0
    if y_end < 1.8*half
      let wrong = wrong + 1
    end
    if yb_end > 0.2*half
      let wrong = wrong + 1
    end
  else
    if y_end > 0.2*half
      let wrong = wrong + 1
    end
    if yb_end < 1.8*half
      let wrong = wrong + 1
    end
  end
  if wrong = 0
    meas tran t_p1 when v(p1)=$&half rise=1 td=$&t_before
    if odd > 0
      meas tran t_y when v(y)=$&half rise=1 td=$&t_before
      meas tran t_dout when v(dout)=$&half rise=1 td=$&t_before
    else
      meas tran t_y when v(y)=$&half fall=1 td=$&t_before
      meas tran t_dout when v(dout)=$&half fall=1 td=$&t_before
    end
    if t_y - t_p1 > worst_resolve
      let worst_resolve = t_y - t_p1
    end
    if t_dout - t_p1 > worst_dout
      let worst_dout = t_dout - t_p1
    end
    meas tran kick_peak max kick from=$&t_edge to=$&t_kick_end
    if kick_peak > worst_kick
      let worst_kick = kick_peak
    end
  end
  let cycle = cycle + 1
end

* SUPPLY
* Eight whole cycles after reset.
let t_start = 2e-9 + 31.25e-9 - 1e-9
let t_stop = t_start + 8*31.25e-9
meas tran i_avg avg i(vsup) from=$&t_start to=$&t_stop

* FIGURES
* A wrong or unresolved decision is printed as a resolve time of 1 us.
let wrong_decisions = wrong
print wrong_decisions
if wrong > 0
  let resolve_ns = 1000
else
  let resolve_ns = worst_resolve*1e9
  let dout_delay_ns = worst_dout*1e9
  let kickback_mv = worst_kick*1e3
  print dout_delay_ns
  print kickback_mv
end
print resolve_ns
let supply_ua = -i_avg*1e6
print supply_ua
.endc
.end
