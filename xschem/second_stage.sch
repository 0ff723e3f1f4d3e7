v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
second_stage.sch : degenerated differential second stage
------------------------------------------------------------} -200 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -200 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -820 0 0 {name=p3 lab=vop}
C {ipin.sym} -200 -780 0 0 {name=p4 lab=von}
C {opin.sym} -200 -740 0 0 {name=p5 lab=outp}
C {opin.sym} -200 -700 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 -660 0 0 {name=p7 lab=iss}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=RL1 W=1 L=560 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 300 -470 0 1 {name=l2 lab=outp}
C {lab_pin.sym} 280 -500 0 0 {name=l3 lab=vss}
T {gain 7 = RL / (RS + 1/gm), which leaves
the pair 0.44 V of Vds at ff} 350 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 -500 0 0 {name=RL2 W=1 L=560 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -530 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 700 -470 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 680 -500 0 0 {name=l6 lab=vss}
T {same unit width as RS} 750 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MN1 L=2 W=160 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 320 -170 0 1 {name=l8 lab=source_p}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=vop}
C {lab_pin.sym} 320 -200 0 1 {name=l10 lab=vss}
T {weak inversion, 320 um2 for 1/f noise} 370 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MN2 L=2 W=160 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 720 -170 0 1 {name=l12 lab=source_n}
C {lab_pin.sym} 680 -200 0 0 {name=l13 lab=von}
C {lab_pin.sym} 720 -200 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 100 0 0 {name=RS1 W=1 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 70 0 1 {name=l15 lab=source_p}
C {lab_pin.sym} 320 130 0 1 {name=l16 lab=tail}
C {lab_pin.sym} 300 100 0 0 {name=l17 lab=vss}
T {keeps gain within 1% at 25 mV} 370 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 720 100 0 0 {name=RS2 W=1 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 70 0 1 {name=l18 lab=source_n}
C {lab_pin.sym} 720 130 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 700 100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN0 L=4 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=iss}
C {lab_pin.sym} 20 430 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=iss}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
T {core unit, 1 uA from bias_core} 70 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MN3[7:0] L=4 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 520 430 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 480 400 0 0 {name=l27 lab=iss}
C {lab_pin.sym} 520 400 0 1 {name=l28 lab=vss}
T {1:8, 8 uA tail} 570 360 0 0 0.25 0.25 {}
C {capa.sym} 0 800 0 0 {name=C1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 0 830 0 1 {name=l30 lab=vss}
T {wire estimate} 40 790 0 0 0.25 0.25 {}
C {capa.sym} 300 800 0 0 {name=C2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 770 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 300 830 0 1 {name=l32 lab=vss}
T {wire estimate} 340 790 0 0 0.25 0.25 {}
C {capa.sym} 600 800 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 770 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 600 830 0 1 {name=l34 lab=vss}
T {wire estimate} 640 790 0 0 0.25 0.25 {}
C {capa.sym} 900 800 0 0 {name=C4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 770 0 1 {name=l35 lab=iss}
C {lab_pin.sym} 900 830 0 1 {name=l36 lab=vss}
T {wire estimate} 940 790 0 0 0.25 0.25 {}
