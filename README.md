# Elkwave

Elkwave is a second-order, single-bit, switched-capacitor delta-sigma modulator with a sinc3 decimator, for the I and Q baseband ADCs of a low-power receiver on IHP SG13G2. It runs from a 32 MHz clock at an oversampling ratio of 32 and turns a 500 kHz band into 16-bit words at 1 MS/s. The loop is the first stage of a 2-1-1 cascade with its low forward-gain coefficients (a_i1 = 1/3, a_f1 = -1/3, a_i2 = 3/5, a_f2 = -2/5), so with a quantizer gain of 5 it gives NTF = (1 - z^-1)^2. Both integrators are fully delaying and sample on the bottom plate, so each OTA drives a small load in its integrating phase and its output swing stays small.

```
              refp refn                       refp refn
                |  |                            |  |
 inp/inn --[Cs1 = CI1/3]--> int1 --x1--[Cs2a = 3/5 CI2]--> int2 --x2--> comparator --> dout --> sinc3 /32 --> word[15:0]
                ^                 ^ [Cs2b = 2/5 CI2]                      |
                |_________________|_______________________________________y
 clk 32 MHz --> clock_gen: p1, p2, early phases and complements, DAC select from y, reset synchroniser
 ibias 10 uA --> bias_gen: cascode biases, vcmi, vcmo
```

## Results

The whole circuit runs on transistors at every corner, with integrator 1 drawn in fingers of about 8 um and extracted. Every figure below comes from the run of `make test` on a clean clone of commit 231173c (design notes, CI run). Integrator 1 is extracted from its layout wherever it appears (loop, start-up, settling, agreement, the model's block runs, and the loop-gain bench's clocked copy), with the parallel fingers of each transistor merged into one instance (design notes, CI time); every other block, and the loop-gain and noise benches' sub-blocks, are schematics. Rows not met are listed in `signoff/pending` with their best figure. Model and transistors agree on the ones density at 0.2519 V within the row's 0.01 at every corner in the same run (193 ones each at tt, ss_cold and ff_cold, 192 on transistors against 193 at ss_hot), and at tt over a sweep from -0.4 to 0.4 V within one count of 256 (`make density-sweep`, outside CI, with the earlier layout).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Ones density, 0.25 V DC, 256 cycles | 0.73 to 0.77 | 0.750 | 0.750 | 0.750 | 0.750 | extracted int1 |
| Ones density, five mismatch samples | 0.73 to 0.77 | 0.750 once, 0.754 four times | | | | extracted int1 |
| Supply power (mW) | at most 1.5 at tt | 0.898 | 0.728 | 0.678 | 1.093 | extracted int1 |
| Latest dout edge after clk (ns) | at most 10 | 2.229 | 3.434 | 3.708 | 1.472 | extracted int1 |
| Earliest dout edge after clk (ns) | at least 1 | 2.000 | 3.056 | 3.089 | 1.392 | extracted int1 |
| int1 settling, both step polarities (ns) | at most 12 | 8.93 | 10.64 | 10.04 | 7.21 | extracted |
| int1 DC gain (dB) | at least 55 | 54.10 | 51.69 | 54.61 | 56.58 | schematic, at the extracted cell's clocked point, misses |
| int1 phase margin, integrating, holding, CM (degrees) | 60, 45, 45 | 68.7, 77.5, 96.4 | 69.8, 79.3, 96.3 | 70.9, 80.5, 96.6 | 67.6, 75.7, 97.0 | schematic |
| int2 phase margin, integrating, holding, CM (degrees) | 60, 45, 45 | 91.7, 71.0, 73.7 | 95.0, 72.3, 75.0 | 95.2, 72.3, 72.7 | 90.2, 68.5, 70.9 | schematic |
| Input noise, 0 to 500 kHz at 85 C (uVrms) | at most 60 | 70.1 | 66.8 | 66.8 | 75.6 | schematic estimate (ff_cold from the transient fallback), misses |
| Start-up after the supply ramp (us) | at most 2 | 0.435 | 0.154 | 0.654 | 0.623 | extracted int1 |
| Comparator resolve time, 1 mV (ns) | at most 5 | 0.788 | 1.352 | 1.616 | 0.502 | schematic |
| Gap between phases (ns) | 0.5 to 1.5 | 0.803 | 1.236 | 1.256 | 0.556 | schematic |
| Early-phase lead, least and most (ns) | 0.2 to 0.5 | 0.294, 0.294 | 0.411, 0.413 | 0.436, 0.439 | 0.222, 0.222 | schematic |
| SNDR at -6 dBFS, 0 to 500 kHz (dB) | at least 60 | 54.95 | 55.25 | 54.64 | 54.67 | model (ideal loop 55.20), misses |
| SFDR at -6 dBFS, 30.6 kHz tone (dB) | at least 70 | 75.15 | 75.82 | 75.65 | 74.88 | model |
| Decimator: mismatched words, unknown outputs, route and antenna violations, unconstrained endpoints | 0 | 0, 0, 0, 0, 0 | | | | RTL and routed flow, single runs |
| Decimator slack, setup and hold, slow and fast (ns) | at least 0 | 9.629, 0.287 (slow); 9.849, 0.122 (fast) | | | | routed flow, single run |

Tones near 150 kHz give 67.1 dB at -6 dBFS (datasheet, SFDR against tone frequency).

The int1 loop-gain figures are taken at the clocked operating point of the extracted cell, with the OTA's schematic sub-blocks in the AC copies. int1 settles within the row in the whole modulator too: with the comparator's decision forced, its three steps from zero at ss_hot take at most 11.35 ns (`make top-settle`, extracted int1, design notes, Integrator 1). Integrator 1's layout is 396.1 x 228.6 um (90,544 um2), 307 MOS instances (73 with parallel fingers merged), with supply straps, matched rows, a point-symmetric capacitor array, mirrored trunks and a guard ring, and passes DRC and LVS (`signoff/int1.toml`). `doc/datasheet.md` is the datasheet, with the main curves and the area. `doc/design-notes.md` gives the rest of the figures, the crossings and the failures met, and `doc/design_review.rst` the review findings and their tests.

![Integrator 1 layout](doc/int1_layout.png)

## Quick start

The first command draws integrator 1, then runs the whole modulator on transistors at typical, with integrator 1 extracted, and prints its ones density (`ones_density`) and supply power (`power_mw`), in about 20 minutes on one core. The second runs the tests that CI runs: the sign-off of every configuration in `signoff/` (`elkwave.toml` for the whole circuit, `int1.toml` for integrator 1's layout), then the pending list.

```
make typical
make test
```

`make test` runs `signoff/int1.toml` on two cores beside `signoff/elkwave.toml`, and took 91 minutes on 8 cores for commit 231173c, ending in SIGNOFF OPEN for the whole circuit and SIGNOFF PASS for integrator 1 (design notes, CI run). Both install the Debian packages they need (tcl, tcllib, gnuplot-nox) when they are missing. The project needs these tools on the machine: `signoff` (the sign-off command, which also runs KLayout's DRC, Magic and netgen), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE` for the layout script, Icarus Verilog 13 for the model and the decimator's benches, Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` for the decimator's flow, GNU make and tclsh. `make test` also runs the SNDR measurement's and the plot script's tests and prints their counts. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, `make density-sweep` the loop at nine DC inputs at tt, and `make top-settle` int1's settling in the whole modulator at ss_hot, all outside CI. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, with its reason.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 32 MHz, 50 % duty, CMOS levels |
| rst | input | active high; clears both integrators' differential charge and presets the comparator latch to 0 |
| inp, inn | input | differential input, common mode 0.6 V, full scale 0.5 V differential |
| refp, refn | input | reference, 0.85 V and 0.35 V |
| ibias | input | 10 uA sunk by the IP |
| dout | output | bitstream, valid at most 10 ns after the rising edge of clk, held at least 1 ns after the next rising edge |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `int1`, `int2`, `comparator`, `clock_gen`, `bias_gen`, and the top `elkwave` |
| `benches/` | ngspice decks, one a figure group |
| `layout/` | the KLayout script that draws integrator 1, and its renderer |
| `signoff/` | the configurations, the locked limits and the pending list |
| `sweeps/` | the crossings configuration, run by `make crossings` |
| `tests/` | planted faults and test cases |
| `model/` | the real-number model of the loop and its block-parameter runs |
| `rtl/`, `tb/`, `flow/` | the sinc3 decimator, its benches and its OpenROAD flow |
| `scripts/` | the SNDR measurement, the datasheet plots and the area estimate |
| `doc/` | design review, design notes, layout picture |
