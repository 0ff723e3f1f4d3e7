Design review
=============

1 Scope
-------

The plan of the channel was reviewed before design by reviewers who had no part in it and worked from the specification, the plan and the locked limits alone. They worked concrete cases by hand and reported only faults with a failing case. A second reading of the plan added one case on power-up. The first cut was then read as at a design review (section 3), and the changes made for it were reviewed once more, by a reviewer who had no part in them, before the core was drawn (section 4). The landed channel was read again (section 7), the plan for the work beyond the specification was reviewed before it was built (section 8), and the repair of the servo's bias after power-up was reviewed once before it was built, by a reviewer who had no part in it (section 9). Each finding names the test or run of this project that covers it. Figures in section 2 are from the schematic with estimated wire loads. Figures in sections 3 and 4 are from the schematic, in the scratch and bench runs named, unless they say extracted.

2 Findings
----------

The findings and the coverage in this project are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - DAC at ss, 1.62 V, -20 C with standard-threshold PMOS and 0.91 V of degeneration: the units run out of headroom, every bit is kept and `sense` ends near 0 V.
     - lvt units, reference and cascode, 0.70 V of degeneration at typical; gate line and cascode gate at least 0.1 V above ground.
     - `dac` bench prints `vgate`, `vcasc` and `i_code31` at every corner (0.19 V, 0.19 V and 27.1 uA at ss_1v62_m20). `make cal SENSOR=10k CORNER=ss_1v62_m20` is recorded in the note on calibration at the slow corner.
   * - R2
     - high
     - 40 kOhm sensor with the servo active during the trials: a third of each step settles slowly and a +3 sigma comparator offset ends the search below 200 mV.
     - `fast` low during the five trials, high for 64 cycles after the last decision.
     - `calibration` bench (row `calibration_mismatch`, ten samples) simulates the whole channel, so `sense` carries C1, the input stage and the OTA. `channel` bench prints `sense_bit4` to `sense_bit0` at each decision.
   * - R3
     - high
     - Comparator kickback lifts `vtarget`, which has only 10 kOhm behind it, so the comparator reads low and keeps bits.
     - About 8 pF of MIM on `vtarget` inside the comparator, a 2 mV kickback budget.
     - `comparator` bench prints `kickback_mv` with 10 kOhm and 2 pF on `sense` and 10 kOhm on `vtarget` (0.13 mV at tt_1v80_27).
   * - R4
     - high
     - The OTA noise current into `gate` is referred to the input by the impedance of C1 and gives 75 nV/rtHz.
     - About 0.1 nA in the branch that reaches `gate`, the fast transconductor switched off in normal mode.
     - `noise` bench prints `vn_ota_20k`, the OTA share from the `.noise` contributions summed by `noise_groups.tcl` (1.6 nV/rtHz at tt_1v80_27).
   * - R5
     - medium
     - The gate-line and replica filters are far from settled at the last decision after power-up, so every bit is kept.
     - Both filter resistors bypassed until `done`.
     - `ramp` bench runs the whole channel from a 10 us supply ramp with `rst_n` 1 ms later (rows `ramp_calibration` and `ramp_function` at every corner). `dac` bench prints `t_settle_us`. The `channel` bench runs at every corner. The result is recorded in the note on the supply ramp run.
   * - R6
     - medium
     - DAC units sized for matching alone give too much flicker noise, 1.11 pA/rtHz at ff.
     - Unit gate area at least 8 um2, flicker in the DAC budget.
     - `dac_noise` bench prints `in_units`, `in_reference` and `in_cascode` at every corner (0.83, 0.12 and 0.002 pA/rtHz at ff_1v98_85).
   * - R7
     - medium
     - Two values of the gate capacitance were used in the plan, and the noise at ff reached the limit with the larger one.
     - One `Cin` budget of 6 pF for coupling, corner, settling and noise.
     - `ac` bench prints `cin_pf` from the charge drawn at 10 kHz (13.6 pF at tt_1v80_27). This is over the plan's budget, because M1 runs at 30 uA with 3000 um2 of gate. The noise, gain and band rows are met with it.
   * - S1
     - high
     - After power-up the 1 uA reference alone must pull the 100 pF filter capacitor down from vdd, which takes about 400 us, while the search ends 15 us after reset. Every bit is kept and code 31 settles near 545 mV.
     - The gate line is driven by a switched follower from the reference node while `done` is low, so the DAC settles within 22 us of the start of the ramp. `rst_n` must be held low for at least 1 ms after `vdd` and `iref` are valid, which also covers the filters of `vcasn` and `von`.
     - `dac` bench prints `t_settle_us` (12.3 to 21.8 us, row `dac_settling`). `ramp` bench with the 1 ms hold at every corner (rows `ramp_calibration` and `ramp_function`).

3 Review of the first cut
-------------------------

The first cut was read as at a design review: netlists, benches, the typical waveforms and the figures of a clean-clone sign-off run. The findings and their repairs are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R8
     - high
     - The channel is not settled when `done` rises. The channel bench showed 139 to 195 mV at the output 120 to 220 us after `done`. The two transconductors nulled 12 to 20 mV apart in `vop - von`.
     - One input pair for both modes, standard-threshold diode loads, drains of every mirror pair at the gate voltage, narrow open switches with the sink switch's far side held at vdd. The DAC follower is always on and sits ahead of its filter. The channel bench phases its tone to cross zero when `fast` falls. Causes and figures are in the note on the servo hand-over.
     - Row `output_offset` on the channel bench at every corner and sensor (-25 to 25 mV). The spread over ten mismatch samples is in the note on the servo hand-over.
   * - R9
     - medium
     - `Cin` was 13.6 pF against a 30 pF C1, and M1's 30 uA took the power to 103 uW at tt_1v80_27.
     - C1 60 pF, M1 4000/0.5 um at 20 uA, load 30 kOhm, from a `.noise` sweep at ff_1v98_85 (note on the input device and coupling capacitor sizes).
     - `noise` bench (`vn_20k` 10.7, 10.0 and 11.5 nV/rtHz at tt, ss and ff), `ac` bench (`cin_pf` about 9 pF), row `power` (88 uW at tt_1v80_27 in the channel bench).
   * - R10
     - medium
     - The start-up bench loaded the bias core with a replica resistor and diodes, and its 1 ms ramp had no row.
     - The bench now ramps the whole channel in its reset state (`fast` high).
     - Rows `startup` and `startup_slow` at every corner.
   * - R11
     - low
     - The comparator offset was run at the typical corner alone. Run at ff_1v98_85 it gave a sigma of 2.60 mV, over the 2.5 mV budget.
     - Input pair of 100 um2 a side and 4/1 um latch devices (note on the comparator offset at every corner).
     - Row `comparator_offset` with ten samples at every corner (1.34, 1.10 and 1.80 mV).
   * - R12
     - low
     - The technique bench compared 96 um2 degenerated units with 25 um2 bare ones.
     - Bare units of 96 um2 (2.5/38.4 um, two devices in series), thermal and flicker parts printed for the bare array.
     - `dac_technique` bench, row `technique_noise_ratio` (1.29 to 1.55).

4 Review of the changes
-----------------------

The repairs for R8 and R9 changed the feedback OTA, the DAC reference, C1 and M1, and the search's reset state. They were reviewed once before the core was drawn. The reviewer's failing cases and what was done are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V1
     - medium
     - The always-on DAC follower pulled the gate line up with its tail alone. Switching in code 16 pulled the line down 32 mV at ff_1v98_85, it recovered with about 10 us against 2.5 us per trial, and the search ended at code 26 (238.3 mV) with the 10 kOhm sensor where code 27 (245.8 mV) was right.
     - Each code line puts back the charge its units kick onto the gate line, through 0.22 pF of MIM a unit in `bias_dac`. A stronger tail switched with `cmp_enable` was tried and dropped, because it moved the follower's offset by 13 mV when it switched.
     - Row `dac_search_error` on the `dac_search` bench (the search's code sequence for each sensor through kit buffers): the sense voltage at each decision is within 2.5 mV of the settled level of its code, at every corner and sensor (-1.8 mV worst at ff_1v98_85 with 40 kOhm). Channel bench at ff_1v98_85 with 10 kOhm ends at code 27 (245.7 mV).
   * - V2
     - medium
     - With ten mismatch samples the nulls of `vop - von` spread with a sigma of 2.2 to 3.3 mV, 16 to 24 mV at the output, so 2 to 5 of 10 dies leave more than 25 mV after `done`.
     - Larger diode loads and pair were tried and dropped, because they cut the fast-mode phase margin with 40 kOhm to 45 deg. The spread is recorded, and the second stage's linear range (25 mV at its input) holds it.
     - The note on the servo hand-over gives the output offsets of ten samples at each corner (sigma 18 to 22 mV). Row `loop_phase_margin_fast_40k`.
   * - V3
     - medium
     - The planted M1 width fault no longer applied to the resized input stage, and the drawn stage is simulated as extracted.
     - The circuit fault is now a dropped digit in the second stage's degeneration resistors.
     - `[[fault]]` on row `gain`.
   * - V4
     - low
     - The start-up bench held `fast` low, while the reset state now has it high.
     - `fast` is held high through 1 kOhm.
     - Rows `startup` and `startup_slow`.
   * - V5
     - low
     - Labels of the fast branch in the OTA schematic gave 4:1 and 12 uS where the branch is 2:1.
     - Labels corrected.
     - None beyond reading.
   * - V6
     - low
     - At ff_1v98_85 with 40 kOhm the comparator's clock kick leaves the last decision about 4 mV low, and the element ends at 253.6 mV, above the 250 mV target. The first cut shows the same at about 3.3 mV.
     - None. The kick recovers with 40 kOhm and the sense node's 11 pF, and the 265 mV limit holds. The larger comparator pair of R11 has since doubled the kick (W5).
     - Rows `calibration` and `calibration_mismatch` with the 40 kOhm sensor at every corner.

5 Review of the review fixes
----------------------------

The fixes for V1 (kick compensation of the DAC gate line) and for the stiff supply ramps (single devices in place of the series stacks of the OTA's normal-mode dividers) were reviewed once more by a reviewer who had no part in them. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - W1
     - medium, no row of the specification
     - After `done` the code lines are static, and the kick capacitors of the low bits tie part of the gate line to ground instead of vdd. Supply ripple at 10 kHz then reaches the sensor at 10.9 mV/V at code 3 with 40 kOhm (tt_1v80_27), against 1.85 mV/V without the capacitors, so 1 mV of ripple gives 10.9 uV, twice the channel's integrated input noise over the band.
     - None. The repair that returns the plates to vdd after the trials was drawn up and reviewed (section 6), and was not built, because the reset state it needed made the supply-ramp bench miss its time limit. The specification has no supply rejection row, and the cost is recorded here.
     - Reviewer's scratch decks (`psr3`, `psr28`) at tt_1v80_27 and ff_1v98_85, and the runs of section 6. No bench in the project.
   * - W2
     - low
     - No test of the project would catch the loss of the V1 fix, because the calibration row passed with the uncompensated DAC too.
     - The `dac_search` bench.
     - Row `dac_search_error` at every corner and sensor.
   * - W3
     - low
     - The V1 figure held for the 10 kOhm search alone. The 20 and 40 kOhm searches switch units out, and the gate line sits 3 to 5 mV off at a decision. At the sensor the worst is 2.0 mV, 0.6 mV at the last decision, and no decision flipped.
     - V1 now cites the sense error per sensor.
     - Row `dac_search_error`.
   * - W4
     - low, no row of the specification
     - With single dividers, the drift between the fast-mode and normal-mode nulls has a sigma of 2.9 to 3.6 mV over ten samples, against 1.5 to 1.7 mV with the stacks. One sample at ff_1v98_85 moves the output from +34 to -28 mV over about a millisecond after `done`.
     - None. Longer dividers need series devices, which made the supply ramp stiff. The drift is recorded in the note on the servo hand-over.
     - Reviewer's `rv2_null` run with ten samples at every corner.
   * - W5
     - low
     - The comparator's clock kick on `sense` with 40 kOhm at ff_1v98_85 is now 30 mV peak to peak. The last decision reads 7.1 mV low, code 3 is kept and the element ends at 253.5 mV, above the 250 mV target. The larger comparator input pair of R11 is the likely cause.
     - None. The 265 mV limit holds with 11.5 mV of margin, less the comparator offset.
     - Rows `calibration` and `calibration_mismatch` with 40 kOhm at every corner.

6 Review of the supply-coupling repair
--------------------------------------

A repair for W1 was drawn up in a work tree and reviewed once before it was built, by a reviewer who had no part in it. The kick capacitors' bottom plates were driven by kit OR gates from the code lines and a hold signal (`done`, or `fast` high with `cmp_enable` low), and the search reset `cmp_enable` to 1 so that the hold could tell reset from the settle count. A supply-coupling bench (code 3 into 40 kOhm, 10 kHz) gave 1.84, 2.07 and 1.66 mV/V at tt_1v80_27, ss_1v62_m20 and ff_1v98_85, against 10.9 mV/V without the repair. The reviewer's findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - X1
     - high
     - With the comparator clocked through the 1 ms reset, the `ramp` bench did not finish within signoff's 30 minutes at ff_1v98_85 and ss_1v62_m20 (6.1 CPU minutes before the change). The comparator also drew 2.9 to 4.7 uA in reset and kicked `sense` by 49 mV peak to peak at ff.
     - The repair was not built. A hold output of its own from the search (set when the settle count starts, cleared by reset) would keep `cmp_enable` low in reset, but it needs a new port through the channel and every bench of it, and is left open under W1.
     - Reviewer's `ramp` runs at ff_1v98_85 and ss_1v62_m20, and a run with the bench clock started 5 us before `rst_n` rose (3.8 CPU minutes).
   * - X2
     - low
     - After `done` every plate sits at vdd, so a second search after a short reset starts with the gate line kicked 65 mV down. With a 0.8 us reset at ff_1v98_85 and 15.3 kOhm the second search ended one code low (236.5 mV against 248.1 mV).
     - For a repair with a hold output, `rst_n` must stay low for about 100 us before every search.
     - Reviewer's channel and DAC runs with a second search.
   * - X3
     - low
     - At 100 kHz the supply coupling is 12.7 to 21.9 mV/V at every code and corner with the repair, and 15.6 to 21.9 mV/V without it, because the cascode gate `casc` moves 61 mV/V against vdd there.
     - None. W1's cost at 10 kHz and this residual in the band are recorded here. No row of the specification limits supply coupling.
     - Reviewer's sweeps from 100 Hz to 1 MHz of five codes at three corners.
   * - X4
     - low
     - The documents of the work tree still called W1 open and the bench comment named code 3 as the worst code (code 0 has more plates off).
     - The work tree was not merged.
     - Reading.

The reviewer found no fault in the kick at the start of the settle count (the gate line back within 0.1 mV about 30 us later, output offsets within 0.3 mV of the design without the repair at 40 and 62.5 kOhm), in the hand-over at `done`, in the first decisions with the comparator running through reset, or in the standard cells' drive and leakage.


7 Review of the landed channel
------------------------------

The landed channel was read as at a design review, with scratch benches run beside the project's own. The findings and what was built for each are listed in the table below. Figures are from `signoff sim` of the benches named, with the core extracted and every other block from its schematic, at the commit that adds this section, unless they name the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R13
     - high
     - 1 V of AC on `vdd` in normal mode after calibration, tone off: 5.6 to 6.5 V/V at the output, about 65 mV/V at the input. `vop` followed `vdd` through its load while the replica filter's MOS capacitors held `von` to `vss`; the DAC added 12 mV/V at 10 kHz and 17 to 24 mV/V at 100 kHz.
     - Replica filter to `vdd` through 53 pF of MIM. Every res_high_po body of the DAC array, the DAC reference, the load and the replica on `vdd`, the core's banks drawn over n-wells tied to `vdd`: the poly's capacitance to the substrate, not the cascode bias, carried most of the DAC's share (notes on the kick plates and on the core resistor wells). Kick plates held at `vdd` after the trials through the search's `hold` output and OR gates. A supply line between every two code lines and between `tail` and `code0`. This also closes W1 and X1 of sections 5 and 6.
     - `supply` bench, rows supply_rejection_10k (at most 2 mV/V) and supply_rejection_100k (at most 10 mV/V) with 10 and 40 kOhm at every corner: 0.43 to 0.62 and 2.9 to 4.1 mV/V. The bench prints each block's share; the largest at 100 kHz is the extracted DAC array's, about 9 mV/V on its own with 40 kOhm, partly cancelled by the others.
   * - R14
     - medium
     - The channel bench phased its tone to cross zero at the release of `fast`, its best case. With the tone at its peak the output offset after `done` was 68.8 mV at tt.
     - The offset row judges the servo's residue with no signal at the release, on the `offset` bench. The channel bench now phases its tone to peak at the release and prints the held residue as a figure with no limit. The README and the datasheet give the held signal and its decay (about 100 mV for a 1 mV tone at its peak, time constant about 0.7 ms).
     - Rows output_offset (three sensors, nominal) and output_offset_mismatch (ten samples, 20 kOhm) at every corner, within 25 mV. `channel` bench prints `held_residue_mv` (-96 to -109 mV) and `window_peak_mv` (26 to 27 mV) at every corner.
   * - R15
     - medium
     - Ten mismatch samples at tt, settled normal mode: `vop - von` sigma 2.7 mV, output offset -34.3 to +29.1 mV. The README and datasheet said that the servo removes it.
     - The OTA has a normal transconductor of its own, a folded stage of unit devices with a `vop - von` sigma of 0.74 to 0.79 mV, and a separate fast one. The documents no longer say that the servo removes its null.
     - Row settled_offset_mismatch on the `offset` bench (ten samples, 20 kOhm, every corner, within 25 mV). The note on the feedback OTA null gives the sigma of both nulls.
   * - R16
     - high
     - Magic's antenna check on the drawn DAC array: 88 violations on the code lines, which reach only the gates of small switches.
     - A pw2nd diode under each unit switch on its code line, in the schematic and the layout. `make core` and `make test` run Magic's antenna check on both cells (scripts/antenna_check.tcl), checking the flattened cell once for each metal so that every line's pieces are seen, and fail on any violation or on a log that cannot be read.
     - `make antenna` (0 violations in both cells); `make antenna-fault` applies tests/faults/dac_array_antenna_diode.patch to a copy of the tree and passes only when the check there reports violations on `code0` alone; tests/scripts/antenna_check.test; LVS with the diodes.
   * - R17
     - medium
     - A 50 mV step at `sense` in normal mode: the gate slewed at about 5.5 mV/ms through 0.35 nA, and the channel was blocked for about 9 ms.
     - A window detector on `vop - von` (under 0.35 uA, trip near 38 mV at tt) asks the search for the settle count after calibration; the search ignores it during the trials and while a count runs.
     - Row recovery on the `recovery` bench, steps up and down with 40 kOhm at every corner (at most 200 us; about 16 to 19 us). Rows overload_trip (ten samples), overload_tone, overload_current, overload_delay and overload_von_load on the detector's bench. Row overload_quiet: the 1 mV tone at its worst phase never trips the detector in the channel bench. The logic bench runs shocks both ways around the model.
   * - R18
     - low
     - The model was compared with the transistors at 10 kHz alone, and its second stage's saturation was fitted from a point of mild compression.
     - The model bench compares the gains at 1, 10 and 150 kHz, fits the saturation by least squares over a transfer from -300 to +300 mV, and gives the normal OTA path a pole fitted from its phase at 1 kHz.
     - Rows model_gain_1k and model_gain_150k at every corner (at most 0.5 dB), beside the specification's model_gain.
   * - R19
     - low
     - The DAC gate line ran between `tail` and `code0`; the base source sat 57.5 um off the array's centre; the layout script took its symmetry from numbers typed in.
     - The gate line has a supply line on each side everywhere. The base source is split into two halves about the centre. The placement comes from the counts of bits, segments and strings, and the script stops when a bit's cells or segments leave the array's centre.
     - `make core`: the drawing stops with an error on a moved centroid (seen with two pattern entries swapped). Extracted gate-line coupling to `tail` 2.3 fF, against 82 fF before.

8 Review of the second plan
---------------------------

Section 9 of the plan was reviewed once before it was built. Its findings are covered as listed in the table below; P3 belongs to the low-power mode and P5 to the four-element input, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - P1
     - high
     - A stepped release of `fast` still held 0.61 to 0.79 of the tone at its worst phase.
     - No stepped release. The held residue is a property of the channel, printed and documented (R14).
     - Rows output_offset and output_offset_mismatch with no signal at the release; `held_residue_mv` of the `channel` bench at every corner.
   * - P2
     - high
     - A change of element from code 0 to code 30 after calibration would kick the gate line through the uncompensated plates.
     - To be built with element switching: a change of `sel` repeats the end of calibration with the plates on the code lines. The `hold` output built here is the search output that sequence needs.
     - Not covered yet; it is listed in `signoff/pending`.
   * - P4
     - medium
     - The plate repair alone left 12.7 to 21.9 mV/V at 100 kHz.
     - Budgets of 2 mV/V at 10 kHz and 10 mV/V at 100 kHz; the bench prints each block's share. The cascode reference was not the cause: holding `casc` or `iref` to `vdd` with an ideal 20 pF moved the DAC's output current by under 3%, while the resistor bodies moved it thirtyfold (note on the kick plates).
     - Rows supply_rejection_10k and supply_rejection_100k at every corner with 10 and 40 kOhm.

9 Review of the servo bias repair
---------------------------------

The repair described in the note on the normal-path bias after power-up was reviewed once before it was built, by a reviewer who had no part in it and worked from the specification, the plan and the changed netlist, with scratch benches at the worst corner. The fault it repairs and the reviewer's findings are listed in the table below. Figures are from `signoff sim` with the OTA as a schematic and the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - B1
     - high
     - After a 10 us supply ramp the normal path's P-unit gate line settled in 20 to 40 ms, and the trials collapsed the fold `xb` for 300 us, so the output drifted by up to 82.5 mV after `done` (ff_1v98_85, 10 kOhm).
     - The line is driven by a follower in a loop, the mirrors are faster, and the normal pair sees `von` until `done`.
     - Rows powerup_excursion and servo_bias_reset at every corner.
   * - B2
     - medium
     - The first input switches of the normal pair were lvt PMOS. At ff a -200 mV step at `sense` takes `vop` to 1.96 V, the open switch carries about 0.1 uA into `von`, and the output error reaches -64 mV and is still -30.7 mV 1.6 ms later.
     - pfet_01v8 switches of 1/0.5 um, whose off current at ff is under 1 pA.
     - The reviewer's run of the same step with the fix (1.2 mV on `von`, late error -7.5 to +8.9 mV). No row of the project steps `sense` by more than 50 mV.
   * - B3
     - medium
     - The benches of the whole channel start from an operating point in which the search's outputs are all low, so the normal pair sees `von` on both inputs and the servo is open. With the lvt switches `irep` sat 47 mV off, the output drifted to -37.4 mV, and row recovery at ff_1v98_85 with 40 kOhm passed only because its window closed at 350 us.
     - B2's switches remove the leak. The switches take `von` only while the search runs (`fast` or `cmp_enable` high with `done` low), so at the DC start, where the search's outputs are all low, the pair sees `vop` and the servo is closed as before. Without this the `channel` bench at ss_1v62_m20 with 20 kOhm started with `vop` at a rail and ran an overload sequence at `done` (row overload_quiet). Row recovery reads the glitch at the end of the settle count (about 23 mV, the same with the landed OTA) against a level 3 mV on its other side.
     - Rows overload_quiet and recovery at every corner (recovery 69 us at ff_1v98_85 with 40 kOhm, against at most 200 us).
   * - B4
     - low
     - The bias loop had no stability bench. With `done` low the follower carries the 14 pF line, and the margin at ff was 45.6 deg, 41.5 to 49.3 deg over ten samples.
     - 200 fF on the reference drain and 0.2 uA in the follower: 71.3 deg at ff, 69.7 to 72.8 deg over ten samples.
     - Row bias_loop_phase_margin on the `bias_loop` bench, ten samples at every corner, at least 45 deg.

The reviewer found no fault in the operating points and headroom at the three corners (reference drain voltage 0.21 to 0.33 V with the follower in its own p-well, which the reference needs), the start-up after 10 us and 1 ms ramps with ten samples at ss, a second reset 100 us long after calibration, the charge that the line's bypass leaves at `done`, supply rejection, the servo's margins, noise at ff, the output offset with mismatch, and the whole channel at tt and ff. The extracted OTA was not run, because the OTA is not drawn yet.
