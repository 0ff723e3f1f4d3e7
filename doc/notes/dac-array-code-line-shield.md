# Code lines of the DAC array shielded from each other

Once every code line carried an antenna diode, the channel bench stopped at ss_1v62_m20 with the 40 kOhm sensor, 3.9 ns after the decision edge at 7.5 us, with "timestep too small" on `code4`. The search drops bit 3 there, so `code3` falls from 1.62 V while `code4` sits at 0 V. The two lines ran side by side across every row channel, 68 fF apart in the extraction, and the kit buffer could not hold `code4` through the 1 ns edge: it dipped to -113 mV. That forward-biases the line's pw2nd diode past the point where the diode model's sidewall capacitance changes form (0.1 V for its 0.2 V built-in potential), and the transient failed. The same run with the array drawn before the diodes passed, and a run with looser tolerances passed with the same dip, so the dip is real and the failure numerical. A kit buf_8 in place of buf_2 left the dip at -108 mV, because the charge comes in faster than either buffer answers.

Each row channel now holds a supply line between every two code lines and between `tail` and `code0`, alternately `vss` and `vdd`, so the lines read vss, gate, vdd, tail, vss, code0, vdd, code1, vss, code2, vdd, code3, vss, code4, vdd. The row pitch grows from 16.8 to 19.8 um and the cell from 138,640 to 141,490 um2. Adjacent code lines now couple by 5 to 7 fF, and the failing run completes (calibration 249.0 mV, tone gain 38.8 dB). The shield also takes `code0` off `tail`, one of the DAC's supply paths in the layout.
