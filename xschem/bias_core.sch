v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias_core.sch : constant-gm bias core with start-up
------------------------------------------------------------} -200 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -200 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -860 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -820 0 0 {name=p3 lab=irep}
C {iopin.sym} -200 -780 0 0 {name=p4 lab=iota}
C {iopin.sym} -200 -740 0 0 {name=p5 lab=iss}
C {opin.sym} -200 -700 0 0 {name=p6 lab=vcasn}
C {iopin.sym} -200 -660 0 0 {name=p7 lab=idet}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MP2[1:0] L=8 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l2 lab=pg}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {lvt, W/L 2: fits 1.62 V at -20 C} 70 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=MP1[1:0] L=8 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -470 0 1 {name=l6 lab=ng}
C {lab_pin.sym} 280 -500 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 320 -500 0 1 {name=l8 lab=vdd}
T {L 8: low CLM, ratio holds} 370 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN2[15:0] L=4 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=pg}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=nr}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=ng}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {K = 8 against MN1} 70 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN1[1:0] L=4 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=ng}
C {lab_pin.sym} 320 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l15 lab=ng}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
T {weak inversion at 0.5 uA each} 370 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1 W=1 L=226 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l17 lab=nr}
C {lab_pin.sym} 0 430 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=vss}
T {sets I = n Ut ln(8) / R1, 1 uA} 50 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=MP3[1:0] L=8 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 620 -470 0 1 {name=l21 lab=iss}
C {lab_pin.sym} 580 -500 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 620 -500 0 1 {name=l23 lab=vdd}
T {1 uA to second stage} 670 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -500 0 0 {name=MP4 L=8 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 920 -470 0 1 {name=l25 lab=iota}
C {lab_pin.sym} 880 -500 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 920 -500 0 1 {name=l27 lab=vdd}
T {0.5 uA to OTA} 970 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=MP5 L=8 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1220 -470 0 1 {name=l29 lab=vcasn_raw}
C {lab_pin.sym} 1180 -500 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 1220 -500 0 1 {name=l31 lab=vdd}
T {0.5 uA cascode bias} 1270 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -1000 0 0 {name=MP8[1:0] L=20 W=5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -1030 0 1 {name=l97 lab=detector_leg,vdd}
C {lab_pin.sym} 2620 -970 0 1 {name=l98 lab=idet,detector_leg}
C {lab_pin.sym} 2580 -1000 0 0 {name=l99 lab=pg}
C {lab_pin.sym} 2620 -1000 0 1 {name=l100 lab=vdd}
T {35 nA to the overload detector. 2 x 5/20 in series keep
the units' density, and the area holds the copy to 1.5%} 2670 -1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MN5 L=4 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l32 lab=nrep}
C {lab_pin.sym} 1820 130 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l34 lab=ng}
C {lab_pin.sym} 1820 100 0 1 {name=l35 lab=vss}
T {replica sink, 0.5 uA} 1870 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MN6 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l36 lab=irep}
C {lab_pin.sym} 1820 -170 0 1 {name=l37 lab=nrep}
C {lab_pin.sym} 1780 -200 0 0 {name=l38 lab=vcasn}
C {lab_pin.sym} 1820 -200 0 1 {name=l39 lab=vss}
T {keeps MN5 near MN1 drain voltage} 1870 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MN4 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l40 lab=vcasn_raw}
C {lab_pin.sym} 1220 -170 0 1 {name=l41 lab=ncas}
C {lab_pin.sym} 1180 -200 0 0 {name=l42 lab=vcasn_raw}
C {lab_pin.sym} 1220 -200 0 1 {name=l43 lab=vss}
T {input cascode density, 0.25 uA/sq} 1270 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=R2 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 70 0 1 {name=l44 lab=ncas}
C {lab_pin.sym} 1200 130 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=vss}
T {PTAT 0.29 V: input drain level} 1250 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=MP6 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 -470 0 1 {name=l48 lab=pullup}
C {lab_pin.sym} 1480 -500 0 0 {name=l49 lab=ng}
C {lab_pin.sym} 1520 -500 0 1 {name=l50 lab=vdd}
T {weak pull-up, throttled by ng} 1570 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=MP7 L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l51 lab=pullup}
C {lab_pin.sym} 1520 -220 0 1 {name=l52 lab=start}
C {lab_pin.sym} 1480 -250 0 0 {name=l53 lab=ng}
C {lab_pin.sym} 1520 -250 0 1 {name=l54 lab=vdd}
T {L 20 is the longest model bin} 1570 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MN7 L=4 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l55 lab=start}
C {lab_pin.sym} 1520 280 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1480 250 0 0 {name=l57 lab=ng}
C {lab_pin.sym} 1520 250 0 1 {name=l58 lab=vss}
T {pulls start low once core runs} 1570 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN8 L=1 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l59 lab=pg}
C {lab_pin.sym} 1520 30 0 1 {name=l60 lab=ng}
C {lab_pin.sym} 1480 0 0 0 {name=l61 lab=start}
C {lab_pin.sym} 1520 0 0 1 {name=l62 lab=vss}
T {injects into ng while start is high} 1570 -40 0 0 0.25 0.25 {}
C {capa.sym} 0 800 0 0 {name=C1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 1 {name=l63 lab=pg}
C {lab_pin.sym} 0 830 0 1 {name=l64 lab=vss}
T {wire estimate} 40 790 0 0 0.25 0.25 {}
C {capa.sym} 300 800 0 0 {name=C2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 770 0 1 {name=l65 lab=ng}
C {lab_pin.sym} 300 830 0 1 {name=l66 lab=vss}
T {wire estimate} 340 790 0 0 0.25 0.25 {}
C {capa.sym} 600 800 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 770 0 1 {name=l67 lab=vcasn}
C {lab_pin.sym} 600 830 0 1 {name=l68 lab=vss}
T {wire estimate} 640 790 0 0 0.25 0.25 {}
C {capa.sym} 900 800 0 0 {name=C4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 770 0 1 {name=l69 lab=nr}
C {lab_pin.sym} 900 830 0 1 {name=l70 lab=vss}
T {wire estimate} 940 790 0 0 0.25 0.25 {}
T {cascode bias filter} 2200 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -600 0 0 {name=RF W=0.35 L=2150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -630 0 1 {name=l90 lab=vcasn_raw}
C {lab_pin.sym} 2200 -570 0 1 {name=l91 lab=vcasn}
C {lab_pin.sym} 2180 -600 0 0 {name=l92 lab=vss}
T {2 MOhm with 50 pF, 1.6 kHz: the input
device's drain follows vcasn, and its
output conductance turns that noise
into signal current} 2240 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=MCF[9:0] L=20 W=30 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2180 -400 0 0 {name=l94 lab=vcasn}
C {lab_pin.sym} 2220 -370 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2220 -400 0 1 {name=l96 lab=vss}
T {5 pF each, inverted at 0.95 V} 2240 -440 0 0 0.25 0.25 {}
