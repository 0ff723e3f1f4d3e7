# Comparator offset at every corner

The offset row had run its ten fixed-seed samples at the typical corner alone, where the sigma was 1.87 mV. Run at every corner, the same samples gave 2.60 mV at ff_1v98_85, over the 2.5 mV budget, and the crossed corner ff with high resistors and capacitors at 1.98 V and 85 C gave 2.60 mV too. The input pair then had 50 um2 a side (10/5 um) and the latch devices 2 um2 (2/1 um). At 85 C the pair runs closer to weak inversion and the latch's own mismatch, referred through the pair, grows.

The pair now has 100 um2 a side (20/5 um, two fingers) and the latch devices 4/1 um. With the same seeds the sigma is 1.34, 1.10 and 1.80 mV at tt_1v80_27, ss_1v62_m20 and ff_1v98_85 (schematic, `signoff sim ... comparator --samples 10`). The kickback error is 0.20, -0.09 and 0.78 mV against the 2 mV budget, and the leakage while disabled rose from 0.54 to 0.95 nA at ff_1v98_85.
