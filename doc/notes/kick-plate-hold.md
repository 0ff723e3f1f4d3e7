# Kick plates held at vdd after the trials

The DAC's kick capacitors tie part of the unit gate line to ground after `done`, wherever a code bit is 0, so supply ripple reaches the sensor (10.9 mV/V at 10 kHz, code 3 into 40 kOhm, tt_1v80_27). A repair drove the bottom plates through kit OR gates from the code lines and a hold signal, `done` or the settle count. The settle count is the only state with `fast` high and `cmp_enable` low once reset also had `cmp_enable` high, so the search was changed to reset it to 1. A supply bench then gave 1.66 to 2.07 mV/V at the three corners.

The review of the repair found that the comparator, now clocked through the 1 ms reset of the supply-ramp bench, fired about a thousand times more there, and the bench did not finish within signoff's 30 minutes at the fast and slow corners. It also drew 2.9 to 4.7 uA in reset and kicked `sense` by up to 49 mV at every clock. The repair was not merged. The hold must come from a search output of its own, which keeps the comparator off in reset but adds a port through the channel, its benches and the model. At 100 kHz the coupling stays at 13 to 22 mV/V either way, because the cascode gate follows the supply there. The review is in the design review, section 6.
