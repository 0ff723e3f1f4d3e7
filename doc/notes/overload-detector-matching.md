# Overload detector trip-point spread

The trip points are the drop of a core-derived current across res_high_po, so they are proportional to absolute temperature. The bench gives 0.86 and 1.17 times the typical trip point at ss_1v62_m20 and ff_1v98_85, which leaves about 7 mV on each side of the 20 to 45 mV row. The random spread has to stay near 1 mV sigma to keep every sample inside it.

The first cut had a single 2.4/20 lvt leg in the bias core, three-device (3 x 0.5/20) bias and sink stacks, 4/20 followers and 8/20 lvt pairs. Scratch mismatch runs of that netlist at tt_1v80_27 (20 seeds) gave a sigma of 1.3 to 1.5 mV. The leg alone moved its current by 2.1% (0.7 mV of window), and the lvt pairs contributed most of the rest, because the kit's mismatch model gives pfet_01v8_lvt 10.9 mV um against 3.4 mV um for nfet_01v8.

The leg is now two 5/20 devices in series (1.5%), the bias and sinks are six-device stacks, and the pairs are 24/20. A pfet_01v8 pair would match better but needs about 1 V of gate drive and does not fit above inputs at 0.4 to 1.0 V. Forty scratch seeds at tt_1v80_27 then gave 0.96 and 1.04 mV sigma for the two trip points, before the mirrors were shortened for speed (note "Overload detector delay after a shock"). The row's ten samples give 29.8 to 34.5 mV at tt_1v80_27, 24.9 to 30.1 mV at ss_1v62_m20 and 35.5 to 40.0 mV at ff_1v98_85 (`signoff sim signoff/cacmar.toml overload_detector --samples 10 -j 2`). Twenty further seeds (11 to 30) of the final netlist, run outside signoff, give 25.5 to 30.0 mV at ss_1v62_m20 and 36.0 to 40.1 mV at ff_1v98_85.
