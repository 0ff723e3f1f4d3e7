# DAC array gate contacts and met1 area

The first drawing of `dac_array` joined the gate contacts of each transistor on the top side only. Both DRC decks then reported met1 below its minimum area of 0.083 um2 (m1.6, met1.6) on the unconnected bottom gate contacts: 0.067 um2 on each 1 um series switch and 0.071 um2 on each finger of the 0.35 um cascode. Turning the bottom contacts off in the generator (`botc 0`) was tried next and failed, because the generator then moves the device off its origin, so the fixed wiring offsets of the script no longer met the contacts (li.3 spacing errors and an LVS mismatch).

The generator is now called with both rows of contacts. The script draws a gate bar over the bottom row as well as the top row of every PMOS, and lengthens the bottom contact of each lone switch finger downwards to 0.087 um2. Both decks and LVS pass.
