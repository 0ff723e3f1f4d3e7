# Servo hand-over at done

The output offset 120 to 220 us after `done` is listed below in mV, nominal die first.

| Corner | Nominal | Samples 1 to 4 | Sigma |
|---|---|---|---|
| tt_1v80_27 | 1.2 | 27.1, -47.7, 4.3, 4.3 | 30.7 |
| ff_1v98_85 | -0.9 | 8.9, -3.4, 1.5, 6.5 | 5.4 |

Samples 1 and 2 pass 25 mV at the typical corner.
