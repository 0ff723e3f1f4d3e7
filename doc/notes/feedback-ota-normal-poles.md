# Normal-path poles and gain peaking

The normal transconductor is a folded stage. Its input pair MN3 and MN4 (7/20 um, two fingers) sinks about 0.32 nA a side at tt_1v80_27 from two self-cascoded PMOS sources whose gates sit on the DC line `vbp`, so their area costs no pole. The `von` side folds 0.16 nA through MCB straight into the gate. The `vop` side folds 0.31 nA through MCA into the diode of the sink mirror (M9, two 3/15 um units), whose output M10 (one unit) sinks 0.16 nA from the gate. The signal therefore reaches the gate two ways. Two thirds of it pass only the fold node `xb`, and one third passes `xa` and the mirror node `nd1`. The tail (MNT, 1:1 from MNF) is fed from eight of the same PMOS units as the folding sources (MSF), so the tail and both fold currents follow one reference.

## 1 Why the mirror OTA peaked

The first normal path loaded the pair with diode-connected PMOS units (four 12/20 um units against one in each output mirror) and returned one side through a 1:1 NMOS mirror. Each mirror node carried gate area in proportion to its share of the null. For a k:1 mirror of unit area A at k times the output current, the ratio of its node pole to the loop crossover is Cg k / (A1 c A (k + 1)), and its term in the null is Avt sqrt((k + 1) / (k A)). At a fixed term in the null, the ratio is therefore Cg sigma^2 / (A1 c Avt^2) times (k / (k + 1))^2, whatever the unit size. With pfet_01v8 (5.86 mV um), c about 2.3 fF/um2 and a term of 0.42 mV, this gives about 6, which is the 1.4 kHz that was seen against a 200 Hz crossover. Five times faster nodes would need about 0.9 mV from each PMOS mirror, more than the whole budget.

Copies of the old OTA at tt_1v80_27 with the 40 kOhm sensor placed the peaking on both kinds of node. With small PMOS units and the 14/20 um sink mirror, the peaking was 0.64 dB. With the PMOS units as built and a small sink mirror, it was 1.04 dB. With both small, it was 0.006 dB.

## 2 Designs that missed

A folded stage with a 1:1 sink mirror (2/12 um units, each fold at half the pair current) gave 0.46, 0.45 and 0.54 dB of peaking at tt, ss and ff with the 40 kOhm sensor. The null sigma over 30 samples at tt was 0.73 mV. Halving the mirror units brought ff to 0.44 dB but raised the computed null to 0.83 mV, so neither met 0.5 dB with margin. A node in the fold at the output current has the same limit as the old sink mirror. Running the diode at twice the output current raises that node's pole and, more importantly, halves the share of the signal that passes it.

The long input pair is not free in a folded stage (note on the lag of the normal input pair), and an unbalanced fold is sensitive to leakage at 85 C (note on leakage in the unbalanced fold).

## 3 Result

The figures below are from `signoff sim signoff/cacmar.toml ac` and `stability` with the OTA as a schematic in the channel and the core extracted. Peaking is `gain_peak - gain_10k`, and the aim is at most 0.5 dB.

| Corner | Sensor | Peaking (dB) | Gain at 10 kHz (dB) | f_high (Hz) | f_low (kHz) | Phase margin, 20 kOhm (deg) |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 40 kOhm | 0.25 | 39.43 | 227 | 276 | 85.9 |
| tt_1v80_27 | 10 kOhm | 0.26 | 39.44 | 227 | 574 | |
| ss_1v62_m20 | 40 kOhm | 0.24 | 39.20 | 194 | 268 | 86.3 |
| ss_1v62_m20 | 10 kOhm | 0.25 | 39.20 | 195 | 530 | |
| ff_1v98_85 | 40 kOhm | 0.27 | 39.48 | 249 | 282 | 85.2 |
| ff_1v98_85 | 10 kOhm | 0.28 | 39.49 | 250 | 623 | |

An AC run of the OTA in the channel at tt_1v80_27, with the loop opened at the gate by a large inductor, shows 16 degrees of lag at 1 kHz against 66 before. The folds `xa` and `xb` lag about 6 degrees there and `nd1` adds 26 degrees, a pole near 2 kHz on a third of the signal. The transconductance rose from about 5.8 to 6.7 nS at tt, so the high-pass corner moved from 184 to 227 Hz. The OTA's reactive current at 10 kHz is smaller, and `Cin` fell from 9.36 to 8.43 pF.

The sink and tail mirrors later went from 4/20 to 3/15 um units at the same W/L, so that `nd1` and `ntf` charge within the reset after a supply ramp (note on the normal-path bias after power-up). The pole of `nd1` rose with it. The figures below are from the same `signoff sim` runs of the `ac` bench, schematic OTA and extracted core, at the commit that made that change.

| Corner | Sensor | Peaking (dB) | Gain at 10 kHz (dB) | f_high (Hz) | f_low (kHz) |
|---|---|---|---|---|---|
| tt_1v80_27 | 40 kOhm | 0.18 | 39.45 | 240 | 276 |
| tt_1v80_27 | 10 kOhm | 0.19 | 39.46 | 241 | 559 |
| ss_1v62_m20 | 40 kOhm | 0.18 | 39.21 | 208 | 267 |
| ss_1v62_m20 | 10 kOhm | 0.19 | 39.22 | 208 | 512 |
| ff_1v98_85 | 40 kOhm | 0.21 | 39.50 | 263 | 284 |
| ff_1v98_85 | 10 kOhm | 0.21 | 39.51 | 264 | 610 |
