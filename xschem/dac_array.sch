v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
dac_array.sch : bias DAC unit array and output cascode
----------------------------------------------------------------------------} -600 -1500 0 0 0.4 0.4 {}
C {iopin.sym} -500 -1300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -1250 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -1200 0 0 {name=p3 lab=gate}
C {ipin.sym} -500 -1150 0 0 {name=p4 lab=casc}
C {ipin.sym} -500 -1100 0 0 {name=p5 lab=code4}
C {ipin.sym} -500 -1050 0 0 {name=p6 lab=code3}
C {ipin.sym} -500 -1000 0 0 {name=p7 lab=code2}
C {ipin.sym} -500 -950 0 0 {name=p8 lab=code1}
C {ipin.sym} -500 -900 0 0 {name=p9 lab=code0}
C {opin.sym} -500 -850 0 0 {name=p10 lab=out}
C {sky130_fd_pr/res_high_po.sym} 0 -1100 0 0 {name=RU4A[15:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -1070 0 1 {name=l2 lab=u4a[15:0]}
C {lab_pin.sym} -20 -1100 0 0 {name=l3 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 -900 0 0 {name=RU4B[15:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -930 0 1 {name=l4 lab=u4a[15:0]}
C {lab_pin.sym} 0 -870 0 1 {name=l5 lab=u4b[15:0]}
C {lab_pin.sym} -20 -900 0 0 {name=l6 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=RU4C[15:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -730 0 1 {name=l7 lab=u4b[15:0]}
C {lab_pin.sym} 0 -670 0 1 {name=l8 lab=u4c[15:0]}
C {lab_pin.sym} -20 -700 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=RU4D[15:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 1 {name=l10 lab=u4c[15:0]}
C {lab_pin.sym} 0 -470 0 1 {name=l11 lab=u4s[15:0]}
C {lab_pin.sym} -20 -500 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MU4[15:0] L=4 W=24 nf=3 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=u4s[15:0]}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=u4d[15:0]}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=u4s[15:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=SU4[15:0] L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=u4d[15:0]}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=code4}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
T {bit 4: 16 units} -60 -1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 400 -1100 0 0 {name=RU3A[7:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 400 -1070 0 1 {name=l22 lab=u3a[7:0]}
C {lab_pin.sym} 380 -1100 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 -900 0 0 {name=RU3B[7:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -930 0 1 {name=l24 lab=u3a[7:0]}
C {lab_pin.sym} 400 -870 0 1 {name=l25 lab=u3b[7:0]}
C {lab_pin.sym} 380 -900 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 -700 0 0 {name=RU3C[7:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -730 0 1 {name=l27 lab=u3b[7:0]}
C {lab_pin.sym} 400 -670 0 1 {name=l28 lab=u3c[7:0]}
C {lab_pin.sym} 380 -700 0 0 {name=l29 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 -500 0 0 {name=RU3D[7:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -530 0 1 {name=l30 lab=u3c[7:0]}
C {lab_pin.sym} 400 -470 0 1 {name=l31 lab=u3s[7:0]}
C {lab_pin.sym} 380 -500 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MU3[7:0] L=4 W=24 nf=3 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l33 lab=u3s[7:0]}
C {lab_pin.sym} 380 -200 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 420 -170 0 1 {name=l35 lab=u3d[7:0]}
C {lab_pin.sym} 420 -200 0 1 {name=l36 lab=u3s[7:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=SU3[7:0] L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l37 lab=u3d[7:0]}
C {lab_pin.sym} 380 0 0 0 {name=l38 lab=code3}
C {lab_pin.sym} 420 30 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l40 lab=vss}
T {bit 3: 8 units} 340 -1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 -1100 0 0 {name=RU2A[3:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1130 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 800 -1070 0 1 {name=l42 lab=u2a[3:0]}
C {lab_pin.sym} 780 -1100 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 800 -900 0 0 {name=RU2B[3:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -930 0 1 {name=l44 lab=u2a[3:0]}
C {lab_pin.sym} 800 -870 0 1 {name=l45 lab=u2b[3:0]}
C {lab_pin.sym} 780 -900 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 800 -700 0 0 {name=RU2C[3:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -730 0 1 {name=l47 lab=u2b[3:0]}
C {lab_pin.sym} 800 -670 0 1 {name=l48 lab=u2c[3:0]}
C {lab_pin.sym} 780 -700 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 800 -500 0 0 {name=RU2D[3:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -530 0 1 {name=l50 lab=u2c[3:0]}
C {lab_pin.sym} 800 -470 0 1 {name=l51 lab=u2s[3:0]}
C {lab_pin.sym} 780 -500 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MU2[3:0] L=4 W=24 nf=3 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l53 lab=u2s[3:0]}
C {lab_pin.sym} 780 -200 0 0 {name=l54 lab=gate}
C {lab_pin.sym} 820 -170 0 1 {name=l55 lab=u2d[3:0]}
C {lab_pin.sym} 820 -200 0 1 {name=l56 lab=u2s[3:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=SU2[3:0] L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l57 lab=u2d[3:0]}
C {lab_pin.sym} 780 0 0 0 {name=l58 lab=code2}
C {lab_pin.sym} 820 30 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l60 lab=vss}
T {bit 2: 4 units} 740 -1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -1100 0 0 {name=RU1A[1:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -1130 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1200 -1070 0 1 {name=l62 lab=u1a[1:0]}
C {lab_pin.sym} 1180 -1100 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1200 -900 0 0 {name=RU1B[1:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -930 0 1 {name=l64 lab=u1a[1:0]}
C {lab_pin.sym} 1200 -870 0 1 {name=l65 lab=u1b[1:0]}
C {lab_pin.sym} 1180 -900 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1200 -700 0 0 {name=RU1C[1:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -730 0 1 {name=l67 lab=u1b[1:0]}
C {lab_pin.sym} 1200 -670 0 1 {name=l68 lab=u1c[1:0]}
C {lab_pin.sym} 1180 -700 0 0 {name=l69 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1200 -500 0 0 {name=RU1D[1:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -530 0 1 {name=l70 lab=u1c[1:0]}
C {lab_pin.sym} 1200 -470 0 1 {name=l71 lab=u1s[1:0]}
C {lab_pin.sym} 1180 -500 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MU1[1:0] L=4 W=24 nf=3 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l73 lab=u1s[1:0]}
C {lab_pin.sym} 1180 -200 0 0 {name=l74 lab=gate}
C {lab_pin.sym} 1220 -170 0 1 {name=l75 lab=u1d[1:0]}
C {lab_pin.sym} 1220 -200 0 1 {name=l76 lab=u1s[1:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=SU1[1:0] L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l77 lab=u1d[1:0]}
C {lab_pin.sym} 1180 0 0 0 {name=l78 lab=code1}
C {lab_pin.sym} 1220 30 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l80 lab=vss}
T {bit 1: 2 units} 1140 -1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -1100 0 0 {name=RU0A W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -1130 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1600 -1070 0 1 {name=l82 lab=u0a}
C {lab_pin.sym} 1580 -1100 0 0 {name=l83 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1600 -900 0 0 {name=RU0B W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -930 0 1 {name=l84 lab=u0a}
C {lab_pin.sym} 1600 -870 0 1 {name=l85 lab=u0b}
C {lab_pin.sym} 1580 -900 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1600 -700 0 0 {name=RU0C W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -730 0 1 {name=l87 lab=u0b}
C {lab_pin.sym} 1600 -670 0 1 {name=l88 lab=u0c}
C {lab_pin.sym} 1580 -700 0 0 {name=l89 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1600 -500 0 0 {name=RU0D W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -530 0 1 {name=l90 lab=u0c}
C {lab_pin.sym} 1600 -470 0 1 {name=l91 lab=u0s}
C {lab_pin.sym} 1580 -500 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=MU0 L=4 W=24 nf=3 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l93 lab=u0s}
C {lab_pin.sym} 1580 -200 0 0 {name=l94 lab=gate}
C {lab_pin.sym} 1620 -170 0 1 {name=l95 lab=u0d}
C {lab_pin.sym} 1620 -200 0 1 {name=l96 lab=u0s}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=SU0 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l97 lab=u0d}
C {lab_pin.sym} 1580 0 0 0 {name=l98 lab=code0}
C {lab_pin.sym} 1620 30 0 1 {name=l99 lab=tail}
C {lab_pin.sym} 1620 0 0 1 {name=l100 lab=vss}
T {bit 0: 1 unit} 1540 -1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -1100 0 0 {name=RBA[3:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -1130 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2000 -1070 0 1 {name=l102 lab=ba[3:0]}
C {lab_pin.sym} 1980 -1100 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2000 -900 0 0 {name=RBB[3:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -930 0 1 {name=l104 lab=ba[3:0]}
C {lab_pin.sym} 2000 -870 0 1 {name=l105 lab=bb[3:0]}
C {lab_pin.sym} 1980 -900 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2000 -700 0 0 {name=RBC[3:0] W=0.70 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -730 0 1 {name=l107 lab=bb[3:0]}
C {lab_pin.sym} 2000 -670 0 1 {name=l108 lab=bs}
C {lab_pin.sym} 1980 -700 0 0 {name=l109 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=MB L=4 W=128 nf=16 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l110 lab=bs}
C {lab_pin.sym} 1980 -200 0 0 {name=l111 lab=gate}
C {lab_pin.sym} 2020 -170 0 1 {name=l112 lab=bd}
C {lab_pin.sym} 2020 -200 0 1 {name=l113 lab=bs}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=SB L=0.15 W=5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l114 lab=bd}
C {lab_pin.sym} 1980 0 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l116 lab=tail}
C {lab_pin.sym} 2020 0 0 1 {name=l117 lab=vss}
T {base: 16/3 units, always on} 1940 -1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 200 0 0 {name=MC L=0.35 W=400 nf=20 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l118 lab=tail}
C {lab_pin.sym} 2380 200 0 0 {name=l119 lab=casc}
C {lab_pin.sym} 2420 230 0 1 {name=l120 lab=out}
C {lab_pin.sym} 2420 200 0 1 {name=l121 lab=tail}
T {Unit: 0.75 uA, 0.70 V across four
233 kOhm segments. L=4 keeps the
unit output resistance high, so
the cascode gate noise stays out.} -520 -560 0 0 0.25 0.25 {}
T {Units and base share one channel
density and one segment, so the
current ratios are resistor ratios.} -520 -360 0 0 0.25 0.25 {}
T {Series switch, no inverter: the
unit drain sits well below
vdd - Vth.} -520 80 0 0 0.25 0.25 {}
T {Cascode in weak inversion at L=0.35.
Its low Vsg leaves each unit 0.22 V
of Vds at ss with casc at the
reference diode level.} 2480 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} -100 120 0 0 {name=DU4[15:0] model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {lab_pin.sym} -100 90 0 1 {name=l122 lab=code4}
C {lab_pin.sym} -100 150 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/diode.sym} 300 120 0 0 {name=DU3[7:0] model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {lab_pin.sym} 300 90 0 1 {name=l124 lab=code3}
C {lab_pin.sym} 300 150 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/diode.sym} 700 120 0 0 {name=DU2[3:0] model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {lab_pin.sym} 700 90 0 1 {name=l126 lab=code2}
C {lab_pin.sym} 700 150 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/diode.sym} 1100 120 0 0 {name=DU1[1:0] model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {lab_pin.sym} 1100 90 0 1 {name=l128 lab=code1}
C {lab_pin.sym} 1100 150 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/diode.sym} 1500 120 0 0 {name=DU0 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {lab_pin.sym} 1500 90 0 1 {name=l130 lab=code0}
C {lab_pin.sym} 1500 150 0 1 {name=l131 lab=vss}
T {Antenna diodes, 0.45 x 0.45 um,
the smallest the rule allows: each
code line runs across the array to
one or two 0.15 um2 switch gates.} -520 180 0 0 0.25 0.25 {}
T {Resistor bodies on vdd, over an
n-well: the string nodes follow vdd,
so the poly's capacitance to its body
carries no supply ripple into out.} -520 -800 0 0 0.25 0.25 {}
