# Crossed corners

The locked corners move supply, temperature and passives with the transistors. `make crossed` runs each block's shortest bench and the calibration bench at four corners that cross them, defined in `benches/crossed.toml`: ff transistors at 1.62 V and 85 C (`ff_1v62_85`), ss transistors at 1.98 V and -20 C (`ss_1v98_m20`), ss transistors with low resistors and capacitors at 1.62 V and -20 C (`ss_rclow_1v62_m20`), and ff transistors with high resistors and capacitors at 1.98 V and 85 C (`ff_rchigh_1v98_85`). Every row of the channel that these benches feed is judged there, without mismatch samples.

Three failures were found and mended at their cause on the way.

1. The second stage's gain at a 25 mV input fell 13% at `ff_rchigh_1v98_85`, because its bench tail was a fixed current. The bench now measures the copy biased by the constant-gm core, which also showed too little headroom at the locked fast corner, and the stage gain is now about 7 (note on the second-stage headroom).
2. The comparator offset sigma over ten samples was 2.60 mV at `ff_rchigh_1v98_85`, over its 2.5 mV budget, and the same at the locked fast corner. The input pair is now 100 um2 a side (note on the comparator offset at every corner).
3. The start-up bench, which now ramps the whole channel, timed out after 30 minutes at the fast corners. Series stacks of long devices in the feedback OTA made every supply ramp a stiff problem near 0.3 and 0.6 V of supply. They are now single 0.5/20 um devices, and the bench takes 21 s at ff_1v98_85.

In the last run (`make crossed` on the design as committed after these repairs, core extracted) every row was met at the four corners. The figures nearest their limits are listed below.

| Row | ff_1v62_85 | ss_1v98_m20 | ss_rclow_1v62_m20 | ff_rchigh_1v98_85 | Limit |
|---|---|---|---|---|---|
| input_noise (nV/rtHz) | 11.66 | 9.88 | 9.83 | 11.97 | at most 16 |
| dac_noise (pA/rtHz) | 0.844 | 0.651 | 0.751 | 0.737 | at most 1.0 |
| loop_phase_margin_fast_40k (deg) | 67.8 | 63.9 | 63.6 | 68.9 | at least 45 |
| second_stage_linearity (%) | -0.67 | -0.88 | -0.97 | -0.58 | -1 to 1 |
| dac_settling (us) | 32.0 | 23.1 | 34.8 | 19.5 | at most 60 |
| startup (uA) | 1.32 | 0.78 | 1.03 | 1.00 | 0.5 to 2.0 |
| comparator_kickback (mV) | 0.19 | 0.25 | -0.05 | 0.72 | -2 to 2 |

The calibration bench found code 27, 11 and 3 for the 10, 20 and 40 kOhm sensors at the fast corners and code 28, 11 and 3 at the slow ones, with the element at 244.3 to 252.1 mV (limit 200 to 265 mV). The stretch row of 12 nV/rtHz holds at every crossed corner, with 11.97 nV/rtHz at `ff_rchigh_1v98_85` the closest. The second-stage linearity at `ss_rclow_1v62_m20` keeps the least margin, 0.03 points. Each of the three failures also showed at the locked fast corner once it was measured as the channel runs, so the rows `second_stage_linearity`, `comparator_offset` and `startup_slow` at the locked corners keep them in CI. The crossed corners themselves are not rows, because the locked corners stay as they are and `make crossed` runs outside CI.
