# Feedback OTA null

The servo holds `vop` on `von`, so the random offset of the feedback OTA in normal mode is the channel's own output offset after the second stage's gain of about 7. With one input pair for both modes, 0.5/20 um dividers and a 0.5/20 um sink mirror, ten mismatch samples of the channel at tt_1v80_27 gave a normal-mode null with a sigma of 2.7 mV and an output offset of -34.3 to +29.1 mV. The budget is a sigma of 1.1 mV at every corner, with the fast-mode null within a couple of millivolts of it.

## 1 Why the pair is no longer shared

In the kit's mismatch model only the threshold varies, with 3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8, and every mirror in weak inversion refers its threshold error to the input nearly one to one. An OTA of the old form computed from these figures gives a normal-mode sigma of 3.5 mV, and forty independent copies of it at tt gave 3.2 to 3.6 mV. Four things would have to grow about six times in area for 1.1 mV: the pair, the diode loads, the dividers and the sink mirror. The diode loads sit in the fast path, whose phase margin with the 40 kOhm sensor already fell from 60 to 45 degrees once for less. The division from 0.1 uA to 0.2 nA cannot be built from units of one geometry either, because the diode would then be about 500 times the area of the divider, and its mismatch sets the null.

The OTA therefore has two transconductors, and their nulls are independent. The fast one has its own pair, loads and mirrors, sized in its own note, and its tail is switched off in normal mode.

The normal one is a folded stage. The pair MN3 and MN4 (7/20 um, 140 um2) sinks about 0.3 nA a side from self-cascoded sources of 12/20 um PMOS units on a DC gate line, eight on the `vop` side and six on the `von` side, and the tail is fed from eight more units through a 1:1 NMOS mirror of 3/15 um units. The `von` side folds into the gate, and the `vop` side folds into the two-unit diode of a 3/15 um sink mirror whose one-unit output sinks from the gate. Because the sources carry no signal, their area costs no pole. A change common to all PMOS units moves the tail and both folds together and cancels. The terms of the null, computed from the kit's figures, are listed below.

| Part | Null sigma (mV) |
|---|---|
| Pair, 140 um2 a side | 0.40 |
| Sources of `xb` (six units) | 0.31 |
| Sources of `xa` (eight units) | 0.18 |
| Sink mirror, 2:1 of 45 um2 units | 0.41 |
| Tail feed and tail mirror | 0.33 |
| Total | 0.75 |

The two NMOS mirrors were 4/20 um (80 um2 a unit, 0.31 and 0.27 mV, 0.67 mV in all) until they had to charge within the 1 ms reset after a supply ramp (note on the normal-path bias after power-up).

## 2 Drain voltages of the mirrors

The first mirror OTA with large units gave nominal normal-mode nulls of 1.45, 1.2 and 2.2 mV at tt, ss and ff, because its NMOS diode sat 150 to 190 mV below the gate while the output sat at the gate, and a long device in the kit still moves about 1% in current for 100 mV of drain voltage in weak inversion. Every unit of the folded stage now sits under a short, wide top with its gate on the same line. The tops are sized in proportion to their currents, so all PMOS units see the same drain voltage, and the two sides of the sink mirror and of the tail mirror do too. The nominal nulls are -0.01, -0.09 and 0.47 mV, and the rest at ff_1v98_85 is junction leakage (note on leakage in the unbalanced fold).

## 3 Result

The nulls were taken with ten fixed-seed samples of the channel at each corner with the 20 kOhm sensor, from a scratch operating-point bench that settles both modes (`signoff sim` with `--samples 10 -j 2`, feedback OTA and other blocks schematic, core extracted). The figures below are in mV, sigma first and the range of the ten samples after it.

| Corner | Normal null | Fast null | Fast minus normal | Output offset, settled |
|---|---|---|---|---|
| tt_1v80_27 | 0.78 (-1.26 to 1.40) | 1.33 (-1.84 to 2.33) | 0.95 (-0.95 to 1.91) | 5.5 (-4.0 to 10.7) |
| ss_1v62_m20 | 0.79 (-1.38 to 1.33) | 1.36 (-1.96 to 2.37) | 0.95 (-0.89 to 1.92) | 5.5 (-4.1 to 11.3) |
| ff_1v98_85 | 0.74 (-0.69 to 1.78) | 1.24 (-2.30 to 1.76) | 0.91 (-1.99 to 0.82) | 5.3 (-6.9 to 7.2) |

These samples were taken with the 4/20 um mirrors. The sign-off run's rows output_offset_mismatch and settled_offset_mismatch hold the output offset of the OTA as built. The mirror OTA before it gave 0.72 to 0.84 mV for the normal null with the same bench, and 2.69, 2.43 and 2.93 mV before that. The output offset includes the second stage's own offset. The fast-mode null is still the larger of the two, and since M13 and M14 were enlarged its largest terms are the loads M5 and M6 and the mirrors M11 and M12.
