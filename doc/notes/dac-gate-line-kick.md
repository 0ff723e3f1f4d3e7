# DAC gate-line kick during the search

With the follower always on and ahead of its filter, the unit gate line drooped at every trial of the search. A unit that switches in pulls the line down through its gate-source capacitance as its source falls by the 0.7 V of its degeneration, and the follower pulls it back with its tail current alone. In a scratch DAC run with the search's code sequence into 10 kOhm at ff_1v98_85 (schematic), code 16 moved the line 32 mV, it needed about 10 us to recover against 2.5 us between a code step and its decision, and in the channel bench the search ended at code 26 (238.3 mV) where code 27 (245.8 mV) was right.

A tail boost switched on by `cmp_enable` (10 to 20 uA) was tried first. It restored the line within 0.6 mV, but it moved the follower's own offset by 13 mV at ff when it switched, so the DAC current during the trials differed from the current after them by about 2%. A larger always-on tail (6 uA) still left 3 to 10 mV at the early decisions, because the 215 pF line recovers with C/gm.

Each code line now drives the gate line through MIM capacitors of 0.22 pF a unit, which put back the charge its units kick. The `dac_search` bench holds the sense voltage at every decision within 2.5 mV of its code's settled level (worst -1.8 mV at ff_1v98_85 with 40 kOhm, DAC array extracted), and the channel bench at ff with 10 kOhm ends at code 27. The capacitors raise the DAC's supply coupling after `done`, which the design review records as W1.
