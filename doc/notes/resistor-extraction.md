# Extraction of res_high_po segments

Magic's sky130 technology extracts a res_high_po whose width falls in one of the kit's bins (0.35, 0.69, 1.41, 2.85 and 5.73 um, within 0.01 um) as the width-specific device, for example `sky130_fd_pr__res_high_po_0p69`. Any other width is extracted as the generic `sky130_fd_pr__res_high_po` with its W, which is the device that the xschem symbols simulate. LVS accepts either against the generic schematic device, so the difference only shows in simulation.

One segment of each width in question, 100 um long, was drawn with the kit's generators (`sky130::sky130_fd_pr__res_high_po_0p69_draw` and `_1p41_draw`, guard ring on), passed the KLayout deck, Magic's full rules and LVS, and was extracted with `signoff extract` in a scratch configuration. Each extracted segment was then biased at 1 uA at tt_1v80_27 and run through `.noise` at 20 kHz, once with signoff's model set (`signoff sim`) and once in plain ngspice with the kit's `sky130.lib.spice` at tt. The results are listed below, with resistance in Ohm and noise in nV/rtHz. In every noisy case the noise equals 4kTR of the resistance read.

| Width drawn (um) | Extracted as | R, signoff models | Noise, signoff models | R, kit library | Noise, kit library |
|---|---|---|---|---|---|
| 0.69 | `sky130_fd_pr__res_high_po_0p69 l=100` | 47623 | 28.10 | 49529 | 0 |
| 0.70 | `sky130_fd_pr__res_high_po w=0.7 l=100` | 46943 | 27.90 | 45854 | 27.57 |
| 1.41 | `sky130_fd_pr__res_high_po_1p41 l=100` | 23309 | 19.66 | 23261 | 0 |
| 1.42 | `sky130_fd_pr__res_high_po w=1.42 l=100` | 23144 | 19.59 | 22608 | 19.36 |

The generic device drawn in the schematic at 0.69 and 1.41 um reads 47623 and 23309 Ohm with signoff's models, and 46518 and 22768 Ohm with the kit library. In signoff's model set the width-specific devices therefore wrap the generic model and agree with it. In the kit library they are silent in `.noise` and read 6.5% (0.69 um) and 2.2% (1.41 um) above the generic device. An extracted netlist that names them gives different answers in the two libraries, and in the kit library a DAC or load would meet its noise row falsely.

The widths just off the bins extract as the generic device in both libraries, so the DAC segment is now 0.70 um wide in `dac_array` and `dac_reference`, and the input-stage load is to use 1.42 um. The generator's guard ring around 0.70 um segments needed no extra spacing (poly.9): the lone segment and the 140-segment bank of `dac_array` pass both decks as drawn.

## 1 Segment length

The length was chosen so that one segment keeps its resistance at tt_1v80_27. The table gives one segment at 3 uA with signoff's models.

| Segment | tt_1v80_27 | ss_1v62_m20 | ff_1v98_85 |
|---|---|---|---|
| W 0.69 um, L 494 um (before) | 233.19 kOhm | 255.78 kOhm | 208.74 kOhm |
| W 0.70 um, L 501.2 um (now) | 233.20 kOhm | 255.85 kOhm | 208.70 kOhm |

The unit, base and reference strings all use this segment, so the current ratios remain resistor ratios.
