# Feedback OTA null

The servo holds `vop` on `von`, so the random offset of the feedback OTA in normal mode is the channel's own output offset after the second stage's gain of about 7. With one input pair for both modes, 0.5/20 um dividers and a 0.5/20 um sink mirror, ten mismatch samples of the channel at tt_1v80_27 gave a normal-mode null with a sigma of 2.7 mV and an output offset of -34.3 to +29.1 mV. The budget is a sigma of 1.1 mV at every corner, with the fast-mode null within a couple of millivolts of it.

## 1 Why the pair is no longer shared

In the kit's mismatch model only the threshold varies, with 3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8, and every mirror in weak inversion refers its threshold error to the input nearly one to one. An OTA of the old form computed from these figures gives a normal-mode sigma of 3.5 mV, and forty independent copies of it at tt gave 3.2 to 3.6 mV. Four things would have to grow about six times in area for 1.1 mV: the pair, the diode loads, the dividers and the sink mirror. The diode loads sit in the fast path, whose phase margin with the 40 kOhm sensor already fell from 60 to 45 degrees once for less. The division from 0.1 uA to 0.2 nA cannot be built from units of one geometry either, because the diode would then be about 500 times the area of the divider, and its mismatch sets the null.

The OTA therefore has two transconductors. The normal one runs always at 1.7 nA of tail, with 280 um2 in each input device, diode loads of four 12/20 um units and one unit in each output mirror (1:4, about 0.2 nA a side), and a 1:1 sink mirror of 14/20 um devices. Its tail is divided from the core's 0.1 uA by a short and a long PMOS, whose ratio moves the normal transconductance but not the null. The fast one has its own pair, loads and mirrors, sized in its own note, and its tail is switched off in normal mode. The two nulls are now independent, so the fast-mode null has to be small too.

## 2 Drain voltages of the mirrors

The first version with the large units gave nominal normal-mode nulls of 1.45, 1.2 and 2.2 mV at tt, ss and ff. The NMOS diode `nd1` sat 150 to 190 mV below the gate of M1, because a 14/20 um device carries 0.2 nA at a low gate voltage, while the output devices M7 and M10 sit at the gate. A long device in the kit still moves about 1% in current for 100 mV of drain voltage in weak inversion, and both mirrors erred in the same direction. Narrow devices that put `nd1` at the gate voltage (0.5/20 um) brought the null to 0.4 mV but raised the sigma to 2 mV. Each output mirror is now self-cascoded, with a short wide device above each long unit and both gates common, so the long devices see nearly equal drains. The nominal nulls are 0.29, 0.26 and 0.69 mV, and the rest at ff_1v98_85 is leakage into the gate (note on leakage into the gate).

## 3 Result

The nulls were taken with ten fixed-seed samples of the channel at each corner with the 20 kOhm sensor, from a scratch operating-point bench that settles both modes (`signoff sim` with `--samples 10 -j 2`, feedback OTA and other blocks schematic, core extracted). The figures below are in mV, sigma first and the range of the ten samples after it.

| Corner | Normal null | Fast null | Fast minus normal | Output offset |
|---|---|---|---|---|
| tt_1v80_27 | 0.77 (-1.49 to 1.00) | 1.73 (-3.29 to 1.71) | 1.62 (-3.00 to 1.41) | 7.8 (-9.7 to 16.2) |
| ss_1v62_m20 | 0.72 (-1.33 to 1.03) | 1.80 (-3.48 to 1.72) | 1.69 (-3.10 to 1.50) | 7.0 (-9.5 to 14.2) |
| ff_1v98_85 | 0.84 (-1.42 to 1.22) | 1.78 (-4.07 to 1.11) | 1.64 (-3.96 to 0.72) | 8.7 (-11.8 to 16.5) |

The same bench on the previous OTA gave 2.69, 2.43 and 2.93 mV for the normal null and 3.26, 2.90 and 3.55 mV for the difference between the modes. The output offset includes the second stage's own offset. The fast-mode null is now the larger of the two, and its mirrors M13 and M14 (40/0.5 um, at the current density of M1 so that `nf1` sits at the gate voltage) carry about half of its variance.
