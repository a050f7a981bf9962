Clock generator: phase gap, early lead, edges, reset release, DAC select glitches and power

* SOLVER
* gear and a tight reltol, with which this deck was validated; under trap the kit's MOS can
* stop with 'timestep too small' in short decks like this one
.option method=gear reltol=1e-4

.param period=31.25n
.param tclk=5n
.param trst=60n

vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK AND RESET
* 50 Ohm sources with 0.5 ns edges; reset released mid-cycle
vclk clks 0 pulse(0 {vdd} {tclk} 0.5n 0.5n {period/2-0.5n} {period})
rclk clks clk 50
vrst rsts_bench 0 pwl(0 {vdd} {trst} {vdd} {trst+0.5n} 0)
rrst rsts_bench rst 50

* COMPARATOR DECISION
* y moves 4 ns after each rising edge of clk, as the latch output would; 0 through reset.
* Cycles 4 to 11: 1 1 0 1 0 0 1 0
vy ys 0 pwl(0 0
+ {tclk+4*period+4n} 0 {tclk+4*period+4.2n} {vdd}
+ {tclk+6*period+4n} {vdd} {tclk+6*period+4.2n} 0
+ {tclk+7*period+4n} 0 {tclk+7*period+4.2n} {vdd}
+ {tclk+8*period+4n} {vdd} {tclk+8*period+4.2n} 0
+ {tclk+10*period+4n} 0 {tclk+10*period+4.2n} {vdd}
+ {tclk+11*period+4n} {vdd} {tclk+11*period+4.2n} 0)
ry ys y 1k
cy y 0 20f

xdut vdd vss clk rst y p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb clock_gen

* LOADS
* 60 fF of wire and the switch gates of int1 and int2 on each phase line
cp1 p1 0 0.4p
cp1b p1b 0 0.4p
cp1e p1e 0 0.4p
cp1eb p1eb 0 0.4p
cp2 p2 0 0.4p
cp2b p2b 0 0.4p
cp2e p2e 0 0.4p
cp2eb p2eb 0 0.4p
cp2y p2y 0 0.4p
cp2yb p2yb 0 0.4p
cp2n p2n 0 0.4p
cp2nb p2nb 0 0.4p
crsts rsts 0 0.15p
crstsb rstsb 0 0.15p

* START STATE
* The kit's poly resistor model throws the operating point off at ss_cold, so the state
* with clk low is given as a starting guess.
.nodeset v(p1)=0 v(p1b)=1.1 v(p2)=1.1 v(p2b)=0 v(xdut.rc1)=1.1 v(xdut.rd1)=1.1 v(xdut.rc2)=0 v(xdut.rd2)=0

.tran 20p 390n
.csparam vsup={vdd}
.csparam period={period}
.csparam tclk={tclk}

.control
set num_threads=1
save clk y p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts i(vsup)
run

let half = vsup/2
let low = 0.1*vsup
let high = 0.9*vsup
let failed = 0

* RESET RELEASE
let t_rsts = -1
let t_clk = -1
meas tran t_rsts when v(rsts)=$&half fall=1
let t_from = t_rsts - 10n
meas tran t_clk when v(clk)=$&half fall=1 td=$&t_from
if t_clk < 0
  let failed = failed + 1
end

* PHASE TIMING
* Cycles 4 to 11 follow the release; each starts at the rising edge of clk.
compose bits values 1 1 0 1 0 0 1 0
let gap = 1
let lead_min = 1
let lead_max = 0
let errors = 0
let k = 0
while k < 8
  let t_rise = tclk + 0.25n + (k + 4)*period
  let t_fall = t_rise + period/2
  let t_next = t_rise + period
  let w_rise = t_rise - 1n
  let w_fall = t_fall - 1n
  let w_next = t_next - 1n
  let t_p2f = -1
  let t_p2ef = -1
  let t_p1r = -1
  let t_p1f = -1
  let t_p1ef = -1
  let t_p2r = -1
  let t_self = -1
  let t_selr = -1
  let t_p1rn = -1
  meas tran t_p2f when v(p2)=$&half fall=1 td=$&w_rise
  meas tran t_p2ef when v(p2e)=$&half fall=1 td=$&w_rise
  meas tran t_p1r when v(p1)=$&half rise=1 td=$&w_rise
  meas tran t_p1f when v(p1)=$&half fall=1 td=$&w_fall
  meas tran t_p1ef when v(p1e)=$&half fall=1 td=$&w_fall
  meas tran t_p2r when v(p2)=$&half rise=1 td=$&w_fall
  meas tran t_p1rn when v(p1)=$&half rise=1 td=$&w_next
  if bits[k] > 0.5
    meas tran t_selr when v(p2y)=$&half rise=1 td=$&w_fall
    meas tran t_self when v(p2y)=$&half fall=1 td=$&w_next
  else
    meas tran t_selr when v(p2n)=$&half rise=1 td=$&w_fall
    meas tran t_self when v(p2n)=$&half fall=1 td=$&w_next
  end
  if t_p2f < 0 | t_p2ef < 0 | t_p1r < 0 | t_p1f < 0 | t_p1ef < 0 | t_p2r < 0 | t_selr < 0 | t_self < 0 | t_p1rn < 0
    let failed = failed + 1
  end
  let gap = min(gap, t_p1r - t_p2f)
  let gap = min(gap, t_p2r - t_p1f)
  let gap = min(gap, t_selr - t_p1f)
  let gap = min(gap, t_p1rn - t_self)
  let lead_min = min(lead_min, t_p1f - t_p1ef)
  let lead_min = min(lead_min, t_p2f - t_p2ef)
  let lead_max = max(lead_max, t_p1f - t_p1ef)
  let lead_max = max(lead_max, t_p2f - t_p2ef)

* DAC SELECTS
* Both low through phase 1; in phase 2 exactly the one that matches y high throughout.
  let p1_from = t_rise + 2n
  let p1_to = t_fall - 0.5n
  let p2_from = t_fall + 2.5n
  let p2_to = t_next
  meas tran y_max max v(p2y) from=$&p1_from to=$&p1_to
  meas tran n_max max v(p2n) from=$&p1_from to=$&p1_to
  if y_max > half
    let errors = errors + 1
  end
  if n_max > half
    let errors = errors + 1
  end
  meas tran y_min min v(p2y) from=$&p2_from to=$&p2_to
  meas tran y_max max v(p2y) from=$&p2_from to=$&p2_to
  meas tran n_min min v(p2n) from=$&p2_from to=$&p2_to
  meas tran n_max max v(p2n) from=$&p2_from to=$&p2_to
  if bits[k] > 0.5
    if y_min < half
      let errors = errors + 1
    end
    if n_max > half
      let errors = errors + 1
    end
  else
    if n_min < half
      let errors = errors + 1
    end
    if y_max > half
      let errors = errors + 1
    end
  end
  let k = k + 1
end

* EDGES
* Two cycles from the middle of phase 1, so every line makes both edges, p2y and p2n included.
let t_edges = tclk + 0.25n + 6*period + 3n
let slow = 0
foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb
  let t_up = -1
  let t_down = -1
  meas tran t_up trig v($line) val=$&low rise=1 td=$&t_edges targ v($line) val=$&high rise=1 td=$&t_edges
  meas tran t_down trig v($line) val=$&high fall=1 td=$&t_edges targ v($line) val=$&low fall=1 td=$&t_edges
  if t_up < 0 | t_down < 0
    let failed = failed + 1
  end
  let slow = max(slow, max(t_up, t_down))
end

* SUPPLY
let t_start = tclk + 0.25n + 4*period
let t_stop = t_start + 8*period
meas tran i_avg avg i(vsup) from=$&t_start to=$&t_stop

* FIGURES
* A failed measure voids the timing figures: the gap prints as zero and the glitches as 1000.
if failed > 0
  let gap = 0
  let errors = 1000
end
let gap_ns = gap*1e9
let early_ns = lead_min*1e9
let early_max_ns = lead_max*1e9
let rise_ns = slow*1e9
let rsts_release_ns = (t_rsts - t_clk)*1e9
let glitch = errors
let clock_power_uw = -i_avg*vsup*1e6
echo gap_ns = $&gap_ns
echo early_ns = $&early_ns
echo early_max_ns = $&early_max_ns
echo rise_ns = $&rise_ns
echo rsts_release_ns = $&rsts_release_ns
echo glitch = $&glitch
echo clock_power_uw = $&clock_power_uw
.endc
.end
