Design review
=============

These are the faults found in the Elkwave plan before any circuit was simulated, and the cases found in a second reading of the plan. Each row says how the fault fails, how much it matters, what we changed, and which test or run now covers it. A row marked pending names the part of the project that will bring its test. Every pending row also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In phase 2 the reference source, the DAC switch and the virtual-ground switch sit in series with Cs1, so their pole compounds with the OTA pole, and the feedthrough through CI first throws the output the wrong way. A budget that adds the switch RC to the OTA's time constants reads 3 to 7 ns low.
     - blocks int1_settling
     - The series path is held to 800 Ohm at ss_hot and ss_cold, and the OTA to 0.8 ns closed loop. Settling is simulated with the real switches and phases.
     - Done: ``benches/int1_settle.sp`` at every corner (row int1_settling).
   * - R2
     - The single-bit quantizer's third harmonic rises about 12 dB an octave, so a tone above about 120 kHz fails the 70 dB SFDR row even with ideal blocks, and the figure depends on record length and spur definition.
     - blocks sfdr for high tones
     - One fixed test: a coherent tone on a prime bin near 31 kHz at -6 dBFS, 2^18 samples, SFDR from the largest in-band spur.
     - Done: ``benches/model.tcl`` measures this tone at every corner (row sfdr, 74.43 to 76.01 dB in the model), with the ideal blocks beside it at tt, and ``tests/spectrum.test`` holds a synthetic -70 dBc third harmonic. ``scripts/datasheet_data.tcl`` sweeps the tone from 10 to 400 kHz in the model at tt, and the datasheet lists SFDR against tone frequency, under 70 dB only at 150 kHz (67.1 dB).
   * - R3
     - The ideal loop gives 55 dB SQNR at -6 dBFS and 56 dB at best, below the 60 dB SNDR row and the 66 dB and 68 dB stretch rows.
     - blocks sndr
     - None within this loop. The rows stay, unmet, with their best figure, after three recorded attempts.
     - Done: ``benches/model.tcl`` prints the ideal blocks' figures at tt (55.20 dB at -6 dBFS, 56.52 dB at best). The three attempts are recorded in ``doc/design-notes.md`` and in the row's out_of_reach, and sndr stays in the pending list.
   * - R4
     - In the hold phase the feedback factor rises from about 0.5 to 0.9 and the load falls, so crossover rises 3 to 4.5 times. With its second pole placed for phase 2 alone, int2 holds x2 with 21 to 30 degrees of margin at ff_cold while the comparator fires.
     - risks ones_density
     - Both phases are held to rows (hold margin at least 45 degrees), and the CM rows take the worse phase.
     - Done: ``benches/int1_loop_gain.sp`` and ``benches/int2_loop_gain.sp`` measure both phases with their real loads.
   * - R5
     - The dynamic CMFB's control node touches only capacitors and gates, so an AC or noise analysis finds no DC point for it and the output common mode goes to a rail.
     - blocks the stability and noise rows
     - The AC and noise benches close the CM loop at DC with bench elements across the sense capacitors, far below crossover.
     - Done: the loop-gain benches take their clocked steady state from a transient in the same deck and print no figure unless the DC common modes are within 20 mV of it (50 mV at the inputs); int1_loop_gain steps its closure sources until they match. The noise bench prints its DC output common mode against vcmo. The margins have not been rerun with the closing elements doubled.
   * - R6
     - Shorting CI to vcmo at reset puts the OTA input at vcmo, outside the input pair's range at ss_cold, and costs 3 to 7 dead cycles after reset.
     - costs margin on ones_density
     - Reset shorts in+ to in- and out+ to out-, so CI keeps its common-mode charge, and reset presets the R-S latch.
     - Done: ``benches/loop.sp`` prints int1's input common mode at the first decision after reset, at every corner.
   * - R7
     - int2's own kT/C refers to about 10 uV at the input, and with OTA2 and OTA1's noise sampled in hold to about 15 uV, against the 8 uV first allotted.
     - risks input_noise
     - Cu2 raised to 150 fF, int2 allotted 12 uV, and the budget taken with bcs capacitors as well.
     - Done: ``benches/noise.sp`` prints each contributor at every corner.
   * - R8
     - At exactly 0.25 V x2 ties at zero in 32 of 256 cycles, so a model that resolves ties differently from the transistors can miss the 0.01 agreement limit by the tie rule alone.
     - risks model_agreement
     - The model takes int1's offset from the same corner's block runs, and the agreement bench uses 0.2519 V.
     - Done: ``benches/agreement.tcl`` runs the loop deck at 0.2519 V and the model with the corner's block parameters and int1 offset, at every corner (row model_agreement), and prints the model with 2 mV more offset (one count at tt).
   * - R9
     - dout can move up to about 7 ns after the rising edge of clk at ss_cold, and later for a tiny x2, not 1 to 4 ns.
     - costs margin
     - dout is valid at most 10 ns after the rising edge of clk, and the decimator's flow constrains din to match.
     - Done: ``benches/loop.sp`` prints the latest dout edge after clk (project row dout_delay). ``flow/decimator.sdc`` gives din a 15 ns maximum input delay.
   * - R10
     - A positive overload holds dout at 1 for 94 cycles or more, and the 16-bit word of a kernel that sums to 32768 wraps to -32768.
     - latent
     - The word is the sum of din less 16384, from -16384 to +16384.
     - Done: ``tb/sinc3_decimator_tb.sv`` runs 128 ones then 128 zeros and the reverse, and checks every word against the filter's equation (row decimator_bench).
   * - R11
     - The CPU time of the whole-loop transients was estimated, not measured, and could bring the slowest run near signoff's time-out.
     - risks a time-out
     - Each loop run is measured at tt and ss_cold, kept under 15 min, and the bench's minutes are set from it.
     - Measured, and over the aim: with int1 extracted each loop run takes about 16 min of CPU with eight runs sharing eight cores (7 min on the schematic), the bench's ``minutes`` is 45, and CI's wall time is in ``doc/design-notes.md`` (68 min in the CI run of commit 3a78fff, pending as ci_time).
   * - R12
     - dout holds for only 1 ns after the next rising edge of clk, but a single 15 ns input delay on din sets both the latest and the earliest arrival. With 1.2 ns of clock latency in the decimator, new data at 1.1 ns would break hold while the timing tool reports about 14 ns of slack.
     - risks the decimator's hold rows
     - The decimator's SDC gives din a maximum input delay of 15 ns and a minimum of 1 ns less the clock skew between the blocks. The loop bench checks dout's hold at ff_cold.
     - Done: ``benches/loop.sp`` prints the earliest dout edge after clk (project row dout_hold, ff_cold), and ``flow/decimator.sdc`` gives din a minimum input delay of 1 ns less 0.3 ns of clock skew between the blocks.

Review of the first cut
-----------------------

The first cut was reviewed by reading every cell and bench and by running the landed netlists: the loop deck at all four corners with only its step, tolerances and count changed, a slice of the loop under five solver settings, single-device ``.noise`` runs and ``.noise`` of ``int1_ota`` alone. R21 is our own, found by the loop bench at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The loop deck ran past signoff's 30 minutes at tt. ``method=gear reltol=1e-4`` was set for every bench and ``.tran 20p`` held the step to 20 ps, so 8.6 us needed at least 430,000 points. With the defaults and a 0.5 ns bound the same netlist ran in 414 to 442 s at every corner.
     - blocks every loop row
     - The solver options moved from the configuration into the short decks that were validated with them. The loop and startup decks use the defaults with a 0.5 ns step bound, because the clock edges are breakpoints, and their ``minutes`` are set from their CPU time.
     - Done: loop and startup at every corner in CI. CPU times in ``doc/design-notes.md``.
   * - R14
     - The loop deck's count never ran. After ``linearize`` the transient plot's vectors are out of scope, so every later ``let`` failed and the deck would have printed nothing.
     - blocks function_typical
     - Each decision is read with ``meas ... find ... at=`` 20 ns after its clk edge, and each dout edge is timed with ``meas ... when`` between two reads.
     - Done: function_typical in CI. The count was checked once against dout read from the saved waveform (``doc/design-notes.md``).
   * - R15
     - With the default tolerances the loop's operating point fails at ss_cold with every node NaN, because the virtual grounds and CMFB islands touch only capacitors and off switches.
     - blocks the ss_cold rows
     - ``.option rshunt=1e12`` in the loop and startup decks gives every node a DC path.
     - Done: loop and startup at ss_cold in CI. A tt run without the shunt gave the same count, power within 0.4 % and the same earliest dout edge (``doc/design-notes.md``).
   * - R16
     - The noise deck refers a noise current at the virtual ground (most likely the gate current's) as i/(2 pi f Cs1), where the sampled loop sees i T/Cs1, so it reads 242 uV where the true total is near 70 uV.
     - blocks input_noise
     - OTA1's voltage noise measured with its inputs held at AC, currents referred separately, then OTA1 sized for about 25 uV of flicker.
     - Done: ``benches/noise.sp`` takes OTA1's voltage noise with its inputs held at AC and refers the gate current as i T/Cs1 (under 1 uV), and prints every contributor at every corner at 85 C. OTA1 was resized for flicker (18 uV in band). The row still misses at 65.2 to 71.4 uV, set by the phase-2 network, and stands in the pending list.
   * - R17
     - The noise and int1 loop-gain decks rebuild int1's switches and capacitors by copy, so they keep the old sizes when the cell changes.
     - risks every int1 row
     - Benches instantiate the cell's own subcircuits.
     - Done: int1 is split into int1_ota, int1_branch, int1_cs, int1_ci, int1_cmfb and int1_reset, and the loop-gain, settling and noise benches instantiate them (int2's benches likewise). Moving OTA1's sinks from 136u to 132u moved the loop-gain bench's clocked output common mode at tt from -52.3 to -22.6 mV.
   * - R18
     - At ss_hot the NMOS cascodes of OTA1 have 0.114 V across them and are in triode, so the DC gain falls to 33 dB.
     - blocks int1_dc_gain
     - Cascode biases that track the devices they bias, and a headroom table before resizing.
     - Done in part: both loop-gain benches print Vds less Vdsat of every OTA device at every corner, and the cascode gates come from replicas that track the devices below them (95 mV above Vdsat at ss_hot). The gain is 54.4 dB at tt and 50.8 dB at ss_hot, so int1_dc_gain stays pending.
   * - R19
     - OTA1's input common mode at the first decision after reset is 70 to 160 mV below vcmi at every corner, most likely from the charge of the large virtual-ground switches.
     - risks the input pair's range at the crossings
     - Bound it over the whole run and set the vcmi replica and the pair's range with it.
     - In part: ``benches/loop.sp`` prints the range over the 256 cycles at every corner, and vcmi now comes from a replica of the input pair (0.262 V at ss_cold). The range is 132 to 317 mV at ss_cold and 372 to 580 mV at ff_cold, inside the pair's working range, but no row bounds it yet (pending).
   * - R20
     - OTA1 draws 515 uA against 400 uA and the clock generator 245 uA against 100 uA, so the loop takes 1.06 mW at tt and 1.33 mW at ff_cold of the 1.5 mW row.
     - risks power
     - Gain and noise are bought with sizes and bias points, not current, and the phase lines' loads are reviewed.
     - Done: OTA1 draws 354 uA at tt, and the loop takes 0.880 mW at tt and 1.086 mW at ff_cold (power row in CI). OTA2 and the clock generator are still over their budgets, which stays pending as budget_power.
   * - R21
     - rsts is released 0.3 to 0.65 ns after the falling clk edge, while p1 is still high. The StrongARM evaluated through reset, so at release it could hold a decision made from its own offset, which the R-S latch then took. The loop at ss_cold read dout high before the first decision in two of six runs, so the first DAC after reset depended on the offset.
     - breaks the defined initial state (R6, R8)
     - An enable latch in the comparator follows reset only while p1 is low, and a second tail device keeps the StrongARM off until the first p1 after release.
     - Done: ``benches/loop.sp`` prints ``reset_state``, the dout level after release and before the first decision, which the own row reset_state holds at 0 at every corner and in the mismatch samples.

Review of the drawn integrator, the model and the decimator
-----------------------------------------------------------

This review read the drawn integrator, the model, the measurement and the decimator, and timed the long benches. Every finding is entered below with the run that covers it, or the reason it is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - OTA1 gives 54.4 dB at tt and 51.2 dB at ss_hot in the bench. At ss_hot the NMOS half sets it: the folding node sees 68.5 uS and the NMOS cascode has gm/gds of 17.9, so that side gives 0.28 MOhm against 6.3 MOhm on the PMOS side.
     - blocks int1_dc_gain
     - Gain-boosted NMOS cascodes, checked for settling and start-up.
     - Pending: a resized int1 with a PMOS-input booster on each NMOS cascode gave 70.90 to 77.26 dB on the schematic at every corner, but the booster winds up while the pair slews, so settling rose to 14.24 ns at ss_hot and start-up to 3.87 us at ss_cold. A second cut with sinks at the tail current and clamped booster outputs gave 57.60 to 66.98 dB and 10.41 ns at ss_hot on the schematic, but 13.77 ns extracted and 76.1 uV of noise at tt. Neither is in ``cells/int1.spice``. The attempts and the headroom and gm/gds table are in ``doc/design-notes.md`` (Integrator 1). int1_dc_gain stays pending.
   * - R23
     - Input noise is 65.2 to 70.6 uV at 85 C against 60, and phase 2 follows the capacitors, not OTA1's devices.
     - blocks input_noise
     - Scale int1 as a whole, with a new layout.
     - Pending: int1 scaled by 1.7 (11.9 um units, wider switches and OTA1) gave 46.6 to 52.7 uV at 85 C on the schematic, in the same resized cell as R22, which misses settling, and the clamped cut of R22 gave 53.4 to 76.1 uV. With the noise deck's comparator now held in reset the present cell reads 65.2 to 70.1 uV (ff_cold only from the transient fallback). input_noise stays pending.
   * - R24
     - Every supply bar and trunk of the layout is 0.4 um wide with single vias, so the tail's source sits about 24 mV below the vdd pin.
     - risks every int1 row once drawn
     - Wide straps, via arrays, each mirror's sources on one bus with its diode.
     - Done: ``layout/int1.py`` draws a 3 um Metal4 strap over each row's source bar with three-via stacks, each mirror on one strap with its diode, and two 12 um TopMetal1 trunks, and prints the drop to every OTA1 source from simulated currents: 0.49 mV at worst (``doc/design-notes.md``, Integrator 1 layout).
   * - R25
     - Only the input pair is matched. Loads, cascodes and sinks are not interleaved, have no dummies, and the odd finger counts of sinks and loads can't interleave.
     - risks the offset and the mismatch rows
     - Even finger counts, ABBA rows with end dummies, diodes centred.
     - Done: every OTA row is ABBA about its centre with end dummies, every pair now has an even finger count (fingers of about 8 um, and each mirror at its reference's finger width), and the script prints each group's centroid, all on their row's centre, with the bias diodes at the centre (``doc/design-notes.md``, Integrator 1 layout, Fingers of 8 um). The first redraw's odd counts had left the CMFB pair 2.8 and 3.9 um off centre. The loop's mismatch samples run with the redraw extracted in CI.
   * - R26
     - CI1 is not common-centroid, and the CMFB sense capacitors are 108 um apart.
     - risks matching
     - Point-symmetric placement about the array centre.
     - Done: CI1 and Cs1 of both sides have their centroids on the array centre, and the sense and refresh pairs are point-symmetric about it (printed by the script).
   * - R27
     - The extracted paired nets are unequal (x1p 138.1 against x1n 155.6 fF, gp to x1n 5.61 against gn to x1p 1.98 fF), because the trunk order is not mirrored.
     - minor
     - Mirrored trunk order with a vss shield between the halves.
     - Done: gp and gn 156.0 and 161.4 fF, x1p and x1n 186.4 and 192.2 fF, gp to x1n 1.20 against gn to x1p 1.78 fF, from ``scripts/paired_nets.tcl`` on the extracted netlist (``doc/design-notes.md``, Integrator 1 layout).
   * - R28
     - No guard ring surrounds the OTA, and gp and gn share a channel with clock tracks one empty track away.
     - minor
     - A ring around the OTA, shields beside the virtual grounds.
     - Done: a substrate ring surrounds the OTA, and gp and gn have vss shields.
   * - R29
     - The extracted int1 holds 420 MOS instances against 40 in the schematic, so one loop run took 32.5 minutes of CPU at tt extracted against 7 on the schematic, and CI runs thirteen of them. A clean-clone run of commit e60c7e6 took 139 minutes, past the 120-minute limit, partly because runs started in the configuration's order and the agreement runs came last. KLU took 630 s against 753 s on a 64-cycle slice of the loop.
     - blocks landing
     - Long benches first, fewer and wider fingers where matching allows, every long deck timed.
     - In part: each long bench's CPU time, the KLU trials and CI's wall time are in ``doc/design-notes.md`` (CI time, CI run), and ``signoff/int1.toml`` runs beside the whole circuit. KLU moved the loop's counts, so only the start-up deck uses it. signoff orders runs by the locked rows, so the agreement runs still start about 30 minutes in. The redraw now draws fingers of about 8 um where a device mirrors nothing (291 instances against 428), which cut a loop run at tt from 1,137 to 916 s of CPU, and the clean-clone CI run of commit b62e9b2 took 76 minutes on 8 cores; CI's 60-minute goal stays pending as ci_time.
   * - R30
     - int1_settle's ``tran 10p 346n`` caps every step at 10 ps over the whole run, so it takes about 7 minutes of CPU a corner extracted, in both configurations.
     - costs CI time
     - A step bound only where settling is measured.
     - Done: a breakpoint every 20 ps from just before the measured phase 2 holds the steps there under 10 ps. It gave 9.538 and 11.890 ns at tt and ss_hot against 9.536 and 11.889 ns, in about 2 minutes of CPU a corner (CI run of commit 3a78fff).
   * - R31
     - The spectrum tests could not fail CI: with a factor of 2 planted in the power sum of a copy, the test printed four misses and exited 0, because the exit code counted only errors.
     - a check that can't fail
     - A named list of known misses, each with its reason; any other miss, and a listed case that passes, exits non-zero.
     - Done: ``tests/spectrum.test``, ``tests/plots.test`` and ``tests/blocks.test``. With ``tests/cases/spectrum_noise_counted_twice.patch`` on a copy, the spectrum test exits 1 with four misses (``doc/design-notes.md``, SNDR measurement). A record of another length than planned now fails (case ``short_record``).
   * - R32
     - The model's block fits could not fail: a negative int1 leak at every corner, settling measured against the value where phase 2 ends, nothing range-checked, and fixed PWL phases.
     - the model's figures are not tied to the circuit
     - The OTA's transfer from the virtual ground, settling against the fitted asymptote, fits that fail the bench, phases from clock_gen.
     - Done: ``model/blocks.tcl`` prints each fit with its limits at every corner, and ``tests/blocks.test`` checks the fits and their failures. At ss_cold int2's fit first failed (10.9 mV against 8.0 mV) because its CMFB still settles after reset; eight settling-in steps now stay out of every fit. Every corner's fits passed in the CI run of commit b29eb16.
   * - R33
     - The SFDR row judged a noise bin, and the model had no distortion.
     - the SFDR row can't see distortion
     - An x1-dependent charge transfer, input-sampling distortion, and HD2 and HD3 printed.
     - Done: the model compresses through its measured virtual ground, the sampling deck gives the input's second- and third-order terms at the corner, and the model bench prints hd2_db, hd3_db and the spur's frequency at every corner. In the CI run of commit b29eb16 SFDR was set by a bin of shaped noise near 490 kHz at every corner, with HD3 at -90.5 dBc at tt and -77.4 dBc at ss_hot.
   * - R34
     - The agreement row passed trivially: an int1 offset from -9 to +10.5 mV and a gain of 0.8 on either integrator still passed.
     - the model's main comparison is weak
     - Own rows on the same runs: the first differing decision, and the held x1 and x2 until then.
     - In part: rows agreement_first_difference, agreement_x1_difference and agreement_x2_difference. At tt the model gives 14 cycles, 1.41 % and 3.82 %, and each of four model faults fails at least one row (``doc/design-notes.md``, Model). agreement_x2_difference misses at ff_cold (11.93 %) and stands in the pending list. In the CI run of commit b29eb16 the agreement bench stopped before its loop, because the loop deck had gained a second save line (fixed in the next commit).
   * - R35
     - No decimator bench checks the words after a reset while din is live, and the bench's reference has no reset. A slip that gives the comb delays a starting value at their declaration and drops them from the reset branch passes both benches.
     - a logic slip escapes
     - The reference restarts at each release, three resets land in mid-stream with live din at different phases, every word is checked, and ``$isunknown`` is applied to the word and valid at every falling edge.
     - Done: ``tb/sinc3_decimator_tb.sv`` (row decimator_bench). The slip above gives 9 failures, against 0 in the old bench. The latency (33 cycles from release) is checked at each release, and the datasheet gives it with the start-up words.
   * - R36
     - The flow bench gates only the router's DRC count, not antenna violations or unconstrained endpoints, so an input delay lost from the SDC would pass.
     - minor
     - The bench prints both, and each has a row.
     - Done: ``benches/decimator_flow.tcl`` prints antenna_violations and unconstrained_endpoints at the slow and fast corners (rows decimator_antenna, decimator_unconstrained_slow and decimator_unconstrained_fast). Without din's input delays the timing script found one unconstrained endpoint.
   * - R37
     - Benches fed ibias 10.74 uA at ss_hot. At the datasheet's 10 uA, int1 settled in 12.31 ns.
     - blocks int1_settling
     - 10 MOhm source resistance. OTA1's tail, loads and sinks carry more current.
     - Done: ``int1_settle`` at every corner, ``top_settle`` (design notes).
   * - R38
     - The settling repair cost OTA1 0.45 dB: 54.61 dB at ss_cold, where it had met 55.
     - blocks int1_dc_gain
     - Longer sinks.
     - Pending: 4 um sinks met the gain but worsened agreement_x2_difference and top-level settling; three attempts recorded (design notes).
