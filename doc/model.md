# Cacmar behavioural model

## 1 Model

`model/cacmar.va` is a Verilog-A model of the channel with the ports of the `cacmar` subcircuit, `hold` and `overload` included, so a bench can put it in place of the transistors. It is compiled with OpenVAF (`make build` writes `build/model/cacmar.osdi`) and is continuous in time. The code, `fast`, `cmp_enable` and the supply enter as voltages through smooth steps of 20 mV width about mid-supply, and the comparator's decision is a steep function of `sense - vtarget`. The model has no clocked or event-driven part.

The equations follow the signal from the sensor to the output:

| Part | Equation |
|---|---|
| Bias DAC | I(sense) = (ibase + istep code) V(vdd, iref) / vref_drop, with cdac + cbottom on `sense` |
| Coupling | c1 from `sense` to the gate, cin from the gate to ground |
| Input stage | i = gm1 vslope (exp(vg / vslope) - 1), vslope = gm1 / (2 gm1_2), vg = V(gate) - vg0, into rout1 and cout1 about vop0 |
| Servo OTA | i(gate) = imax tanh(gm (vop - von - vos_ota) / imax), gm and imax blended from normal to fast-settle by `fast`, the normal path's input delayed by one pole at fota |
| Replica | von = von0 through a one-pole filter at fvon |
| Second stage | vout = -vsat2 tanh(a2 (vop - von) / vsat2) through one pole at f2, about vcm2 |
| Comparator | decision = vdd level(cmp_enable) level(sense - vtarget - voff), of width vsteep |
| Overload detector | overload = vdd level(abs(vop - von) - vtrip), of width vtrip_edge |

The model has three noise sources. The gate carries a white and flicker voltage noise (enw, fcorner) as a current gm1 en into `vop`. The servo puts a white and flicker current (inota, fcorner_ota) on the gate. The replica carries a white and flicker voltage (envon, fcorner_von) ahead of its filter, which reaches the second stage against `vop` and dominates the input noise below about 2 kHz.

## 2 Parameters

Every parameter comes from a block testbench that the model bench (`scripts/model_bench.tcl`, signoff bench `model`) runs at the corner of the run, with the same models and cells as the other benches. The input stage and the DAC array are simulated as extracted where `signoff/cacmar.toml` names their extraction. The benches are listed in the table below.

| Bench | Blocks | Parameters |
|---|---|---|
| `benches/model/dac.sp` | `bias_dac` with `sense` held at 250 mV | ibase, istep (codes 0 and 31), vref_drop, cdac |
| `benches/model/input_stage.sp` | bias core, input stage, servo, second stage, C1, fed from a 1 Ohm source | vg0, vop0, vos_ota, c1 and cin at 10 kHz, gm1 = A1(10 kHz) / rout1, cout1 from the stage's -3 dB point, gm1_2 from the transfer of an open-loop copy at the servoed gate voltage +-10 mV, replica and gate noise |
| `benches/model/feedback_ota.sp` | bias core, OTA with `vop` on the replica and the gate held at vg0 | gm_normal, gm_fast at 10 Hz, fota from the normal path's phase at 1 kHz, imax of each mode (the smaller of +-200 mV), von0, fvon, inota |
| `benches/model/second_stage.sp` | bias core, second stage with 1 pF loads | a2 and f2, vsat2 by least squares over the transfer from -300 to +300 mV, vcm2 |
| `benches/overload_detector.sp` | bias core, overload detector (the block's own testbench) | vtrip, half the distance between the two trip points |

The gate noise is what remains of the input stage bench's output noise, referred to the gate at 10 kHz and 100 kHz, once the replica's part (its own noise over A1) and the servo's part (its current on C1 and cin) are taken off. The replica's noise is fitted at 1 kHz and 10 kHz, and the servo's at 1 kHz and 100 kHz. The comparator's offset voff is a parameter of the logic testbench and is 0 in the model bench, which sets no comparator parameter.

## 3 Agreement with the transistors

The model bench runs `benches/model/channel.sp` twice, with the transistor channel and with the model, each with the 20 kOhm sensor at code 11 and a tone in series with the sensor, and prints the difference of the gains at 10 kHz as `gain_error` for the specification's 0.5 dB limit, and at 1 kHz and 150 kHz as `gain_error_1k` and `gain_error_150k` for the project's rows model_gain_1k and model_gain_150k, held to the same limit at every corner. The model bench of the sign-off run in CI of commit 0705dc6 (2026-12-22, transistor channel with the core extracted and the other blocks from their schematics) gave the figures in the table below.

| Corner | Transistors at 10 kHz | Model at 10 kHz | Error at 1 kHz | Error at 10 kHz | Error at 150 kHz |
|---|---|---|---|---|---|
| tt_1v80_27 | 39.46 dB | 39.61 dB | 0.19 dB | 0.15 dB | 0.22 dB |
| ss_1v62_m20 | 39.22 dB | 39.35 dB | 0.18 dB | 0.13 dB | 0.21 dB |
| ff_1v98_85 | 39.51 dB | 39.67 dB | 0.21 dB | 0.17 dB | 0.23 dB |

Two further comparisons were run once at tt_1v80_27, outside CI. A 300 us transient of the transistor channel (core extracted) with a 10 kHz tone of 1 mV and of 5 mV gave a THD of 0.53% and 2.60% at the differential output, against 0.54% and 2.65% from the model. The distortion is mostly the second harmonic of the input device, which runs near weak inversion. A `.noise` run of the input stage bench gave 89 nV/rtHz at 1 kHz and 10.7 nV/rtHz at 20 kHz referred to `sense`, against 96 and 10.4 nV/rtHz from the model.

## 4 Records

`make model-noise`, `make model-linearity` and `make model-sensors` run the model with the parameters of the model bench at each corner and write `build/model/band_noise.csv`, `linearity.csv` and `sensors.csv`. Their results are recorded in the datasheet with the run that made them.
