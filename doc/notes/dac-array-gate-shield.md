# DAC array gate-line shield and centroid

The unit gate line of `dac_array` ran in each row channel between `tail` and `code0`. Each channel now holds, from the cells upwards, `vss`, `gate`, `vdd`, `tail`, `code0` to `code4` and a second `vdd`, and the base lines below the array hold `vss`, `gate`, `vdd`, `tail`, `casc` and `bs`. The gate strap at the left edge lies between the `vss` and `vdd` straps, which reach below every base line, and the supply lines start under the gate strap, so the gate line has a supply on both sides up to its vias.

A first order with `tail` as the lowest line and a code line as the highest still left 9.1 fF from the gate to `tail` and 5.7 fF to `code4`. Those lines face the gate bars of the unit transistors above and below the channel, so the outer lines of a channel are now supplies.

## 1 Coupling

The table below gives the capacitance between the gate line and each signal net in `signoff extract signoff/dac_array.toml dac_array` (extracted layout, capacitance only), before and after the change, in fF.

| Net | Before | After |
|---|---|---|
| `tail` | 82.2 | 2.29 |
| `code0` | 66.1 | 0.49 |
| `code1` | 0.54 | 0.54 |
| `code2` | 0.67 | 0.68 |
| `code3` | 0.97 | 0.97 |
| `code4` | 5.69 | 1.57 |
| `bs` | 46.6 | 40.7 |
| `bd` | 14.6 | 14.6 |

What remains on `bs` and `bd` lies inside the base transistor, between its gate bars and its own source and drain straps. `dac_search` at ff_1v98_85 with 10 kOhm moved from -0.644 to -0.642 mV, and `dac_array_noise` at ff_1v98_85 reads 0.845 pA/rtHz (both with the array extracted).

## 2 Base source and centroids

The base transistor is drawn as two halves of 8 fingers, one 57.5 um below the array's centre row and one 57.5 um above it, so its centroid is the array's centre. Their drains meet at a `bd` strap at the left edge, and the switch stays below the array. The upper half pushes the resistor bank and its tracks up by 12.5 um, and the cell grows from 135,811 to 138,757 um2.

The script derives the pair columns, the track numbers, the segment count and the bank's position from the bit count, the segments of a unit and of a base string, and the pattern. It stops with an error when the pattern does not hold 2^b units of bit b, or when a bit's unit cells or resistor segments, or the base's halves or segments, have their centroid off the array's centre. The centre of an even grid lies between cells, so a bit of an odd count n may sit up to half a pitch divided by n away from it. That allows bit 0 its one cell beside the centre. With one 3 and one 4 exchanged in the pattern's top row, the script stops with "centroid of 4 cells at (82.125, 57.500), array centre at (81.000, 57.500)".
