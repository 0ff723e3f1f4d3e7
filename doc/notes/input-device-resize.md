# Input device and coupling capacitor sizes

The first cut ran M1 at 30 uA with 6000/0.5 um (3000 um2) against a 30 pF C1. Its gate capacitance `Cin` was 13.6 pF, so C1 passed 0.69 of the sensor signal, and M1 alone took the supply power to 103 uW at tt_1v80_27. At ff_1v98_85 the noise bench split the 12.7 nV/rtHz into 10.8 from M1, 4.2 from the second stage, 3.6 from the OTA and 2.7 from the bias.

A scratch sweep at ff_1v98_85 varied the current of M1 (through the number of 120 kOhm load segments, so the load drop and the first-stage gain stay the same), its width and length, and C1. Each point is the schematic's input noise at 20 kHz from `.noise` on the deck of the `noise` bench, with `Cin` from the charge drawn at 10 kHz. A selection is listed below (nV/rtHz, pF).

| M1 current | M1 W/L | C1 | Input noise | Cin | M1 share | Second stage | OTA |
|---|---|---|---|---|---|---|---|
| 30 uA | 6000/0.5 | 30 | 12.68 | 13.7 | 10.81 | 4.19 | 3.62 |
| 30 uA | 6000/0.5 | 60 | 10.32 | 13.7 | 9.12 | 3.48 | 1.89 |
| 30 uA | 4000/0.5 | 60 | 10.61 | 9.5 | 9.57 | 3.30 | 1.88 |
| 20 uA | 6000/0.5 | 30 | 13.84 | 13.3 | 12.06 | 4.12 | 3.61 |
| 20 uA | 4000/0.5 | 30 | 13.41 | 9.2 | 11.90 | 3.73 | 3.60 |
| 20 uA | 4000/0.5 | 45 | 12.11 | 9.2 | 10.96 | 3.41 | 2.44 |
| 20 uA | 4000/0.5 | 60 | 11.49 | 9.2 | 10.50 | 3.25 | 1.87 |
| 20 uA | 4000/0.5 | 75 | 11.13 | 9.2 | 10.22 | 3.16 | 1.54 |
| 20 uA | 3000/1 | 60 | 11.83 | 13.0 | 10.77 | 3.45 | 1.89 |
| 20 uA | 2000/1 | 60 | 12.08 | 9.0 | 11.13 | 3.29 | 1.88 |
| 15 uA | 4000/0.5 | 60 | 12.33 | 9.0 | 11.37 | 3.22 | 1.87 |
| 15 uA | 6000/0.5 | 60 | 12.31 | 13.1 | 11.21 | 3.40 | 1.88 |

C1 is the cheapest lever. It raises the coupling and divides the OTA's noise current by a larger admittance, and it costs area outside the core but no power. Doubling C1 to 60 pF is worth as much as 10 uA in M1. Below 20 uA the thermal noise of M1 alone leaves no margin to the 12 nV/rtHz stretch row at ff, and above 2000 um2 the extra gate capacitance takes back what the flicker noise gains.

M1 now runs at 20 uA with 4000/0.5 um (2000 um2, 40 fingers), the load is four 120 kOhm segments (30 kOhm), the cascode is 80/1 um at the same density as its bias diode, and C1 is 60 pF (40 units of cap_mim_m3_1, 30 by 25 um). In the schematic runs after the change the input noise was 10.6, 9.9 and 11.4 nV/rtHz at tt_1v80_27, ss_1v62_m20 and ff_1v98_85, `Cin` 9.1 pF, and the supply power of the channel bench 87.5 uW at tt_1v80_27. The second stage is now the largest share after M1, at about 3.2 nV/rtHz. Halving it would need its current doubled, about 14 uW, for 0.5 nV/rtHz at the input, so it was left as it is.
