# Bias DAC

## 1 Design

The bias DAC sources 4 to 27.25 uA into the sense node in steps of 0.75 uA. Each source is a pfet_01v8_lvt whose source is degenerated from vdd by a string of identical res_high_po segments (W 0.70 um, L 501.2 um, about 233 kOhm). A unit has four segments and a 24/4 um transistor, so 0.70 V falls across its degeneration at the typical corner. The always-on base source is 16/3 units: four parallel strings of three segments and a 128/4 um transistor. The reference diode is 4/3 of a unit at 1 uA with three segments. Units, base and reference share one channel density and one segment, so the current ratios are resistor ratios and the range follows the 1 uA reference at every corner.

Each unit drain reaches the common tail through its own nfet_01v8_lvt series switch, driven directly by its code bit. The tail is the source of one pfet_01v8_lvt cascode (400/0.35 um, 20 fingers) whose drain is `out`. In weak inversion at L 0.35 um the cascode needs little Vsg, which leaves at least 0.22 V across every unit at the slow corner.

The reference takes the bench current at `iref`, which is the drain of the reference transistor stacked on a cascode replica (one 20 um finger of the output cascode), so the reference sits at the Vds of the units. The unit gate line is this node filtered by 3 MOhm (13 segments) and about 200 pF (twelve 100/20 um lvt MOS capacitors to vdd, plus the unit gates). The cascode gate `casc` is the same node through 0.93 MOhm (four segments) and a 3.4 pF MOS capacitor, which keeps cascode kicks off the reference.

A PMOS-input follower of the reference node drives the filter's input (`fol`), and is always on. Its tail is a long lvt PMOS with its gate at vss (2.5 to 3.8 uA over the corners), and its output transistors are four times its reference side, so it sinks four times its tail while it pulls the filter capacitance down after power-up. While `done` is low a transmission gate shorts the filter resistor, so the follower holds the gate line directly during the search. When `done` rises the gate opens, and because the follower stays on, the gate line keeps the level it had. The follower's offset from the reference node (-8 to +3 mV) is then a fixed shift of the DAC current of about 1%, the same during the search and after it.

Each unit that switches in pulls the gate line down through its gate-source capacitance, because its source falls by the 0.7 V of its degeneration. Code 16 alone moved the line 32 mV at the fast corner, which the follower's tail needs about 10 us to restore, against 2.5 us between a code step and its decision. Each code line therefore drives the gate line through MIM capacitors of 0.22 pF a unit (16, 8, 4, 2 and 1 units of 10.5 by 10.5 um), which put the opposite charge back. The gate line then stays within 2.2 mV of its settled level at every decision of the search at the three corners.

## 2 Ports

The ports of the three cells are listed below in netlist order.

| Cell | Ports |
|---|---|
| `bias_dac` | vdd vss iref done code4 code3 code2 code1 code0 out |
| `dac_reference` | vdd vss iref done gate casc |
| `dac_array` | vdd vss gate casc code4 code3 code2 code1 code0 out |

The signals are described in the next table.

| Port | Direction | Description |
|---|---|---|
| `iref` | inout | 1 uA reference, sunk to ground by the bench (0.19 to 1.04 V) |
| `done` | input | Low during calibration (filter bypassed), high after it (filter in) |
| `code4` to `code0` | input | Bit N switches 2^N units, 0 or vdd from kit buffers |
| `gate` | internal | Unit gate line, 0.19 V at the slow corner |
| `casc` | internal | Cascode gate, 0.19 V at the slow corner |
| `out` | output | Current into the sensor (`sense`) |

## 3 Results

The figures below come from the sign-off run in CI of commit 0705dc6 (2026-12-22), benches `dac`, `dac_noise` and `dac_technique`, with the drawn DAC unit array simulated from its extraction (parallel devices merged, capacitors under 1 fF dropped) and the reference from its schematic with estimated wire loads. The DAC bench loads `out` with 10 kOhm and 2 pF and keeps `done` low, the noise benches use code 28, `done` high and a noiseless 10 kOhm sensor.

| Figure | tt_1v80_27 | ss_1v62_m20 | ff_1v98_85 | Unit |
|---|---|---|---|---|
| `i_code0` | 4.018 | 3.986 | 4.057 | uA |
| `i_code28` | 25.09 | 24.89 | 25.33 | uA |
| `i_code31` | 27.35 | 27.12 | 27.61 | uA |
| `sense_code31` | 273.5 | 271.2 | 276.1 | mV |
| `step_error_lsb` | 0.0007 | 0.0008 | 0.0007 | LSB |
| `vgate` | 0.604 | 0.192 | 1.038 | V |
| `vcasc` | 0.607 | 0.189 | 1.046 | V |
| `unit_vr` | 0.702 | 0.764 | 0.634 | V |
| `unit_vds_code31` | 0.269 | 0.224 | 0.314 | V |
| `casc_vds_code31` | 0.554 | 0.359 | 0.754 | V |
| `code31_loss_pct` | 0.018 | 0.026 | 0.015 | % |
| `buffer_offset_mv` | -2.60 | 3.12 | -8.02 | mV |
| `t_settle_us` | 26.9 | 34.6 | 25.3 | us |
| `idd_overhead_idle_ua` | 4.40 | 3.47 | 4.77 | uA |
| `in_20k` | 0.737 | 0.651 | 0.844 | pA/rtHz |
| `in_array` | 0.727 | 0.643 | 0.830 | pA/rtHz |
| `in_unit_resistors` | 0.702 | 0.626 | 0.793 | pA/rtHz |
| `in_reference` | 0.120 | 0.099 | 0.154 | pA/rtHz |
| `in_bare` | 1.050 | 1.007 | 1.093 | pA/rtHz |
| `in_bare_thermal` | 1.042 | 0.998 | 1.086 | pA/rtHz |
| `in_bare_flicker` | 0.129 | 0.138 | 0.122 | pA/rtHz |
| `noise_ratio` | 1.43 | 1.55 | 1.29 | |

`code31_loss_pct` compares code 31 into the 10 kOhm sensor with code 31 into a short, so a small value shows that the units and the cascode stay saturated at 275 mV. `t_settle_us` is counted from the start of a 10 us supply ramp, with `done` low, until the code-31 current stays within 1% of its final value. The search must hold at least this long after the supply is up before its first trial. The overhead is the reference and the follower, the same while calibrating and idle.

## 4 Noise

The degeneration resistors of the units carry most of the output noise (0.79 pA/rtHz of the 0.84 pA/rtHz at the fast corner), and the transistors of the array add the rest of `in_array`. The reference, the follower and the filter stay below 0.16 pA/rtHz at every corner because the filter capacitor is about 200 pF. The groups are summed from the `.noise` contributions by device path (`scripts/noise_groups.tcl`), which works on the extracted array too, where the devices are renumbered.

The bare array in `dac_technique` is built in the bench from lvt PMOS sources of 2.5/38.4 um (two 2.5/19.2 um devices in series), which have the 96 um2 of gate of a degenerated unit and spend about 0.7 V as overdrive at 0.75 uA at the typical corner, with the same reference current, filter, cascode and sensor. At equal current, gate area and typical headroom it is 1.29 to 1.55 times noisier in amplitude, 1.7 to 2.4 times the noise power. Its flicker part at 20 kHz is about 0.13 pA/rtHz, so the ratio is set by the thermal noise, which is what the degeneration buys.
