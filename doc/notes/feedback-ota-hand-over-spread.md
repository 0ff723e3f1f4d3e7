# Spread of the hand-over residue

The `offset` bench reads the output 120 to 220 us after `done`, well inside the normal loop's time constant of about 0.7 ms. What it reads is mostly the fast-mode null times the gain after the gate, so its spread is set by the fast transconductor, not by the normal one.

With the folded normal path in place and the fast path unchanged, the bench (`signoff sim signoff/cacmar.toml offset --at rsensor=20e3 --samples 10 -j 2`) missed row `output_offset_mismatch` at every corner on one sample, with 26.1, 28.0 and 29.4 mV at tt, ss and ff. Its sigma at tt was 10.2 mV, the same as the previous OTA's, whose ten samples happened to stay within -19.0 and +10.4 mV. The new netlist moved the mismatch draws, and sample 3 then carried a fast-mode null of about 3.5 mV.

The largest term of the fast null was the sink mirror M13 and M14 (40/0.5 um, 20 um2 each, about 1.2 mV). They are now 120/1.5 um in four fingers, at the same W/L, so `nf1` still sits at the gate voltage and the nominal fast nulls moved by less than 0.4 mV. Nine times the area took the fast-null sigma at tt from 1.91 to 1.33 mV over the same ten samples, and the residue's sigma from 10.2 to 6.7 mV. The larger gate area lowered the fast-mode phase margin with the 40 kOhm sensor from about 65.4 to 61.3 degrees at tt.
