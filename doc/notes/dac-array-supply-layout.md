# DAC array supply paths in the layout

With every resistor body of `dac_array` on `vdd`, the DAC's share of the supply bench (`signoff sim signoff/cacmar.toml supply --corner tt_1v80_27 --at rsensor=40e3`, code 3) falls from 9.06 to 0.24 mV/V at 100 kHz when the array is simulated from its schematic, but only from 18.5 to 9.10 mV/V from its extraction. The difference lies in capacitance that only the layout has, between nodes that follow `vdd` and nodes that do not. Both the cascode source `tail`, which follows `casc`, and the base source `bs` follow `vdd`.

## 1 Share of each group

Each row below removes one group of capacitors from the reduced extraction of the array, in a scratch copy, and runs the same bench. The capacitance is the sum of the capacitors removed.

| Capacitors removed | fF | `dac_10k` (mV/V) | `dac_100k` (mV/V) |
|---|---|---|---|
| none | 0 | 1.10 | 9.10 |
| every one on `bs` or `bd` | 295 | 0.76 | 5.02 |
| every one on `tail` | 307 | 0.82 | 5.90 |
| every one on `tail`, `bs`, `bd` or `out` | 607 | 0.56 | 2.15 |
| unit source nodes (their wells) to `vss` | 662 | 1.05 | 8.45 |
| string links to `vss` | 336 | 1.02 | 8.12 |

The largest single capacitors are `bs` to `vss` (157 fF, mostly the base's n-well, which is tied to its source), `tail` to `vdd` (83 fF), `code0` to `tail` (66 fF), `tail` to `vss` (66 fF) and `out` to `tail` (50 fF). In every row channel the `tail` line runs beside `code0`, and the code lines hold still while `vdd` moves. The same coupling raises the share of the control lines from 0.10 mV/V at 100 kHz on the schematic to 1.80 mV/V on the extraction.

## 2 Open

These paths are outside the resistor banks and are not changed. A `vdd` line between `tail` and `code0` in each channel would turn most of the `tail` coupling into capacitance to a node that moves with it. The base's well could sit on `vdd` rather than on `bs`, at the cost of body effect in the base transistor, which the headroom at ss_1v62_m20 must then absorb. Either must be judged on the extracted array with the supply bench and the DAC noise row.
