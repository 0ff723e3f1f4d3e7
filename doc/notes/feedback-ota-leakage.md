# Leakage into the gate

The feedback OTA reaches the gate of M1 through two transconductors. The normal one is always on and delivers 0.13 to 0.17 nA a side at about 6.6 nS, so any current that leaks into the gate in normal mode shifts the servo's null by about 0.15 mV for every picoampere. The fast one runs only while `fast` is high and is then about a thousand times stronger, so its own leakage does not matter while it runs.

## 1 First cut

The first OTA used pfet_01v8_lvt for every PMOS and derived its sink current from a separate 1:1600 NMOS divider. In a scratch operating point at tt_1v80_27, `vop` settled 138 mV above `von`. The fast output PMOS, switched off with its gate at vdd, still leaked 31 pA into the gate, half the normal output current. The PMOS and NMOS dividers also differed by a factor of 17 in ratio (3370 against 200), because narrow NMOS devices in the kit carry relatively more current. Standard-threshold mirrors in place of series switches leaked little, but left the fast input devices without drain voltage at ss_1v62_m20 (81 nA of pull-up).

## 2 Devices as built

The devices that touch the gate in normal mode are listed below.

| Device | Type, W/L (um) | State in normal mode | Role |
|---|---|---|---|
| MCB | pfet_01v8 7/0.35, over six 12/20 units (MSB) | on, 0.13 to 0.17 nA | normal source, fold of `xb` |
| MC10 | nfet_01v8 8/0.5, over one 3/15 unit (M10) | on, 0.13 to 0.17 nA | normal sink, half of the diode M9 |
| M15 | nfet_01v8 0.42/0.5 | open, gate at vss | fast source switch |
| M17 | nfet_01v8 0.42/0.5 | open, gate at vss | fast sink switch |
| M18 | pfet_01v8 0.42/0.15 | on | holds `fsnk` at vdd |

The fast transconductor's tail is a series switch (MFS) driven by `fast`, so its pair, loads and mirrors carry no current in normal mode and its nodes drift toward the rails. M18 holds the far side of M17 at vdd, so the open switch sees a negative gate-source voltage from either side. Both current ratios of the normal path are counts of identical units (eight, six and eight 12/20 PMOS units for the two folds and the tail, two 3/15 NMOS units against one in the sink mirror), so no ratio of unlike devices sets the balance.

## 3 Measured leakage

The nominal nulls and the source current of the normal path at the null are listed below (scratch operating-point bench of the channel, `signoff sim` with the OTA schematic and the core extracted, no mismatch).

| Corner | Normal current (nA) | Normal null (mV) |
|---|---|---|
| tt_1v80_27 | 0.155 | -0.01 |
| ss_1v62_m20 | 0.130 | -0.09 |
| ff_1v98_85 | 0.171 | 0.47 |

A copy of the netlist with every junction area of the OTA set to zero gives -0.14 mV at ff_1v98_85, so about 0.6 mV of the null there comes from junction leakage. Most of it enters through the folds, which do not cancel leakage as a mirror OTA does (note on leakage in the unbalanced fold).
