# Second-stage headroom at the fast corner

The linearity row measured the second stage with a bench tail of exactly 8 uA and its inputs at vdd - 0.6 V. At the crossed corner ff with high resistors (1.98 V, 85 C) that fixed current put about 1.2 V across the high-corner loads, the pair went into triode, and the gain at 25 mV fell 13% (30% at -25 mV). In the channel the tail comes from the constant-gm core, whose current falls as the resistors rise, so the load drop tracks a resistor ratio and the bench overstated it.

The row now measures the copy of the stage that `bias_core` biases, as in the channel. That copy showed the real margin at the locked fast corner: the pair had 0.31 V of Vds at ff_1v98_85, and the gain error was -1.04% at 25 mV and -1.68% at -25 mV, so the row failed there too. Narrower (80/2) and longer (160/4, 200/8) pairs raised Vds by only 20 to 35 mV and left -1.2 to -1.4%.

The load is now 560 squares instead of 640, so the stage gain is about 7.3 (17.2 dB) instead of 8, and the pair keeps 0.44 V of Vds at ff_1v98_85. The gain error there is -0.58% and -0.43%, the input noise of the channel is unchanged at 11.4 nV/rtHz, and the channel gain falls by about 1 dB, to about 39.4 dB (schematic, `signoff sim ... second_stage` and `noise` at ff_1v98_85).
