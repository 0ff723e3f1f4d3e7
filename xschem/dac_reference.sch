v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
dac_reference.sch : bias DAC reference, gate filter, cascode bias
----------------------------------------------------------------------------} -600 -1500 0 0 0.4 0.4 {}
C {iopin.sym} -500 -1300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -1250 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -1200 0 0 {name=p3 lab=iref}
C {ipin.sym} -500 -1150 0 0 {name=p4 lab=done}
C {opin.sym} -500 -1100 0 0 {name=p5 lab=gate}
C {opin.sym} -500 -1050 0 0 {name=p6 lab=casc}
C {sky130_fd_pr/res_high_po.sym} 0 -1100 0 0 {name=RRA W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -1070 0 1 {name=l2 lab=ra}
C {lab_pin.sym} -20 -1100 0 0 {name=l3 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 -900 0 0 {name=RRB W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -930 0 1 {name=l4 lab=ra}
C {lab_pin.sym} 0 -870 0 1 {name=l5 lab=rb}
C {lab_pin.sym} -20 -900 0 0 {name=l6 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=RRC W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -730 0 1 {name=l7 lab=rb}
C {lab_pin.sym} 0 -670 0 1 {name=l8 lab=rs}
C {lab_pin.sym} -20 -700 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MR L=4 W=32 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l10 lab=rs}
C {lab_pin.sym} -20 -300 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 20 -270 0 1 {name=l12 lab=rd}
C {lab_pin.sym} 20 -300 0 1 {name=l13 lab=rs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MRC L=0.35 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l14 lab=rd}
C {lab_pin.sym} -20 -100 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 20 -70 0 1 {name=l16 lab=iref}
C {lab_pin.sym} 20 -100 0 1 {name=l17 lab=rd}
T {4/3 unit at 1 uA} 140 -320 0 0 0.25 0.25 {}
T {one cascode finger: the diode
sits where the units sit} 140 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 -900 0 0 {name=RF[12:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -930 0 1 {name=l18 lab=fol,f[11:0]}
C {lab_pin.sym} 400 -870 0 1 {name=l19 lab=f[11:0],gate}
C {lab_pin.sym} 380 -900 0 0 {name=l20 lab=vdd}
T {3 MOhm: 13 segments in series} 340 -1000 0 0 0.25 0.25 {}
T {Every resistor body is an n-well on vdd.
Over the substrate, the poly's capacitance
to ground carried supply ripple into the
gate line and the units.} -260 -1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=MF[11:0] L=20 W=100 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -500 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 420 -470 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 -500 0 1 {name=l24 lab=vdd}
T {about 200 pF, inverted at every corner;
doubled from 100 pF to keep reference
and filter noise near 0.12 pA/rtHz} 540 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -900 0 0 {name=MIA L=4 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -930 0 1 {name=l29 lab=ot}
C {lab_pin.sym} 780 -900 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 820 -870 0 1 {name=l31 lab=om}
C {lab_pin.sym} 820 -900 0 1 {name=l32 lab=ot}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -900 0 0 {name=MIB L=4 W=80 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -930 0 1 {name=l33 lab=ot}
C {lab_pin.sym} 1080 -900 0 0 {name=l34 lab=fol}
C {lab_pin.sym} 1120 -870 0 1 {name=l35 lab=fol}
C {lab_pin.sym} 1120 -900 0 1 {name=l36 lab=ot}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -700 0 0 {name=MLA L=4 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=l37 lab=om}
C {lab_pin.sym} 780 -700 0 0 {name=l38 lab=om}
C {lab_pin.sym} 820 -670 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 -700 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -700 0 0 {name=MLB L=4 W=40 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 1 {name=l41 lab=fol}
C {lab_pin.sym} 1080 -700 0 0 {name=l42 lab=om}
C {lab_pin.sym} 1120 -670 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1120 -700 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=MS L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l45 lab=fol}
C {lab_pin.sym} 1080 -500 0 0 {name=l46 lab=done_n}
C {lab_pin.sym} 1120 -470 0 1 {name=l47 lab=gate}
C {lab_pin.sym} 1120 -500 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=MDP L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -930 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 -900 0 0 {name=l50 lab=done}
C {lab_pin.sym} 1420 -870 0 1 {name=l51 lab=done_n}
C {lab_pin.sym} 1420 -900 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -700 0 0 {name=MDN L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 1 {name=l53 lab=done_n}
C {lab_pin.sym} 1380 -700 0 0 {name=l54 lab=done}
C {lab_pin.sym} 1420 -670 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1420 -700 0 1 {name=l56 lab=vss}
T {Follower of the reference node ahead of the filter, always on, so the
filter settles to the same level before and after done and the follower
offset never reaches the units as a step. MIB and MLB are four times
MIA and MLA, so the follower sinks four times its tail current while
it pulls the filter capacitance down from vdd after power-up.} 760 -1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=RK[3:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -130 0 1 {name=l57 lab=iref,k[2:0]}
C {lab_pin.sym} 400 -70 0 1 {name=l58 lab=k[2:0],casc}
C {lab_pin.sym} 380 -100 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 150 0 0 {name=MK L=20 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 380 150 0 0 {name=l61 lab=casc}
C {lab_pin.sym} 420 180 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 420 150 0 1 {name=l63 lab=vdd}
T {Cascode gate at the unfiltered reference node, through
0.93 MOhm and 3.4 pF that keep cascode kicks off it.} 340 230 0 0 0.25 0.25 {}
C {capa.sym} 900 0 0 0 {name=CW1 m=1 value=50f}
C {lab_pin.sym} 900 -30 0 1 {name=l64 lab=gate}
C {lab_pin.sym} 900 30 0 1 {name=l65 lab=vss}
C {capa.sym} 1100 0 0 0 {name=CW2 m=1 value=30f}
C {lab_pin.sym} 1100 -30 0 1 {name=l66 lab=iref}
C {lab_pin.sym} 1100 30 0 1 {name=l67 lab=vss}
C {capa.sym} 1300 0 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} 1300 -30 0 1 {name=l68 lab=casc}
C {lab_pin.sym} 1300 30 0 1 {name=l69 lab=vss}
T {wire estimates} 900 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -1100 0 0 {name=MTW L=20 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -1130 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 680 -1100 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 720 -1070 0 1 {name=l203 lab=ot}
C {lab_pin.sym} 720 -1100 0 1 {name=l204 lab=vdd}
T {Tail of 2.5 to 3.8 uA. Its gate sits at vss,
which spreads less over the corners than the
reference node would.} 500 -1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=MSP L=0.35 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l401 lab=gate}
C {lab_pin.sym} 1080 -300 0 0 {name=l402 lab=done}
C {lab_pin.sym} 1120 -270 0 1 {name=l403 lab=fol}
C {lab_pin.sym} 1120 -300 0 1 {name=l404 lab=vdd}
T {PMOS half of the bypass: the gate line starts
near vdd, where the NMOS half does not conduct} 1140 -340 0 0 0.25 0.25 {}
