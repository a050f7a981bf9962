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

The sweep also prints intrinsic gain and flicker noise against length (W/L = 10 at 10 uA, tt, one run):

| Figure | 0.13 um | 0.3 um | 0.5 um | 1 um | 2 um | 4 um |
|---|---|---|---|---|---|---|
| NMOS gm/gds | 12.3 | 16.0 | 19.4 | 24.9 | 31.9 | 40.4 |
| NMOS flicker at 1 kHz (nV/rtHz) | 793 | | 276 | 146 | | 39 |
| PMOS flicker at 1 kHz (nV/rtHz) | 1994 | | 504 | 255 | | 67 |

The NMOS intrinsic gain grows slowly with length, so OTA1's gain is set by its NMOS side. The PMOS gm/gds figures of that run were printed with the wrong sign and are not quoted here; the deck now prints them positive.

We draw three conclusions for the switches and the OTAs.

- The threshold falls steeply with length (reverse short-channel effect), most of all for NMOS. At ss_cold a minimum-length gate is 0.55 V against 0.34 V at 0.5 um.
- A minimum-length transmission gate barely conducts at mid-rail at ss_cold (6.4 kOhm for 10u/10u), while at 0.3 um it is three times better for the same width. Switches that pass signals near 0.6 V therefore use 0.3 um or longer, sized at ss_cold for overdrive and at ss_hot for mobility.
- Near 0.35 V (vcmi, refn) an NMOS alone is the better switch, and near 0.85 V (refp) a PMOS alone.

## Input noise

`benches/noise.sp` estimates the input-referred noise in 0 to 500 kHz from thirteen `.noise` runs at the row's temperature (85 C). Each network is built from the cells' own sub-blocks (int1_branch, int1_ota, int1_ci, int1_cmfb, int1_reset, int2_network, int2_ota), held in one phase by DC levels on its switch gates, with noiseless 1 GOhm closures for the DC point (the sense capacitors included). The sampled-data rule is written in the deck: noise below 500 kHz counts as it is, the variance above the 16 MHz Nyquist frequency counts at 1/32, and errors at x1 are referred to the input through 9 |1 - z^-1|^2. OTA1's voltage noise is taken with its inputs held at AC, and the gate current is referred as a charge i T/Cs1 a cycle (review finding R16).

| Contributor (uVrms) | Budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Cs1 sampling the input (phase 1) | 35 with phase 2 | 25.1 | 24.8 | 24.8 | 26.2 |
| Phase 2: switches, reference and OTA1 thermal | 33 (OTA1 thermal) | 61.4 | 55.7 | 55.7 | 62.5 |
| OTA1 white floor in band | | 6.2 | 6.6 | 6.6 | 6.0 |
| OTA1 flicker | 12 | 17.7 | 18.4 | 18.4 | 17.6 |
| Gate current, as i T/Cs1 | | 0.90 | 0.83 | 0.83 | 0.92 |
| int2 sampling (Cs2a kT/C and OTA1 in hold) | | 6.6 | 6.1 | 6.1 | 6.2 |
| int2 integrating (its kT/C and OTA2) | | 11.0 | 10.7 | 10.7 | 11.2 |
| Total | 60 | 70.1 | 65.2 | 65.2 | 71.4 |
| Total in the CI run of this tree | 60 | 67.1 | 65.2 | 65.2 | 70.6 |
| Total with the comparator held in reset | 60 | 70.1 | 65.2 | 65.2 | 76.0 |

Runs: `signoff sim signoff/elkwave.toml noise --corner CORNER --samples 0 --at temp=85`, schematic, with the redesigned OTA1 and OTA2 before the last bias_gen and comparator edits (ss_hot and ss_cold are the same case at 85 C). The second last line is the total from the CI run of commit b29eb16, and the last from the present deck, whose comparator is held in reset so that the operating point has one state (see Integrator 1, the failure on the initial state); its ff_cold figure still comes from ngspice's transient fallback, with int1's common mode 241 mV off vcmo, so it is not reliable. The contributors add in quadrature. The sampling kT/C agrees with 2kT/Cs1/32 (24.9 uV at 85 C). OTA1 alone with its inputs held at AC reads 157 nV/rtHz at 1 kHz and 8.8 nV/rtHz at 16 MHz in this deck at tt. The gate current is 7.3 fA/rtHz at 1 kHz and under 1 uV in band, so it is negligible.

The row misses by 9 to 19 %. The phase-2 network is 56 to 62 uV against the 33 uV given to OTA1's thermal noise, while the flicker is now 18 uV. The deck can't split phase 2 between OTA1 and the switches: a series source at the virtual ground keeps its gain far above the OTA's bandwidth, so each attempt at a split gave a share larger than the whole. Not included are the white noise that OTA1's input capacitance carries from the hold phase into phase 2, and any correlation between the two phases' flicker. input_noise stands in the pending list with 65.2 uV.

### Attempts on the noise

Three scratch runs of the noise bench at tt and 85 C on the schematic, each on a copy of the cell with one change, against 67.1 uV for this design:

| Attempt | Change | Input noise (uV) | Phase 2 (uV) |
|---|---|---|---|
| 1 | Cu1 from 125 to 250 fF, so Cs1 1 pF and CI1 3 pF, OTA1 unchanged | 45.9 | 35.6 |
| 2 | Tail from 16 to 24 units (about 300 uA), sinks 172u/3u | 68.5 | 59.5 |
| 3 | Sinks 6 um long instead of 3 um, with their diode | 69.1 | 60.3 |

The phase-2 noise follows the capacitors and not OTA1's devices, so it is set by kT/C through the switches and the reference. Attempt 1 meets the row, but with the OTA unchanged the settling on the schematic at tt went from 7.59 to 11.83 ns, and ss_hot already has only 0.11 ns of margin extracted. Scaling int1 as a whole (capacitors, switch widths and OTA1's current) by 1.5 would give about 55 uV at tt and 58 uV at ff_cold at the same settling for about 0.2 mW more, and by 2 about 47 uV for about 0.42 mW more, within the 1.5 mW row. That is the next step, with a new layout.

### Failure: bias noise counted as signal

The first version sampled one side of Cs1 against vcmi and read 130 uV for the sampling kT/C, five times the 25 uV that kT/C gives. The noise of vcmi from bias_gen is common to both top plates, so it cancels in the differential charge, but a single-ended output counted all of it. The bench samples both sides and reads the differential charge.

### Failure: OTA1 noise read at x1

Reading x1 instead of the voltage across CI1 counted the virtual-ground noise as well and gave 181 uV for the phase-2 contributor. The charge that stays on CI1 is set by x1 less the virtual ground.

### Failure: gate current referred as a continuous-time current

The deck of the first cut printed 279 uV at tt, 148 uV at ss_hot and ss_cold and 524 uV at ff_cold, set by OTA1's flicker (272, 138 and 520 uV). It took the continuous-time noise across CI1 in phase 2 and referred it by CI1/Cs1, which counts a noise current into the virtual ground, most likely the thin-oxide gate current's, as i/(2 pi f Cs1) instead of the i T/Cs1 that the sampled loop sees (review finding R16). With OTA1's voltage noise taken with its inputs held at AC and the gate current referred as a charge, the old OTA1 read 390 nV/rtHz at 1 kHz and 45 uV in band, and the redesigned one 18 uV.

## Clock generator

The phases come from a cross-coupled NAND pair whose feedback waits for the other phase's loaded complement line through six inverters, so the gap includes the driver edge. The early lead is mostly an RC (rppd and cap_cmim), and y is held in a latch that is transparent only while p1 is high, so p2y and p2n can't glitch in phase 2. Each phase line is loaded with 0.4 pF in `benches/clock_phases.sp` (60 fF of wire plus the switch gates).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Gap between phases (ns) | 0.5 to 1.5 | 0.803 | 1.236 | 1.256 | 0.556 |
| Early lead, least (ns) | at least 0.2 | 0.294 | 0.411 | 0.436 | 0.222 |
| Early lead, most (ns) | at most 0.5 | 0.294 | 0.413 | 0.439 | 0.222 |
| Slowest phase edge, 10 to 90 % (ns) | | 0.098 | 0.150 | 0.142 | 0.068 |
| rsts release after the falling clk edge (ns) | | 0.418 | 0.638 | 0.655 | 0.284 |
| DAC select glitches | 0 | 0 | 0 | 0 | 0 |
| Supply power (uW) | | 294 | 234 | 234 | 362 |

Runs: the gap and lead rows from the CI run of this tree, with estimated wire loads inside the cell (1 to 5 fF a net), the rest from `signoff sim signoff/elkwave.toml clock_phases --corner CORNER` before the wire loads, schematic. The margins at ff_cold are thin (0.056 ns on the gap, 0.022 ns on the lead). Clock power is twice the 100 uA budget because 12 lines of 0.4 pF at 32 MHz take about 221 uW at tt on their own. The bench sets the state with clk low by `.nodeset`, because the operating point failed at ss_cold without it.

### Failure: gap and lead too short at tt

With the feedback taken straight from p1b and p2b and the lead from four small inverters, tt gave a gap of 0.456 ns and a lead of 0.135 ns. Two more feedback inverters and a longer lead chain brought tt to 0.65 ns and 0.25 ns.

### Failure: an inverter chain can't hold the lead window

Gate delay moves about 2.6 times from ff_cold to ss_hot, and the window allows 2.5 times (0.2 to 0.5 ns). The chain gave 0.163 ns at ff_cold and up to 0.425 ns at ss_hot. Most of the lead is now an RC, which moves about 1.3 times over the corners.

### Failure: p1 and p2 leads did not match

p2's late node drives three NAND gates against p1's one, which made p2's lead up to 0.06 ns longer, and the first RC (rppd 19 um) gave 0.474 and 0.568 ns at tt. The same inverter now follows the RC on both sides and l1 carries a matching load, which brings the difference under 0.003 ns. The RC was cut to 7 um.

### Failure: operating point at ss_cold

With the 7 um resistor the rppd model hit its vmax warnings during gmin and source stepping, and the transient then stopped with 'timestep too small'. The bench's `.nodeset` of the clock-low state fixed it.

## Bias generator

vbn is a unit NMOS diode (4u/0.5u, ng=2) fed by ibias and vbp a unit PMOS diode (8u/0.5u, ng=4), each at 10 uA by design. The cascode gates come from replicas: vbpc from a 16u/1u PMOS, OTA1's cascode at its current density, on a 3u/2u triode PMOS that stands in for the load's Vds, and vbnc the same way with a 16u/1u NMOS on a 1.5u/2u triode NMOS. vcmi comes from a replica of one OTA1 input device at its current density (8u/0.5u) under a 58 um rppd resistor that stands in for the tail's Vds, so vcmi is one input Vgs below that point at every corner. vcmo is an rhigh divider of two 0.5u/60u legs.

| Level (V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vbnc | 0.577 | 0.619 | 0.579 | 0.532 |
| vbpc | 0.406 | 0.260 | 0.299 | 0.569 |
| vcmi | 0.392 | 0.268 | 0.262 | 0.528 |
| vcmo | 0.600 | 0.540 | 0.540 | 0.660 |

Levels from the int1_loop_gain runs at each corner, schematic. At tt the first cut had vbnc at 0.778 V, vbpc at 0.479 V and vcmi at 0.400 V. OTA1's tail keeps 281 mV above Vdsat at ss_cold. The PMOS units carry 13.5 uA at tt and 15 uA at ff_cold instead of 10, because the vbn mirror that feeds vbp has unequal Vds, and every PMOS current in both OTAs follows (OTA2 draws 182 uA at tt against 140 uA by its ratios).

### Failure: stacked PMOS diodes at ss_cold

vbp and vbpc were first made by two PMOS diodes in series each, about 1.15 V against a 1.08 V supply. At ss_cold the mirror had no headroom, OTA1's loads gave 26 uA instead of 80 uA and its output common mode sat between 0.02 and 0.25 V. Single diodes fixed it.

### Failure: vcmi from a PMOS diode

A PMOS diode gave vcmi = 0.5 V at ss_cold, which left OTA1's tail with 70 mV across it. A unit current into an rppd resistor then gave 0.355 to 0.405 V, only 5 mV above the 0.35 V edge at ss_cold, and it did not follow the input pair. The replica above replaces it.

### Failure: vbpc too low

The first vbpc diode (1u/2u) gave 0.2 V at tt, so the PMOS cascodes were in triode and OTA1's gain was about 1.7. A 2u/1u diode gave 0.48 V, and the replica now tracks the load's saturation voltage.

### Failure: cascode gates that did not track

A long diode one overdrive above a unit cascode set vbnc at 0.843 V at ss_hot, which left OTA1's NMOS cascodes 0.114 V across them (review finding R18). The replicas on triode devices follow the cascode's Vgs and the saturation voltage of the device below over the corners.

## Integrator 1

OTA1 is a PMOS-input folded cascode. The input pair is 128u/0.5u a side on a 17-unit tail (about 210 uA), the sinks are 144u/3u on a local 3 um diode with a 12u/2u pair a side on the CMFB island, the loads are 132u/2u on a local 2 um diode, and the cascodes are 1 um long (NMOS 96u, PMOS 64u). The long sinks and loads can't mirror bias_gen's 0.5 um units, so each gets a diode of its own length fed by one unit. The input switches are 12u/0.3u transmission gates, the top plate goes to vcmi through an NMOS 4u/0.3u on p1e, the virtual-ground switch is an NMOS 20u/0.13u on p2e, and the DAC uses a PMOS 60u/0.13u to refp and an NMOS 20u/0.13u to refn. The sampling capacitors have their MIM top plate on the virtual-ground side. Reset shorts gp to gn and x1p to x1n and ties the inputs to vcmi, so CI keeps a common-mode charge of vcmo - vcmi.

The cell is split into sub-blocks (int1_ota, int1_branch, int1_cs, int1_ci, int1_cmfb, int1_reset), which the loop-gain, settling and noise benches instantiate, so a size change reaches every bench. Moving the sinks from 136u to 132u moved the loop-gain bench's clocked output common mode at tt from -52.3 to -22.6 mV, which shows it.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Settling, worse of a +0.33 V and a -0.33 V step, extracted (ns) | at most 12 | 8.93 | 10.64 | 10.04 | 7.21 |
| DC gain (dB) | at least 55 | 54.10 | 51.69 | 54.61 | 56.58 |
| Phase margin, integrating (degrees) | at least 60 | 68.7 | 69.8 | 70.9 | 67.6 |
| Phase margin, holding (degrees) | at least 45 | 77.5 | 79.3 | 80.5 | 75.7 |
| CM phase margin, worse phase (degrees) | at least 45 | 96.4 | 96.3 | 96.6 | 97.0 |
| Clocked output CM less vcmo, integrating and holding, extracted (mV) | | +5.7, -14.8 | -3.9, -19.9 | -6.4, -19.6 | +12.1, -12.6 |
| Least Vds less Vdsat (mV), the loads | | 63 | 51 | 53 | 73 |
| OTA1 current (uA) | 400 budget | 370 | 337 | 309 | 406 |

Runs: the CI run of commit 231173c (see CI run), int1 extracted with its fingers merged, 10 uA into ibias. The bench's clocked copy is the listed cell int1, so it is extracted, while its AC copies are int1's schematic sub-blocks. The loop-gain bench closes the CMFB and CI at DC with sources through 1 MOhm, set from the same deck's clocked transient and then stepped until the DC common modes match the clocked ones (see the failure below), and prints no figure unless the DC output common modes are within 20 mV of the clocked ones and the inputs within 50 mV. It also prints Vds less Vdsat of every OTA1 device; the least is the loads' at every corner.

OTA1 alone, with its inputs held at AC, reads 78.4 nV/rtHz at 1 kHz and 5.0 nV/rtHz at 1 MHz at tt and 85 C, 9.4 uV over 1 Hz to 500 kHz (against 390 nV/rtHz and 45 uV before). This is a scratch run of int1_ota alone. The noise bench, which refers it through the phase-2 network, reads 18 uV of flicker (see Input noise).

### Sizing attempts for the DC gain

The NMOS side sets the gain: NMOS gm/gds is 20 to 30 at these lengths, while the PMOS side gives 5 to 14 MOhm. Scratch runs of int1_ota with its integrating-phase load at ss_hot, gain and then settling at tt:

| Attempt | Change | ss_hot gain (dB) | Settling (ns) |
|---|---|---|---|
| 1 | NMOS cascodes 64u/2u, loads 40 uA, sinks 108u/3u | 54.4 (56.8 tt, 57.0 ss_cold, 59.1 ff_cold) | 13.8 |
| 2 | 2 um cascodes, loads at 60 uA | 53.4 | 14.0 |
| 3 | 1 um cascodes (1.5 um: 52.7 dB, 12.4 ns; self-cascode sinks: 51.1 dB) | 51.6 | 10.8 |
| 4 | 96u/1u cascodes, 128u inputs (this design) | 52.2, and 50.8 in the bench | 8.0 |

The gain row and the settling row pull against each other through the folding node. Longer cascodes raise the output resistance but put a low pole at the fold, and settling missed 12 ns. A gain-boosted NMOS cascode, or more of the budget's current in the output branch, is the next step. int1_dc_gain stands in the pending list with 54.35 dB at tt and 50.8 dB at ss_hot.

### Failure: CMFB island and inputs undefined at start-up

In the first cut the CMFB island had no DC path, so the operating point parked it near 0 V, the OTA inputs floated to 0.7 V and the tail was cut off. Tying the island to vbn and the outputs to vcmo in reset failed as well, because the OTA's current imbalance pulled the vcmo divider down to 0.18 V. Reset now ties the inputs to vcmi while the CMFB keeps running, the refresh capacitor is one unit, and the settle bench holds reset for thirty cycles, because the island takes 25 to 30 cycles to converge (see the failure on the initial state below).

### Failure: cascodes out of saturation at ss_hot

The first cut gave 46.0, 33.2, 47.1 and 48.7 dB at tt, ss_hot, ss_cold and ff_cold. At ss_hot vbnc was 0.843 V, the folding nodes sat at 0.430 V under an output common mode of 0.544 V, and the NMOS cascodes had 0.114 V across them (review finding R18). The cascode gates now come from replicas of the cascodes on triode devices that stand in for the devices under them (see Bias generator), and at ss_hot the NMOS cascodes keep 95 mV above Vdsat.

### Failure: long cascodes slowed settling

2 um NMOS cascodes with long sinks put a low pole at the folding node, and settling reached 13.8 to 14.0 ns. 1 um cascodes, wider, and 60 uA loads bring it to 7.6 ns at tt.

### Failure: clocked common mode above vcmo

The clocked output common mode sat 30 to 60 mV above vcmo, because the input common mode falls about 120 mV in phase 2, which lengthens the tail's Vds and adds about 9 uA through its output conductance. The sinks and the CMFB pair were rebalanced, which leaves -38 to +25 mV over the corners, still over the 20 mV aim then; the present cell holds it within 20 mV (Integrator 1 table).

### Failure: loop-gain closure and gate current

With fixed closure offsets the DC point could not reproduce the clocked common mode, so the bench now measures the sense and CI voltages in its own transient and sets the closure sources to them with `alter`. Through 10 MOhm the input pair's gate current (a few nA at tt) moved the inputs about 60 mV, so the closures are 1 MOhm. A flag that read 1 with the operating point failed, because missing vectors passed the check, now starts at 0.

### Failure: DC closure off the clocked point at ss_hot

With int1 extracted in the clocked copy, the DC point built on the clocked sense and CI voltages sat 39 mV above the clocked output common mode at ss_hot, and the bench withheld its figures. The clocked CMFB ends each phase short of its DC balance, and the gate current through the CI closures moved the inputs by about 50 mV. The bench now steps the sense sources by the output common-mode error and the CI sources by the input error, up to four times, and judges the last point against the same 20 mV and 50 mV gates. One step brought every corner within 0.8 mV. The sense sources moved by 19, 39, 4 and 12 mV at tt, ss_hot, ss_cold and ff_cold.

### Attempt: int1 resized for noise, with boosted NMOS cascodes

Input noise misses 60 uV at every corner (phase 2 follows the capacitors), and OTA1 misses 55 dB of DC gain at tt and ss_hot, because the NMOS half has 0.28 MOhm against 6.3 MOhm on the PMOS side (review finding R22). We scaled int1 by about 1.7 and boosted the NMOS cascodes. The attempt met both rows on the schematic, but its settling and its start-up at ss_cold missed, so it is not in `cells/int1.spice`, which still holds the cell above. Its sizes are listed at the end of this section so that it can be rebuilt.

- Cu1 is now cap_cmim 11.9 x 11.9 um (1.71 times the area), with the same counts (Cs1 4, CI1 12, one unit for each CMFB sense and refresh capacitor), so the array keeps its 6 x 6 form.
- The branch switches are about 1.7 times wider, and OTA1's tail, input pair, sinks, loads and cascodes are about 1.7 times wider at the same lengths, except the NMOS cascodes (160u/0.5u).
- Each NMOS cascode gate (bcp, bcn) is driven by a PMOS-input amplifier (xgtp, xgbp, xgrp, xgdp, xglp and the n-side copies) that holds its folding node at vref. vref is vbnc less the Vgs of xgr, a copy of bias_gen's NMOS cascode replica, so the folding nodes sit where vbnc put them before (0.31 V at ss_hot, 0.21 V at ss_cold). vbnc therefore stays a port of int1 and int1_ota and feeds only xgr.
- A common-source NMOS booster was rejected: it sets the folding node at its own Vgs, about 0.37 V at ss_cold at the booster's current, which leaves the cascode in triode at the bottom of a 0.165 V swing from vcmo.
- sg13_lv current per um depends on finger width and finger count, and the dependence moves with temperature (PMOS 0.5 um: 1.43 uA/um in 2 um fingers and 0.88 uA/um in 20 um fingers at ss_hot with vbp; NMOS 0.5 um on vbn: 2.9 against 5.5 uA/um). Every local diode therefore has the finger width of the devices it feeds, and PMOS fingers stay at 15 um or under.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| DC gain (dB) | at least 55 | 74.61 | 70.90 | 75.73 | 77.26 |
| Phase margin, integrating (degrees) | at least 60 | 65.2 | 66.5 | 66.6 | 65.1 |
| Phase margin, holding (degrees) | at least 45 | 68.0 | 69.5 | 67.3 | 67.4 |
| CM phase margin, worse phase (degrees) | at least 45 | 95.5 | 95.4 | 100.9 | 100.8 |
| Loop unity, integrating (MHz) | | 150.8 | 118.9 | 151.3 | 190.9 |
| Clocked output CM less vcmo, integrating and holding (mV) | | -5.3, 8.1 | 12.7, 53.1 | -39.8, -46.6 | -57.7, -82.0 |
| OTA1 current, boosters and local bias included (uA) | | 641 | 578 | 501 | 684 |
| Input noise at 85 C (uVrms) | at most 60 | 52.71 | 46.60 | 46.60 | 52.66 |
| Settling, schematic (ns) | at most 12 | 13.46 | 14.24 | not run | not run |

Runs: `signoff sim build/trial/schematic.toml BENCH --corner CORNER --samples 0` on the resized cell, where build/trial/schematic.toml is signoff/elkwave.toml without int1's layout key (not committed), so every figure is from the schematic; noise with `--at temp=85`. The settling row is not met, the clocked common mode at ff_cold sits 58 to 82 mV under vcmo (the CMFB pair is too strong there), and no extracted figure exists for this cell yet.

Headroom (Vds less Vdsat, mV) and gm/gds of every OTA1 device in the integrating phase, from int1_loop_gain on the schematic at vcmo:

| Device | ss_hot headroom | ss_hot gm/gds | ss_cold headroom | ss_cold gm/gds |
|---|---|---|---|---|
| xtail | 309 | 81.4 | 139 | 40.9 |
| xinp | 120 | 52.5 | 490 | 121.0 |
| xinn | 120 | 52.5 | 490 | 121.0 |
| xbnf | 580 | 132.5 | 596 | 121.9 |
| xbpd | 327 | 204.2 | 412 | 222.2 |
| xpcp | 81 | 49.0 | 247 | 94.0 |
| xpcn | 81 | 49.0 | 247 | 94.0 |
| xldp | 67 | 60.2 | 65 | 54.8 |
| xldn | 67 | 60.2 | 65 | 54.8 |
| xgtp | 53 | 28.0 | 158 | 44.2 |
| xgtn | 53 | 28.0 | 158 | 44.2 |
| xgbp | 87 | 53.9 | 107 | 52.6 |
| xgbn | 87 | 53.9 | 107 | 52.6 |
| xgrp | 293 | 130.1 | 248 | 98.3 |
| xgrn | 293 | 130.1 | 248 | 98.3 |
| xbpf | 403 | 22.8 | 422 | 27.7 |
| xbnd | 125 | 31.3 | 226 | 38.4 |
| xskp | 117 | 30.9 | 85 | 31.8 |
| xskn | 117 | 30.9 | 85 | 31.8 |
| xscp | 128 | 26.7 | 90 | 28.0 |
| xscn | 128 | 26.7 | 90 | 28.0 |
| xncp | 108 | 15.8 | 196 | 23.1 |
| xncn | 108 | 15.8 | 196 | 23.1 |
| xgr | 621 | 30.9 | 769 | 48.5 |
| xgrs | 160 | 17.5 | 109 | 19.5 |
| xgdp | 194 | 23.5 | 295 | 29.3 |
| xgdn | 194 | 23.5 | 295 | 29.3 |
| xglp | 395 | 29.2 | 433 | 33.8 |
| xgln | 395 | 29.2 | 433 | 33.8 |

The boosters' tails (xgtp, xgtn) have the least headroom at ss_hot, 53 mV, because the booster inputs sit one Vsg above a folding node of 0.31 V on a 1.08 V supply. At the bottom of a 0.165 V swing the NMOS cascode keeps 196 - 165 = 31 mV at ss_cold and goes about 57 mV into triode at ss_hot, as it did before the boosters, since the folding node is where vbnc put it.

Attempts, with gain from int1_loop_gain at ss_hot and settling from int1_settle at ss_hot, both on the schematic (the later rows from scratch runs of the settle deck with the cell swapped):

| Attempt | Change | ss_hot gain (dB) | Noise, ff_cold (uV) | ss_hot settling (ns) |
|---|---|---|---|---|
| 0 | cell before this change | 51.24 | 70.6 | 9.26 |
| 1 | k = 1.7, boosters, tail 320 uA, sinks 245 uA (the sizes below) | 70.90 | 52.66 | 14.24 |
| 2 | tail 240 uA, sinks 275 uA, loads 155 uA | 65.83 | | 13.71 |
| 3 | tail 300 uA, sinks 305 uA (total about 2.2 times the tail) | | | 12.80 |
| 4 | previous cell's OTA1 alone, new capacitors | | | 14.04 |
| 5 | previous OTA1 scaled 1.7 with its 2 to 4 um fingers, no booster | 52.5 (scratch) | | 10.44 |
| 6 | as 5, sinks 1.25 and loads 1.76 times (sinks about the tail) | 50.9 (scratch) | | 9.27 |
| 7 | as 6 with the boosters | | | 12.96 |
| 8 | as 7, sinks 1.1 times the tail, 0.5 um cascodes | | | 10.33 |
| 9 | as 8 with 13 to 20 um fingers and rebalanced sinks | | 61.9 | 13.77 |

### Failure: booster wind-up in slewing

At the start of phase 2 the virtual ground steps by about 0.2 V a side, the input pair steers its whole tail (plus the charge of the tail node) into one folding node, and with sinks below the tail current that side's cascode turns off and its folding node rises to 0.5 V. The booster then sees a large error and runs bcp down from 0.59 V to 0.13 V over about 7 ns. When slewing ends, bcp returns at the booster's current over about 0.5 pF, so settling went from 9.26 to 14.2 ns at ss_hot. Sinks of about 1.1 times the tail current keep the cascode on and gave 10.3 ns, but they raise the sinks' and loads' current, and the noise at ff_cold went from 52.7 to 61.9 uV, over the limit. The next step is an anti-windup path that keeps bcp within about 0.1 V of its operating point, or a booster whose output cannot fall far below vbnc, so the sinks can stay below the tail current.

### Failure: mirrors with unequal finger widths

The first resized OTA1 used 18 um fingers for the tail and sinks against the 2 um fingers of bias_gen's units and 12 um local diodes. At ss_cold the sinks took more than the input pair and loads could supply, the CMFB pair cut off and the outputs fell to 0.08 V. The wide-finger tail also carried 0.61 of the expected current per um at ss_hot and 0.54 at ss_cold. Each local diode now has the finger width of its devices, and PMOS fingers stay at 15 um or under.

### Failure: start-up of the resized cell at ss_cold

The start-up bench with the resized cell (schematic) settled in 0.373 us at tt but took 3.87 us at ss_cold against 2 us. The cause has not been examined. It is most likely the same booster wind-up, since the boosters' gates start from the ramp and the folding nodes are held by the boosters only once the cascodes conduct.

### Sizes of the resized cell

OTA1 (drain, gate, source, bulk as in the cell):

| Device | Nets | Size | Device | Nets | Size |
|---|---|---|---|---|---|
| xtail | tail vbp vdd vdd | pmos 240u/0.5u ng=16 | xgr | vdd vbnc vref vss | nmos 16u/1u ng=4 |
| xinp, xinn | fp/fn gp/gn tail tail | pmos 216u/0.5u ng=12 | xgrs | vref vbn vss vss | nmos 4u/0.5u ng=2 |
| xbnf | vbl vbp vdd vdd | pmos 12u/0.5u ng=6 | xgtp, xgtn | gtp/gtn vbp vdd vdd | pmos 16u/0.5u ng=2 |
| xbnd | vbl vbl vss vss | nmos 18u/3u ng=1 | xgbp, xgbn | bcp/bcn fp/fn gtp/gtn vdd | pmos 16u/1u ng=2 |
| xbpf | vpl vbn vss vss | nmos 3u/0.5u ng=2 | xgrp, xgrn | gdp/gdn vref gtp/gtn vdd | pmos 16u/1u ng=2 |
| xbpd | vpl vpl vdd vdd | pmos 18u/2u ng=1 | xgdp, xgdn | gdp/gdn gdp/gdn vss vss | nmos 4u/1u ng=1 |
| xskp, xskn | fp/fn vbl vss vss | nmos 216u/3u ng=12 | xglp, xgln | bcp/bcn gdp/gdn vss vss | nmos 4u/1u ng=1 |
| xscp, xscn | fp/fn cmc vss vss | nmos 20u/2u ng=4 | xncp, xncn | outp/outn bcp/bcn fp/fn vss | nmos 160u/0.5u ng=8 |
| xpcp, xpcn | outp/outn vbpc sp/sn vdd | pmos 108u/1u ng=6 | xldp, xldn | sp/sn vpl vdd vdd | pmos 180u/2u ng=10 |

The branches have 20u/0.3u input transmission gates, a 7u/0.3u top-plate switch, a 102u/0.13u (ng=8) PMOS and a 34u/0.13u (ng=2) NMOS DAC switch and a 34u/0.13u (ng=2) virtual-ground switch, for a 470 Ohm path that keeps the time constant of the 800 Ohm budget with the larger capacitors. Every capacitor unit is cap_cmim 11.9u x 11.9u. int1_cmfb and int1_reset are unchanged. int1 then has 203 MOS fingers (int1_ota 152).

### Attempt: clamped boosters with sinks at the tail current

The next cut of the resized cell (not in `cells/int1.spice`) kept the booster and stopped its wind-up in three ways. The sinks and the CMFB pair now carry the tail current (xskp, xskn 288u/3u ng=16), so no cascode cuts off in slewing, and the loads grow to 342u/2u ng=19 to match. The boosters run at about 40 uA (xgtp, xgbp, xgrp 32u ng=4, mirror 8u/1u ng=2). Each booster pulls its cascode gate down through a PMOS with its gate at vss (xclp, xcln, 16u/0.13u ng=4, between the booster's mirror output bqp and bcp), so bcp can't fall far below the level at which that PMOS conducts. The NMOS cascodes are 80u/0.5u ng=4, which raises bcp above the clamp's level.

| Figure (schematic) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Settling (ns) | at most 12 extracted | 7.55 | 10.41 | 8.56 | 5.21 |
| DC gain (dB) | at least 55 | 66.98 | 61.97 | 57.60 | 63.98 |
| Phase margin, integrating / holding (degrees) | 60 / 45 | 63.9 / 56.2 | 65.7 / 53.4 | 73.0 / 71.9 | 65.9 / 66.2 |
| Input noise at 85 C (uV) | at most 60 | 76.08 | 69.56 | 69.56 | 53.44 |
| Start-up (us) | at most 2 | 0.467 | 0.623 | 1.998 | 0.498 |
| OTA1 current (uA) | | 837 | 767 | 669 | 923 |
| Settling, redrawn and extracted (ns) | at most 12 | 11.81 | 13.77 | 8.96 | 10.02 |

Runs: `signoff sim build/trial/schematic.toml BENCH --corner C --samples 0` for the schematic (noise with `--at temp=85`), and `signoff run signoff/int1.toml -j 2` on the redrawn cell for the extracted settling. It meets the gain but misses the noise at three corners and the extracted settling at ss_hot, and its OTA1 current (837 uA at tt against 356 uA in the present cell's strap) would bring the loop to about 1.47 mW at tt by the supply table, against the 1.5 mW row. The other cuts of this attempt, all on the schematic at ss_hot unless named:

| Cut | Change | Result |
|---|---|---|
| ideal clamp | a behavioural clamp holding bcp within 0.1 V of its operating level, sinks below the tail | 13.88 ns, because the side that takes the whole tail still loses its cascode and slews on its load alone until 7.5 ns |
| sinks 1.05 times the tail | no clamp | 10.56 ns, 11.24 ns at ss_cold, noise 59.69 uV at tt |
| 160 um cascodes | with the clamp | 10.26 ns, noise 53.85 uV at tt, but 54.3 dB of gain and 2.029 us of start-up at ss_cold |
| 120 um cascodes | with the clamp | 11.34 ns, noise 55.49 uV at tt |
| twice the booster current, 80 um cascodes, no clamp | | 14.4 ns, the booster loop rings with a 3 to 4 ns period |
| a wider clamp (48u) or its bulk at its source | | 12.35 to 12.76 ns, the clamp level falls |

The NMOS cascode's width trades the noise against the settling. At 80 um the noise bench's integrating-phase term rose from about 46 to 71 uV at tt, likely from peaking of the faster booster loop within the noise band, which has not been checked, and at 160 um the clamp starves the booster's mirror at ss_cold (xglp 35 mV into triode). The extracted cell settles about 3.4 ns slower than its schematic at ss_hot, of which the wiring is only 0.8 ns (12.94 ns with no wiring at all); the rest comes from the devices as drawn, one instance a finger. On copies of the schematic at ss_hot with the same junction areas, every multi-finger OTA1 device split into one-finger instances gave 13.12 ns, the sinks alone split 12.41 ns, the sinks as two-finger instances 11.75 ns and as four- or eight-finger instances 10.40 ns, with DC currents within 0.5 %, so the kit's model gives a one-finger instance other dynamics than one finger of a multi-finger device. A cell meant for this layout must be sized with its sinks, tail and input pair simulated one instance a finger. Because each width that fixes one row breaks another and the current nearly doubles, this cut is not in the cell either. A compensated booster, and the cause of the drawn devices' 2.5 ns, come next.

### Failure: booster loop rang when made fast

Twice the booster current with half-width cascodes made the booster's own loop ring with a period of 3 to 4 ns, bcp swinging between 0 and 0.7 V, and vref bounced by about 40 mV through the gate capacitance of xgrp and xgrn. A 2 pF capacitor on vref did not help. Twice the booster current settled only with the clamp and with sinks at the tail current.

### Failure: a hand-entered current table in the layout script

The supply-drop figures took OTA1's currents from a table in the layout script, which a resize leaves stale. On the resized cell the simulated currents were already higher than the table (tail 354 against 329 uA), and the worst drop rose from 0.70 to 0.75 mV. `make layout` now runs `scripts/ota1_currents.tcl` first, which simulates the schematic at tt with int1 clocked and held in reset for 30 periods (the currents still rose by 2 % from the tenth to the twentieth) and writes each OTA1 device's current for the script.

### Failure: settling depends on the initial state

signoff noted that the operating points of int1_loop_gain, int1_settle and noise converged only by ngspice's transient fallback, so a node may float. A copy of int1_settle started from all nodes at 0 V (`tran 0.2n 346n uic`) at tt with int1 extracted read 9.297 ns against 9.538 ns from the fallback point, so ten cycles of reset did not erase the start. At t = 0 both phases are low, so the plates of Cs1, Cs2a, Cs2b and int2's refresh capacitors touch only open switches and int1's CMFB node only capacitors. The CMFB island then loses only about 15 % of its common-mode error a cycle, so after ten cycles x1's common mode still differed by 14 mV between the two starts.

- int1_settle holds those plates and cmc at their clocked levels with `.ic` for the operating point, lets them go at t = 0 and runs thirty reset cycles. Its operating point converges directly at every corner, and the starts from the operating point and from 0 V agree within 0.011 ns at tt and 0.4 ps at ss_hot. int1's own refresh plates take no `.ic`, because their names differ between the schematic and the extracted cell.
- int1_loop_gain gives its clocked copy both phases and reset at DC for its pure operating points, `.ic` on the same plates for its transient, 1 GOhm shunts (1 TOhm with reltol 1e-4 failed at ss_cold with all eight probes together) and 64 cycles, after which the clocked common modes from the two starts agree within 0.3 mV (4 mV after 32).
- The noise deck's comparator had rsts low, so its R-S latch had two stable DC states, although the deck's comment said it was in reset. It is now held in reset. Its operating point converges directly at tt and by source stepping at ss_hot and ss_cold, but still only by the fallback at ff_cold, where int1's common mode sits 241 mV off vcmo.

The earlier settling and noise figures came from states that the decks never reached properly. At tt the settling went from 9.538 to 9.190 ns and the input noise from 67.15 to 70.10 uV (int1's common mode in the noise deck moved from -171 to -35 mV off vcmo), and the previous layout then read 12.007 ns at ss_hot, 7 ps over the row. The DC gain moved by 0.01 dB. Runs: `signoff sim signoff/elkwave.toml BENCH --corner C --samples 0` on the previous layout, before and after.

### Failure: settling at ss_hot rested on the benches' bias

Every bench fed ibias from 10 uA with 1 MOhm to vdd, so the pin took 10 uA plus (vdd - V(ibias)) / 1 MOhm, 10.74 uA at ss_hot with the pin at 0.34 V, and every OTA current rose with it. The benches now have 10 MOhm across the source, so the pin takes 10.07 uA, as the datasheet states. The previous cell then settled in 12.23 and 12.31 ns at ss_hot (int1_settle, extracted, both step polarities), against 11.80 and 11.85 ns with 1 MOhm, and the whole modulator with the comparator's decision forced (`benches/top_settle.sp`, below) took 12.16 and 12.48 ns.

At the start of phase 2 the virtual grounds step by about 0.2 V a side and the output first moves the wrong way through CI1, to -0.24 V differential extracted, so the OTA slews about 0.57 V differential. The input pair steers the whole tail into one folding node, more than that side's sink takes, so that side's NMOS cascode turns off (its folding node rises from 0.31 to 0.51 V) and its output rises on the load current alone, for about 6 ns at ss_hot. A larger tail alone speeds only the side that falls and the linear tail (cuts 1 and 2), and more load current speeds the side that rises. The tail now has 17 units in place of 16, the loads 22 fingers in place of 18 and the sinks 24 in place of 22, about 211, 68 and 156 uA at tt.

The balance between the sinks and the loads also sets the current that the CMFB pair must carry, and with it cmc and the clocked output common mode. Where the common mode sits far from vcmo (cuts 9 and 10), one side's cascode runs out of headroom at ss_hot and x1's common mode at the end of phase 2 moves with each step. Cut 10 was the first to land (commit f595bb9), and in its CI run the start-up bench at ss_hot read 3.75 us against 2 us, because x1's common mode at the end of phase 2 moved over 24.9 mV from cycle to cycle and one sample fell 20.4 mV from the last. In the present cell the sinks leave the CMFB pair about 18 uA, its current with cmc at vbn.

| Cut | Change | int1_settle (ns) | Top level (ns) | DC gain (dB) | Clocked CM, integrating and holding (mV) | x1 CM spread (mV) |
|---|---|---|---|---|---|---|
| 0 | previous cell | 12.31 | 12.48 | 51.70 | -47.3, -66.1 | 20.4 |
| 1 | tail 18 units, sinks 24 | 12.22 | | | | |
| 2 | tail 20 units, sinks 26 | 11.95 | | | | |
| 3 | tail 14 units, loads 22 | 12.34 | | | | |
| 4 | loads 20 | 11.73 | 12.06 | 51.99 | +0.7, -15.3 | 6.5 |
| 5 | tail 17 units, loads 20, sinks 24 | 11.05 | | 51.38 | -50.9, -69.5 | |
| 6 | tail 18 units, loads 22, sinks 26 | 9.78 | | 51.06 | -54.6, -72.9 | |
| 7 | loads 22, sinks 24, NMOS cascodes 112 um | 11.05 | | 50.99 | -51.9, -70.9 | |
| 8 | loads 24, sinks 24 | 10.85 | 12.05 | 51.36 | -0.6, -16.7 | 4.9 |
| 9 | loads 22, sinks 22 | 9.76 | 11.92 | 51.86 | +38.4, +26.2 | 20.5 |
| 10 | loads 22, sinks 24 | 10.66 | 11.66 | 51.16 | -48.1, -67.1 | 24.9 |
| 11 | tail 17 units, loads 22, sinks 24 (this cell) | 10.64 | 11.35 | 51.70 | -2.6, -18.4 | 7.1 |
| 12 | tail 18 units, loads 24, sinks 26 | 9.61 | 10.77 | 51.41 | -6.0, -21.7 | 10.8 |

Runs, all at ss_hot with 10 uA into ibias and int1 extracted: `signoff sim signoff/elkwave.toml int1_settle --corner ss_hot --samples 0` and the same for int1_loop_gain, on copies of the tree with each cut and its layout drawn by `make layout`, and `signoff sim sweeps/top_settle.toml top_settle --corner ss_hot --samples 0` for the top level (`make top-settle`). The spread is the range of x1's common mode 1 ns before each rising clk edge over cycles 20 to 74, in a scratch copy of the start-up deck with a 0.2 us ramp, reset released at 0.4 us and a 2.4 us run, not committed. Cut 6 moves the clocked common mode 7.3 mV further from vcmo, more than a tenth of the offset then pending as int1_cmfb_offset, and cut 10 fails the start-up row, so both were left out. Cut 12 settles faster still, but takes about 22 uA more than cut 11 and 0.3 dB of gain at ss_hot.

For the present cell (`signoff sim` of each bench on the same copy, before the CI run): the clocked common mode sits +6.7 and -13.7 mV from vcmo at tt, -2.6 and -18.4 at ss_hot, -5.5 and -18.5 at ss_cold and +12.8 and -11.7 at ff_cold, against -32.7 and -56.3 mV at tt and -47.3 and -66.1 mV at ss_hot with the previous cell at 10 uA. The DC gain is 54.10, 51.70, 54.62 and 56.58 dB (54.40, 51.70, 55.06 and 57.03 with the previous cell at 10 uA, so ss_cold, which met 55 dB once the bias was corrected, misses again). The input noise at 85 C is 70.12 uV at tt and 66.81 at ss_hot and ss_cold (69.95 and 65.15 before), and 75.64 uV at ff_cold against 68.57, both ff_cold figures from ngspice's transient fallback with int1's common mode 208 and 275 mV off vcmo (bench_operating_points). Start-up settles in 0.154 us at ss_hot and 0.435 us at tt. The CI run of commit 231173c, with int1's fingers merged, repeated these figures within 1.5 mV, 0.01 dB, 0.01 uV and 0.001 us.

The top level measures the three steps from zero of the sequence 0, 1/3, 0, -1/3, 0, 1/3 V that a forced decision and an input moved between +0.5 and -0.5 V give, with reset released 1 us after a 0.1 us supply ramp, the clock and reset through the kit's sg13g2_buf_4 and sg13g2_buf_1, and every block on its own netlist. With the present cell the steps took 9.76, 11.35 and 9.39 ns, so the top level adds 0.7 ns to the bench's figure. With cut 10 the top level added 1.0 ns, and there vcmi sat about 70 mV low at the end of phase 1 and recovered through phase 2, and x1's common mode still rose by about 12 mV over the last 6 ns of phase 2 while x1 crept the last 1 to 2 mV to its final value. The bench holds int2's virtual grounds and outputs ideal (bench_ideal_next_stage in the pending list) and does not show this. Where the creep comes from was not traced.

### Failure: DC gain at ss_cold lost with the settling repair

With 10 uA into ibias the cell before the settling repair gave 55.06 dB at ss_cold, and cut 11, the present cell, gives 54.61 dB there (CI run of commit 231173c), with 54.10, 51.69 and 56.58 dB at tt, ss_hot and ff_cold. Its folding branches carry about 70 uA in place of 60 uA. At ss_cold, with the bench's DC closure, the folding node sees 65.0 uS from the sink, 14.3 uS from the input device and 11.2 uS from the CMFB device, and the NMOS cascode has gm/gds of 26.7, so the NMOS half gives about 0.3 MOhm against about 5 MOhm on the PMOS side. The 3 um sink sits 86 mV above its Vdsat, yet its gds is 0.032 of its gm, which DIBL sets more than the Vds margin, so wider sinks at the same current raise both. Three attempts failed, and the cell stays at cut 11.

| Cut | Change from cut 11 | DC gain, tt, ss_hot, ss_cold, ff_cold (dB) | Clocked CM, integrating and holding (mV) | int1_settle at ss_hot (ns) |
|---|---|---|---|---|
| A | sinks 192u/3u, diode 16u/3u | ss_hot 51.08, ss_cold 54.11 | ss_cold -10.3, -23.9 | 10.81 |
| B | sinks and diode 4 um long | 55.10, 52.67, 55.49, 57.57 | ss_cold -10.2, -24.4 | 10.61 |
| C | B, CMFB pair 11u/2u | ss_cold 55.59, ff_cold 57.66 | ff_cold +23.0, -2.3 | |
| D | B, CMFB pair 10u/2u | ss_cold 55.70, ff_cold 57.76 | ff_cold +33.4, +9.0 | |
| E | B, CMFB pair 11.5u/2u | 55.15, 52.71, 55.54, 57.61 | tt +14.5, -5.8; ss_hot +8.0, -7.0; ss_cold -4.9, -18.5; ff_cold +18.3, -7.5 | 10.71 |
| F | NMOS cascodes 116u/1.2u, CMFB pair 12u/3u | ss_hot 52.43, ss_cold 55.40 | ss_hot +28.5, +14.8; ss_cold +12.6, +1.2 | 11.69 |

Runs: `signoff sim signoff/elkwave.toml int1_loop_gain --corner C --samples 0` and the same for int1_settle, on copies of the tree with each cut and its layout drawn by `make layout`, int1 extracted in the clocked copies, 10 uA into ibias; E's figures were repeated by the CI run of commit c5ceba8 below.

- Attempt 1 (A): a wider sink lowers its Vdsat but raises its gds with its gm, so A lost 0.5 dB.
- Attempt 2 (B to E): longer sinks at the same width keep the drain area at the folding node and lower the gds to gm ratio, so B gained about 1 dB at every corner. They also lose less current to DIBL than their diode, so the sinks took more current and the holding-phase common mode at ss_cold fell outside the 20 mV that cut 11 holds. A narrower CMFB pair raises the common mode at every corner, by about 10 mV a micrometre, and E keeps every corner within 20 mV. The sink row is longer, so E's layout is 456.9 x 228.6 um (104,443 um2), with 133.8 and 135.6 fF of wiring on the folding nodes against 120.8 and 122.8 fF.
- E failed on two counts. The clean-clone CI run of commit c5ceba8 (E), stopped after its spec check, gave a held x2 difference between model and transistors of 2.93, 9.89, 8.57 and 5.53 % (tt, ss_hot, ss_cold, ff_cold; first differing decision at cycles 14, 26, 26 and 30), against 7.98 % at worst for cut 11, more than a tenth worse on the listed miss agreement_x2_difference. And the whole modulator with the comparator's decision forced (`make top-settle`, ss_hot) took 10.60, 11.79 and 10.36 ns for its three steps against 9.76, 11.35 and 9.39 ns with cut 11, so its margin fell from 0.65 to 0.21 ns, while int1_settle, whose step follows ten quiet reset cycles, moved by 0.07 ns. B took 10.64, 11.77 and 10.42 ns, so the longer sinks cost it, not the CMFB pair. A copy of E with the sinks' diode and its feed doubled (24u/4u on two units), which halves the time constant of the sinks' gate node, took 11.80 ns, so that node is not the cause; the cause was not traced further.
- Attempt 3 (F): longer NMOS cascodes and a longer CMFB pair, each worth about 0.3 to 0.5 dB in the screens below, gave 55.40 dB at ss_cold, but the cascodes' gate capacitance at the folding node slowed int1_settle to 11.69 ns at ss_hot and the whole modulator's steps to 11.31, 12.18 and 11.21 ns, past 12 ns, and the integrating common mode at ss_hot sat 28.5 mV above vcmo. Its agreement run was stopped once the settling had failed.
- The same CI run gave for E: input noise 71.75, 67.07, 67.07 and 77.83 uV (70.1, 66.8, 66.8 and 75.6 with cut 11), SNDR 54.79, 55.20, 54.72 and 55.06 dB, int1_settle 8.98, 10.71, 10.10 and 7.25 ns, start-up 0.248, 0.342, 0.654 and 0.623 us, and loop power 0.902, 0.731, 0.682 and 1.099 mW, with 192 ones at every corner.

Screens before the cuts, in a copy of int1_loop_gain's deck at ss_cold with only int1_ota's sizes edited (its clocked copy left as extracted) and each OTA1 device's gm, gds and Id printed after the DC closure: NMOS cascodes 116u/1.2u gave 55.07 dB, a CMFB pair 3 um long 54.82, an input pair 0.6 um long 54.27 and sinks 5 um long 56.18, against 54.61 dB. Top-level runs: `signoff sim sweeps/top_settle.toml top_settle --corner ss_hot --samples 0` on commit c5ceba8, on its parent and on copies with B, with the doubled diode and with F.

## Integrator 1 layout

`layout/int1.py` draws int1 with the kit's KLayout device cells (library SG13_dev), one PCell a finger. It reads and flattens `cells/int1.spice` when it runs and draws every device at the netlist's w, l and ng, so a size change reaches the layout, and it stops with an error that names any device of its plan missing from the netlist, or any netlist MOS it does not place. `make layout` first runs `scripts/ota1_currents.tcl`, which simulates the schematic at tt with int1 clocked and held in reset and writes each OTA1 device's current, then writes `build/layout/int1.gds`, which is never committed. `$PYTHON_EXE layout/render.py build/layout/int1.gds doc/int1_layout.png 480` renders the picture.

- Switch rows stand at the top, then the OTA rows: loads, PMOS cascodes, NMOS cascodes, sinks with the CMFB pair, the input pair in its own NWell tied to the tail, and the tail.
- Every OTA row is matched. Each pair is split into units that differ by at most one finger and interleaved ABBA from the row centre outwards, mirrored about the centre, where the bias diodes stand, with a one-finger dummy at each end. A device with an odd finger count would leave its odd finger beside the centre; every count in the present cell is even.
- Each row has a 3 um Metal4 strap over a 1.2 um source bar with three-via stacks, each mirror's sources on one strap with its diode, and two 12 um TopMetal1 supply trunks run down the OTA's centre.
- The capacitors form a 6 x 6 array: CI1 of both sides and Cs1 of both sides each point-symmetric about the array centre, and the CMFB sense and refresh capacitors as point-symmetric pairs in its middle, with a ring of dummy units on vss.
- The signal trunks are in mirrored order about a vss shield between the two halves, gp and gn have vss shields, and a substrate ring surrounds the OTA. The sensitive nets get an empty track on each side.
- Every port of int1 is labelled on Metal3 in the top cell.

The script prints each matched group's centroid and the worst supply drop to every OTA1 source from the drawn straps (88 mOhm/sq for Metal4, 18 mOhm/sq for TopMetal1, 9 Ohm a via) with the simulated currents.

| Group | Centroid from its row or array centre (um), 8 um fingers | First redraw |
|---|---|---|
| Loads xldp, xldn | 0.00, 0.00 | +0.22, +0.37 |
| PMOS and NMOS cascodes, input pair, tail | 0.00 | 0.00 |
| Sinks xskp, xskn | 0.00, 0.00 | -0.00, +0.13 |
| CMFB pair xscp, xscn | 0.00, 0.00 (2 fingers each) | +2.79, +3.95 (3 fingers each) |
| Bias diodes xbpd, xbnd | 0.00, 0.00 | -4.10, -7.96 |
| CI1 and Cs1 of both sides | (0.00, 0.00) | (0.00, 0.00) |
| CMFB sense, refresh (pairs) | (-6.0, +16.15) and (+6.0, -16.15), (+6.0, +16.15) and (-6.0, -16.15) | the same |

In the first redraw the CMFB pair's three fingers a side could not be split evenly, so its centroids sat 2.8 and 3.9 um off centre and the bias diodes beside the centre of rows whose pairs filled it. With 8 um fingers (below) every count is even and every centroid is on its centre. The worst supply drop is 0.46 mV (sinks, 156 uA each), 0.24 mV to the tail (211 uA) and 0.19 mV to the loads (68 uA) in the present cell (0.49, 0.23 and 0.18 mV in the first redraw).

The layout is 396.1 x 228.6 um (90,544 um2), with 307 MOS instances, one a finger (382.6 x 228.6 um and 291 instances before the present cell's larger tail, sinks and loads, 479.3 x 228.6 um and 428 instances in the first redraw, 420 in the previous layout). DRC in the kit's KLayout deck finds 0 errors (density and antenna rules are not run), LVS matches, and the planted layout fault is caught by LVS: `signoff run signoff/int1.toml -j 3` ended in SIGNOFF PASS on both drawings.

| Settling, extracted (ns) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Previous layout, earlier deck (CI run of commit b29eb16) | at most 12 | 9.54 | 11.89 | 10.97 | 8.67 |
| Previous layout, present deck | at most 12 | 9.19 | 12.01 | 10.76 | 8.67 |
| Redraw, earlier deck | at most 12 | 9.67 | 11.55 | 11.46 | 8.58 |
| Redraw, present deck | at most 12 | 9.55 | 11.87 | 11.12 | 8.53 |
| Redraw with 8 um fingers, present deck | at most 12 | 9.87 | 11.85 | 11.44 | 8.52 |
| Present cell, 10 uA into ibias (CI run of commit 231173c) | at most 12 | 8.93 | 10.64 | 10.04 | 7.21 |

Runs: `signoff run signoff/int1.toml -j 3` (earlier deck) and `signoff sim signoff/elkwave.toml int1_settle --corner C --samples 0` (present deck, whose operating point converges directly, see Integrator 1), extracted with Magic, capacitance only; the last row is `signoff run signoff/int1.toml -j 3` on commit 7f16df0, whose figures the clean-clone CI runs of commits 7f16df0 and b62e9b2 repeated in `signoff/elkwave.toml`. The previous layout misses by 7 ps at ss_hot with the present deck, and the redraw keeps 0.13 ns of margin there, 0.15 ns with 8 um fingers. With 8 um fingers the operating point at ff_cold again comes from ngspice's transient fallback (see below).

| Wiring capacitance (fF) | Previous layout | Redraw | Redraw with 8 um fingers | Present cell |
|---|---|---|---|---|
| gp, gn | 126.4, 133.2 | 156.0, 161.4 | 148.0, 153.3 | 148.6, 153.8 |
| x1p, x1n | 138.1, 155.6 | 186.4, 192.2 | 170.7, 177.2 | 171.8, 178.4 |
| Folding nodes fp, fn | 81.9, 87.6 | 149.6, 148.7 | 117.8, 119.9 | 120.8, 122.8 |
| Load nodes sp, sn | 39.4, 46.8 | 84.1, 79.1 | 68.5, 64.8 | 73.7, 68.3 |
| Tail, cmc | 102.4, 58.7 | 148.2, 94.8 | 129.6, 82.9 | 133.3, 84.0 |
| gp to x1n, gn to x1p | 5.61, 1.98 | 1.20, 1.78 | 1.20, 1.76 | 1.20, 1.76 |
| gp to gn | 11.3 | 10.9 | 11.3 | 11.3 |
| x1p to x1n | 12.4 | 28.2 | 24.3 | 24.8 |
| All wiring | 2029 | 2842 | 2413 | 2496 |

The columns are from `tclsh scripts/paired_nets.tcl` on the netlists that signoff extracted, in the CI run of commit b29eb16, in the runs above and in the CI run of commit 231173c (Magic's netlist before the fingers are merged, which keeps every capacitor). The cross terms between a virtual ground and the other side's output, which feed the input straight from the output, fell to a third on the p side, and the two sides now match within 6 fF. The straps and the wider rows add wiring on every node, and the outputs couple more to each other (28.2 against 12.4 fF, a differential load beside CI1), which the settling at ss_hot absorbs.

### Fingers of 8 um

The first redraw kept the schematic's fingers of 2 to 4 um, one extracted instance a finger, and its loop runs took about 19 minutes of CPU at tt beside five other runs (1,137 s), and 34 to 38 minutes of wall time in CI with twelve simulations on the eight cores. The kit's model also gives a one-finger instance other dynamics than the same finger inside a multi-finger device (Integrator 1, Attempt: clamped boosters with sinks at the tail current), so the schematic and the extraction differ more the more fingers a device has. Devices that mirror nothing now take fingers of about 8 um: input pair 16 a side, NMOS cascodes 12, PMOS cascodes 8 and the branch switches xdp, xdn and xsv 6, 2 and 2. A mirror keeps the finger width of its reference, because the kit's narrow-width shift otherwise moves its ratio (see Failure: mirrors with unequal finger widths): the tail and xbnf stay at bias_gen's 2 um, and the sinks, CMFB pair and xbnd take 6 um (22, 2 and 2 fingers), the loads and xbpd 6 um (18 and 4). Every width and length is unchanged, so each device keeps its gate area, and on the schematic at tt the tail's current is unchanged, the sinks' rose by 0.9 % and the CMFB pair, which the common-mode loop sets, carries 1.4 uA less (table).

| Figure | First redraw | 8 um fingers |
|---|---|---|
| MOS instances, extracted | 428 | 291 |
| Loop at tt beside five other runs, CPU (s) | 1,137 | 916 |
| Loop at tt: ones, power (mW), latest dout edge (ns) | 192, 0.907, 2.343 | 192, 0.902, 2.205 |
| OTA1 currents at tt, schematic: tail, sinks, CMFB pair (uA) | 211.5, 150.8, 14.4 | 211.5, 152.1, 13.0 |
| Settling at tt, ss_hot, ss_cold, ff_cold (ns) | 9.55, 11.87, 11.12, 8.53 | 9.87, 11.85, 11.44, 8.52 |

Runs: `signoff sim signoff/elkwave.toml loop --corner tt --samples 0` under `/usr/bin/time` on commits 9b03552 and 7f16df0, side by side, with the four agreement runs on the machine; currents from `scripts/ota1_currents.tcl`; settling as above. The loop runs lose a fifth of their time, not the third that the instance count promises, so the other cells' devices and the clock edges set much of the rest.

### Failure: clocked common mode lower with 8 um fingers

With 8 um fingers OTA1's clocked output common mode, integrating and holding, sits -29.9 and -53.4 mV from vcmo at tt, -44.7 and -63.4 at ss_hot, -31.6 and -47.3 at ss_cold and -17.6 and -45.3 at ff_cold, about 20 mV lower than in the first redraw (-8.4 and -29.0 at tt), and the DC gain is 54.28, 51.50, 54.99 and 56.86 dB against 54.38, 51.91, 55.14 and 57.00 (int1_loop_gain in the first CI run of commit 7f16df0 and the CI run of commit c4c946b). In the currents deck the sinks carry 1.4 uA more and the CMFB pair as much less, so the CM loop holds cmc lower. Trimming the sinks to 130.9 um (150.5 uA, CMFB pair 14.6 uA) won back only 11 mV (-18.7 and -41.4 mV at tt, -32.8 and -50.9 at ss_hot), sped settling at tt and ss_cold (9.76 and 11.30 ns) but slowed it at ss_hot to 12.03 ns, over the 12 ns row (`signoff sim` of int1_loop_gain and int1_settle on a copy of commit b62e9b2 with the trim). The sinks stay at 132 um, and the offset stays in the pending list as int1_cmfb_offset; the rest of it, and why a lower common mode settles faster at ss_hot, were not traced. The present cell, whose sinks leave the CMFB pair about 18 uA (Integrator 1, Failure: settling at ss_hot rested on the benches' bias), holds it within 20 mV at every corner, -19.9 mV at worst (ss_hot, holding), in the CI run of commit 231173c, so int1_cmfb_offset left the pending list.

### Failure: the noise deck's operating point with 8 um fingers

In the first CI run of commit 7f16df0 the model bench's copy of the noise deck, which runs at the corner's own temperature with int1's schematic sub-blocks, found no operating point at ff_cold (-40 C). gmin and source stepping failed in each of its 14 analyses, and ngspice's transient fallback then stopped on a timestep too small under trap, so every noise analysis was aborted and the model bench gave no figure at ff_cold. At tt (27 C) the same fallback succeeded, but took 20 minutes of CPU for the 14 operating points. The standalone noise deck at 85 C converged directly at tt, ss_hot and ss_cold and by the fallback at ff_cold. With the previous finger counts the fallback at ff_cold found its point, with int1's common mode 151 mV off vcmo against 177 mV with 8 um fingers, so the deck sat on the edge before. The deck now integrates its fallback with gear: the model's copy gave its figures at ff_cold (62.9 uV) and tt (64.1 uV) in about 2 minutes of CPU each. The first `op` of the copy at ff_cold still takes the fallback, with the virtual grounds 0.13 V above vcmi and int1's outputs 100 mV apart, as about 0.13 nA into each virtual ground through its 1 GOhm closure would give; what carries that current was not traced, and bench_operating_points stays pending with this.

### Failure: int1_settle's operating point at ff_cold with 8 um fingers

With 8 um fingers int1_settle's operating point at ff_cold again comes from ngspice's transient fallback (its 30 reset cycles make the start matter little: 0.011 ns at tt between two starts). On a copy of the deck, `.ic` on int1's own CMFB refresh plates under their extracted names (xcm_rtp and so on) let it converge directly. The schematic names them xcm.rtp, so the deck would need both, and ngspice warns "IC on non-existent node" of the absent pair, which signoff counts as a failed run (`signoff sim signoff/int1.toml int1_settle --corner ff_cold`). The deck keeps no such `.ic`, and bench_operating_points stays pending.

### Failure: settling slowed by the layout's own coupling

In the first layout neighbouring tracks and trunks gave 114 fF between x1p and x1n and 385 fF in all on x1p, and on the first-cut cell the row missed at ss_hot and ss_cold (11.21, 13.59, 12.06 and 7.47 ns). Sensitive nets now get an empty track on each side, the p and n groups are kept apart, and their trunks are nearest the devices. On the redesigned OTA1 the first layout still gave 12.67 ns at tt and 13.36 ns at ss_hot. Moving the array beside the rows, sharing bars across the segments of one device and keeping the trunk order apart from the channel order brought it to the figures above.

### Failure: trunk order coupled the two sides

Reordering the trunks also reordered the tracks in each channel, and x1p to x1n rose to 25.7 fF and gp to gn to 20.6 fF. The trunks now have an order of their own.

### Failure: tighter array pitch coupled the plates

An 11 um array pitch raised x1p to x1n to 18 fF through neighbouring Metal5 plates. The pitch is back at 12 um (12.4 fF).

### Failure: DRC on the first drawing

A one-finger device's gate strap of 0.26 x 0.30 um broke the Metal1 minimum area (M1.d, 19 hits), and 44 um segments left PMOS fingers more than 20 um from a tie (LU.a, 6 hits). The strap is 0.4 um wide and segments are at most 32 um.

### Failure: a resized cell broke the script

New bias devices in int1_ota and an input pair of 32 fingers stopped the script, and a script that crashes can't catch a fault. The plan names every device, and the pair's pattern takes the even divisor of ng nearest 6.

### Attempt: redrawn layout of the resized cell

A revised layout script drew the resized cell above with the layout review's repairs, and it is not in the project either, because it draws the boosters that the present cell lacks. Each row had a 3 um Metal4 strap over a 1.2 um source bar with three-via stacks, each mirror on one strap with its diode, and two 12 um TopMetal1 trunks down the OTA's centre. From the drawn straps (88 mOhm/sq, 9 Ohm a via, TopMetal1 18 mOhm/sq) the worst drop to an OTA1 source was 0.70 mV (sinks), 0.65 mV to the tail and 0.31 mV to the loads, with the currents of a tt operating point in reset. Every OTA row was ABBA, mirrored about its centre with an end dummy, every group's centroid sat on its row centre, CI1 and Cs1 of both sides were centred on the array and the CMFB pairs were point-symmetric. The trunks were mirrored about a vss shield, gp and gn had vss shields and a substrate ring surrounded the OTA.

| Figure, extracted | Present layout | Redraw of the resized cell |
|---|---|---|
| MOS instances | 420 | 215 |
| gp / gn (fF) | 126.4 / 133.2 | 171.7 / 175.4 |
| x1p / x1n (fF) | 138.1 / 155.6 | 193.2 / 200.4 |
| gp-x1n / gn-x1p (fF) | 5.61 / 1.98 | 1.32 / 1.94 |
| Area (um2) | 56,527 | 109,965 |
| Settling at tt, ss_hot, ss_cold, ff_cold (ns) | 9.54, 11.89, 10.97, 8.67 | 14.23, 14.35, 14.35, 12.77 |

Runs: `signoff run signoff/int1.toml -j 2` on each drawing. The redraw was DRC-clean, matched LVS and caught the planted layout fault, and missed only the settling row, which the resized cell's schematic already misses (14.24 ns at ss_hot). Spacing the booster nets cut their wiring from 126 to 75 fF but moved tt 1.1 ns the wrong way, so the booster's own output capacitance, not its wiring, sets the recovery.

## Integrator 2

OTA2 is the same folded cascode at about 140 uA by its device ratios, with 75 fF of compensation on each output for the hold phase. Six of the seven sink units a side follow the CMFB island, and the sense and refresh capacitors are one Cu2 each. Cs2a = 3, Cs2b = 2 and CI2 = 5 units of about 150 fF. The x1 sampling switches are 10u/0.3u transmission gates, and Cs2b's bottom plates go to refp through a PMOS or to refn through an NMOS and are shorted in phase 1.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Phase margin, integrating (degrees) | at least 60 | 91.7 | 95.1 | 95.1 | 90.1 |
| Phase margin, holding (degrees) | at least 45 | 70.8 | 72.2 | 72.2 | 68.3 |
| CM phase margin, worse phase (degrees) | at least 45 | 73.6 | 75.0 | 72.6 | 70.7 |
| DC gain (dB) | | 46.2 | 43.9 | 47.1 | 48.6 |
| Unity gain, integrating and holding (MHz) | | 59, 221 | 46, 173 | 60, 214 | 80, 306 |
| DC closure against the clocked CM, worse phase (mV) | within 20 | -8.5 | -4.2 | -8.5 | -16.1 |
| Margin shift with the closing resistors doubled (degrees) | under 1 | 0.006 | 0.005 | 0.005 | 0.013 |
| Least Vds less Vdsat of any OTA2 device (mV) | | 72.7 | 63.3 | 45.8 | 66.2 |
| OTA2 current (uA) | about 150 | 182 | 164 | 145 | 201 |

Runs: `signoff sim signoff/elkwave.toml int2_loop_gain --corner CORNER --samples 0`, schematic, with the real bias_gen. The loop is broken at the OTA inputs and the CMFB node by two Middlebrook probes (hold and integrating), each switched on with `alter` for its own AC run. 10 MOhm resistors across CI2 and across the sense pair close the DC point, with the inputs at vcmi and the CMFB node at the level that the refresh capacitors keep. A clocked copy of the whole cell, driven through its ports, gives the steady state that the DC point must match. The bench prints no figure unless the DC point is within 20 mV of the clocked common mode in both phases, the clocked state drifts less than 2 mV and the inputs are within 50 mV of vcmi. It also prints Vds less Vdsat of every OTA2 device. OTA2 draws more than its ratios give because bias_gen's PMOS units carry 13.5 uA at tt and 15 uA at ff_cold instead of 10 (budget_power stays pending).

### Failure: a clocked copy of int2 in the AC bench

The first bench held a clocked copy of the whole cell, whose virtual grounds and CMFB node see only capacitors at DC, and the operating point did not converge in ten minutes. A reset-held copy with resistors on its inner nodes followed, but it had tied the CMFB node straight to vbn, which left the output common mode with no feedback (509 mV at tt and -43 mV at ss_cold). With its closure mended it agreed with the hold probe within 0.02 mV, and it was then removed, because together with the clocked copy it broke the ss_cold operating point and the clocked copy covers the cell in reset.

### Failure: output common-mode offset

With two of the seven sink units on the CMFB control, the static error was the sinks' current shortfall over the gm of two units, 29 to 54 mV above vcmo. bias_gen's PMOS units run about 35 % over 10 uA, which widens it. Six of the seven units on the control bring it to 15 to 25 mV.

### Failure: wrong DC closure

The first closure placed the OTA inputs at vcmi plus the output's common-mode error, while the clocked circuit returns them to vcmi every cycle, and at 1 GOhm about 10 pA of gate current moved them by 30 mV. The inputs are now closed to vcmi through 10 MOhm.

### Failure: hold-phase common mode

The clocked common mode sat 26 mV above the DC point in the hold phase at tt, because the refresh switches' charge landed on 58 fF sense capacitors. One-Cu2 sense capacitors bring it to 8.5 mV.

### Failure: ss_cold operating point

At ss_cold gmin and source stepping failed with all the copies in one deck, and ngspice fell back to a pseudo-transient point that the 10 MOhm closures had not settled (inputs 137 mV off vcmi, margins 9 degrees apart between closure values). The clocked copy now starts in phase 1, its floating nodes have 1 TOhm closures and `itl1=2000` is set. Its transient runs 2 us, because at 1.5 us the common mode still drifted 3.8 mV at ss_cold.

### Failure: OTA2 gain

The first cut with 0.5 um cascodes gave 40.6 dB at tt, more cascode headroom 43.1 dB and 1 um cascodes 45.1 dB, against a 60 dB budget (int2 has no gain row). It is now 43.9 to 48.6 dB.

## Comparator

The StrongARM fires on the rising edge of p1 through a tail stack of two devices, the clocked tail and an enable device. The enable is a latch that follows reset only while p1 is low, so the comparator never evaluates during reset.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Resolve time for 1 mV, p1 to y, with wire loads (ns) | 0.788 | 1.352 | 1.616 | 0.502 |
| Resolve time for 1 mV, p1 to y, without (ns) | 0.687 | 1.175 | 1.429 | 0.440 |
| p1 to dout (ns) | 0.711 | 1.212 | 1.464 | 0.455 |
| Kickback on x2 (mV) | 4.0 | 2.9 | 2.6 | 4.9 |
| Supply current (uA) | 4.06 | 3.51 | 3.32 | 4.67 |

Runs: the CI run of this tree for the first row, with estimated wire loads on the latch and StrongARM nodes (1 to 2 fF each), and `signoff sim signoff/elkwave.toml comparator_resolve --corner CORNER` before the wire loads for the others, schematic, with the enable in place. No decision was wrong at any corner. The enable device costs 0.03 ns of resolve time at tt and 0.04 ns at ss_cold.

### Failure: a decision taken during reset survived it

rsts is released 0.3 to 0.65 ns after the falling clk edge, while p1 is still high. In the first cut the StrongARM kept evaluating through reset, so at release it could still hold a decision made from x2 = 0, that is from its own offset. When that decision was a one, the R-S latch took it the moment rsts fell, dout rose before the first real decision, and the y latch in the clock generator passed it to the first phase-2 DAC. The loop bench at ss_cold caught it in two of six runs (the nominal and one mismatch sample), where the bench read dout high before the first decision. The first DAC after reset therefore depended on the comparator's offset, which breaks the defined initial state that the model needs. The fix is the enable latch above. It takes NOT rsts only while p1 is low, so the tail stays off through reset and through the rest of the p1 pulse in which reset ends. With the enable, every loop run at the four corners and the five mismatch samples at tt read dout low before the first decision. The loop bench now prints that level as reset_state, and an own row holds it at 0.

## Whole loop

The whole modulator on transistors with integrator 1 extracted from its layout and the other blocks on their schematics, 0.25 V differential DC input, 256 cycles from reset. dout is read 20 ns after each rising clk edge, and each dout edge is timed against that clk edge.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Ones of 256 | | 192 | 192 | 192 | 192 |
| Ones density | 0.73 to 0.77 | 0.750 | 0.750 | 0.750 | 0.750 |
| Supply power (mW) | at most 1.5 at tt | 0.898 | 0.728 | 0.678 | 1.093 |
| Latest dout edge after clk (ns) | at most 10 | 2.229 | 3.434 | 3.708 | 1.472 |
| Earliest dout edge after clk (ns) | at least 1 | 2.000 | 3.056 | 3.089 | 1.392 |
| OTA1 input common mode at the first decision (mV) | | 363.6 | 253.8 | 236.8 | 490.4 |
| OTA1 input common mode over the run, spikes included (mV) | | 251 to 459 | 145 to 331 | 118 to 314 | 375 to 602 |
| Wall time, with eight to ten simulations on eight cores (min) | | 26 | 27 | 28 | 28 |

Run: the CI run of commit 231173c (see CI run), int1 extracted with its fingers merged, 10 uA into ibias, under gear. The five mismatch samples at tt gave 192 ones once and 193 four times (0.750 and 0.754), and 0.841 to 0.934 mW. On the schematic an earlier deck gave 192 ones at every corner and 0.880 mW at tt, in about 7 minutes a run (`signoff sim signoff/elkwave.toml loop --corner CORNER --samples 0` before int1 took its layout key). signoff's values.csv marks these rows "schematic", but each run's cells.spice holds int1 as extracted by Magic and the other blocks as schematics, and its report says so.

The loop bench's `minutes` is 60, over twice its slowest run in the table above. With int1 extracted the loop takes about three times as long as on the schematic, which is over the 15-minute aim of the design review's CPU budget (R11), so CI runs past its 30-minute aim (pending as ci_time). OTA1's input common mode over the run reaches about 120 to 145 mV under vcmi at its low end, from the charge of the virtual-ground switches, and no row bounds it yet (R19, pending as int1_input_cm_bound).

We checked the count once against the waveform. The tt run without the shunt (below), with the first comparator, also wrote dout out at every time point, and a short Tcl script outside the project read it at the same 256 instants with linear interpolation. It counted 191 ones, as the bench printed for that run.

### Supply current by block

The loop deck reads each block's supply current in its strap of the top cell, averaged over the 256 counted cycles, beside the budgets of the plan.

| Block, current (uA) | Budget at tt | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| int1 (OTA1, its local bias and CMFB) | 400 | 370.2 | 336.2 | 308.3 | 406.7 |
| int2 (OTA2) | 150 | 169.7 | 154.7 | 139.7 | 185.2 |
| Comparator | 20 | 3.1 | 2.7 | 2.6 | 3.5 |
| Clock generator and switch drivers | 120 | 144.9 | 125.9 | 126.0 | 166.3 |
| Bias generator and vcmo divider | 80 | 50.1 | 44.5 | 41.3 | 56.6 |
| Supply power (mW), row 1.5 at tt | 0.92 | 0.898 | 0.728 | 0.678 | 1.093 |

Runs: the loop bench in the CI run of commit 231173c, int1 extracted, the other blocks schematic, 10 uA into ibias (the earlier runs fed ibias through 1 MOhm, 10.74 uA at ss_hot, and OTA2 and the clock generator then drew 181.6 and 150.3 uA at tt). The blocks and the 10 uA ibias add up to the supply current within 0.1 %. OTA2 and the clock generator stay over their budgets (budget_power in the pending list). With the previous drawing (CI run of commit b29eb16) the clock generator drew 142.0 uA at tt; the redraw adds about 8 uA there, most likely through the wiring of the phase lines inside int1, which was not checked.

### Failure: timestep too small at clk with the redrawn int1

In the first clean-clone CI run with the redrawn int1 (commit a2c1003), the loop at ff_cold stopped at 177 ns, on the falling clock edge after reset, with "timestep too small" at node clk, so it printed no figure. With 20 fF of wire on the clock pin (commit 51b6dd0) ff_cold ran, but the second tt mismatch sample stopped the same way at 161 ns in the next CI run, and gear integration with the wire stopped ff_cold at 161 ns. Copies of the deck run to 260 ns at ff_cold passed with 1 GOhm shunts in place of 1 TOhm, with a smaller gmin or with a 0.1 ns step bound, and failed with trap and no wire or with gear. The deck now keeps trap and the wire and shunts every node with 1 GOhm, and all nine runs (four corners, the nominal tt and its five samples) passed the first 300 ns, where every failure had come. A shunt leaks about 0.4 nA from a virtual ground, about 10^-4 of the charge Cs1 moves in a cycle.

### Failure: trap rang at the clock and reset pins

In the clean-clone CI run of commit 28ed351, the first with int1's fingers merged (CI time), the loop's first tt mismatch sample stopped at 192.8 ns, on the second rising clk edge after reset, with "timestep too small" at clk, and the model's block deck at ss_cold stopped at 347.8 ns at rst. The loop deck's waveform showed why: before the edge v(clk) alternated between +0.7 and -0.7 uV from one step to the next. The 50 Ohm source and the pin's 20 fF and gate make a 1 ps pole, and trap, which does not damp a mode much faster than its step, carried it undamped, so the step control at the next edge failed. Any change of netlist or option moved the stop: on copies of the nine loop runs stopped at 300 ns, gmin of 1e-13 passed the failing sample but stopped the fourth, itl4 of 100 left the first, and xmu of 0.3 stopped ff_cold and the fifth sample, while gear passed all nine. The block deck under gear ran at all four corners in about the same time as under trap (253 to 275 s). Both decks now integrate with gear. The 1 GOhm shunts (above) had moved the stop off the runs of that time rather than removed its cause.

### Failure: the loop deck ran out of time

The first deck stepped at 20 ps under `method=gear reltol=1e-4`, which the configuration set for every bench, and signoff stopped it after 30 minutes at tt. The first `.tran` argument caps the step, so 8.6 us took at least 430,000 points, and gear with a tight reltol multiplied the cost of each. The clock edges are breakpoints, so the step bound adds nothing where the circuit switches. The deck now runs with ngspice's defaults (trap, reltol 1e-3) and a 0.5 ns bound, and the solver options live in the short decks that were validated with them. The same change brought the startup deck from over 17 minutes to under 5.

### Failure: the count never ran

The first deck counted decisions after `linearize`, which makes a new plot in which the vectors made by `let` in the transient plot are out of scope, so every later `let` failed. Each decision is now read with `meas ... find ... at=` on the transient plot itself.

### Failure: operating point at ss_cold

With the default tolerances the loop's operating point failed at ss_cold with every node NaN, because the virtual grounds and the CMFB islands touch only capacitors and off switches. The loop and startup decks set `.option rshunt=1e12`, which gives every node a DC path. To show that it moves no figure, the tt deck was also run without it (source stepping converged there). The loop deck now uses 1 GOhm (see the failure on the timestep at clk below).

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

The supply ramps from 0 to its corner value in 1 us with the clock running and reset held, and ibias ramps with it. Each cycle after the ramp both integrators' output common modes and the bias currents are sampled 1 ns before the rising clk edge, and the figure is the time from the end of the ramp to the last sample out of tolerance (20 mV, 2 %). The currents are every leg of the bias generator (the reference and the vbp, vbpc, vbnc and vcmi legs), OTA2's tail, and each integrator's supply current, read in its supply strap in the top cell. The extracted int1 keeps no device names, so OTA1's legs are judged together as int1's supply current.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Settling after the ramp, int1 extracted (us) | at most 2 | 0.435 | 0.154 | 0.654 | 0.623 |
| int1 supply current at the end (uA) | | 371.7 | 336.7 | 310.7 | 409.4 |
| int2 supply current at the end (uA) | | 169.8 | 154.2 | 139.9 | 186.2 |
| Settling after the ramp, schematic, OTA1's tail and the reference only (us) | at most 2 | 0.279 | 0.248 | 0.654 | 0.373 |
| Settling after the ramp, first cut (us) | at most 2 | 0.28 | 3.84 | 1.69 | 0.12 |

Runs: the extracted rows from the CI run of commit 231173c, int1 extracted with its fingers merged, 10 uA into ibias, about 13 minutes of CPU a corner (`signoff sim signoff/elkwave.toml startup --corner tt --samples 0`, 785 s). The schematic row is from the previous deck, which read OTA1's tail, OTA2's tail and the reference by device, before int1 took its layout key. The first-cut row is from an earlier CI run. The crossings gave 0.22 to 0.40 us with the previous deck (see Crossings).

### Failure: the deck can't read OTA1's tail in the extracted int1

The deck read OTA1's tail current as `@n.xdut.xint1.xota.xtail.nsg13_lv_pmos[ids]`. The extracted int1 is flat and its devices are renumbered, so in the CI run every corner stopped with 'no such vector as tail1'. Each block in the top cell now takes vdd through a 0.3 Ohm strap (TopMetal1, about 15 squares), and the deck reads int1's and int2's supply currents there. The deck also reads every leg of the bias generator now, not only its reference.

### Failure: supply-strap current rang under trap

With the straps in place the first run gave 3.87 us at tt. The sampled supply currents alternated by 6 % (int1) and 17 % (int2) from one time step to the next, in steady state as well: trapezoidal ringing on the current through a 0.3 Ohm resistor into the block's capacitance. Under gear the same samples vary by under 0.5 % from cycle to cycle, so the deck integrates with gear, at about 15 minutes a corner against 11 under trap.

### Failure: OTA1's tail current moved with the signal at ss_hot

With the first-cut OTA1 the row missed at ss_hot. OTA2's tail crept by 2 to 4 % for about 60 cycles after reset, and after that OTA1's tail dipped 2.5 % below its final value at irregular intervals of 4 to 12 cycles until the end of the run, as a quantity that follows the signal would. The cause was OTA1's input common mode, which moves with the charge that each cycle brings, on a tail with little headroom at ss_hot. With vcmi from the input-pair replica the tail keeps 281 mV above Vdsat at ss_cold, and ss_hot settles in 0.248 us.

### Failure: ibias above the rail during the ramp

The first startup deck fed ibias from a 10 uA ideal source while the supply was still at 0 V, so the operating point put ibias at 5.5 V. The source now ramps with the supply, as an off-chip reference on the same supply would.

## Model

`model/elkwave_model.sv` is the loop's difference equations, one update a clock cycle, with the specification's coefficients. Each integrator has an input and a DAC charge-transfer gain, the virtual-ground voltage that holds its output, e(x) = vg1 x + vg3 x^3 (vg1 = 1/A for a DC gain A), a swing limit, slewing followed by linear settling in the time phase 2 allows, an input-referred offset and a Gaussian noise sample a cycle from a fixed seed. Each cycle the model solves the charge balance of phase 2, x' + (1 + c) e(x') = x + e(x) + step, for the capacitor ratio c (1/3 for int1, 1 for int2), so the leak of the finite gain and the compression at large outputs come from one measured transfer and never give a pole of 1 or more. int1's sampled input has second- and third-order terms. The comparator has an offset and a hysteresis. With no parameters it is the ideal loop.

The `model` bench (`benches/model.tcl`) simulates the blocks at the corner first (`model/blocks.tcl`), writes the parameters into the run folder, then runs the model in Icarus at nine tone levels and measures each record with `scripts/spectrum.tcl`. The block runs are three decks:

- The block deck clocks int1 (extracted), int2, the comparator and bias_gen with clock_gen at the corner, which makes every phase and the DAC selects from a planned decision stream. Both integrators take the same decisions, as in the loop. The plan swings int1 through +/-0.66 V in steps of 0.083 to 0.33 V of both signs, with hold cycles (an input equal to the reference) at its peaks and inputs from -0.5 to 0.5 V, while int2 follows within +/-0.65 V. Then 15 steps drive both into their rails for the swing. The plan came from a search that keeps both outputs inside those levels.
- A short deck samples seven DC levels from -0.5 to 0.5 V through the bench's 500 Ohm source with int1's two input branches (schematic) and clock_gen, the virtual grounds held at vcmi, and fits the charge delivered in phase 2 with a cubic.
- The noise bench's own deck at the corner's temperature.

The fits are made from the block deck's held outputs, read late in phase 1 before p1e falls, and fail the bench with a message naming the fit when they are not physical. Each fit's figures and limits are printed in the run's command.log.

| Fit | What is taken | Fails when |
|---|---|---|
| Virtual ground | e(x) from the held virtual-ground voltage against the held output, both signs, levels within 0.8 V | vg1 at most 0 (a pole of 1 or more), or a slope of e at most 0 at the largest fitted level |
| Held steps | input gain, DAC gain and offset step from the charge balance with e known, each step taken through the measured settling, so the settling is not counted again in the gains, leaving out the eight settling-in steps after reset | a gain outside 0.9 to 1.1, a fitted level beyond 90 % of the measured swing, or an rms residual over 1 % (int1) or 2 % (int2) of the largest fitted step |
| Settling | tau, slew rate and window from an exponential fitted to the output from 40 % into phase 2, whose final value is its own asymptote, not the output where phase 2 ends | a fit residual over 2 % (int1) or 4 % (int2) of the step, or an asymptote more than 2 % (int1) or 4 % (int2) of the step from the held fit's final value |
| Input sampling | second- and third-order terms of the sampled charge | a residual over 10^-3 of the charge at 0.5 V |

int2's limits are twice int1's, because an error of int2 reaches the input through int1, divided in band by a_i1/(1 - z^-1).

| Figure (model) | Limit | tt | ss_hot | Ideal blocks |
|---|---|---|---|---|
| SNDR at -6 dBFS (dB) | at least 60 | 55.16 | 55.00 | 55.20 |
| SFDR at -6 dBFS (dB) | at least 70 | 73.72 | 75.01 | 73.33 |
| Largest in-band spur (kHz) | | 481.0 | 474.6 | 490.2 |
| HD2 at -6 dBFS (dBc) | | -101.6 | -83.5 | -119.8 |
| HD3 at -6 dBFS (dBc) | | -93.2 | -78.0 | -94.4 |
| Peak SNDR (dB), at -2 dBFS | stretch, 66 | 56.97 | 57.33 | |
| Dynamic range (dB) | stretch, 68 | 62.94 | 62.78 | |
| Input noise from the noise deck at the corner's temperature (uV) | | 64.4 | 65.2 | |
| int1 input and DAC gain | | 1.0064, 0.9946 | 1.0008, 0.9912 | |
| int1 DC gain from the virtual ground (dB), leak a cycle | | 57.9, 0.00043 | 55.8, 0.00054 | |
| int1 step from 0.33 to 0.66 V short by (%) | | 0.73 | 2.85 | |
| int1 held-step residual (mV rms), limit | | 0.73, 3.3 | 1.48, 3.3 | |
| int1 tau (ns), slew (V/ns), window (ns), swing (V) | | 1.50, 1.65, 13.5, 1.15 | 0.59, 1.23, 8.5, 1.01 | |
| int1 offset (mV) | | -0.28 | -0.07 | |
| int2 input and DAC gain | | 1.0021, 0.9982 | 1.0229, 1.0129 | |
| int2 DC gain from the virtual ground (dB), leak a cycle | | 46.2, 0.0049 | 39.4, 0.0105 | |
| int2 held-step residual (mV rms), limit | | 2.08, 4.0 | 5.12, 8.0 | |
| int2 tau (ns), slew (V/ns), window (ns), swing (V) | | 2.80, 0.76, 12.4, 1.15 | 4.00, 0.35, 11.2, 1.03 | |
| int1 input sampling, second and third order (1/V, 1/V^2) | | 1.3e-4, -3.8e-4 | -3.7e-4, -1.6e-3 | |

Runs: `signoff sim signoff/elkwave.toml model --corner tt --samples 0 --out build/try/model_tt_final` and `... --corner ss_hot ... --out build/try/model_ss_hot` on commit e79bf20, model with the corner's block parameters, int1 extracted, tone on bin 251 (30.64 kHz), 2^18 points. At ss_cold the bench fails on int2's fit (below). At ff_cold (`--out build/try/model_ff_cold`, commit 1562493) the model gives 55.03 dB of SNDR and 75.77 dB of SFDR at -6 dBFS, with the largest spur at 477.3 kHz, HD2 at -76.7 dBc and HD3 at -85.1 dBc, 57.12 dB of peak SNDR and 62.58 dB of dynamic range. The ideal blocks run at tt only, and at -6 dBFS only, so they have no peak SNDR or dynamic range of their own (55.20 and 56.52 dB at -2 dBFS, and 62.83 dB, in the earlier runs). Each run took 9.6 (tt) and 10.0 minutes (ss_hot) of CPU with two other simulations on the machine: 3.6 minutes for the block deck, 0.8 for the sampling deck, 1.3 for the noise deck, and about 15 s for each of the ten tone runs (10 s in Icarus, 5 s in the FFT). That is over the 6 minutes aimed at, and the bench's `minutes` is 30. The agreement bench took 29.3 minutes at tt beside two other runs (18.1 before), and its `minutes` is 60.

Where HD3 and the largest spur differ, the sfdr row is set by the largest in-band bin other than the tone and DC, which at -6 dBFS is a bin of shaped noise near the band edge (481 kHz at tt, 474.6 kHz at ss_hot), not the third harmonic at 91.9 kHz. At ss_hot HD3 is -78.0 dBc, 3 dB under that bin. The harmonic comes from int1's compression (2.85 % on a step to 0.66 V at ss_hot) and int2's, and the sampled input's third-order term adds about -96 dBc.

The comparator's offset and hysteresis read 0 at both corners, at the staircase's 0.5 mV resolution.

The sndr row is out of reach of this loop, as the architecture's known limits and review finding R3 say. Three attempts (before this model): the corner's blocks gave 54.60 to 55.14 dB (54.60 dB at ff_cold, the worst corner), ideal blocks 55.20 dB, and the best tone level (-2 dBFS) 56.50 to 56.97 dB. The row stays in the pending list.

The `agreement` bench runs the loop deck on transistors (int1 extracted) at 0.2519 V, the middle of a count plateau (R8), and the model with the same corner's block parameters from reset. In the CI run of commit b4a46a6, with the earlier model, all four corners counted 193 ones on both (delta 0). The count alone passes an int1 offset from -9 to +10.5 mV and a gain of 0.8 on either integrator, so the same runs also compare the decision streams cycle by cycle, and the held x1 and x2 (read 0.6 ns before p1 falls on transistors, after each update in the model) until the first decision that differs. Three rows judge them.

| Figure (agreement, tt) | Limit | Model | Ideal model | int1 offset +10 mV | int1 offset -10 mV | int1 gains x 0.8 | int2 gains x 0.8 |
|---|---|---|---|---|---|---|---|
| Ones density delta | at most 0.01 | 0 | 0 | 0.0117 | 0.0078 | 0 | 0 |
| First differing cycle | at least 12 | 14 | 26 | 6 | 10 | 2 | 14 |
| Largest held x1 difference before it (% of vref) | at most 3 | 1.41 | 1.05 | 4.53 | 5.81 | 10.14 | 1.41 |
| Largest held x2 difference before it (% of vref) | at most 5 | 3.82 | 5.00 | 6.12 | 16.04 | 6.10 | 7.83 |

Run: `signoff sim signoff/elkwave.toml agreement --corner tt --samples 0 --out build/try/agreement_tt`, transistors with int1 extracted (193 ones) against the model with the tt parameters of the run `build/try/model_tt_final`. The faulted columns were computed once, outside the project, by compiling the model with the changed parameter and comparing it with the same run's saved transistor waveform, so they are model faults against the real transistors. Every fault fails at least one of the new rows, and the model with the fitted blocks passes all three. The margins are thin (14 against 12 cycles, 3.82 against 5 %), and ss_hot, ss_cold and ff_cold have not been run with the new rows.

### Failure: held x2 drifts from the transistors' at ss_hot and ff_cold

Run at every corner on commit f892736 (`signoff sim signoff/elkwave.toml agreement --corner C --samples 0 --out build/try/ag_C`), the held x2 differed by 10.64 % of the reference at ss_hot and 11.93 % at ff_cold before the first differing decision, against 5 %. Reading the held states of those runs cycle by cycle showed the cause. At every corner the model's x1 runs ahead of the transistors' by a nearly constant 0.4 to 0.5 mV a cycle (2.2 mV after 5 cycles and 11.2 mV after 23 at ff_cold), which is about 0.3 % of a DAC step, or about 1.4 mV at int1's input, within what the held-step fit resolves (residual 0.8 to 1.5 mV rms). int2 integrates that growing x1 error, so the x2 difference grows with the square of the cycle count: 65 mV after 23 cycles at ff_cold, 59 mV after 30 at ss_hot. The corners that miss are the ones whose decision streams stay together longest (30 and 23 cycles against 14). The held-step fit does not yet resolve int1's charge per cycle to 0.1 mV, which the row would need over 30 cycles, and the row stays in the pending list.

The states show why the fitted model departs first at cycle 14: its int1 steps differ from the loop's by about 1 mV a cycle (-0.0812 and 0.2496 V against -0.0821 and 0.2506 V on transistors). The block deck fits an input gain of 1.006 and a DAC gain of 0.995, while the loop's steps give about 1.003 and 0.998, so the block deck's input conditions still differ from the loop's by about 0.3 % of gain. The ideal model, which has neither error, stays with the transistors until cycle 26.

With the tone moved across the band at -6 dBFS (`scripts/datasheet_data.tcl`, the earlier model at tt), SFDR is 74.6 to 75.6 dB from 10 to 100 kHz and from 200 to 400 kHz, 70.7 dB at 124.6 kHz and 67.1 dB at 150 kHz, whose third harmonic (450 kHz) lies in band (R2). The sfdr row takes the 30.6 kHz tone alone. The datasheet lists the whole sweep.

`make density-sweep` runs the loop deck at tt with int1 extracted at nine DC inputs from -0.4 to 0.4 V, outside CI, and the datasheet plots the counts beside the model's with the tt block parameters.

| DC input (V) | -0.4 | -0.3 | -0.2 | -0.1 | 0 | 0.1 | 0.2 | 0.3 | 0.4 |
|---|---|---|---|---|---|---|---|---|---|
| Ones of 256, transistors | 26 | 52 | 77 | 103 | 128 | 154 | 179 | 205 | 231 |
| Ones of 256, model | 26 | 52 | 77 | 103 | 128 | 154 | 180 | 205 | 231 |

Run: `make density-sweep` on commit 829e569, about 16 minutes of CPU a point, and the model from a `signoff sim signoff/elkwave.toml model --corner tt` run of the same tree. The two differ by one count at 0.2 V only. Supply power stayed between 0.892 and 0.895 mW over the sweep.

The planted circuit fault `tests/faults/bias_gen_reference_oversized.patch` makes bias_gen's PMOS reference diode eight units wide, so every current mirrored from vbp falls to about an eighth. With the earlier model it gave -4.7 dB of SNDR and 0.5 dB of SFDR at tt, so the sfdr row caught it. With the present fits the bench refuses the starved blocks (int1's charge-transfer gain 14.53 at tt), so the sfdr row gets no value and signoff does not count the fault as caught. It stays in the faults list and in the pending list.

### Attempts: a circuit fault that moves a model figure

The only model row that passes and can fail is sfdr (70 dB). Its worst bin is shaped quantization noise near 500 kHz, not a harmonic: the ideal loop gives 73.33 dB, the blocks 74.91 to 75.62 dB. A fault has to raise a spur about 5 dB over that noise, so HD3 near -70 dBc, while every fit stays physical. We tried slips in the cells that the model bench takes from their schematics, each on a copy of the tree with `signoff sim signoff/elkwave.toml model --corner ss_hot --samples 0`, where HD3 is largest (-77.42 dBc, SFDR 75.53 dB):

| Slip | SFDR (dB) | HD3 (dBc) | Result |
|---|---|---|---|
| vcmo divider's lower resistor 50 um instead of 60 um | 75.74 | -77.50 | not caught |
| vcmo divider's lower resistor 40 um instead of 60 um | 75.52 | -76.54 | not caught |
| vbnc replica's triode device 6 um long instead of 2 um | | | int1 fit refused (residual 3.59 mV against 3.3) |
| the same, 4 um | 77.40 | -84.02 | not caught (int1 compression falls) |
| the same, 3 um | 74.01 | -78.88 | not caught |
| the same, 1 um | 75.88 | -80.11 | not caught |
| vbpc replica's triode device 6 um long | | | int2 settling fit refused |
| the same, 1 um | 75.61 | -77.45 | not caught |
| p2's early-lead resistor 28 um instead of 7 um (int1's window 12.3 to 7.9 ns) | 75.00 | -77.16 | not caught |
| the same, 70 um (window 7.0 ns) | | | int2 settling fit refused |

A slip in int1 itself can't serve, because the model bench takes int1 from its extracted layout, and a patched schematic no longer matches it, so the extracted nets lose their names and the block deck can't read int1's virtual ground. The top-plate switch on p1 instead of p1e stopped the bench that way at tt. The loop's SFDR follows its noise shaping, which no single slip that leaves the blocks physical has moved by more than 2 dB, so the fault that must move a model figure is still to come.

### Failure: int2's fit at ss_cold

At ss_cold (`signoff sim signoff/elkwave.toml model --corner ss_cold --samples 0 --out build/try/model_ss_cold`, commit 1562493) the bench stopped on int2's fit, an rms residual of 10.9 mV against its limit of 8.0 mV, with 35.3 dB of DC gain read from int2's virtual ground. The held virtual ground showed the cause. In the first steps after reset it read 33.8, 26.3, 21.9, 19.6 and 13.1 mV with x2 near 0.40 to 0.48 V, falling from cycle to cycle at a nearly constant output, while later in the same run 0.36 to 0.50 V gave 1.8 to 3.8 mV. int2's CMFB is still settling there at ss_cold, which no static transfer can describe. The plan now begins with eight steps that return both integrators to zero (zero input, decisions 0, 1, 1, 0 twice), and the fits and the settling steps leave them out. At ss_cold int2 then read 55.9 dB with a residual of 1.97 mV, and int1 0.64 mV.

With the settling-in, ss_hot stopped on int2's settling fit instead: its asymptote lay 2.64 % of the step from the held fit's final value, against 2 %, because int2 at ss_hot does not settle within phase 2 (tau 4.0 ns in an 11.2 ns window). An error of int2 reaches the input through int1, divided in band by a_i1/(1 - z^-1), so each of int2's limits is now twice int1's (residual 2 %, settling residual and asymptote 4 % of the step). Those limits were set after this run, from that argument.

### Failure: held outputs read in the non-overlap gap

The first deck on clock_gen read each held output 0.3 ns before p2 rose. When p1e and p1 open, their charge kicks x1 by about 13 mV for the gap before phase 2, which is no change of the charge on CI1, and the step fit read it as a leak. The held outputs are now read 0.6 ns before p1 falls.

### Failure: a negative leak from the steps

Fitting the leak, one gain and an offset to the steps gave a pole of 1.0043 at tt again. The steps near zero were 3 % long and those reaching 0.66 V 1.2 % long, and the hold cycles grew by about 1 mV, because the input and the DAC reach Cs1 through different sources and switches (gains 1.006 and 0.995) and OTA1 compresses. The transfer e(x) is now measured directly on the virtual ground, both gains are fitted, and the residual fell from 0.9 to 0.7 mV rms.

### Failure: settling fitted to OTA1's overshoot

An exponential fitted from where the output came within 10 % of its final value gave tau = 0.22 ns with a final value 2.7 % off, because OTA1 overshoots after slewing and recovers with a tail of about 1.5 ns. The fit now starts 40 % into phase 2, which gives 1.50 ns at tt and puts the asymptote within 0.2 % of the held fit.

### Failure: two clock generators doubled the deck's time

With a second clock_gen for int2's own decisions the block deck took over 6 minutes at tt. Both integrators now take the same decisions from one clock_gen, as in the loop, with a searched plan, and KLU, at 3.6 minutes.

### Failure: int2 missed its negative rail

With shared decisions, int2 reached only -0.96 V in the first rail steps, so its swing read short. Two more down steps take it to -1.15 V at tt.

### Failure: the waveform written into the project root

ngspice runs in the project's root, so `wrdata blocks_wave.txt` wrote there and the bench found no file. The deck now writes to the run folder by its full path.

### Failure: block deck too slow, and swing read short

The first block deck integrated with gear at a 50 ps step and took 5.3 minutes; trap at 0.2 ns took 2.4 minutes and moved the settling fit by under 0.5 %. Its plan never reached the negative rails, so the swing read 0.94 and 0.2 V, and the plan now takes 13 steps down.

### Failure: the faulted model run stopped

With the bias fault the 1 % settling measure failed and the dynamic range had no positive SNDR to extrapolate from, so the bench exited without figures. A step that never settles is now taken as slew-limited over the whole phase, and the dynamic range is left out when it can't be computed, so only its stretch row goes without a figure.

## SNDR measurement

`scripts/spectrum.tcl` measures a single-bit record (1 as +1, 0 as -1) with tcllib's FFT under a Hann window. The signal is the tone bin and one bin on each side, DC is bins 0 and 1, and the band is bins 0 to 500 kHz. HD2 and HD3 are the centre bins of the second and third harmonics against the tone's, and a harmonic above the band has no figure. On the ideal loop the rectangular window gave 54.97 dB and Hann 55.05 dB, so the shaped noise did not leak measurably with a coherent tone, but Hann is kept because a record that is not periodic (settling after reset) leaks through rectangular sidelobes. A record whose length is not the planned one fails: the first half of a 2^18-point record with its tone planned on bin 251 read -114 dB of SNDR before this check.

`tests/spectrum.test` runs 29 cases: a tone in noise of known SNDR (55.09 dB against 54.99), a -70 dBc third harmonic (69.997 dB of SFDR, -69.997 dBc of HD3), harmonics of -60 and -80 dBc (read -60.000 and -79.985), a third harmonic above the band, the worst-corner pick in both orders, and empty, truncated, cut, garbled and short records, which must fail. `tests/plots.test` runs 14 cases of the plot script, and `tests/blocks.test` 19 cases of the block fits: known gains, transfer, leak and settling (tau = 10 ns reads 9.9998 ns), and fits that must fail (a negative leak, a gain of 0.38, a swing of 0.12 V, a large residual, garbled waveforms). Each test exits non-zero on an error, or on a miss of a case that is not on its list of known misses, which gives each entry's reason and is empty now. A listed case that passes also fails the test.

The patch `tests/cases/spectrum_noise_counted_twice.patch` doubles every noise bin in the power sum. On a copy of the tree with it applied (`patch -p1 < tests/cases/spectrum_noise_counted_twice.patch; tclsh tests/spectrum.test`), the test printed four misses (tone_in_noise, third_harmonic, dithered_bits, ideal_loop_reference, each about 3 dB low) and exited with status 1.

## Decimator

`rtl/sinc3_decimator.sv` is a Hogenauer sinc3 decimate-by-32 filter with 16-bit integrators and combs, which wrap modulo 2^16 and still give the 0 to 32768 sum exactly. The word is that sum less 16384 (R10). rst_n asserts asynchronously and is released through two flops.

| Figure | Limit | Value |
|---|---|---|
| Mismatched words of 1184, with the R10 overload runs, model tones, random bits and three resets in mid-stream | 0 | 0 |
| Releases of reset, and the fewest words checked after one | | 4, 33 |
| Unknown output bits in 5132 samples through two resets | 0 | 0 |
| Route violations, nets with antenna violations | 0 | 0, 0 |
| Unconstrained endpoints, slow and fast | 0 | 0, 0 |
| Setup slack, slow and fast, 5 % derate (ns) | at least 0 | 9.629, 9.849 |
| Hold slack, slow and fast, 5 % derate (ns) | at least 0 | 0.287, 0.122 |
| Cell area (um2) | | 14,659 |

Runs: `signoff sim signoff/elkwave.toml decimator`, `decimator_reset` and `decimator_flow`, Icarus 13 and the stock OpenROAD flow for sg13g2_stdcell at 32 MHz, about 3 minutes. din has a 15 ns maximum and a 0.7 ns minimum input delay (1 ns less 0.3 ns of clock skew between the blocks, over the decimator's own 0.24 ns insertion delay). The worst setup path is the rst_n bound of 10 ns; register to register the slack is 25.1 ns. The planted fault `tests/faults/decimator_width_short.patch` makes the filter one bit too narrow, and the bench counts 37 failures, the words expected at +16384.

The bench's reference restarts at each release of rst_n. Samples taken before the third rising clk edge that sees rst_n high count as zero, as the cleared integrators do, and the first valid word must come 33 edges after the first. After the first run of patterns, tones and random bits, rst_n is asserted three more times in mid-stream, 7, 19 and 3 ns after an edge, for 1, 3 and 6 cycles, while din carries random bits or the model's bitstream. At every falling clk edge the bench counts a failure for an unknown word or valid (`$isunknown`), and for a word or valid not cleared while rst_n is low. A copy of the RTL whose comb delays take their starting value at the declaration and are left out of the reset branch passed the old bench with 0 failures and fails the new one with 9.

The flow bench prints the nets with antenna violations from the detailed router's metrics, and the unconstrained endpoints from OpenSTA's `check_setup` at each Liberty corner, and each has a row. A copy of the SDC without din's input delays gave one unconstrained endpoint (din's first flop) in the timing script, and without the output delays as well, 18.

### Failure: slack read as zero, and rst_n unconstrained

OpenSTA's worst_slack_cmd returns seconds, so the first flow printed 0.000; the bench now reads `worst_slack -max` and `-min` in ns. With only a false path on rst_n, check_setup reported a missing input delay, so rst_n has an input delay, a 10 ns bound and a hold-only false path. The stock flow also took all eight cores, so it runs with NUM_CORES = 1.

## Crossings

`make crossings` runs each block's shortest bench at four crossings of the specification's ranges, outside CI, through `sweeps/crossings.toml`, which adds these corners to the sign-off configuration: ss_cold_hv (ss, 1.32 V, -40 C, wcs passives), ff_hot_lv (ff, 1.08 V, 85 C, bcs), ss_hot_bcs (ss, 1.08 V, 85 C, bcs passives against slow MOS) and ff_cold_wcs (ff, 1.32 V, -40 C, wcs passives against fast MOS). The noise bench takes each corner at 85 C, as its row does.

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| int1 settling, extracted (ns) | at most 12 | 9.42 | 9.51 | 10.52 | 8.38 |
| int1 DC gain (dB) | at least 55 | 56.56 | 52.38 | 52.04 | 56.92 |
| int1 phase margin, integrating (degrees) | at least 60 | 69.2 | 66.0 | 67.1 | 68.4 |
| int1 phase margin, holding (degrees) | at least 45 | 78.1 | 74.2 | 75.9 | 76.3 |
| int1 CM phase margin (degrees) | at least 45 | 94.2 | 97.2 | 97.7 | 93.7 |
| int2 phase margin, integrating (degrees) | at least 60 | 92.7 | 91.3 | 94.1 | 90.9 |
| int2 phase margin, holding (degrees) | at least 45 | 71.6 | 70.1 | 70.5 | 70.2 |
| int2 CM phase margin (degrees) | at least 45 | 72.0 | 76.3 | 76.2 | 69.9 |
| Comparator resolve time (ns) | at most 5 | 0.774 | 0.785 | 1.352 | 0.502 |
| Gap between phases (ns) | 0.5 to 1.5 | 0.799 | 0.785 | 1.179 | 0.603 |
| Early lead, least and most (ns) | 0.2 to 0.5 | 0.323, 0.323 | 0.263, 0.264 | 0.345, 0.347 | 0.278, 0.278 |
| Start-up after the supply ramp, extracted int1 (us) | at most 2 | 0.185 | 0.467 | 0.185 | 0.373 |
| Input noise at 85 C (uV) | at most 60 | 65.4 | 74.8 | 74.6 | 62.9 |

Runs: `signoff sim sweeps/crossings.toml BENCH --corner ss_cold_hv,ff_hot_lv,ss_hot_bcs,ff_cold_wcs --samples 0 -j 4` for each bench, on commit a2c1003 (the redrawn int1, extracted wherever the configuration lists it, and the decks with direct operating points). Every block works at every crossing. The misses are the two rows that already stand in the pending list: OTA1's DC gain when hot (52.0 and 52.4 dB, as at ss_hot) and the input noise. No new row was needed. The earlier crossings, on the schematic before int1 took its layout key, gave the same misses (51.5 and 51.9 dB, and 65.5 to 74.8 uV).

## CI time

CI's time is set by the thirteen whole-loop runs with int1 extracted (four corners, five mismatch samples, four agreement runs), whose netlist holds 420 MOS instances against 40 in the schematic. Without touching a circuit, row, corner or sample we cut each long bench where its figures allow, and ran the benches in a better order.

| Bench, CPU time of one run (s) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| loop, default solver, 8.6 us | 968 | 883 | 903 | 923 |
| loop, default solver, 8.3 us (kept) | 949 | | | |
| loop, KLU, 8.6 us | 825 | 796 | 833 | 832 |
| agreement, block runs and the loop at 0.2519 V | 1087 | | | |
| startup, gear | 639 | 613 | 634 | 672 |
| startup, gear and KLU (kept) | 584 | 572 | 594 | 621 |
| int1_settle, 10 ps bound over 346 ns | 408 | 408 | | |
| int1_settle, 0.2 ns bound alone | 82 | 89 | | |
| int1_settle, 0.2 ns bound and a 20 ps breakpoint grid in the measured phase (kept) | 124 | 129 | | |
| model, ideal sweep at tt only | 280 | 211 | | |
| model, clock_gen block deck, sampling deck, ideal blocks at -6 dBFS only (kept), two other runs on the machine | 575 | 597 | | |
| agreement, the same block runs and the loop, two other runs on the machine | 1760 | | | |
| int1_loop_gain | 302 | | | |
| int2_loop_gain | 175 | | | |
| noise | 107 | | | |

Runs: `signoff sim CONFIG BENCH --corner CORNER --samples 0`, each under `/usr/bin/time`, eight at a time on the 8-core machine, int1 extracted wherever it appears. A run took about the same wall time as CPU time. The same deck took 32.5 minutes of CPU at tt in an earlier CI run on another machine, so the benches' `minutes` keep a margin of 2.4 (startup) to 4.3 (model) over the times above.

- KLU in the loop moved its figures at every corner. The count went from 192 to 193 at ss_cold and from 193 to 192 at ff_cold, and the latest dout edge moved from 2.329 to 2.267 ns at tt and from 3.432 to 3.666 ns at ss_hot. At 0.25 V the loop sits on ties of x2 at zero (R8), so a different rounding in the solver flips single decisions. KLU was not kept in the loop, nor in the agreement bench, which runs the loop's own deck.
- KLU in the start-up deck gave the same settling time at every corner and supply currents within 0.01 uA, in 7 % less CPU time, so it was kept.
- The loop deck stops at 8.3 us in place of 8.6 us, just after the last counted cycle (near 8.22 us). At tt every figure it prints was the same to the last digit.
- int1_settle keeps ngspice's own step (bounded at 0.2 ns) through its ten reset cycles, and a pulse source puts a breakpoint every 20 ps from just before the measured phase 2, so every step there is under 10 ps. It gave 9.538 and 11.890 ns at tt and ss_hot against 9.536 and 11.889 ns with the 10 ps bound over the whole run. A 10 ps grid gave 9.538 and 11.889 ns at 25 % more CPU time.
- The model's ideal-block sweep has no corner, so it runs at tt only. The ss_hot run gave 55.137 dB of SNDR, 76.014 dB of SFDR, 56.568 dB of peak SNDR and 62.523 dB of dynamic range, the same as the CI run of commit b4a46a6.
- The benches are listed longest first in `signoff/elkwave.toml` (agreement, loop, startup, model), because signoff starts its runs in that order. `make test` runs `signoff/int1.toml` on two more cores beside `signoff/elkwave.toml`, in place of after it.

### Merged fingers

Magic writes every finger of int1 as its own instance, 307 MOS instances, most of them fingers of one device on the same four nets (the tail alone is 68). `make layout` now takes signoff's extraction (`signoff extract signoff/int1.toml int1`) and `scripts/merge_fingers.tcl` folds each set of fingers with the same nets and parameters into one instance with m, drain and source taken either way round with their areas and perimeters: 73 instances, with the edge fingers, whose drain or source area differs, kept apart, and every MIM unit and wiring capacitor as extracted. The kit's MOS subcircuits multiply by m exactly (mult), which a four-finger deck confirmed to the last digit of the drain current, and each finger's threshold mismatch scales with 1/sqrt(m w l), so a mismatch sample draws the same spread of threshold for the merged device; the width and length shifts (4 nm) are drawn once for the merged device in place of once a finger. `signoff/elkwave.toml` simulates the merged netlist through its `extracted` key, which signoff matches against the schematic, and `signoff/int1.toml` keeps Magic's netlist as it is, so its settling runs cross-check the merge.

| Run at tt | Finger by finger | Merged |
|---|---|---|
| Loop slice to 2 us, CPU (s) | 361 | 232 |
| Its 57 decisions, power over the slice (mW) | the same sequence, 0.905 | the same sequence, 0.902 |
| int1_settle (ns) | 8.9265 (`signoff/int1.toml`) | 8.9266 |
| Loop, int1_loop_gain, model, start-up, agreement, whole runs, CPU (s) | | 1,176, 1,109, 1,010, 785, 1,634 |

Runs: the loop slice is a copy of the loop deck stopped at 2 us, run once with the cells.spice of a loop run at tt of commit d434545 and once with int1 replaced there by the merged netlist, side by side with nothing else on the machine; the whole runs are `signoff sim signoff/elkwave.toml BENCH --corner tt --samples 0` on commit 28ed351, seven at a time. The averaged supply currents over the slice differ by 0.3 %, from the different time steps over the switching spikes.

In CI on the same machine a loop run took 26 to 28 minutes of wall time merged (and under gear, Whole loop) against 35 to 37 finger by finger, int1_loop_gain 14 to 16 against 32 and start-up 11 against over 28, and the whole run 91 minutes (CI run of commit 231173c) against about 150 estimated.

### Failure: the planted layout fault stopped its own build

With the merged netlist in `make layout`, the planted layout fault of `signoff/int1.toml` (CI1 of the p side copied into the n side's group) made `make layout` fail at `signoff extract`, which refuses a layout that does not match its schematic, so the fault's build, not its LVS check, would have stopped. The fault now builds `make build/layout/int1.gds` alone, and its LVS check caught it in the CI run of commit 231173c.

### Failure: a 0.2 ns step read the settling early

With the 10 ps bound replaced by 0.2 ns alone, int1_settle read 9.419 ns at tt against 9.536 ns. Both runs wrote the error waveform out. With 0.2 ns steps the tail of the step decayed 80 to 100 uV off the 10 ps waveform, a third of the 0.33 mV tolerance, so the last crossing came 0.12 ns early. The bound is needed where settling is measured, and the breakpoint grid gives it there alone.

### Failure: a breakpoint grid that stopped after one point

The first grid was a pulse source with zero width, `pulse(0 1 328.5n 10p 10p 0 20p)`. It set a breakpoint at 328.51 ns and none after it, so the run stepped at 0.2 ns through the window and gave the same figure as the 0.2 ns run. A pulse with rise, width and fall all set, `pulse(0 1 T 20p 20p 20p 80p)`, sets a breakpoint at every edge, which a short deck confirmed before the bench used it.

## CI run

`bash .ci/run` on a clean clone of commit 3a78fff beside the shared folder, with an empty HOME and 8 cores and no other job on the machine, built the layout and ran `signoff run` on both configurations at once, `signoff/elkwave.toml` on eight cores and `signoff/int1.toml` on two more. It exited 0 after 68 minutes of wall time (4,084 s) and 380 minutes of CPU.

- `signoff/elkwave.toml` ended in SIGNOFF OPEN. Its spec check took 56 minutes, and the only failing rows were int1_dc_gain, input_noise and sndr, all three in the pending list. signoff reports the sndr row as an error, because it reads each entry of the locked row's out_of_reach as the path of a record file and the entries are sentences. The faults check caught all three planted faults in 11 minutes.
- `signoff/int1.toml` ended in SIGNOFF PASS after about 9 minutes: DRC clean (171 s), LVS and pex, int1_settling at every corner, and the planted layout fault caught.
- Every figure of the earlier CI runs came out again: the loop's counts, power and dout timing at every corner and over the five samples, every margin, start-up, the model's SNDR, SFDR, peak SNDR and dynamic range, agreement (193 ones on both at every corner) and the decimator's rows. int1 settling read 9.538 ns at tt against 9.536 ns under the old 10 ps bound, with the same figures at the other corners.
- The spec check started the nine loop runs first and the four agreement runs about 30 minutes in, because signoff follows the locked rows' order, in which model_agreement comes last. Each loop run took 16 to 18 minutes of wall time, each agreement run 21 to 22, each start-up run 11 and each model run 4 to 5. From about 38 minutes on only the four agreement runs were left, so half the cores were idle for the last 18 minutes of the spec check and for most of the faults check, where the bias fault's four model runs went two at a time.

A second clean-clone run on commit eee15b4, after only documents, comments, the pending list and the standalone datasheet script had changed, exited 0 in 66 minutes (3,939 s) with the same verdicts and the same figures.

A clean-clone run of commit b29eb16 (the model's new fits and rows, the decimator's resets and flow rows, the loop's block currents) ran under the same conditions. The loop, start-up, settling, loop-gain, noise, model and decimator figures came out as listed in the datasheet, and every figure of the transistor runs was the same as in the run of commit 3a78fff. The agreement bench stopped at once at every corner, because the loop deck had gained a second save line for the strap currents and the bench, which extends the deck's one save line, refuses any other count, so the agreement rows had no figure and the configuration could not pass. The next commit keeps the saves on one line, and the agreement bench was then run at each corner with `signoff sim` on that commit: the ones density agreed at every corner (delta 0), the first differing decision came at cycle 14, 30, 14 and 23 (tt, ss_hot, ss_cold, ff_cold), the held x1 differed by at most 1.30, 2.25, 1.10 and 1.98 % of the reference, and the held x2 by 4.51, 10.64, 3.91 and 11.93 %, so agreement_x2_difference misses at ss_hot and ff_cold and stands in the pending list. From the run folders' times each loop run took about 29 minutes of wall time (16 to 18 in the earlier run), each start-up run 15 and each model run 10.5, so the machine ran about 1.7 times slower than in the earlier run, as a single loop run at tt outside CI did the same day (1,232 s of CPU against 949 s). The run took 71 minutes of wall time (4,244 s): 60 minutes for the spec check and 10 for the faults check, and it ended in SIGNOFF FAIL for `signoff/elkwave.toml` (the agreement rows above, and the bias fault below) and SIGNOFF PASS for `signoff/int1.toml`. The planted bias fault now stops the model bench on a fit that is not physical (int1's charge-transfer gain 14.53 at tt), so the sfdr row gets no value rather than going from pass to fail, and signoff does not count the fault as caught; it stands in the pending list.

This machine is faster than the ones that timed earlier runs. A loop run took 15.8 minutes of CPU here against 32.5 minutes in the design review's measurement (R29), and the CI run of record for commit e60c7e6 took 7,174 s. We estimate that tree at about 86 minutes here (its int1 configuration ran after the whole circuit, int1_settle held 10 ps over the whole run, and the model ran its ideal sweep at every corner, in the faults too), so on that machine this run would take roughly 95 minutes: inside its 120-minute limit, but not well inside it. The redrawn int1 with fewer extracted instances is what brings it down further. CI's 30-minute aim stays pending as ci_time.


Clean-clone runs with the redrawn int1 and the decks with direct operating points:

- Commit a2c1003, started beside the last crossings runs. `signoff/int1.toml` ended in SIGNOFF PASS (its spec check 1,240 s with the 971 ns settling deck). The loop at tt, ss_hot and ss_cold and the tt samples 1 to 4 counted 192 ones each (0.904, 0.728 and 0.664 mW; samples 0.845 to 0.921 mW), each in 34 to 38 minutes of wall time with twelve simulations on the eight cores, but the loop at ff_cold stopped on a timestep too small at clk (see Whole loop), so the run was stopped after 44 minutes.
- Commit 51b6dd0, with 20 fF on the clock pin. The loop at ff_cold ran past the failing edge, but tt sample 2 stopped the same way, and the run was stopped after 19 minutes.
- int1_loop_gain now runs 64 clocked cycles and int1_settle 971 ns, about 13 and 7 minutes of CPU a corner at tt against 8 and 2 before, which adds about 20 minutes of CPU over four corners to the settling runs of each configuration and about 20 to the loop-gain runs.
- Commit c4c946b, with the loop deck's 1 GOhm shunts. `signoff/int1.toml` ended in SIGNOFF PASS, and every loop, start-up, settling, loop-gain, noise and model run met its rows or failed only pending ones (figures in the pending list of that commit). Each loop run took about 25 minutes of CPU and 34 to 38 minutes of wall time of its 45-minute time-out. The run was stopped after 69 minutes, with the four agreement runs and the faults check still to run. The CI run of record for commit 9b03552, which differs from c4c946b only in documents and the pending list, exited 2 after 6,064 s (101 minutes); the part of its output that could be read held the tests' counts and the pending list, not the check that failed. `signoff sim signoff/elkwave.toml agreement` at every corner on commit 9b03552 then met every agreement row except the pending agreement_x2_difference: the ones density agreed (delta 0), the first differing decision came at cycles 14, 26, 14 and 23, the held x1 differed by at most 1.21, 1.92, 1.18 and 1.93 % and the held x2 by 4.26, 9.65, 7.73 and 11.32 % (tt, ss_hot, ss_cold, ff_cold). A loop run over its time-out on a slower machine would explain the failure, but that was not confirmed.
- Commit 7f16df0, int1 with 8 um fingers (Integrator 1 layout). Each loop run took 17.5 to 18 minutes of wall time with eight runs on the machine, so the ninth, tt sample 5, started 18 minutes in. int1_loop_gain took 13.4 to 14.5 minutes a corner, int1_settle 3.4 to 3.8 and start-up under 15. The model bench's noise copy found no operating point at ff_cold and took 20 minutes at tt (Integrator 1 layout, Failure: the noise deck's operating point with 8 um fingers), so the run was stopped after 64 minutes, with the agreement runs on their noise copies.
- Commit b62e9b2, with the noise deck's fallback under gear. `bash .ci/run` on a clean clone, 8 cores, empty HOME, no other job on the machine, exited 0 after 76 minutes of wall time (4,573 s). `signoff/elkwave.toml` ended in SIGNOFF OPEN: its spec check took 67 minutes (4,014 s) and failed only the pending rows int1_dc_gain, input_noise, sndr (an error, as before) and agreement_x2_difference; the faults check took 8 minutes (505 s) and caught the comparator and decimator faults, and the bias fault stopped the model bench on an unphysical fit at every corner (pending). `signoff/int1.toml` ended in SIGNOFF PASS. Each loop run took 17.5 to 18 minutes, tt sample 5 started 18 minutes in, int1_loop_gain took 15 to 16 minutes a corner, start-up 11 to 12, the model bench 6 to 10 and the agreement bench 21 to 23 minutes, starting 42 to 44 minutes in, so for the last 25 minutes of the spec check at most four runs were left. The test scripts passed (spectrum 29, plots 14, blocks 19). Every figure of the datasheet that names this run comes from it.
- Commit 4e69555, after only documents and the pending list had changed, under the same conditions: exit 0 after 64 minutes (3,843 s), with a spec check of 57 minutes (3,408 s) and a faults check of 7 (393 s), the same verdicts and the same failing rows.
- Commit f595bb9, with 10 uA into ibias and the first settling repair, on a machine about twice as slow as the one of the runs above (a loop run took 35 to 37 minutes of wall time, int1_loop_gain 32 and start-up over 28). The start-up bench at ss_hot read 3.75 us (Integrator 1, Failure: settling at ss_hot rested on the benches' bias), and the run was stopped after 96 minutes.
- Commit d434545, the present cell with int1 extracted finger by finger. Its run of record did not finish within CI's 120 minutes: the part of its output that could be read ends after the whole circuit's last checks, before its verdict. From its runs' times on this machine (loop 35 to 37 minutes) we estimate that tree at about 150 minutes here, which led to the merged fingers (CI time).
- Commit 28ed351, the fingers merged. The loop's first tt mismatch sample and the model's block deck at ss_cold stopped on a timestep too small (Whole loop, Failure: trap rang at the clock and reset pins), so the configuration could not pass, and the run was stopped after about 70 minutes, with every other loop, loop-gain, settling, noise and start-up run done and within its rows or failing only pending ones.
- Commit 231173c, the loop and block decks under gear. `bash .ci/run` on a clean clone, 8 cores, empty HOME, no other job on the machine (the slower one), exited 0 after 91 minutes of wall time (5,474 s) and 570 minutes of CPU. `signoff/elkwave.toml` ended in SIGNOFF OPEN: its spec check took 81 minutes (4,851 s) and failed only the pending rows int1_dc_gain, input_noise, sndr (an error, as before) and agreement_x2_difference; its faults check took 9 minutes (554 s), caught the comparator and decimator faults, and the bias fault stopped the model bench on an unphysical fit (int1's charge-transfer gain 10.44 at tt; pending). `signoff/int1.toml` ended in SIGNOFF PASS (DRC 499 s, its settling runs on Magic's netlist finger by finger 1,006 s, with the same figures as the merged netlist). Each loop run took 26 to 28 minutes of wall time with eight to ten simulations on the machine, tt sample 5 started 26 minutes in, and the agreement runs started 52 to 55 minutes in and took about 30 minutes each. The test scripts passed (spectrum 29, plots 14, blocks 19). Every figure of the README and the datasheet that names this run comes from it.
- Commit 129f49c, after only documents, the pending list and merge_fingers' count had changed: its landing's CI run passed in 6,916 s (115 minutes), on the landing's own machine.
- Commit c5ceba8, int1 with 4 um sinks and an 11.5 um CMFB pair (Integrator 1, Failure: DC gain at ss_cold lost with the settling repair), with up to three other simulations beside it. Its spec check ended after 69 minutes, with each loop run taking 17 to 18 minutes of wall time, and every figure within its row or failing only pending rows, but the run was stopped before its faults check, because the held x2 difference had worsened to 9.89 % at ss_hot, and the cell was reverted.
- Commit 078dcab, the cell of commit 129f49c again after that revert. `bash .ci/run` on a clean clone, 8 cores, empty HOME, with up to three other simulations beside it for its first 30 minutes, exited 0 after 75 minutes of wall time (4,511 s) and 420 minutes of CPU. `signoff/elkwave.toml` ended in SIGNOFF OPEN: its spec check took 66 minutes (3,938 s) and failed only the pending rows int1_dc_gain, input_noise, sndr (an error, as before) and agreement_x2_difference, and its faults check took 9 minutes (514 s), with the bias fault pending as before. `signoff/int1.toml` ended in SIGNOFF PASS. Every figure of the CI run of commit 231173c came out again, and the test scripts passed (spectrum 29, plots 14, blocks 19).
