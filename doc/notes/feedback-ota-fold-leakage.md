# Leakage in the unbalanced fold

The sink mirror's diode runs at twice the output current, so the fold on the `vop` side (`xa`) must carry exactly twice the current of the fold on the `von` side (`xb`). The folding sources are built for that ratio from units of one geometry, and the tail is fed from the same units, so any error common to all of them cancels. A current that leaks equally from `xa` and `xb`, or from `tailn`, does not cancel. It shifts the gate current by half of itself, and the null by that current over the transconductance, about 0.15 mV for every picoampere.

## 1 First version

The first version with the diode at twice the output gave nominal nulls of 0.29 and 0.37 mV at tt_1v80_27 and ss_1v62_m20 but 2.2 mV at ff_1v98_85 with the tail copied from `nb2`, and 2.5 mV with the tail fed from the source units. Setting every junction area of the OTA to zero in a scratch netlist brought ff to 0.59 mV. Zeroing one group at a time placed most of the rest on the pair's drains (0.92 mV), the tail (0.32 mV) and the tail feed (0.58 mV). The pair's drains sit about 1.8 V above the substrate, and at 85 C each leaked several picoamperes.

## 2 Fix

The pair was narrowed to 7/20 um in two fingers, which shares its drain, and the PMOS tops were shortened to 0.35 um in two fingers. This gave 1.03 mV at ff. MDX, an off copy of MN3 with its drain on `xa`, then doubles the pair's drain leakage on `xa`, so the two folds leak in the ratio of their currents. This gave 0.53 mV in the scratch netlist. The nulls of the OTA as built are listed in the note on the feedback OTA null.

A ratio of 3:2 in the sink mirror halves the sensitivity, but it left 0.75 mV at ff and 0.48 dB of peaking, so it was not kept.
