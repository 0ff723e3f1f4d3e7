# Core resistor bodies on vdd

Every res_high_po segment of `dac_array`, in the unit and base strings, and the four load segments of `input_stage` stand in an n-well tied to `vdd`, and their body terminal is `vdd` in both schematics. The well and its n-tap ring are drawn by the kit's own resistor generators with `n_guard 1`, in place of the p-tap ring to `vss`. The generator sets the ring 0.615 um from the 0.70 um DAC segments and 0.525 um from the 1.42 um load segments, so the segment widths of the note on resistor extraction are kept.

The string nodes of a DAC unit lie between `vdd` and the unit source and follow `vdd`. The res_high_po model puts the poly's capacitance to the body, half at each end, so with the bodies on `vss` that capacitance (about 0.6 pF equivalent) drew the supply ripple out of the units and into `out`. With the bodies on `vdd` it sees only the drop along the string. The load of the input stage is treated the same way, so that `vop` follows `vdd` through its load capacitance as the replica `von` does through its own.

## 1 Drawing

In `dac_array` the track nearest the bank on each side is now `vdd`. It carries the first end of every string and both ends of the four dummy segments, and the near `vss` track is gone, which takes 0.6 um off the cell (138,640 against 138,757 um2). The ring is tied to the `vdd` strap at both ends of the bank, and the `vdd` strap runs up to the far track while the `vss` strap ends at the upper base half. In `input_stage` the two dummies are tied to the ring at both ends and strapped up to the `vdd` line, and the former drop from the ring to the `vss` strap is removed. The placement, its centroid check, the gate-line shield and the code-line diodes are unchanged.

## 2 Extraction

The table below gives the segments in `signoff extract` of each cell.

| Cell | Segments | Body | Device |
|---|---|---|---|
| `dac_array` | 140 (4 dummies) | `vdd` | `sky130_fd_pr__res_high_po w=0.7 l=501.2` |
| `input_stage` | 6 (2 dummies) | `vdd` | `sky130_fd_pr__res_high_po w=1.42 l=522.7` |

LVS drops the dummies as shorted on `vdd`. The wells add 10.8 pF between `vdd` and `vss` in the DAC array and 0.85 pF in the input stage. Both DRC decks pass, including Magic's latch-up rule, and the antenna check finds no violation in either cell.

## 3 Results

The figures below were taken before and after the change with `signoff sim`, both core cells simulated from their extraction (the channel benches from `build/reduced`) and every other block from its schematic. The supply shares are referred to the input, with the 40 kOhm sensor at code 3.

| Figure | Corner | Before | After |
|---|---|---|---|
| `dac_array_noise.in_20k` (pA/rtHz) | ff_1v98_85 | 0.845 | 0.845 |
| `input_stage_noise.vn_20k` (nV/rtHz) | ff_1v98_85 | 10.958 | 10.957 |
| `dac_search` error, 10 kOhm (mV) | ss_1v62_m20 | 0.674 | 0.674 |
| `supply` `dac_10k` (mV/V) | tt_1v80_27 | 1.96 | 1.10 |
| `supply` `dac_100k` (mV/V) | tt_1v80_27 | 18.5 | 9.10 |
| `supply` `replica_10k` (mV/V) | tt_1v80_27 | 77.3 | 77.3 |
| `supply` `replica_100k` (mV/V) | tt_1v80_27 | 80.4 | 80.4 |

With the DAC array simulated from its schematic instead, in a scratch copy of the channel configuration, `dac_100k` falls from 9.06 to 0.24 mV/V and `dac_10k` from 1.00 to 0.25 mV/V. The rest of the extracted figure is wiring and well capacitance, described in the note on the DAC array's supply paths in the layout.

The replica share does not move, because the feedback OTA's replica filter in this tree still holds `von` to `vss` with MOS capacitors. With that filter returned to `vdd` through MIM and the replica bodies on `vdd`, applied in a scratch copy, the same bench reads 0.46 mV/V at 10 kHz and 3.68 mV/V at 100 kHz in all, of which the replica path is 0.61 and 1.24 mV/V.
