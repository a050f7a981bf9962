# Elkwave datasheet

Elkwave is a second-order, single-bit, switched-capacitor delta-sigma modulator with a sinc3 decimate-by-32 filter, for the I and Q baseband ADCs of a low-power receiver on IHP SG13G2. It samples at 32 MHz with an oversampling ratio of 32, so its band is 0 to 500 kHz and its output is a 16-bit word at 1 MS/s. The loop uses the low forward-gain coefficients of the first stage of a 2-1-1 cascade (a_i1 = 1/3, a_f1 = -1/3, a_i2 = 3/5, a_f2 = -2/5) with fully delaying integrators and bottom-plate sampling, which gives NTF = (1 - z^-1)^2. Offsets are untrimmed.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply for the analog core |
| clk | input | 32 MHz, 50 % duty, CMOS levels |
| rst | input | active high; clears both integrators' differential charge and presets the comparator latch to 0 |
| inp, inn | input | differential input, common mode 0.6 V, full scale 0.5 V differential |
| refp, refn | input | reference, 0.85 V and 0.35 V |
| ibias | input | 10 uA sunk by the IP |
| dout | output | bitstream, valid at most 10 ns after the rising edge of clk, held at least 1 ns after the next rising edge |

The decimator (`sinc3_decimator`) has clk, rst_n (asynchronous assert, released through two flops), din, word[15:0] and valid. The word is the sinc3 sum of din less 16384, in two's complement from -16384 to +16384, and valid is high for one clock cycle per word.

The first valid word comes 33 clock cycles (1.03 us at 32 MHz) after the first rising clk edge that sees rst_n high. The filter takes din from the third such edge, and the integrators start from zero, so the first three words are start-up words that weigh only part of the 94-tap kernel, and the fourth word (4.03 us after release) is the first full one. The decimator bench checks every word, start-up words included, against its own reference after each release, with three resets in mid-stream while din is live. The weights below are computed from the kernel, and the latency of 33 cycles is checked by the bench at each of its four releases.

| Word after release | Clock cycles after release | Kernel weight taken | Word for din held at 1 |
|---|---|---|---|
| 1 | 33 | 4,060 of 32,768 (12.4 %) | -12,324 |
| 2 | 65 | 25,640 (78.2 %) | 9,256 |
| 3 | 97 | 32,764 (99.99 %) | 16,380 |
| 4 and later | 129 | 32,768 | 16,384 |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Corners | tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C, bcs passives) |
| Input source | 500 Ohm per side; reference 50 Ohm per line |

## Performance

Sources: "extracted" is the whole modulator on transistors with integrator 1 extracted from its layout and the other blocks as schematics; "schematic" is a bench of schematic sub-blocks; "model" is the real-number model with each corner's block parameters. Integrator 1 is the layout with fingers of about 8 um of the present cell, 17 tail units, 24 sink and 22 load fingers a side (design notes, Integrator 1 layout). Every figure in the table comes from the run of `make test` on a clean clone of commit 231173c (design notes, CI run), with 10 uA into ibias and integrator 1's parallel fingers merged in its extracted netlist. Rows that miss stand in `signoff/pending` with their reasons.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Ones density, 0.25 V DC, 256 cycles | 0.73 to 0.77 | 0.750 | 0.750 | 0.750 | 0.750 | extracted |
| Ones density, five mismatch samples | 0.73 to 0.77 | 0.750 once, 0.754 four times | | | | extracted |
| Supply power (mW) | at most 1.5 at tt | 0.898 | 0.728 | 0.678 | 1.093 | extracted |
| Start-up after the supply ramp (us) | at most 2 | 0.435 | 0.154 | 0.654 | 0.623 | extracted |
| Latest dout edge after clk (ns) | at most 10 | 2.229 | 3.434 | 3.708 | 1.472 | extracted |
| Earliest dout edge after clk (ns) | at least 1 | 2.000 | 3.056 | 3.089 | 1.392 | extracted |
| int1 settling to 0.1 %, both polarities (ns) | at most 12 | 8.93 | 10.64 | 10.04 | 7.21 | extracted |
| int1 DC gain (dB) | at least 55 | 54.10 | 51.69 | 54.61 | 56.58 | schematic at the extracted cell's clocked point, misses |
| int1 phase margin, integrating, holding, CM (degrees) | 60, 45, 45 | 68.7, 77.5, 96.4 | 69.8, 79.3, 96.3 | 70.9, 80.5, 96.6 | 67.6, 75.7, 97.0 | schematic |
| int2 phase margin, integrating, holding, CM (degrees) | 60, 45, 45 | 91.7, 71.0, 73.7 | 95.0, 72.3, 75.0 | 95.2, 72.3, 72.7 | 90.2, 68.5, 70.9 | schematic |
| Input noise, 0 to 500 kHz at 85 C (uVrms) | at most 60 | 70.1 | 66.8 | 66.8 | 75.6 | schematic estimate from .noise, misses; ff_cold from ngspice's transient fallback |
| Comparator resolve time, 1 mV (ns) | at most 5 | 0.788 | 1.352 | 1.616 | 0.502 | schematic |
| SNDR at -6 dBFS, 0 to 500 kHz (dB) | at least 60 | 54.95 | 55.25 | 54.64 | 54.67 | model, misses |
| SFDR at -6 dBFS, 30.6 kHz tone (dB) | at least 70 | 75.15 | 75.82 | 75.65 | 74.88 | model |
| HD2 and HD3 at -6 dBFS (dBc) | | -98.4, -90.4 | -88.1, -76.7 | -90.8, -87.6 | -85.8, -88.1 | model |
| Peak SNDR (dB) | stretch, 66 | 57.47 | 57.03 | 56.84 | 56.85 | model |
| Dynamic range (dB) | stretch, 68 | 62.83 | 62.71 | 62.90 | 62.84 | model |
| Model against transistors, ones density at 0.2519 V | within 0.01 | 0 | 0.0039 | 0 | 0 | model and extracted |
| Decimator words mismatched, unknown outputs, route violations, antenna violations, unconstrained endpoints | 0 | 0, 0, 0, 0, 0 | | | | RTL, routed flow |
| Decimator setup and hold slack, slow and fast, 5 % derate (ns) | at least 0 | 9.629, 0.287 (slow); 9.849, 0.122 (fast) | | | | routed flow |

The settling row is taken in int1's own bench, with the next stage held ideal. In the whole modulator with the comparator's decision forced, int1's three steps from zero at ss_hot take 9.76, 11.35 and 9.39 ns (extracted int1, `make top-settle`, design notes, Integrator 1).

The SNDR row is beyond this loop alone: the ideal difference equations give 55.20 dB at -6 dBFS and 56.5 dB at best, so the 60 dB row and the stretch rows need the 2-1 cascade. The tone is coherent on bin 251 (30.64 kHz) of 2^18 points under a Hann window. The SFDR row takes the largest in-band bin other than the tone, which at -6 dBFS is shaped noise between 468 and 490 kHz at every corner in the CI run of commit 231173c, not the third harmonic; HD2 and HD3 are listed beside it. The spectrum, SNDR-against-level and SFDR-against-tone figures below were made with the earlier model of commit 3eff9b3, which had no distortion.

## Curves

Output spectrum at -6 dBFS, model at tt:

![Output spectrum at -6 dBFS](datasheet_spectrum.png)

SNDR against input level, model at tt:

![SNDR against input level](datasheet_sndr.png)

Ones density against DC input at tt, the model beside the whole modulator on transistors with int1 extracted. The transistor points from -0.4 to 0.4 V come from `make density-sweep`, 0.25 V from the loop bench and 0.2519 V from the agreement bench. Over the eleven points the two agree exactly except at 0.2 V, where the model counts one more of 256 (0.7031 against 0.6992):

![Ones density against DC input](datasheet_density.png)

SFDR against tone frequency at -6 dBFS, model at tt. The row's test tone is the one at 30.6 kHz. The model has no distortion of its own (review finding R33), so the spurs are the single-bit quantizer's harmonics and shaped noise, and the quantizer's third harmonic takes SFDR under 70 dB for tones near 150 kHz (review finding R2).

| Tone (kHz) | 10.1 | 19.9 | 30.6 | 49.9 | 74.8 | 100.2 | 124.6 | 150.0 | 199.8 | 300.2 | 399.3 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| SFDR (dB) | 75.2 | 75.0 | 75.3 | 74.6 | 74.8 | 74.8 | 70.7 | 67.1 | 75.1 | 74.7 | 75.6 |
| SNDR (dB) | 54.9 | 55.0 | 55.0 | 55.0 | 54.8 | 54.9 | 54.4 | 54.7 | 55.2 | 54.8 | 55.0 |

Integrator 1 loop gain in both phases, at tt (AC copies of the schematic sub-blocks at the clocked operating point of the extracted cell, CI run of commit 231173c):

![Integrator 1 loop gain](datasheet_int1_loop_gain.png)

Integrator 1 layout:

![Integrator 1 layout](int1_layout.png)

The plots are made by `scripts/plots.tcl` (`make plots`) from files that `scripts/datasheet_data.tcl` writes from a model run and the transistor points, and from the `int1_loop_gain.dat` that `int1_loop_gain` writes in its run folder. The SFDR table is `sfdr_against_frequency.txt` from the same script, run on a `signoff sim` model run at tt of commit 3eff9b3, whose figures are those of the CI run. The density plot was made with `tclsh scripts/datasheet_data.tcl MODEL_RUN build/datasheet $(cat build/density/points.txt) 0.25=0.75 0.2519=0.75391`, where MODEL_RUN is the folder of a `signoff sim signoff/elkwave.toml model --corner tt` run and `build/density/points.txt` is written by `make density-sweep` (nine loop runs at tt, about 16 minutes of CPU each).

## Area

| Block | Area (um2) | Source |
|---|---|---|
| int1 | 90,544 | drawn (396.1 x 228.6 um) |
| int2 | 45,848 | estimate |
| clock_gen | 13,023 | estimate |
| bias_gen | 5,038 | estimate |
| comparator | 724 | estimate |
| sinc3_decimator | 14,659 | standard cells in the routed flow (48,609 um2 die) |
| Total | about 169,800 | |

The estimates come from `tclsh scripts/area.tcl 90544`, which sums each block's device areas and scales them by int1's ratio of drawn area to device area (12.9, with the redraw's straps, trunks, dummies and ring, so the estimates are pessimistic). Block-to-block routing is not included.
