# Overload detector delay after a shock

With six-device (6 x 0.5/20) mirror loads in both comparators, 18 nA tails and 0.42/10 second-stage gates, the detector bench gave `delay_us` of 3.0 and 4.1 us at tt_1v80_27 after shocks that move `vop` to vdd and 0.6 V down. After a shock one device of the pair carries the whole tail, but the mirror diode has about 1 pF of stacked gates and discharges only through its own falling current. The mirror output kept sinking about 17 nA for microseconds, so the first-stage output rose with only about 9 nA (scratch transient of the bench's netlist at ss_1v62_m20, device currents read at the shock).

Doubling the tails to 35 nA gave 2.5 and 3.6 us at tt_1v80_27 and 4.0 us at ss_1v62_m20. The mirrors are now three devices (3 x 0.5/20) and the second-stage gates 0.42/4, which halves the diode's capacitance and lightens the first-stage output. The bench then gives 1.6 to 2.5 us at all three corners over ten mismatch samples each. The mirrors' share of the input offset rises from about 0.3 to 0.4 mV (estimate from the device areas), and the supply current at ff_1v98_85 reaches 0.34 uA tripped (0.35 uA over its mismatch samples).
