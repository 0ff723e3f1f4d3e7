# Input stage M1 rows and the latch-up rule

The first drawing of `input_stage` placed M1 as one generated row of 42 fingers (40 active and a dummy at each end), 33 um wide with 100 um fingers, and the cascode M2 to its right. LVS matched, and the one DRC fault was Magic's LU.2 (N-diff distance to P-tap must be below 15 um) on the five middle source and drain columns. The only taps were the generator's guard ring, about 17 um from the middle of the row at its sides and 50 um at its ends.

M1 is now two rows of 22 fingers, each with 20 active fingers and a dummy at both ends, placed one each side of M2. Each row is 17 um wide inside its own guard ring, so no column is more than about 9 um from a tap. This also places M1 around its cascode. Both decks and LVS pass, with the 40 active fingers merged into one device and the four dummies dropped as shorted.
