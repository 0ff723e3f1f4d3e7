# Lag of the normal input pair

In the folded normal transconductor the pair runs at about the output current, 0.2 to 0.3 nA a side, instead of four times it as in the old mirror OTA. A long device in weak inversion at that current has a transit frequency of about a kilohertz, and its drain current lags its gate voltage. The pair's gate area therefore costs phase even though it sits on `vop` and `von`.

The first folded version used two 14/20 um units a side. An AC run of the OTA in the channel (scratch deck, loop opened at the gate by a large inductor, tt_1v80_27) showed the fold nodes `xa` and `xb` lagging `vop` by 17 to 18 degrees at 1 kHz, with the sink mirror made small so that it added nothing. The operating point of one unit was 3.4 nS of transconductance against 0.59 pF of gate capacitance, of which 0.28 pF was to the source, a transit frequency of about 0.9 kHz. The lag followed the pair's area, as listed below.

| Pair, a side | Area (um2) | Lag of `xb` at 1 kHz (deg) |
|---|---|---|
| one 14/5 um unit | 70 | 6 |
| two 14/20 um units | 560 | 18 |
| four 14/20 um units | 1120 | 27 |

With the sink mirror still small and the folds at half the pair current, the `ac` bench at ff_1v98_85 with the 40 kOhm sensor gave 0.26 dB of peaking with a 140 um2 pair and 0.17 dB with a 35 um2 pair. The pair as built is 7/20 um in two fingers (140 um2), which gives 0.4 mV of null sigma, and the rest of the null budget went to the folding sources and the sink mirror.
