# Normal-path bias after power-up and after the trials

The normal transconductor's 26 P units (12/20 um) share one gate line, `vbp`, with about 14 pF on it, most of it to `vdd`. A diode-connected reference of four such units set the line from 0.28 nA. A 10 us supply ramp lifted the line with `vdd`, and only that 0.28 nA pulled it down again, so `vbp` and the tail bias `ntf` came within 10 mV of their operating points 20 to 40 ms after the ramp. The documented reset is 1 ms. The normal path was therefore unbiased when the search ended, and the output drifted after `done`. During the five trials the gate of M1 floats and moves with `sense` by up to about 0.2 V, so `vop` swung far from `von`. The fold on the `von` side (six units) is smaller than the tail (eight units), so `xb` collapsed by 0.27 V and needed about 300 us to return, longer than the 64 fast cycles.

## 1 Runs that showed it

The figures below are from `signoff sim` of the `servo_bias` and `powerup` benches with the landed OTA (schematic, core extracted, nominal die). `tail_ratio` is the tail current 1 ms after the ramp over its value at the operating point of the reset state. `excursion_mv` is the largest output from `done` to 3 ms after it, with no signal and the 10 kOhm sensor.

| Figure | tt_1v80_27 | ss_1v62_m20 | ff_1v98_85 |
|---|---|---|---|
| `tail_ratio` | 0.0009 | 2e-5 | 0.014 |
| `excursion_mv` | 25.7, still falling | 18.5, still falling | 82.5, still falling |

## 2 Attempts

A source follower that drives the line from the reference's drain, with the old 12/20 reference, oscillated as a relaxation loop with a period of about 85 us. An AC run of one 12/20 unit at 0.08 nA gave 42 fF of gate-to-drain transcapacitance. The four reference units put about 170 fF from the line onto the follower's gate node, more than that node's own capacitance, so the line's motion drove the follower's gate the way it was already going. A reference of 6/10 um units has the same W/L and a quarter of that charge, and its current at the units' gate voltage is within 1 to 5% of a 12/20 unit's over the corners (DC sweep of both at each corner).

A master and a slave follower on the same gate node coupled through the slave's gate capacitance and oscillated too. Shorting `ntf` to `nb2` during reset brought the tail up before the P units, so the tail took more than both folds and starved the sink mirror's diode.

With the loop in place and the line on the follower in every mode, the input noise at tt_1v80_27 rose from 10.7 to 12.7 nV/rtHz (OTA share 7.2 nV/rtHz). The loop's gate node has 61 MOhm of reactance at 20 kHz, so the noise of the reference and of I0 reached the line almost unfiltered and no longer cancelled between the folds above the mirror's pole.

The design review of the repair (design review, section 9) found three faults: low-threshold input switches that leaked 0.1 uA at ff when a shock took `vop` to `vdd`, the benches' start from an operating point in which the pair saw `von` on both inputs and the servo was open, and 45 degrees of margin in the bias loop at ff with `done` low. Each was mended before the repair was built.

## 3 Fix

The reference is four pfet_01v8 of 6/10 um with their drains on `vbr`. MNC sinks I0 from `vbr` and a 200 fF MIM returns it to `vdd`, so `vbr` starts above its operating point after a ramp and the line approaches its operating point from the side where the reference is off. MFL (nfet_01v8_lvt 2/0.5 um in its own p-well, body on its source) follows `vbr` onto the master line `vbm` and MSS sinks 0.2 uA from it. `vbp` joins `vbm` through MBY while `done` is low and through 8 MOhm of res_high_po after `done`, which keeps the loop's noise off the P units. The `nb2` bank is 1/5 um, and the tail and sink mirrors are 3/15 um, at their former W/L, so that `nb2`, `ntf` and `nd1` charge within the reset. MN3 takes its input from `vin`, which standard-threshold switches join to `von` while the search runs (`fast` or `cmp_enable` high with `done` low) and to `vop` otherwise, so the trials and the settle count cannot collapse a fold. An overload sequence after calibration leaves `done` high and the pair on `vop`. So does the DC start of a simulation, in which the co-simulated search drives all its outputs low, so that the servo is closed there as before.

## 4 Result

The figures below are from the sign-off run in CI of commit 0705dc6 (2026-12-22), with the OTA as a schematic and the core extracted, and the 20 kOhm lines from `signoff sim` of the `powerup` bench at the same commit. `excursion_mv` includes the glitch at the release of `fast` (about 18 to 24 mV for well under a microsecond), which the landed OTA shows too. `drift_mv` is the largest output from 10 us after `done` on.

| Figure | tt_1v80_27 | ss_1v62_m20 | ff_1v98_85 |
|---|---|---|---|
| `servo_bias` `tail_ratio` | 1.000 | 1.000 | 1.000 |
| `powerup` `excursion_mv`, 10 kOhm | 21.0 | 17.8 | 22.2 |
| `powerup` `excursion_mv`, 20 kOhm | 21.7 | 18.3 | 23.1 |
| `powerup` `excursion_mv`, 40 kOhm | 22.2 | 18.6 | 23.8 |
| `powerup` `drift_mv`, 10 kOhm | 10.3 | 4.8 | 16.9 |
| `powerup` `drift_mv`, 20 kOhm | 8.8 | 3.9 | 14.7 |
| `powerup` `drift_mv`, 40 kOhm | 5.9 | 2.5 | 10.5 |
| `bias_loop` `margin_reset`, ten samples (deg) | 73.1 to 76.0 | 76.1 to 78.9 | 69.7 to 72.8 |

In a scratch copy of the `servo_bias` bench that saves the tail current through the ramp, the tail current at ss_1v62_m20 is within 1% of its operating value about 830 us after the ramp, and the tail mirror's gate is the last node to settle. The drift that remains after `done` comes from `vcasn` and `irep`, which the trials disturb through the input stage while `vop` swings to a rail, and which the replica filter then passes on to `von`.

One run of the `powerup` bench takes about 6 CPU minutes, most of it in the 3 ms of clock after `done`. `servo_bias` takes about 13 s and `bias_loop` about 20 s a sample.
