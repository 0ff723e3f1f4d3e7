# Model noise fit

The first model carried one input noise source, white plus flicker at the gate, fitted to the input stage bench's noise referred to the gate at 1 kHz and 100 kHz. At tt_1v80_27 the bench gave 77 nV/rtHz at 1 kHz and 7.5 nV/rtHz at 100 kHz, a fall faster than 1/f, so no corner frequency fitted. With spots at other frequencies the fit held, but the model then read 134 nV/rtHz at 1 kHz against 89 nV/rtHz from the transistors.

The `.noise` contributions of the bench at 1 kHz, referred to `sense`, were 74 nV/rtHz from the bias core, 44 nV/rtHz from the OTA and 24 nV/rtHz from the input stage. At 20 kHz they were 1.6, 1.8 and 9.9 nV/rtHz. The low-frequency noise is the replica level `von`, which carries the bias core's current noise below its 344 Hz filter corner and reaches the second stage against `vop`, and the servo's current on the gate capacitance. Neither is a voltage at the gate.

The model now has three sources: the replica's noise ahead of its filter (fitted at 1 and 10 kHz from `.noise` of `von`), the servo's output current (fitted at 1 and 100 kHz from the OTA bench with the gate held through a noiseless 1 Ohm), and the gate noise that remains at 10 and 100 kHz once both are taken off. The model then reads 96 nV/rtHz at 1 kHz and 10.4 nV/rtHz at 20 kHz, against 89 and 10.7 nV/rtHz. Below 2 kHz the replica dominates the input noise, which no row of the specification limits, and the integrated band noise from the model includes it.

Two script faults were found on the way. ngspice numbers its plots over the whole run (the first noise analysis after several operating points was `noise9`), so the decks step back to the spectrum with `setplot previous` instead of naming `noise1`. The error filter of the model bench used `\b` for a word boundary, which in a Tcl expression is a backspace, so an ngspice error passed unseen until `\y` replaced it. A test now runs a deck with an error.
