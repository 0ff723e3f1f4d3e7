# Replica sink ratio

The first `irep` output was a plain nfet_01v8 (W = 5 um, L = 2 um) mirror of the core diode. In a scratch operating-point run it sank 0.534 uA for a 0.477 uA half core current at tt_1v80_27, 12% high, because its drain sits near 1.2 V at the replica resistor while the diode's drain is at 0.55 V. The replica drop, and with it the first-stage gain, would carry that error.

The fix has two parts. The output is cascoded by MN6, whose gate is `vcasn`, so the mirror device MN5 sees about 0.3 V, and every core and mirror nfet is now L = 4 um. A DC sweep of the `irep` node from 0.8 V to 1.6 V then moved the current by less than 0.1%, and the start-up bench of the time, which loaded the core with a replica resistor, read 0.496 uA at tt_1v80_27 for a 0.999 uA core. The ratio against the half core current is 0.99 at tt_1v80_27, 0.97 at ss_1v62_m20 and 1.01 at ff_1v98_85.
