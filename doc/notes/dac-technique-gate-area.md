# Technique bench at equal gate area

The first bare array of the `dac_technique` bench was built from lvt PMOS sources of 1.25/20 um, which have 25 um2 of gate against the 96 um2 of a degenerated unit (24/4 um in three fingers). Part of the ratio of 1.54, 1.64 and 1.43 that it gave at tt_1v80_27, ss_1v62_m20 and ff_1v98_85 was therefore the flicker noise of the smaller device, not the technique.

Each bare unit is now 2.5/38.4 um, which gives the same 96 um2 and an overdrive of 0.696 V at 0.75 uA and tt_1v80_27, against 0.700 V across the degeneration of a DAC unit. The continuous pfet_01v8_lvt models stop at L = 20.2 um, so each bare source is two 2.5/19.2 um devices in series. The base and the reference keep their widths of 16/3 and 4/3 of a unit. The bench takes the size of the filter segments from the first degeneration segment of the DAC reference at run time, because the bracketed names of the filter resistors cannot be read through `@`.

The table below gives the 20 kHz current noise at code 28 in pA/rtHz, from `signoff sim` runs of the bench with the extracted DAC array and the schematic reference. The flicker part is the sum of the 1/f parts of the array devices (units, switches, base and cascode), and the thermal part is the rest of the total. The bench prints this split for the bare array alone, because the names of the extracted DAC devices cannot be listed in the deck. The split of the DAC comes from copies of the same runs that wrote the per-device spectra to a file.

| Corner | Degenerated | Thermal | Flicker | Bare | Thermal | Flicker | Ratio |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 0.737 | 0.735 | 0.049 | 1.050 | 1.042 | 0.129 | 1.43 |
| ss_1v62_m20 | 0.651 | 0.650 | 0.043 | 1.007 | 0.998 | 0.138 | 1.55 |
| ff_1v98_85 | 0.845 | 0.843 | 0.056 | 1.093 | 1.086 | 0.122 | 1.29 |

The headroom is equal at the typical corner alone. The bare overdrive is 0.60 V at ss_1v62_m20 against 0.77 V of degeneration, and 0.81 V at ff_1v98_85 against 0.63 V, because the resistors and the thresholds move apart over the corners. This is why the ratio falls from the slow to the fast corner.

A split from the white floor of a `.noise` sweep was tried first and failed. On the schematic at tt_1v80_27 the spectrum of the degenerated DAC has its minimum near 80 kHz (0.727 pA/rtHz), below the 0.732 pA/rtHz of thermal noise at 20 kHz, because the filtered reference noise still falls there. Above 200 kHz it rises again (0.82 pA/rtHz at 1 MHz), so no frequency gives the 20 kHz thermal part, and the flicker part came out twice the device sum.
