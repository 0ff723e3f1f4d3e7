# Leakage into the gate

The feedback OTA reaches the gate of M1 through two transconductors. The normal one is always on and delivers about 0.2 nA a side, so any current that leaks into the gate in normal mode shifts the servo's null by about 0.17 mV for every picoampere. The fast one runs only while `fast` is high and is then about a thousand times stronger, so its own leakage does not matter while it runs.

## 1 First cut

The first OTA used pfet_01v8_lvt for every PMOS and derived its sink current from a separate 1:1600 NMOS divider. In a scratch operating point at tt_1v80_27, `vop` settled 138 mV above `von`. The fast output PMOS, switched off with its gate at vdd, still leaked 31 pA into the gate, half the normal output current. The PMOS and NMOS dividers also differed by a factor of 17 in ratio (3370 against 200), because narrow NMOS devices in the kit carry relatively more current. Standard-threshold mirrors in place of series switches leaked little, but left the fast input devices without drain voltage at ss_1v62_m20 (81 nA of pull-up).

## 2 Devices as built

The devices that touch the gate in normal mode are listed below.

| Device | Type, W/L (um) | State in normal mode | Role |
|---|---|---|---|
| M7, MC7 | pfet_01v8 12/20 under 40/2 | on, about 0.2 nA | normal source, self-cascoded |
| M10, MC10 | nfet_01v8 14/20 under 20/2 | on, about 0.2 nA | normal sink, self-cascoded |
| M15 | nfet_01v8 0.42/0.5 | open, gate at vss | fast source switch |
| M17 | nfet_01v8 0.42/0.5 | open, gate at vss | fast sink switch |
| M18 | pfet_01v8 0.42/0.15 | on | holds `fsnk` at vdd |

The fast transconductor's tail is a series switch (MFS) driven by `fast`, so its pair, loads and mirrors carry no current in normal mode and its nodes drift toward the rails. M18 holds the far side of M17 at vdd, so the open switch sees a negative gate-source voltage from either side. Both mirror ratios of the normal path are counts of identical units (four units of M5's kind against one of M7's, and 1:1 in the NMOS mirror), so no ratio of unlike devices sets the balance.

## 3 Measured leakage

A scratch operating point of the OTA alone, with `vop` servoed so that no net current flows into the gate, compares the currents of the normal source and sink at the null. Their difference is the net leakage at the gate from every other device. It is listed below with the resulting shift of the normal null (schematic, no mismatch).

| Corner | Normal current (nA) | Net leakage (pA) | Normal null (mV) |
|---|---|---|---|
| tt_1v80_27 | 0.20 | 0.0 | 0.29 |
| ss_1v62_m20 | 0.22 | 0.0 | 0.26 |
| ff_1v98_85 | 0.17 | 3.5 | 0.69 |

At ff_1v98_85 about half of the null comes from this leakage and half from the drain voltages of the mirrors (note on the feedback OTA null).
