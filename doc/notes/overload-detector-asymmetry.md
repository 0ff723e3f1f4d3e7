# Overload detector asymmetry between its comparators

Each comparator's second-stage nfet is several times stronger than the first stage's mirror at the balance point. The output of the high comparator must therefore fall below balance before its second stage turns off, and the output of the low comparator turns its second stage on before it reaches balance. Scratch DC sweeps of the detector at tt_1v80_27, with the hysteresis switches held open, put the switching points at +0.46 mV and -0.42 mV at the comparator inputs, so with equal strings the high trip point was about 0.8 mV larger in magnitude than the low one. A second-stage device at the mirror's density removed the offset but slowed the response after a shock from 2.2 to 6.7 us in a scratch copy at tt_1v80_27.

The `von` string (RNA, RNH) is instead 3% longer than the `vop` string (RPA, RPH). In the same sweeps the offset stayed between 0.42 and 0.47 mV per comparator at all three corners, so a fixed ratio corrects it. The ratio was set on the detector bench, which now gives 32.27 and -32.18 mV at tt_1v80_27, 27.60 and -27.66 mV at ss_1v62_m20, and 37.90 and -37.79 mV at ff_1v98_85.
