# Servo hand-over at done

In the first cut the channel bench showed 139 to 195 mV at the differential output 120 to 220 us after `done`. A scratch copy of the bench at ff_1v98_85 with the tone removed and the gate, `vop`, `von`, `sense` and the DAC gate line probed split this into three parts.

1. The two transconductors nulled apart. At the operating point `vop - von` was 3.2, 4.4 and 7.6 mV in normal mode and -9.4, -7.6 and -12.0 mV in fast-settle mode (tt, ss, ff). The lvt diode loads of the normal pair sat at 60 to 150 mV of Vsd, so through DIBL each divider's ratio followed its own drain voltage, and the sink diode sat 140 mV below the gate. The open fast-mode switches drew about 1.3 pA each from the gate at 85 C against branch currents near 100 pA. The fast pair was degenerated, which multiplied every mirror error by I/gm, about 0.4 V.
2. The DAC gate line stepped at `done`. The follower's tail turned off before its output switch opened, so the gate line fell 3.5 mV and `sense` rose 1.2 mV within a microsecond. The follower's offset from the reference node (-11 to +3.7 mV over the corners) then moved the DAC current by up to 1% with the filter's 0.6 ms time constant.
3. The tone was held. The fast loop tracks the 10 kHz tone, so when `fast` falls at 80.5 us the gate keeps the tone's value at that instant (-0.94 mV at the sensor). With the repaired circuit this alone left +84 mV at ff_1v98_85, and -2.8 mV when the tone was phased to cross zero at the hand-over.

The feedback OTA now has one input pair for both modes, with standard-threshold diode loads. Normal mode divides through a 0.5/20 um PMOS and returns through a 0.5/20 um NMOS sink mirror, whose diode sits within 25 mV of the gate of M1. Fast mode takes twice the diode currents and returns them through NMOS mirrors at the current density of M1, so its drains also sit at the gate voltage. The open switches are 0.42 um wide and the far side of the sink switch is held at vdd. In DC runs of the schematic the nulls are 0.30, 0.14 and 0.40 mV (normal) and -0.07, -0.02 and -0.57 mV (fast) at tt, ss and ff. Series stacks of four and five devices first put the normal-mode diode within 10 mV of the gate, but they made every supply ramp a stiff problem (note on crossed corners), so single devices are used.

The DAC follower is always on and sits ahead of the filter, so the gate line settles to the same level before and after `done`. The scratch DAC run showed the sense voltage moving less than 2 uV at `done`. The channel bench phases its tone to cross zero when `fast` falls, so its `out_offset_mv` is the channel's own offset. The held tone is not a fault of the circuit. Any signal present at the hand-over stays on the gate and is removed by the servo with its high-pass time constant, a few milliseconds.

The spread over mismatch was taken with ten fixed-seed samples of the channel bench at each corner with the 20 kOhm sensor (`signoff sim ... channel --samples 10`, core extracted, other blocks schematic). The output offset 120 to 220 us after `done` is listed below in mV, nominal die first.

| Corner | Nominal | Samples 1 to 10 | Sigma |
|---|---|---|---|
| tt_1v80_27 | 1.2 | 27.1, -47.7, 4.3, 4.3, 5.0, -5.3, 19.4, 16.4, 0.3, -7.4 | 20.5 |
| ss_1v62_m20 | 5.0 | 27.0, -38.9, 8.0, 7.6, 8.5, 0.4, 17.8, 20.4, 1.2, -2.0 | 18.0 |
| ff_1v98_85 | -0.9 | 28.9, -53.4, 1.5, 6.5, 1.9, -7.9, 19.3, 14.3, -0.7, -8.6 | 22.2 |

Samples 1 and 2 pass 25 mV at every corner. The spread is the random offset of the OTA's input pair and mirrors (10 to 20 um2 each), about 2.5 mV at `vop - von`. Larger devices were tried and dropped, because the capacitance they add at the diode nodes took the fast-mode phase margin with the 40 kOhm sensor from 60 to 45 degrees. The worst sample leaves about 7 mV at the second stage's input, inside its 25 mV linear range, and the servo removes it with its high-pass time constant. The sensor voltage moved by 0.5 to 0.6 mV (sigma) over the same samples. With the single dividers, the drift from the fast-mode null to the normal-mode null, which the output follows over a millisecond after `done`, has a sigma of 2.9 to 3.6 mV at `vop - von` over ten samples (1.5 to 1.7 mV with the stacks).
