v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
feedback_ota.sch : low-gm servo, fast transconductor, replica
----------------------------------------------------------------------------} -400 -980 0 0 0.4 0.4 {}
C {iopin.sym} -360 -820 0 0 {name=p2 lab=vdd}
C {iopin.sym} -360 -780 0 0 {name=p3 lab=vss}
C {ipin.sym} -360 -740 0 0 {name=p4 lab=vop}
C {opin.sym} -360 -700 0 0 {name=p5 lab=gate}
C {opin.sym} -360 -660 0 0 {name=p6 lab=von}
C {ipin.sym} -360 -620 0 0 {name=p7 lab=fast}
C {ipin.sym} -360 -580 0 0 {name=p8 lab=done}
C {iopin.sym} -360 -540 0 0 {name=p9 lab=irep}
C {iopin.sym} -360 -500 0 0 {name=p10 lab=iota}
T {bias from the core} -400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=MB[4:0] L=4 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 1 {name=l1 lab=iota}
C {lab_pin.sym} -320 -400 0 0 {name=l2 lab=iota}
C {lab_pin.sym} -280 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -280 -400 0 1 {name=l4 lab=vss}
T {0.1 uA a unit} -260 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -240 0 0 {name=MT[1:0] L=4 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -270 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -320 -240 0 0 {name=l6 lab=iota}
C {lab_pin.sym} -280 -210 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 -240 0 1 {name=l8 lab=vss}
T {tail, 0.2 uA} -260 -280 0 0 0.25 0.25 {}
T {input pair and diode loads} 0 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M3 L=2 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l9 lab=pd1}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=vop}
C {lab_pin.sym} 20 -370 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 -400 0 1 {name=l12 lab=vss}
T {10/2 pair in weak inversion} 40 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M4 L=2 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l13 lab=pd2}
C {lab_pin.sym} 180 -400 0 0 {name=l14 lab=von}
C {lab_pin.sym} 220 -370 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 220 -400 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=M5 L=0.5 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -640 0 0 {name=l18 lab=pd1}
C {lab_pin.sym} 20 -610 0 1 {name=l19 lab=pd1}
C {lab_pin.sym} 20 -640 0 1 {name=l20 lab=vdd}
T {Standard threshold. With 0.6 V of Vsd the diodes
stay clear of the DIBL that made lvt mirrors
ratio with their drain voltage.} 40 -690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -640 0 0 {name=M6 L=0.5 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -670 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 180 -640 0 0 {name=l22 lab=pd2}
C {lab_pin.sym} 220 -610 0 1 {name=l23 lab=pd2}
C {lab_pin.sym} 220 -640 0 1 {name=l24 lab=vdd}
T {normal mode, about 8 nS into gate} 500 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -760 0 0 {name=M7 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -790 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 480 -760 0 0 {name=l26 lab=pd1}
C {lab_pin.sym} 520 -730 0 1 {name=l27 lab=gate}
C {lab_pin.sym} 520 -760 0 1 {name=l28 lab=vdd}
T {0.5/20 against 20/0.5, about 0.35 nA} 540 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -760 0 0 {name=M8 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -790 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 680 -760 0 0 {name=l42 lab=pd2}
C {lab_pin.sym} 720 -730 0 1 {name=l43 lab=nd1}
C {lab_pin.sym} 720 -760 0 1 {name=l44 lab=vdd}
T {same divider as M7} 740 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M9 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l57 lab=nd1}
C {lab_pin.sym} 680 -300 0 0 {name=l58 lab=nd1}
C {lab_pin.sym} 720 -270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l60 lab=vss}
T {At 0.35 nA the diode sits within 25 mV of
the gate of M1, so M7 to M10 see nearly equal
drains. Series stacks that matched it closer
made every supply ramp a stiff problem.} 740 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M10 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l77 lab=gate}
C {lab_pin.sym} 480 -300 0 0 {name=l78 lab=nd1}
C {lab_pin.sym} 520 -270 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 520 -300 0 1 {name=l80 lab=vss}
T {fast-settle mode, twice the pair, about 6 uS} 1100 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -640 0 0 {name=M11 L=0.5 W=40 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -670 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1080 -640 0 0 {name=l98 lab=pd1}
C {lab_pin.sym} 1120 -610 0 1 {name=l99 lab=fsrc}
C {lab_pin.sym} 1120 -640 0 1 {name=l100 lab=vdd}
T {2:1 of M5, 0.3 to 0.6 uA of slew} 1140 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -640 0 0 {name=M12 L=0.5 W=40 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -670 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1280 -640 0 0 {name=l102 lab=pd2}
C {lab_pin.sym} 1320 -610 0 1 {name=l103 lab=fmir}
C {lab_pin.sym} 1320 -640 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -240 0 0 {name=M13 L=0.5 W=40 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l105 lab=nf1}
C {lab_pin.sym} 1280 -240 0 0 {name=l106 lab=nf1}
C {lab_pin.sym} 1320 -210 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1320 -240 0 1 {name=l108 lab=vss}
T {At the density of M1, nf1 sits at
the gate voltage, so M11 to M14 see
equal drains and the two modes
null within a millivolt.} 1340 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -240 0 0 {name=M14 L=0.5 W=40 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l109 lab=fsnk}
C {lab_pin.sym} 1080 -240 0 0 {name=l110 lab=nf1}
C {lab_pin.sym} 1120 -210 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1120 -240 0 1 {name=l112 lab=vss}
T {mode switches} 1700 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -440 0 0 {name=M15 L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -470 0 1 {name=l113 lab=fsrc}
C {lab_pin.sym} 1080 -440 0 0 {name=l114 lab=fast}
C {lab_pin.sym} 1120 -410 0 1 {name=l115 lab=gate}
C {lab_pin.sym} 1120 -440 0 1 {name=l116 lab=vss}
T {Narrow, because the gate-side leakage of an
open switch set most of the offset at 85 C.} 1140 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -440 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 1 {name=l117 lab=fmir}
C {lab_pin.sym} 1280 -440 0 0 {name=l118 lab=fast}
C {lab_pin.sym} 1320 -410 0 1 {name=l119 lab=nf1}
C {lab_pin.sym} 1320 -440 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -440 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -470 0 1 {name=l121 lab=fsnk}
C {lab_pin.sym} 1480 -440 0 0 {name=l122 lab=fast}
C {lab_pin.sym} 1520 -410 0 1 {name=l123 lab=gate}
C {lab_pin.sym} 1520 -440 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -440 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -470 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1680 -440 0 0 {name=l126 lab=fast}
C {lab_pin.sym} 1720 -410 0 1 {name=l127 lab=fsnk}
C {lab_pin.sym} 1720 -440 0 1 {name=l128 lab=vdd}
T {Holds fsnk at vdd in normal mode, so the
open M17 is reverse biased and does not leak} 1740 -480 0 0 0.25 0.25 {}
C {capa.sym} 400 -120 0 0 {name=CW1 value=50f m=1}
C {lab_pin.sym} 400 -150 0 1 {name=l129 lab=gate}
C {lab_pin.sym} 400 -90 0 1 {name=l130 lab=vss}
T {wire estimate} 440 -160 0 0 0.25 0.25 {}
C {capa.sym} 600 -120 0 0 {name=CW2 value=50f m=1}
C {lab_pin.sym} 600 -150 0 1 {name=l131 lab=von}
C {lab_pin.sym} 600 -90 0 1 {name=l132 lab=vss}
T {wire estimate} 640 -160 0 0 0.25 0.25 {}
C {capa.sym} 800 -120 0 0 {name=CW3 value=30f m=1}
C {lab_pin.sym} 800 -150 0 1 {name=l133 lab=irep}
C {lab_pin.sym} 800 -90 0 1 {name=l134 lab=vss}
T {wire estimate} 840 -160 0 0 0.25 0.25 {}
T {replica reference and its filter} 2600 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -640 0 0 {name=RR0 W=1.42 L=522.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -670 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2600 -610 0 1 {name=l136 lab=rep1}
C {lab_pin.sym} 2580 -640 0 0 {name=l137 lab=vdd}
T {10 x 120k: the load segment, 1.2 MOhm at 0.5 uA} 2640 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2720 -640 0 0 {name=RR1 W=1.42 L=522.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2720 -670 0 1 {name=l138 lab=rep1}
C {lab_pin.sym} 2720 -610 0 1 {name=l139 lab=rep2}
C {lab_pin.sym} 2700 -640 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2840 -640 0 0 {name=RR2 W=1.42 L=522.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2840 -670 0 1 {name=l141 lab=rep2}
C {lab_pin.sym} 2840 -610 0 1 {name=l142 lab=rep3}
C {lab_pin.sym} 2820 -640 0 0 {name=l143 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2960 -640 0 0 {name=RR3 W=1.42 L=522.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2960 -670 0 1 {name=l144 lab=rep3}
C {lab_pin.sym} 2960 -610 0 1 {name=l145 lab=rep4}
C {lab_pin.sym} 2940 -640 0 0 {name=l146 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3080 -640 0 0 {name=RR4 W=1.42 L=522.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3080 -670 0 1 {name=l147 lab=rep4}
C {lab_pin.sym} 3080 -610 0 1 {name=l148 lab=rep5}
C {lab_pin.sym} 3060 -640 0 0 {name=l149 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3200 -640 0 0 {name=RR5 W=1.42 L=522.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -670 0 1 {name=l150 lab=rep5}
C {lab_pin.sym} 3200 -610 0 1 {name=l151 lab=rep6}
C {lab_pin.sym} 3180 -640 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3320 -640 0 0 {name=RR6 W=1.42 L=522.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3320 -670 0 1 {name=l153 lab=rep6}
C {lab_pin.sym} 3320 -610 0 1 {name=l154 lab=rep7}
C {lab_pin.sym} 3300 -640 0 0 {name=l155 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3440 -640 0 0 {name=RR7 W=1.42 L=522.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3440 -670 0 1 {name=l156 lab=rep7}
C {lab_pin.sym} 3440 -610 0 1 {name=l157 lab=rep8}
C {lab_pin.sym} 3420 -640 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3560 -640 0 0 {name=RR8 W=1.42 L=522.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3560 -670 0 1 {name=l159 lab=rep8}
C {lab_pin.sym} 3560 -610 0 1 {name=l160 lab=rep9}
C {lab_pin.sym} 3540 -640 0 0 {name=l161 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3680 -640 0 0 {name=RR9 W=1.42 L=522.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3680 -670 0 1 {name=l162 lab=rep9}
C {lab_pin.sym} 3680 -610 0 1 {name=l163 lab=irep}
C {lab_pin.sym} 3660 -640 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2600 -400 0 0 {name=RF0 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -430 0 1 {name=l165 lab=irep}
C {lab_pin.sym} 2600 -370 0 1 {name=l166 lab=flt1}
C {lab_pin.sym} 2580 -400 0 0 {name=l167 lab=vdd}
T {8 MOhm with 53 pF: 370 Hz, bodies on vdd} 2640 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2720 -400 0 0 {name=RF1 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2720 -430 0 1 {name=l168 lab=flt1}
C {lab_pin.sym} 2720 -370 0 1 {name=l169 lab=flt2}
C {lab_pin.sym} 2700 -400 0 0 {name=l170 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2840 -400 0 0 {name=RF2 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2840 -430 0 1 {name=l171 lab=flt2}
C {lab_pin.sym} 2840 -370 0 1 {name=l172 lab=flt3}
C {lab_pin.sym} 2820 -400 0 0 {name=l173 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2960 -400 0 0 {name=RF3 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2960 -430 0 1 {name=l174 lab=flt3}
C {lab_pin.sym} 2960 -370 0 1 {name=l175 lab=flt4}
C {lab_pin.sym} 2940 -400 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3080 -400 0 0 {name=RF4 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3080 -430 0 1 {name=l177 lab=flt4}
C {lab_pin.sym} 3080 -370 0 1 {name=l178 lab=flt5}
C {lab_pin.sym} 3060 -400 0 0 {name=l179 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3200 -400 0 0 {name=RF5 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -430 0 1 {name=l180 lab=flt5}
C {lab_pin.sym} 3200 -370 0 1 {name=l181 lab=flt6}
C {lab_pin.sym} 3180 -400 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3320 -400 0 0 {name=RF6 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3320 -430 0 1 {name=l183 lab=flt6}
C {lab_pin.sym} 3320 -370 0 1 {name=l184 lab=flt7}
C {lab_pin.sym} 3300 -400 0 0 {name=l185 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3440 -400 0 0 {name=RF7 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3440 -430 0 1 {name=l186 lab=flt7}
C {lab_pin.sym} 3440 -370 0 1 {name=l187 lab=von}
C {lab_pin.sym} 3420 -400 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -400 0 0 {name=XCF[25:0] model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 -430 0 1 {name=l189 lab=von}
C {lab_pin.sym} 3700 -370 0 1 {name=l190 lab=vdd}
T {53 pF to vdd, so von rides the supply
as vop does. 47 pF at ff holds the
corner under 500 Hz.} 3740 -440 0 0 0.25 0.25 {}
C {capa.sym} 3900 -400 0 0 {name=CWB value=1.1p m=1}
C {lab_pin.sym} 3900 -430 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 3900 -370 0 1 {name=l192 lab=vss}
T {bottom plates, estimate} 3940 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -250 0 0 {name=M26 L=0.35 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -220 0 1 {name=l193 lab=von}
C {lab_pin.sym} 3480 -250 0 0 {name=l194 lab=done}
C {lab_pin.sym} 3520 -280 0 1 {name=l195 lab=irep}
C {lab_pin.sym} 3520 -250 0 1 {name=l196 lab=vdd}
T {bypass until done: lvt for 1.1 V at ss} 3540 -290 0 0 0.25 0.25 {}
