# Replica filter and the supply

With 1 V of ripple on `vdd` in normal mode, `vop` follows the supply through the load of the input stage, while the replica filter held `von` to `vss` through ten inverted NMOS capacitors. The second stage then amplified the whole ripple, about 6 V/V at the output. The poly resistors of the replica string and of the filter also had their bodies on `vss`, so `irep` lagged the supply as well.

`von` sits only 0.5 to 0.6 V below `vdd`, so no MOS capacitor works from it to the supply. The filter now returns to `vdd` through 26 MIM units of 32 by 32 um (26,600 um2, 53 pF at typical), and every res_high_po of the string and the filter has its body on `vdd`, over an n-well tied to `vdd`. The kit's MIM model has no bottom-plate parasitic, so 1.1 pF from `vdd` to `vss` stands in for it, scaled from the estimate on the bottom plate of C1.

A scratch bench of the OTA alone (ideal `irep` sink, `done` high) gave the figures below. The corner is the -3 dB point from `irep` to `von`, and tracking is the magnitude from `vdd` to each node (schematic).

| Corner | Filter corner (Hz) | `von` at 10 kHz | `von` at 100 kHz | `irep` at 100 kHz |
|---|---|---|---|---|
| tt_1v80_27 | 339 | 0.987 | 0.987 | 0.994 |
| ss_1v62_m20 | 282 | 0.990 | 0.989 | 0.993 |
| ff_1v98_85 | 420 | 0.986 | 0.987 | 0.996 |

With the MOS capacitors the same bench gave 0.035 for `von` and 0.877 for `irep` at 10 kHz at tt_1v80_27. The corner stays under 500 Hz at ff_1v98_85, where low resistors and low MIM capacitance meet, with 16% to spare. With the MIM alone `von` tracked to 0.998. The rest of the lag comes from the gates of the two input devices on `von` (MN4 and M4, about 0.5 pF to `vss`), so about 13 mV/V of supply ripple still reaches `vop - von` in normal mode, about 1 mV/V referred to the sensor.
