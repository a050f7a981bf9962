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

The whole circuit runs as a first cut on transistors at every corner. Every figure below is from the schematic (kit device models, estimated wire loads, no layout), from the run of `make test` (`signoff run signoff/elkwave.toml`) on a clean clone of this tree, except the DC gain, which that run withholds. Rows not met are listed in `signoff/pending` with their best figure.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Ones density, 0.25 V DC, 256 cycles | 0.73 to 0.77 | 0.750 | 0.746 | 0.750 | 0.750 |
| Ones density, five mismatch samples | 0.73 to 0.77 | 0.750 to 0.754 | | | |
| Supply power (mW) | at most 1.5 at tt | 1.063 | 0.834 | 0.754 | 1.325 |
| Latest dout edge after clk (ns) | at most 10 | 2.117 | 3.315 | 3.590 | 1.402 |
| Earliest dout edge after clk (ns) | at least 1 | 1.881 | 2.903 | 2.956 | 1.277 |
| Start-up after the supply ramp (us) | at most 2 | 0.28 | 3.84 | 1.69 | 0.12 |
| int1 settling, 0.33 V step (ns) | at most 12 | 5.79 | 7.73 | 6.81 | 3.40 |
| int1 DC gain, earlier runs (dB) | at least 55 | 46.0 | 33.2 | 47.1 | no AC operating point |
| Input noise, 0 to 500 kHz at 85 C, as the deck prints it (uVrms) | at most 60 | 279 | 148 | 148 | 524 |
| Comparator resolve time, 1 mV (ns) | at most 5 | 0.687 | 1.175 | 1.429 | 0.440 |
| Gap between phases (ns) | 0.5 to 1.5 | 0.782 | 1.202 | 1.222 | 0.542 |
| Early-phase lead, least and most (ns) | 0.2 to 0.5 | 0.287, 0.288 | 0.400, 0.403 | 0.426, 0.428 | 0.218, 0.219 |

The DC gain figures are from earlier runs of `int1_loop_gain` on the same int1 cell, before the deck learned to withhold figures from an invalid operating point. The noise deck refers a noise current at int1's virtual ground as a continuous-time current, which the sampled loop does not see, so its figures overstate the noise. The review estimates the true figure near 70 uV, still over the row (finding R16). `doc/design-notes.md` gives the rest of the figures and the failures met, and `doc/design_review.rst` the review findings and their tests.

## Quick start

The first command runs the whole modulator on transistors at typical and prints its ones density (`ones_density`) and supply power (`power_mw`), in about nine minutes on one core. The second runs the tests that CI runs: the sign-off of every configuration in `signoff/`, then the pending list.

```
make typical
make test
```

Both install the Debian packages they need (tcl, tcllib) when they are missing. The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and tclsh. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, with its reason.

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
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | planted faults and test cases |
| `doc/` | design review, design notes |
