# Normal-path poles and gain peaking

The normal transconductor that meets the null budget (note on the feedback OTA null) has large devices at currents of 0.2 to 0.8 nA. Its internal nodes therefore have poles of a few kilohertz: `nd1` near 0.7 kHz (two 280 um2 devices at 0.2 nA) and `pn1` and `pn2` near 1.4 kHz (five 240 um2 units at 0.8 nA). The servo loop crosses at 160 to 210 Hz, so its phase margin fell from about 89 to 70 degrees, and above the crossover the loop gain's phase passes -120 degrees.

The `ac` bench showed the result. At tt_1v80_27 with the 40 kOhm sensor the gain peaks 1.7 dB above its 10 kHz value (41.05 against 39.31 dB), and `f_low`, taken 3 dB below the peak, fell from 296 to 178 kHz. The same lag makes the OTA's output current partly reactive at 10 kHz, so the bench's `Cin` rose from 8.95 to 9.36 pF. A copy with small normal-path devices (40 um2 units) gave 0.5 dB of peaking and 261 kHz, which places the cause. Halving the NMOS mirror and shrinking the PMOS units to 160 um2 gave 1.3 dB and 212 kHz but would take the null sigma close to 1.1 mV at ff_1v98_85, so it was not kept.

Every row still holds: `f_low` is 174 to 178 kHz with the 40 kOhm sensor and 349 to 389 kHz with the 10 kOhm one, against at least 150 kHz. The margin is thin, and it is the first thing to recover. Raising the poles at a fixed null needs either less capacitance per unit of matching or more current at the internal nodes without more current into the gate, and neither was found within the unit-ratio and noise limits.
