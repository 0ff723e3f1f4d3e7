# Fast transconductor poles

Once the fast transconductor had its own pair, its loads and output mirrors were sized for a null of about 1.5 mV. It delivers about 0.2 uA a side to the gate (about 6 uS), as before, because the fast loop with the 40 kOhm sensor crosses near 0.9 MHz and any more transconductance costs phase margin.

## 1 Failures on the way

The first sizing ran the pair at 0.5 uA a side into 120 um2 loads in weak inversion, with 1:5 mirrors of about the same area. The diode nodes `pd1` and `pd2` then carried about 0.7 pF, their pole fell to about 3 MHz, and `stability --at rsensor=40e3` at tt_1v80_27 gave a fast-mode phase margin of 52.7 degrees against 66.6 before. The same deck with the old, small loads gave 64.2 degrees, so the diode nodes were the cause, and the N-side pair's capacitance on `vop` cost only about 2 degrees. In weak inversion at a fixed inversion level the pole of a diode node goes as 1/L squared, whatever its current, so the loads had to become short.

Loads of 30/4 um at 1.66 uA a side were tried next. At ss_1v62_m20 they sat in moderate inversion with 1.17 V of source-gate voltage, which left the pair 17 mV of drain voltage and a fast-mode null of -2.4 mV. Loads in weak inversion fixed that.

## 2 As built

The tail is 2 uA (20/4 um from the core's 0.1 uA units), switched by `fast`. The pair is 40/2 um, the loads M5 and M6 are 70/1.3 um in weak inversion at 1 uA, and the mirrors M11 and M12 are 40/3.6 um (1:5, 0.2 uA). M13 and M14 stay at the current density of M1 (120/1.5 um, the W/L of 40/0.5 um at nine times its area), so `nf1` sits at the gate voltage and M11 to M14 see equal drains. Their area was raised for the spread of the hand-over residue (note on the spread of the hand-over residue). With the fast path off at power-up, the gate can no longer be pulled to a rail during the supply ramp (note on the servo loop after power-up).

The phase margins below are from `signoff sim signoff/cacmar.toml stability` on the schematic OTA in the channel, core extracted.

| Corner | Fast mode, 20 kOhm | Fast mode, 40 kOhm | Normal mode, 20 kOhm |
|---|---|---|---|
| tt_1v80_27 | 89.4 | 61.3 | 85.9 |
| ss_1v62_m20 | 92.6 | 61.2 | 86.3 |
| ff_1v98_85 | 86.8 | 61.6 | 85.2 |

The larger M13 and M14 cost about 4 degrees with the 40 kOhm sensor (63.8 to 64.9 degrees before). The normal-mode margin is back near 86 degrees with the folded normal path (note on normal-path poles and gain peaking).
