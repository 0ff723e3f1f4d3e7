# Servo hand-over at done

In the first cut the channel bench showed 139 to 195 mV at the differential output 120 to 220 us after `done`. A scratch copy of the bench at ff_1v98_85 with the tone removed and the gate, `vop`, `von`, `sense` and the DAC gate line probed split this into three parts.

1. The two transconductors nulled apart. At the operating point `vop - von` was 3.2, 4.4 and 7.6 mV in normal mode and -9.4, -7.6 and -12.0 mV in fast-settle mode (tt, ss, ff). The lvt diode loads of the normal pair sat at 60 to 150 mV of Vsd, so through DIBL each divider's ratio followed its own drain voltage, and the sink diode sat 140 mV below the gate. The open fast-mode switches drew about 1.3 pA each from the gate at 85 C against branch currents near 100 pA. The fast pair was degenerated, which multiplied every mirror error by I/gm, about 0.4 V.
2. The DAC gate line stepped at `done`. The follower's tail turned off before its output switch opened, so the gate line fell 3.5 mV and `sense` rose 1.2 mV within a microsecond. The follower's offset from the reference node (-11 to +3.7 mV over the corners) then moved the DAC current by up to 1% with the filter's 0.6 ms time constant.
3. The tone was held. The fast loop tracks the 10 kHz tone, so when `fast` falls at 80.5 us the gate keeps the tone's value at that instant (-0.94 mV at the sensor). With the repaired circuit this alone left +84 mV at ff_1v98_85, and -2.8 mV when the tone was phased to cross zero at the hand-over.

The feedback OTA then got one input pair for both modes with standard-threshold diode loads, the DAC follower was made always on ahead of its filter, and the channel bench phased its tone to cross zero at the hand-over, which took the nominal output offset to 1.2, 5.0 and -0.9 mV at tt, ss and ff. That bench judged its best case, and ten mismatch samples of it gave output offsets with a sigma of 18 to 22 mV, samples 1 and 2 beyond 25 mV at every corner. The spread was the servo's own null, about 2.7 mV sigma at `vop - von`, which no time constant removes. An earlier version of this note said that the servo removes it with its high-pass time constant; it does not, because the servo settles onto its own null.

## Hand-over as built

The OTA now has a normal transconductor sized for its null and a separate fast one (note on the feedback OTA null). Two benches judge the hand-over.

1. The `offset` bench starts from the settled fast-settle state with no signal, releases `fast` and raises `done` together as the search does, and reads the output 120 to 220 us later (`out_offset_mv`) and at the normal-mode operating point (`settled_offset_mv`). Its rows hold both within 25 mV at every corner, at three sensors on the nominal die and over ten mismatch samples with the 20 kOhm sensor. The residue 120 to 220 us after `done` is mostly the fast-mode null, the settled offset the normal-mode null (note on the spread of the hand-over residue).
2. The `channel` bench phases the 1 mV, 10 kHz tone to peak when `fast` falls, the worst case, and prints the output over 200 to 300 us as `held_residue_mv`, a figure with no limit. The fast loop crosses near 0.7 MHz, so it tracks the tone fully and C1 keeps the tone's value at the release: the held residue is the tone's peak times the channel's gain, about 100 mV at the output. It decays with the servo's high-pass time constant, about 0.7 ms (the high-pass corner of about 230 Hz), so it is under 10 mV after about 1.7 ms. Any signal present at the hand-over is held the same way, in proportion to its value at that instant. The same bench prints the largest `vop - von` after `done` (`window_peak_mv`, about 27 mV), which the overload detector must not take for a shock.
