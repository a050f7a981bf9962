# Design notes

Short notes on what we measured while choosing sizes, and on each design failure we met, with its cause and fix. Every figure names the run that made it. Unless a note says otherwise the figures are from the schematic (kit device models, no layout).

## Device sweep

`make sweep` runs `benches/device_sweep.sp` through `signoff sim` at tt, ss_cold, ss_hot and ff_cold. Each device has W/L = 10. The threshold is the gate voltage at 1 uA (100 nA a square) with 50 mV across; gm/Id is taken at 10 uA and 0.6 V. The switch figures are for a 10u/10u transmission gate at full gate drive, signal swept from 0.3 to 0.9 V.

| Figure | L (um) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| NMOS threshold (V) | 0.13 | 0.449 | 0.546 | 0.471 | 0.432 |
| | 0.3 | 0.296 | 0.399 | 0.305 | 0.294 |
| | 0.5 | 0.243 | 0.344 | 0.246 | 0.247 |
| | 1.0 | 0.192 | 0.288 | 0.188 | 0.202 |
| PMOS threshold (V) | 0.13 | 0.448 | 0.566 | 0.480 | 0.426 |
| | 0.3 | 0.400 | 0.483 | 0.410 | 0.388 |
| | 0.5 | 0.384 | 0.464 | 0.393 | 0.370 |
| | 1.0 | 0.371 | 0.451 | 0.382 | 0.357 |
| NMOS gm/Id at 1 uA a square (1/V) | 0.5 | 17.6 | 21.3 | 14.8 | 21.6 |
| PMOS gm/Id at 1 uA a square (1/V) | 0.5 | 11.2 | 12.7 | 9.9 | 12.9 |
| Gate resistance at 0.6 V (Ohm) | 0.13 | 526 | 6371 | 1831 | 200 |
| | 0.2 | 397 | 3274 | 1265 | 172 |
| | 0.3 | 401 | 2075 | 1110 | 182 |
| Gate resistance, worst over 0.3 to 0.9 V (Ohm) | 0.13 | 678 | 10066 | 1869 | 331 |
| | 0.3 | 875 | 2392 | 1514 | 521 |
| NMOS alone at 0.4 V (Ohm) | 0.13 | 170 | 548 | 401 | 99 |

We draw three conclusions for the switches and the OTAs.

- The threshold falls steeply with length (reverse short-channel effect), most of all for NMOS. At ss_cold a minimum-length gate is 0.55 V against 0.34 V at 0.5 um.
- A minimum-length transmission gate barely conducts at mid-rail at ss_cold (6.4 kOhm for 10u/10u), while at 0.3 um it is three times better for the same width. Switches that pass signals near 0.6 V therefore use 0.3 um or longer, sized at ss_cold for overdrive and at ss_hot for mobility.
- Near 0.35 V (vcmi, refn) an NMOS alone is the better switch, and near 0.85 V (refp) a PMOS alone.

## Input noise

`benches/noise.sp` takes the input-referred noise in 0 to 500 kHz from four `.noise` runs at the row's temperature (85 C). Each sampled figure is the whole variance, to 100 GHz, of the voltage that a sampling edge freezes, and 1/32 of it falls in band. The phase-2 figure is the voltage across CI1, because that is the charge left behind when p2e opens. int2's contributor covers its own kT/C only (Cs2a and Cs2b in both phases); OTA2's noise and OTA1's noise sampled in its hold phase are not in the bench yet.

| Contributor (uVrms) | Budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Cs1 sampling the input (phase 1) | 35 with phase 2 | 25.7 | 25.9 | 25.9 | 26.5 |
| Cs1 in phase 2 and OTA1 thermal | 33 | 54.5 | 46.4 | 46.4 | 64.1 |
| OTA1 flicker | 12 | 272.3 | 137.7 | 137.7 | 519.5 |
| int2 kT/C | 12 | 7.6 | 8.5 | 8.5 | 7.4 |
| Total | 60 | 278.9 | 147.8 | 147.8 | 524.2 |

Run: the CI run of this tree (see CI run), schematic, every corner at 85 C, so ss_hot and ss_cold are the same case. An earlier run of the deck at tt, before its solver options moved from the configuration into the deck, gave 235.5 uV of flicker and 241.7 uV in all. We have not traced that difference, because the deck's treatment of the flicker contributor is wrong in any case (review finding R16).

### Failure: bias noise counted as signal

The first version sampled one side of Cs1 against vcmi and read 130 uV for the sampling kT/C, five times the 25 uV that kT/C gives. The noise of vcmi from bias_gen is common to both top plates, so it cancels in the differential charge, but a single-ended output counted all of it. The bench now samples both sides and reads the differential charge.

### Failure: OTA1 noise read at x1

Reading x1 instead of the voltage across CI1 counted the virtual-ground noise as well and gave 181 uV for the phase-2 contributor. The charge that stays on CI1 is set by x1 less the virtual ground, so that voltage is now the output.

### Failure: OTA1 flicker noise

The deck reads OTA1's flicker noise as 138 to 520 uV in band, far over its budget, and it sets the total. Review finding R16 finds that most of it comes from the deck's method (a noise current at the virtual ground referred as a continuous-time current), so these figures are upper bounds. The input pair is 60u/0.3u and the folding sinks are 0.5 um long, both far too small in area for 1/f noise at 500 kHz, and the fully delaying integrator does not cancel low-frequency noise at its virtual ground. The fix is larger and longer input and sink devices (the PMOS pair's 1/f noise falls with gate area), or correlated double sampling of the virtual ground. It is not done yet, so input_noise stands in the pending list with this figure.

## Clock generator

The phases come from a cross-coupled NAND pair whose feedback waits for the other phase's loaded complement line through six inverters, so the gap includes the driver edge. The early lead is mostly an RC (rppd and cap_cmim), and y is held in a latch that is transparent only while p1 is high, so p2y and p2n can't glitch in phase 2. Each phase line is loaded with 0.4 pF in `benches/clock_phases.sp` (60 fF of wire plus the switch gates).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Gap between phases (ns) | 0.5 to 1.5 | 0.782 | 1.202 | 1.222 | 0.542 |
| Early lead, least (ns) | at least 0.2 | 0.287 | 0.400 | 0.426 | 0.218 |
| Early lead, most (ns) | at most 0.5 | 0.288 | 0.403 | 0.428 | 0.219 |
| Slowest phase edge, 10 to 90 % (ns) | | 0.098 | 0.150 | 0.142 | 0.068 |
| rsts release after the falling clk edge (ns) | | 0.418 | 0.638 | 0.655 | 0.284 |
| DAC select glitches | 0 | 0 | 0 | 0 | 0 |
| Supply power (uW) | | 294 | 234 | 234 | 362 |

Runs: `signoff sim signoff/elkwave.toml clock_phases --corner CORNER`, schematic. The margins at ff_cold are thin (0.04 ns on the gap, 0.018 ns on the lead). Clock power is twice the 100 uA budget because 12 lines of 0.4 pF at 32 MHz take about 221 uW at tt on their own. The bench sets the state with clk low by `.nodeset`, because the operating point failed at ss_cold without it.

### Failure: gap and lead too short at tt

With the feedback taken straight from p1b and p2b and the lead from four small inverters, tt gave a gap of 0.456 ns and a lead of 0.135 ns. Two more feedback inverters and a longer lead chain brought tt to 0.65 ns and 0.25 ns.

### Failure: an inverter chain can't hold the lead window

Gate delay moves about 2.6 times from ff_cold to ss_hot, and the window allows 2.5 times (0.2 to 0.5 ns). The chain gave 0.163 ns at ff_cold and up to 0.425 ns at ss_hot. Most of the lead is now an RC, which moves about 1.3 times over the corners.

### Failure: p1 and p2 leads did not match

p2's late node drives three NAND gates against p1's one, which made p2's lead up to 0.06 ns longer, and the first RC (rppd 19 um) gave 0.474 and 0.568 ns at tt. The same inverter now follows the RC on both sides and l1 carries a matching load, which brings the difference under 0.003 ns. The RC was cut to 7 um.

### Failure: operating point at ss_cold

With the 7 um resistor the rppd model hit its vmax warnings during gmin and source stepping, and the transient then stopped with 'timestep too small'. The bench's `.nodeset` of the clock-low state fixed it.

## Bias generator

vbn is a unit NMOS diode fed by ibias, vbp a unit PMOS diode, vbpc a 2u/1u PMOS diode and vbnc a 1u/4u NMOS diode fed by a unit PMOS source. vcmi is a unit PMOS source into a 40 kOhm rppd resistor, and vcmo is an rhigh divider of two 0.5u/60u legs.

| Corner | vcmi | vcmo | vbn | vbnc | vbp | vbpc |
|---|---|---|---|---|---|---|
| tt | 0.400 | 0.600 | 0.356 | 0.778 | 0.710 | 0.479 |
| ss_hot | 0.394 | 0.540 | 0.374 | 0.843 | 0.577 | 0.333 |
| ss_cold | 0.355 | 0.540 | 0.436 | 0.719 | 0.536 | 0.355 |
| ff_cold | 0.405 | 0.660 | 0.342 | 0.701 | 0.851 | 0.639 |

Levels in volts, read from the `int1_settle` runs at each corner, schematic. vcmi is not yet the replica of OTA1's input pair that the architecture asks for, and at ss_cold it is only 5 mV above the 0.35 V edge of its range.

### Failure: stacked PMOS diodes at ss_cold

vbp and vbpc were first made by two PMOS diodes in series each, about 1.15 V against a 1.08 V supply. At ss_cold the mirror had no headroom, OTA1's loads gave 26 uA instead of 80 uA and its output common mode sat between 0.02 and 0.25 V. Single diodes fixed it.

### Failure: vcmi from a PMOS diode

A PMOS diode gave vcmi = 0.5 V at ss_cold, which left OTA1's tail with 70 mV across it. A unit current into an rppd resistor now gives 0.355 to 0.405 V over the corners.

### Failure: vbpc too low

The first vbpc diode (1u/2u) gave 0.2 V at tt, so the PMOS cascodes were in triode and OTA1's gain was about 1.7. A 2u/1u diode gives 0.48 V.

## Integrator 1

OTA1 is a PMOS-input folded cascode with a 240 uA tail (120 uA an input device), 80 uA loads and 200 uA sinks a side, 80 uA of which follow the CMFB island. Cascodes are 1 um long. The input gates are 12u/0.3u, the top plate goes to vcmi through an NMOS 4u/0.3u on p1e, the virtual-ground switch is an NMOS 20u/0.13u on p2e, and the DAC uses a PMOS 60u/0.13u to refp and an NMOS 20u/0.13u to refn. Reset shorts gp to gn and x1p to x1n and ties the inputs to vcmi, so CI keeps a common-mode charge of vcmo - vcmi.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Settling to 0.1 % after a 0.33 V step (ns) | at most 12 | 5.79 | 7.73 | 6.81 | 3.40 |
| DC gain (dB) | at least 55 | 46.0 | 33.2 | 47.1 | no value |
| Phase margin, integrating (degrees) | at least 60 | 81.9 | 86.3 | 85.0 | no value |
| Phase margin, holding (degrees) | at least 45 | 76.3 | 80.8 | 79.2 | no value |
| CM phase margin, worse phase (degrees) | at least 45 | 82.8 | 94.1 | 82.4 | no value |
| DC closure against the clocked CM (mV) | within 20 | 30.8 | 48.4 | 7.5 | no value |

Runs: `signoff sim signoff/elkwave.toml int1_settle` and `int1_loop_gain` at each corner, schematic, from the cut before the last edit of the benches' save lists and prints. At ff_cold the AC operating point did not converge. OTA1 draws about 515 uA at tt against its 400 uA budget, because the tail gives 317 uA with vcmi at 0.4 V.

### Failure: CMFB island and inputs undefined at start-up

In the first cut the CMFB island had no DC path, so the operating point parked it near 0 V, the OTA inputs floated to 0.7 V and the tail was cut off. Tying the island to vbn and the outputs to vcmo in reset failed as well, because the OTA's current imbalance pulled the vcmo divider down to 0.18 V. Reset now ties the inputs to vcmi while the CMFB keeps running, the refresh capacitor is one unit so the island converges within about ten cycles, and the settle bench holds reset for ten cycles. The loop bench releases it after about six and a half.

### Failure: DC gain

OTA1's gain is 33 to 47 dB against the 55 dB row. Longer cascodes (1 um) bought only 2 dB at tt, so the output resistance is limited by the 0.5 um sinks and loads and the 0.3 um input pair. Longer sinks, loads and tail, with matching bias units, or gain boosting, are the next step. int1_dc_gain stands in the pending list with these figures.

## Integrator 2

OTA2 is the same folded cascode at about 140 uA, with its CMFB sense capacitors and 75 fF of compensation on each output for the hold phase. Two of the seven sink units a side follow the CMFB island. Cs2a = 3, Cs2b = 2 and CI2 = 5 units of about 150 fF. The x1 sampling switches are 10u/0.3u transmission gates, and Cs2b's bottom plates go to refp through a PMOS or to refn through an NMOS and are shorted in phase 1.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| DC gain (dB) | | 44.9 | 43.6 | no valid op | 45.4 |
| Phase margin, integrating (degrees) | at least 60 | 92.2 | 94.4 | no valid op | 91.5 |
| Phase margin, holding (degrees) | at least 45 | 66.3 | 67.2 | no valid op | 65.2 |
| CM phase margin, worse phase (degrees) | at least 45 | 89.1 | 90.3 | no valid op | 88.3 |
| Output CM less vcmo at the AC operating point (mV) | | 7.9 | 5.2 | -70 | 6.1 |

Runs: `signoff sim signoff/elkwave.toml int2_loop_gain` at each corner, schematic, with bench biases. The loop is broken at the OTA inputs and the CMFB node and probed by Middlebrook's method.

### Failure: a clocked copy of int2 in the AC bench

The first bench held a clocked copy of the whole cell, whose virtual grounds and CMFB node see only capacitors at DC, and the operating point did not converge in ten minutes. The copy is now held in reset and closed at DC by resistors on its inner nodes, and tt runs in 8 s.

### Failure: ss_cold operating point

At ss_cold gmin and source stepping fail in the AC setups, and ngspice falls back to an unsettled transient operating point (tail across 52 mV). Figures from that point would be false, so the bench prints none when its operating point is not valid, and the rows stand in the pending list.

### Failure: OTA2 gain

The first cut with 0.5 um cascodes gave 40.6 dB at tt, more cascode headroom 43.1 dB and 1 um cascodes 45.1 dB, against a 60 dB budget (int2 has no gain row).

## Comparator

The StrongARM fires on the rising edge of p1 through a tail stack of two devices, the clocked tail and an enable device. The enable is a latch that follows reset only while p1 is low, so the comparator never evaluates during reset.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Resolve time for 1 mV, p1 to y (ns) | 0.687 | 1.175 | 1.429 | 0.440 |
| p1 to dout (ns) | 0.711 | 1.212 | 1.464 | 0.455 |
| Kickback on x2 (mV) | 4.0 | 2.9 | 2.6 | 4.9 |
| Supply current (uA) | 4.06 | 3.51 | 3.32 | 4.67 |

Runs: `signoff sim signoff/elkwave.toml comparator_resolve --corner CORNER`, schematic, with the enable in place. No decision was wrong at any corner. The enable device costs 0.03 ns of resolve time at tt and 0.04 ns at ss_cold.

### Failure: a decision taken during reset survived it

rsts is released 0.3 to 0.65 ns after the falling clk edge, while p1 is still high. In the first cut the StrongARM kept evaluating through reset, so at release it could still hold a decision made from x2 = 0, that is from its own offset. When that decision was a one, the R-S latch took it the moment rsts fell, dout rose before the first real decision, and the y latch in the clock generator passed it to the first phase-2 DAC. The loop bench at ss_cold caught it in two of six runs (the nominal and one mismatch sample), where the bench read dout high before the first decision. The first DAC after reset therefore depended on the comparator's offset, which breaks the defined initial state that the model needs. The fix is the enable latch above. It takes NOT rsts only while p1 is low, so the tail stays off through reset and through the rest of the p1 pulse in which reset ends. With the enable, every loop run at the four corners and the five mismatch samples at tt read dout low before the first decision. The loop bench now prints that level as reset_state, and an own row holds it at 0.

## Whole loop

The whole modulator on schematics, 0.25 V differential DC input, 256 cycles from reset. dout is read 20 ns after each rising clk edge, and each dout edge is timed against that clk edge.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Ones of 256 | | 192 | 191 | 192 | 192 |
| Ones density | 0.73 to 0.77 | 0.750 | 0.746 | 0.750 | 0.750 |
| Supply power (mW) | at most 1.5 at tt | 1.063 | 0.834 | 0.754 | 1.325 |
| Latest dout edge after clk (ns) | at most 10 | 2.117 | 3.315 | 3.590 | 1.402 |
| Earliest dout edge after clk (ns) | at least 1 | 1.881 | 2.903 | 2.956 | 1.277 |
| OTA1 input common mode at the first decision (mV) | | 292.6 | 235.9 | 234.6 | 340.5 |
| OTA1 input common mode over the run, spikes included (mV) | | 222 to 468 | 173 to 454 | 147 to 416 | 256 to 498 |
| CPU time on one thread (s) | | about 500 | 510 | 575 | 544 |

Runs: `signoff sim signoff/elkwave.toml loop --corner CORNER --samples 0` for ss_hot, ss_cold and ff_cold, and `signoff sim signoff/elkwave.toml loop --corner tt` for tt and its five mismatch samples, schematic, each ngspice run on one thread with four to seven runs sharing the machine. The tt CPU time is the average of its six runs, which ran side by side. The five mismatch samples at tt gave 192 or 193 ones (0.750 to 0.754), 0.99 to 1.07 mW, and dout edges from 1.85 to 2.11 ns after clk.

The loop bench's `minutes` is 20, about twice its slowest run (ss_cold). The hold figure binds at ff_cold, 0.28 ns over the row. OTA1's input common mode sits 65 to 160 mV under vcmi (vcmi levels under Bias generator) at the first decision, and its range over the run reaches 147 mV at ss_cold, which the OTA1 redesign has to take into account.

We checked the count once against the waveform. The tt run without the shunt (below), with the first comparator, also wrote dout out at every time point, and a short Tcl script outside the project read it at the same 256 instants with linear interpolation. It counted 191 ones, as the bench printed for that run.

### Failure: the loop deck ran out of time

The first deck stepped at 20 ps under `method=gear reltol=1e-4`, which the configuration set for every bench, and signoff stopped it after 30 minutes at tt. The first `.tran` argument caps the step, so 8.6 us took at least 430,000 points, and gear with a tight reltol multiplied the cost of each. The clock edges are breakpoints, so the step bound adds nothing where the circuit switches. The deck now runs with ngspice's defaults (trap, reltol 1e-3) and a 0.5 ns bound, and the solver options live in the short decks that were validated with them. The same change brought the startup deck from over 17 minutes to under 5.

### Failure: the count never ran

The first deck counted decisions after `linearize`, which makes a new plot in which the vectors made by `let` in the transient plot are out of scope, so every later `let` failed. Each decision is now read with `meas ... find ... at=` on the transient plot itself.

### Failure: operating point at ss_cold

With the default tolerances the loop's operating point failed at ss_cold with every node NaN, because the virtual grounds and the CMFB islands touch only capacitors and off switches. The loop and startup decks set `.option rshunt=1e12`, which gives every node a DC path. To show that it moves no figure, the tt deck was also run without it (source stepping converged there).

| Figure at tt | With the shunt | Without |
|---|---|---|
| Ones of 256 | 191 | 191 |
| Supply power (mW) | 1.063 | 1.059 |
| Latest dout edge (ns) | 2.167 | 2.229 |
| Earliest dout edge (ns) | 1.865 | 1.865 |
| OTA1 input common mode at the first decision (mV) | 293.0 | 306.8 |

Both runs used the first comparator. A 1 TOhm shunt leaks 0.3 pA at 0.3 V, about 1 uV on a virtual ground over the whole run, so the 14 mV difference in the input common mode comes from the floating nodes' charge at the operating point, which depends on how the solver reached it, not from the shunt's current.

### Failure: ss_cold mismatch sample stopped

One of the five mismatch samples at ss_cold stopped at 914 ns with 'timestep too small' at node inp. CI runs the mismatch samples at tt only, where all five finished, so this stands as a note and not a row. If it appears at tt, `method=gear` in the loop deck is the next step, at a higher CPU cost.

## Start-up

The supply ramps from 0 to its corner value in 1 us with the clock running and reset held, and ibias ramps with it. Each cycle after the ramp both integrators' output common modes and three bias currents (OTA1's tail, OTA2's tail and the bias generator's reference) are sampled 1 ns before the rising clk edge, and the figure is the time from the end of the ramp to the last sample out of tolerance (20 mV, 2 %).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Settling after the ramp (us) | at most 2 | 0.28 | 3.84 | 1.69 | 0.12 |
| CPU time on one thread (s) | | 248 | 282 | 232 | 291 |

Runs: `signoff sim signoff/elkwave.toml startup --corner CORNER`, schematic, and for the settling at ss_cold the CI run below. The ss_cold CPU time is from a run with the first comparator and an ibias source that did not ramp, which settled in 1.72 us. The bench's `minutes` is 10.

### Failure: OTA1's tail current moves with the signal at ss_hot

At ss_hot the row misses. OTA2's tail creeps by 2 to 4 % for about 60 cycles after reset, and after that OTA1's tail dips 2.5 % below its final value at irregular intervals of 4 to 12 cycles, until the end of the run, as a quantity that follows the signal would. The most likely cause is OTA1's input common mode, which moves with the charge that each cycle brings, with a tail that has little headroom at ss_hot. This is the same cause as the input common-mode finding of the review, and the fix belongs to the OTA1 redesign (a vcmi replica and more tail headroom). The row stands in the pending list with 3.84 us.

### Failure: ibias above the rail during the ramp

The first startup deck fed ibias from a 10 uA ideal source while the supply was still at 0 V, so the operating point put ibias at 5.5 V. The source now ramps with the supply, as an off-chip reference on the same supply would.

## CI run

`bash .ci/run` on a clean clone with an empty HOME and 8 cores took 18 minutes of wall time (114 minutes of CPU) and ended in SIGNOFF OPEN. Its loop, start-up, comparator, clock and settling figures equal the single-corner runs above, except start-up at ss_cold (1.69 us). The noise deck printed 279 uV at tt, 148 uV at ss_hot and ss_cold and 524 uV at ff_cold, all at 85 C. The flicker contributor sets each of them (272, 138 and 520 uV), and it is the contributor that the deck refers wrongly (review finding R16). The planted comparator fault was caught.
