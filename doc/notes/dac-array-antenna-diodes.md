# DAC array antenna diodes and the antenna check

Each code line of `dac_array` is a metal2 line in every row channel, about 185 um from its strap to the right edge, and the rows are joined by a metal3 strap. Under the kit's partial antenna model (metal sidewall ratio at most 400 on each plane, without a diode) a row's piece of a code line reaches one to four 0.15 um2 switch gates. As first drawn, the pieces with one or two gates reached ratios of 449 to 893 on metal2, and the code0 strap 580 on metal3.

Every unit switch now has a `sky130_fd_pr__diode_pw2nd_05v5` of 0.45 x 0.45 um (0.2025 um2, the generator's minimum) below it, joined in metal1 to the switch's lower gate contact. The schematic carries the same 31 diodes (`DU4[15:0]` to `DU0`), and LVS matches. A diode adds about 0.27 fF to its code line. The input stage has no gate small enough to need one.

## 1 One gate a node

Magic's `antennacheck` checks the first gate it meets on each node, over the wire that reaches that gate through the plane being checked and the planes below. A row's piece of a code line is joined to the other rows only through metal3, so on metal2 Magic checked one row of each code line and passed over the rest. The project's check (`scripts/antenna_check.tcl`) therefore extracts and checks the flattened cell four times. Each pass takes away the metals above one plane, which makes every piece below it a node of its own. The table below gives the violations that each pass found in the array as first drawn and in the array with its diodes.

| Pass (highest metal kept) | First drawing | With diodes |
|---|---|---|
| full | 5 | 0 |
| metal2 | 9 | 0 |
| metal1 | 0 | 0 |
| locali | 0 | 0 |

The full pass found code0 to code3 on metal2 and code0 on metal3. The metal2 pass found all nine row pieces of code0 to code3 that reach fewer than three gates. The input stage is clean in every pass.

## 2 Running it

`make antenna` checks both cells and keeps `build/antenna/CELL.txt` only when the cell is clean. `make core` runs it. The check exits 1 on a violation and 2 when Magic fails, a pass is missing, a pass extracted no devices, or a line of Magic's check output cannot be read. It took 117 s of wall time (113 s of CPU) for both cells. `make antenna-fault` applies `tests/faults/dac_array_antenna_diode.patch` to a copy of the tree, which drops the diode of the only bit-0 unit, and passes only when every violation found is on code0. It reports three (metal2 in the full and metal2 passes, metal3 in the full pass).

## 3 Reduced netlist

`scripts/netlist_reduce.tcl` puts the two ends of every two-terminal device in name order, so it writes the diodes as `code4 vss`, reversed. signoff then refuses `build/reduced/dac_array.spice` ("not an extraction of this cell"), and no channel bench that includes the array can run. The reducer must leave the terminals of a diode in their order. With that change made in a scratch copy, `signoff sim signoff/cacmar.toml dac_search --corner ff_1v98_85 --at rsensor=10e3` gives -0.642 mV, against -0.644 mV before the diodes and the gate-line shield (DAC array extracted).
