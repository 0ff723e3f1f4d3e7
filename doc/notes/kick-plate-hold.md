# Kick plates held at vdd after the trials

The DAC's kick capacitors tied part of the unit gate line to ground after `done`, wherever a code bit was 0, so supply ripple reached the sensor (10.9 mV/V at 10 kHz, code 3 into 40 kOhm, tt_1v80_27). A first repair drove the plates from OR gates of the code lines and a hold derived from `done` or the settle count. To tell the settle count from reset it had to reset `cmp_enable` to 1, so the comparator was clocked through the 1 ms reset of the supply-ramp bench, which then missed signoff's time limit at the slow and fast corners, and the repair was not merged (design review, section 6).

The search now has a `hold` output of its own. It is low in reset, rises on the clock edge that ends the trials, together with `fast`, and stays high until the next reset. Five kit OR gates in `bias_dac` drive each plate from its code line and `hold`, so every plate sits at `vdd` once the trials end. The plates move while `done` is still low, so the follower drives the gate line directly and takes up the kick, which has settled long before `done` opens the filter bypass. `cmp_enable` keeps its reset value of 0.

A reset drops `hold`, and every plate whose code bit is 0 falls to ground, which kicks the gate line down by up to 65 mV. The follower restores it within about 30 us, so `rst_n` must stay low for at least 100 us before a new search, as it does for 1 ms after power-up.

The plates were not the largest path. With them held at `vdd`, the supply bench still gave 1.9 mV/V at 10 kHz and 16 mV/V at 100 kHz for the DAC (40 kOhm, tt_1v80_27, array extracted). Scratch runs of the DAC alone, its output held at 250 mV, then moved one node at a time: an ideal 20 pF from the cascode bias `casc` or from the reference node `iref` to `vdd` changed the output current by under 3%, although `casc` had lagged `vdd` by 61 mV/V at 100 kHz. Putting every res_high_po body of the DAC on `vdd` cut the current from 224 to 7 nA/V at 100 kHz on the schematic. The note on the core resistor wells gives the change and the note on the DAC array's supply paths what the layout adds.
