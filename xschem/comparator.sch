v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
comparator.sch : PMOS StrongARM comparator with set-reset latch
----------------------------------------------------------------------------} -600 -1260 0 0 0.4 0.4 {}
C {iopin.sym} -560 -960 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -920 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -880 0 0 {name=p3 lab=inp}
C {ipin.sym} -560 -840 0 0 {name=p4 lab=inn}
C {ipin.sym} -560 -800 0 0 {name=p5 lab=clk}
C {ipin.sym} -560 -760 0 0 {name=p6 lab=enable}
C {opin.sym} -560 -720 0 0 {name=p7 lab=decision}
T {Clock gate} -600 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -500 0 0 {name=M_DIS_P L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -480 -470 0 1 {name=l2 lab=disable}
C {lab_pin.sym} -520 -500 0 0 {name=l3 lab=enable}
C {lab_pin.sym} -480 -500 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 -300 0 0 {name=M_DIS_N L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=l5 lab=disable}
C {lab_pin.sym} -480 -270 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -520 -300 0 0 {name=l7 lab=enable}
C {lab_pin.sym} -480 -300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -560 0 0 {name=M_NOR_PA L=0.35 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -590 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -80 -530 0 1 {name=l10 lab=nor_mid}
C {lab_pin.sym} -120 -560 0 0 {name=l11 lab=disable}
C {lab_pin.sym} -80 -560 0 1 {name=l12 lab=vdd}
T {disable sits at the supply, so a running clock draws nothing while disabled} -30 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -440 0 0 {name=M_NOR_PB L=0.35 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -470 0 1 {name=l13 lab=nor_mid}
C {lab_pin.sym} -80 -410 0 1 {name=l14 lab=evaluate}
C {lab_pin.sym} -120 -440 0 0 {name=l15 lab=clk}
C {lab_pin.sym} -80 -440 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 -240 0 0 {name=M_NOR_NA L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -270 0 1 {name=l17 lab=evaluate}
C {lab_pin.sym} -80 -210 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -120 -240 0 0 {name=l19 lab=disable}
C {lab_pin.sym} -80 -240 0 1 {name=l20 lab=vss}
T {L = 0.35 in every gate, since minimum length leaks 100 nA at ff, 85 C} -30 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=M_NOR_NB L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l21 lab=evaluate}
C {lab_pin.sym} -80 -70 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -120 -100 0 0 {name=l23 lab=clk}
C {lab_pin.sym} -80 -100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=M_RST_P L=0.35 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 520 -470 0 1 {name=l26 lab=reset}
C {lab_pin.sym} 480 -500 0 0 {name=l27 lab=evaluate}
C {lab_pin.sym} 520 -500 0 1 {name=l28 lab=vdd}
T {drives four clear switches} 570 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M_RST_N L=0.35 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l29 lab=reset}
C {lab_pin.sym} 520 -270 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 480 -300 0 0 {name=l31 lab=evaluate}
C {lab_pin.sym} 520 -300 0 1 {name=l32 lab=vss}
T {StrongARM} 1000 -1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=M_TAIL L=2 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -930 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1420 -870 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 1380 -900 0 0 {name=l35 lab=disable}
C {lab_pin.sym} 1420 -900 0 1 {name=l36 lab=vdd}
T {about 4 uA, on whenever enabled, so no channel forms at the clock edge} 1470 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -700 0 0 {name=M_INP L=5 W=20 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1120 -670 0 1 {name=l38 lab=drain_p}
C {lab_pin.sym} 1080 -700 0 0 {name=l39 lab=inp}
C {lab_pin.sym} 1120 -700 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -700 0 0 {name=M_INN L=5 W=20 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -730 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 1720 -670 0 1 {name=l42 lab=drain_n}
C {lab_pin.sym} 1680 -700 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 1720 -700 0 1 {name=l44 lab=vdd}
T {100 um2 a side, since 50 um2 gave 2.6 mV of offset sigma at ff} 1770 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=M_LATP_P L=1 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l45 lab=drain_p}
C {lab_pin.sym} 1120 -470 0 1 {name=l46 lab=latch_p}
C {lab_pin.sym} 1080 -500 0 0 {name=l47 lab=latch_n}
C {lab_pin.sym} 1120 -500 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -500 0 0 {name=M_LATP_N L=1 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=l49 lab=drain_n}
C {lab_pin.sym} 1720 -470 0 1 {name=l50 lab=latch_n}
C {lab_pin.sym} 1680 -500 0 0 {name=l51 lab=latch_p}
C {lab_pin.sym} 1720 -500 0 1 {name=l52 lab=vdd}
T {long latch devices keep their offset small} 1770 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=M_LATN_P L=1 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l53 lab=latch_p}
C {lab_pin.sym} 1120 -270 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1080 -300 0 0 {name=l55 lab=latch_n}
C {lab_pin.sym} 1120 -300 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=M_LATN_N L=1 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l57 lab=latch_n}
C {lab_pin.sym} 1720 -270 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1680 -300 0 0 {name=l59 lab=latch_p}
C {lab_pin.sym} 1720 -300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M_CLR_DP L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l61 lab=drain_p}
C {lab_pin.sym} 1020 -70 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 980 -100 0 0 {name=l63 lab=reset}
C {lab_pin.sym} 1020 -100 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -100 0 0 {name=M_CLR_LP L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -130 0 1 {name=l65 lab=latch_p}
C {lab_pin.sym} 1270 -70 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1230 -100 0 0 {name=l67 lab=reset}
C {lab_pin.sym} 1270 -100 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -100 0 0 {name=M_CLR_LN L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -130 0 1 {name=l69 lab=latch_n}
C {lab_pin.sym} 1570 -70 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1530 -100 0 0 {name=l71 lab=reset}
C {lab_pin.sym} 1570 -100 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=M_CLR_DN L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l73 lab=drain_n}
C {lab_pin.sym} 1820 -70 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1780 -100 0 0 {name=l75 lab=reset}
C {lab_pin.sym} 1820 -100 0 1 {name=l76 lab=vss}
T {small clear switches, matched in pairs} 1870 -120 0 0 0.25 0.25 {}
T {Target decoupling} 1000 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=XC_TARGET[3:0] model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l77 lab=inn}
C {lab_pin.sym} 1100 330 0 1 {name=l78 lab=vss}
T {four 2 pF units hold inn against kickback
bottom plates on vss, so they need no parasitic estimate} 1170 260 0 0 0.25 0.25 {}
T {Set-reset latch and output} 2500 -1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -800 0 0 {name=M_SET_P L=0.35 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -830 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2620 -770 0 1 {name=l80 lab=set_b}
C {lab_pin.sym} 2580 -800 0 0 {name=l81 lab=latch_n}
C {lab_pin.sym} 2620 -800 0 1 {name=l82 lab=vdd}
T {same small gates as the clock gate, loading both latch nodes alike} 2500 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -600 0 0 {name=M_SET_N L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -630 0 1 {name=l83 lab=set_b}
C {lab_pin.sym} 2620 -570 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2580 -600 0 0 {name=l85 lab=latch_n}
C {lab_pin.sym} 2620 -600 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=M_CLRB_P L=0.35 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2620 -370 0 1 {name=l88 lab=clr_b}
C {lab_pin.sym} 2580 -400 0 0 {name=l89 lab=latch_p}
C {lab_pin.sym} 2620 -400 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=M_CLRB_N L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l91 lab=clr_b}
C {lab_pin.sym} 2620 -170 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2580 -200 0 0 {name=l93 lab=latch_p}
C {lab_pin.sym} 2620 -200 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -800 0 0 {name=M_Q_PA L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -830 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 3020 -770 0 1 {name=l96 lab=q}
C {lab_pin.sym} 2980 -800 0 0 {name=l97 lab=set_b}
C {lab_pin.sym} 3020 -800 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -800 0 0 {name=M_Q_PB L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -830 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 3220 -770 0 1 {name=l100 lab=q}
C {lab_pin.sym} 3180 -800 0 0 {name=l101 lab=q_b}
C {lab_pin.sym} 3220 -800 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -600 0 0 {name=M_Q_NA L=0.35 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l103 lab=q}
C {lab_pin.sym} 3020 -570 0 1 {name=l104 lab=q_mid}
C {lab_pin.sym} 2980 -600 0 0 {name=l105 lab=set_b}
C {lab_pin.sym} 3020 -600 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -460 0 0 {name=M_Q_NB L=0.35 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -490 0 1 {name=l107 lab=q_mid}
C {lab_pin.sym} 3020 -430 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2980 -460 0 0 {name=l109 lab=q_b}
C {lab_pin.sym} 3020 -460 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=M_QB_PA L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 3020 -270 0 1 {name=l112 lab=q_b}
C {lab_pin.sym} 2980 -300 0 0 {name=l113 lab=clr_b}
C {lab_pin.sym} 3020 -300 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=M_QB_PB L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 3220 -270 0 1 {name=l116 lab=q_b}
C {lab_pin.sym} 3180 -300 0 0 {name=l117 lab=q}
C {lab_pin.sym} 3220 -300 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=M_QB_NA L=0.35 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l119 lab=q_b}
C {lab_pin.sym} 3020 -70 0 1 {name=l120 lab=qb_mid}
C {lab_pin.sym} 2980 -100 0 0 {name=l121 lab=clr_b}
C {lab_pin.sym} 3020 -100 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 40 0 0 {name=M_QB_NB L=0.35 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 10 0 1 {name=l123 lab=qb_mid}
C {lab_pin.sym} 3020 70 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 2980 40 0 0 {name=l125 lab=q}
C {lab_pin.sym} 3020 40 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -500 0 0 {name=M_OUT_P L=0.35 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -530 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 3620 -470 0 1 {name=l128 lab=decision}
C {lab_pin.sym} 3580 -500 0 0 {name=l129 lab=q_b}
C {lab_pin.sym} 3620 -500 0 1 {name=l130 lab=vdd}
T {drives the decision wire} 3670 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -300 0 0 {name=M_OUT_N L=0.35 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l131 lab=decision}
C {lab_pin.sym} 3620 -270 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 3580 -300 0 0 {name=l133 lab=q_b}
C {lab_pin.sym} 3620 -300 0 1 {name=l134 lab=vss}
C {capa.sym} 2000 500 0 0 {name=C_WIRE1 m=1 value=5f}
C {lab_pin.sym} 2000 470 0 1 {name=l135 lab=inp}
C {lab_pin.sym} 2000 530 0 1 {name=l136 lab=vss}
T {wire estimate} 2030 490 0 0 0.2 0.2 {}
C {capa.sym} 2200 500 0 0 {name=C_WIRE2 m=1 value=5f}
C {lab_pin.sym} 2200 470 0 1 {name=l137 lab=inn}
C {lab_pin.sym} 2200 530 0 1 {name=l138 lab=vss}
T {wire estimate} 2230 490 0 0 0.2 0.2 {}
C {capa.sym} 2400 500 0 0 {name=C_WIRE3 m=1 value=2f}
C {lab_pin.sym} 2400 470 0 1 {name=l139 lab=tail}
C {lab_pin.sym} 2400 530 0 1 {name=l140 lab=vss}
T {wire estimate} 2430 490 0 0 0.2 0.2 {}
C {capa.sym} 2600 500 0 0 {name=C_WIRE4 m=1 value=2f}
C {lab_pin.sym} 2600 470 0 1 {name=l141 lab=drain_p}
C {lab_pin.sym} 2600 530 0 1 {name=l142 lab=vss}
T {wire estimate} 2630 490 0 0 0.2 0.2 {}
C {capa.sym} 2800 500 0 0 {name=C_WIRE5 m=1 value=2f}
C {lab_pin.sym} 2800 470 0 1 {name=l143 lab=drain_n}
C {lab_pin.sym} 2800 530 0 1 {name=l144 lab=vss}
T {wire estimate} 2830 490 0 0 0.2 0.2 {}
C {capa.sym} 2000 750 0 0 {name=C_WIRE6 m=1 value=2f}
C {lab_pin.sym} 2000 720 0 1 {name=l145 lab=latch_p}
C {lab_pin.sym} 2000 780 0 1 {name=l146 lab=vss}
T {wire estimate} 2030 740 0 0 0.2 0.2 {}
C {capa.sym} 2200 750 0 0 {name=C_WIRE7 m=1 value=2f}
C {lab_pin.sym} 2200 720 0 1 {name=l147 lab=latch_n}
C {lab_pin.sym} 2200 780 0 1 {name=l148 lab=vss}
T {wire estimate} 2230 740 0 0 0.2 0.2 {}
C {capa.sym} 2400 750 0 0 {name=C_WIRE8 m=1 value=5f}
C {lab_pin.sym} 2400 720 0 1 {name=l149 lab=reset}
C {lab_pin.sym} 2400 780 0 1 {name=l150 lab=vss}
T {wire estimate} 2430 740 0 0 0.2 0.2 {}
C {capa.sym} 2600 750 0 0 {name=C_WIRE9 m=1 value=10f}
C {lab_pin.sym} 2600 720 0 1 {name=l151 lab=decision}
C {lab_pin.sym} 2600 780 0 1 {name=l152 lab=vss}
T {wire estimate} 2630 740 0 0 0.2 0.2 {}
