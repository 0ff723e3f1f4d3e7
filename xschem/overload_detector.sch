v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
overload_detector.sch : window detector on vop - von
----------------------------------------------------------------------------} -600 -1300 0 0 0.4 0.4 {}
C {iopin.sym} -560 -1160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -1120 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -1080 0 0 {name=p3 lab=vop}
C {ipin.sym} -560 -1040 0 0 {name=p4 lab=von}
C {iopin.sym} -560 -1000 0 0 {name=p5 lab=ibias}
C {opin.sym} -560 -960 0 0 {name=p6 lab=overload}
T {Bias} -600 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -700 0 0 {name=MB[5:0] L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -730 0 1 {name=l1 lab=ibias,bias_stack[4:0]}
C {lab_pin.sym} -480 -670 0 1 {name=l2 lab=bias_stack[4:0],vss}
C {lab_pin.sym} -520 -700 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} -480 -700 0 1 {name=l4 lab=vss}
T {6 x 0.5/20 in series: strong inversion, so its copies match within 1%} -430 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -450 0 0 {name=MSB[5:0] L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -480 0 1 {name=l5 lab=pbias,pbias_stack[4:0]}
C {lab_pin.sym} -480 -420 0 1 {name=l6 lab=pbias_stack[4:0],vss}
C {lab_pin.sym} -520 -450 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} -480 -450 0 1 {name=l8 lab=vss}
T {as MB: feeds the PMOS bias} -430 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=MPB L=20 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -480 -170 0 1 {name=l10 lab=pbias}
C {lab_pin.sym} -520 -200 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} -480 -200 0 1 {name=l12 lab=vdd}
T {1/20 diode at 35 nA, copied by the tails and loads} -430 -240 0 0 0.25 0.25 {}
T {Followers and threshold strings} 100 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -700 0 0 {name=MFP[1:0] L=20 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -730 0 1 {name=l13 lab=vdd,vop_follow}
C {lab_pin.sym} 120 -670 0 1 {name=l14 lab=vop_follow,vop_shift}
C {lab_pin.sym} 80 -700 0 0 {name=l15 lab=vop}
C {lab_pin.sym} 120 -700 0 1 {name=l16 lab=vop_shift}
T {2 x 4/20 in series: 0.4 mV of pair offset} 170 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=MFN[1:0] L=20 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=l17 lab=vdd,von_follow}
C {lab_pin.sym} 820 -670 0 1 {name=l18 lab=von_follow,von_shift}
C {lab_pin.sym} 780 -700 0 0 {name=l19 lab=von}
C {lab_pin.sym} 820 -700 0 1 {name=l20 lab=von_shift}
T {body to source in its own p-well, so von sees 4 fF} 870 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 -450 0 0 {name=RPA W=0.5 L=1512 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -480 0 1 {name=l21 lab=vop_shift}
C {lab_pin.sym} 100 -420 0 1 {name=l22 lab=vop_mid}
C {lab_pin.sym} 80 -450 0 0 {name=l23 lab=vss}
T {980 kOhm sets the trip point, 38 mV at 35 nA: clear of a
1 mV tone at its peak over its own held residue} 150 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 100 -250 0 0 {name=RPH W=0.5 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -280 0 1 {name=l24 lab=vop_mid}
C {lab_pin.sym} 100 -220 0 1 {name=l25 lab=vop_tap}
C {lab_pin.sym} 80 -250 0 0 {name=l26 lab=vss}
T {5% of the string, shorted while tripped: 1.6 mV of hysteresis} 150 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 -450 0 0 {name=RNA W=0.5 L=1557 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -480 0 1 {name=l27 lab=von_shift}
C {lab_pin.sym} 800 -420 0 1 {name=l28 lab=von_mid}
C {lab_pin.sym} 780 -450 0 0 {name=l29 lab=vss}
T {3% longer than RPA, because the low comparator trips 0.8 mV early} 850 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 -250 0 0 {name=RNH W=0.5 L=82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -280 0 1 {name=l30 lab=von_mid}
C {lab_pin.sym} 800 -220 0 1 {name=l31 lab=von_tap}
C {lab_pin.sym} 780 -250 0 0 {name=l32 lab=vss}
T {same share as RPH} 850 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MHP L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l33 lab=vop_mid}
C {lab_pin.sym} 420 -220 0 1 {name=l34 lab=vop_tap}
C {lab_pin.sym} 380 -250 0 0 {name=l35 lab=high}
C {lab_pin.sym} 420 -250 0 1 {name=l36 lab=vss}
T {1/0.5: a few kOhm across the 44 kOhm segment} 470 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MHN L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l37 lab=von_mid}
C {lab_pin.sym} 1120 -220 0 1 {name=l38 lab=von_tap}
C {lab_pin.sym} 1080 -250 0 0 {name=l39 lab=low}
C {lab_pin.sym} 1120 -250 0 1 {name=l40 lab=vss}
T {as MHP} 1170 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MSP[5:0] L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l41 lab=vop_tap,vop_stack[4:0]}
C {lab_pin.sym} 120 30 0 1 {name=l42 lab=vop_stack[4:0],vss}
C {lab_pin.sym} 80 0 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 120 0 0 1 {name=l44 lab=vss}
T {string sinks, copies of MB} 170 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSN[5:0] L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l45 lab=von_tap,von_stack[4:0]}
C {lab_pin.sym} 820 30 0 1 {name=l46 lab=von_stack[4:0],vss}
C {lab_pin.sym} 780 0 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 820 0 0 1 {name=l48 lab=vss}
T {as MSP} 870 -40 0 0 0.25 0.25 {}
C {capa.sym} 100 250 0 0 {name=CWP m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 220 0 1 {name=l49 lab=vop_shift}
C {lab_pin.sym} 100 280 0 1 {name=l50 lab=vdd}
T {p-well to deep n-well, estimate} 140 240 0 0 0.25 0.25 {}
C {capa.sym} 800 250 0 0 {name=CWN m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 220 0 1 {name=l51 lab=von_shift}
C {lab_pin.sym} 800 280 0 1 {name=l52 lab=vdd}
T {p-well to deep n-well, estimate} 840 240 0 0 0.25 0.25 {}
T {High comparator: vop_tap against von_shift} 1600 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MTH L=20 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1620 -670 0 1 {name=l54 lab=high_tail}
C {lab_pin.sym} 1580 -700 0 0 {name=l55 lab=pbias}
C {lab_pin.sym} 1620 -700 0 1 {name=l56 lab=vdd}
T {tail, 35 nA, a copy of MPB} 1670 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -450 0 0 {name=MAH L=20 W=24 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -480 0 1 {name=l57 lab=high_tail}
C {lab_pin.sym} 1620 -420 0 1 {name=l58 lab=high_out}
C {lab_pin.sym} 1580 -450 0 0 {name=l59 lab=vop_tap}
C {lab_pin.sym} 1620 -450 0 1 {name=l60 lab=vdd}
T {lvt for inputs down to 0.38 V at ss, 24/20 for 0.7 mV of pair offset} 1670 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -450 0 0 {name=MBH L=20 W=24 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -480 0 1 {name=l61 lab=high_tail}
C {lab_pin.sym} 2020 -420 0 1 {name=l62 lab=high_mirror}
C {lab_pin.sym} 1980 -450 0 0 {name=l63 lab=von_shift}
C {lab_pin.sym} 2020 -450 0 1 {name=l64 lab=vdd}
T {n-well at vdd, so a step on vop does not reach von_shift} 2070 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=MOH[2:0] L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l65 lab=high_out,high_out_stack[1:0]}
C {lab_pin.sym} 1620 -120 0 1 {name=l66 lab=high_out_stack[1:0],vss}
C {lab_pin.sym} 1580 -150 0 0 {name=l67 lab=high_mirror}
C {lab_pin.sym} 1620 -150 0 1 {name=l68 lab=vss}
T {3 x 0.5/20: strong inversion, 0.4 mV at the input} 1670 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=MDH[2:0] L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 1 {name=l69 lab=high_mirror,high_mirror_stack[1:0]}
C {lab_pin.sym} 2020 -120 0 1 {name=l70 lab=high_mirror_stack[1:0],vss}
C {lab_pin.sym} 1980 -150 0 0 {name=l71 lab=high_mirror}
C {lab_pin.sym} 2020 -150 0 1 {name=l72 lab=vss}
T {diode on the von side, so the tail never follows vop} 2070 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MGH L=4 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l73 lab=high_stage}
C {lab_pin.sym} 1620 180 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1580 150 0 0 {name=l75 lab=high_out}
C {lab_pin.sym} 1620 150 0 1 {name=l76 lab=vss}
T {0.42/4: small gate on the first-stage output} 1670 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 150 0 0 {name=MQH L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2020 180 0 1 {name=l78 lab=high_stage}
C {lab_pin.sym} 1980 150 0 0 {name=l79 lab=pbias}
C {lab_pin.sym} 2020 150 0 1 {name=l80 lab=vdd}
T {half of MPB, 18 nA, drawn while inside the window} 2070 110 0 0 0.25 0.25 {}
C {capa.sym} 1600 400 0 0 {name=CWH m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 370 0 1 {name=l81 lab=high_out}
C {lab_pin.sym} 1600 430 0 1 {name=l82 lab=vss}
T {wire estimate} 1640 390 0 0 0.25 0.25 {}
T {Low comparator: von_tap against vop_shift} 2800 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -700 0 0 {name=MTL L=20 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -730 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2820 -670 0 1 {name=l84 lab=low_tail}
C {lab_pin.sym} 2780 -700 0 0 {name=l85 lab=pbias}
C {lab_pin.sym} 2820 -700 0 1 {name=l86 lab=vdd}
T {tail, 35 nA, a copy of MPB} 2870 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -450 0 0 {name=MAL L=20 W=24 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -480 0 1 {name=l87 lab=low_tail}
C {lab_pin.sym} 2820 -420 0 1 {name=l88 lab=low_mirror}
C {lab_pin.sym} 2780 -450 0 0 {name=l89 lab=von_tap}
C {lab_pin.sym} 2820 -450 0 1 {name=l90 lab=vdd}
T {as MAH} 2870 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -450 0 0 {name=MBL L=20 W=24 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -480 0 1 {name=l91 lab=low_tail}
C {lab_pin.sym} 3220 -420 0 1 {name=l92 lab=low_out}
C {lab_pin.sym} 3180 -450 0 0 {name=l93 lab=vop_shift}
C {lab_pin.sym} 3220 -450 0 1 {name=l94 lab=vdd}
T {as MAL} 3270 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -150 0 0 {name=MDL[2:0] L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -180 0 1 {name=l95 lab=low_mirror,low_mirror_stack[1:0]}
C {lab_pin.sym} 2820 -120 0 1 {name=l96 lab=low_mirror_stack[1:0],vss}
C {lab_pin.sym} 2780 -150 0 0 {name=l97 lab=low_mirror}
C {lab_pin.sym} 2820 -150 0 1 {name=l98 lab=vss}
T {as MDH, diode on the von side again} 2870 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -150 0 0 {name=MOL[2:0] L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -180 0 1 {name=l99 lab=low_out,low_out_stack[1:0]}
C {lab_pin.sym} 3220 -120 0 1 {name=l100 lab=low_out_stack[1:0],vss}
C {lab_pin.sym} 3180 -150 0 0 {name=l101 lab=low_mirror}
C {lab_pin.sym} 3220 -150 0 1 {name=l102 lab=vss}
T {as MDL} 3270 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 150 0 0 {name=MGL L=4 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 120 0 1 {name=l103 lab=low_stage}
C {lab_pin.sym} 2820 180 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 2780 150 0 0 {name=l105 lab=low_out}
C {lab_pin.sym} 2820 150 0 1 {name=l106 lab=vss}
T {0.42/4: small gate on the first-stage output} 2870 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 150 0 0 {name=MQL L=20 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 120 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 3220 180 0 1 {name=l108 lab=low_stage}
C {lab_pin.sym} 3180 150 0 0 {name=l109 lab=pbias}
C {lab_pin.sym} 3220 150 0 1 {name=l110 lab=vdd}
T {half of MPB, 18 nA, drawn while tripped} 3270 110 0 0 0.25 0.25 {}
C {capa.sym} 2800 400 0 0 {name=CWL m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2800 370 0 1 {name=l111 lab=low_out}
C {lab_pin.sym} 2800 430 0 1 {name=l112 lab=vss}
T {wire estimate} 2840 390 0 0 0.25 0.25 {}
T {Output logic} 4000 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -700 0 0 {name=MIHP L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -730 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 4020 -670 0 1 {name=l114 lab=high_n}
C {lab_pin.sym} 3980 -700 0 0 {name=l115 lab=high_stage}
C {lab_pin.sym} 4020 -700 0 1 {name=l116 lab=vdd}
T {L 1: small crowbar while the stage output slews} 4070 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -550 0 0 {name=MIHN L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -580 0 1 {name=l117 lab=high_n}
C {lab_pin.sym} 4020 -520 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 3980 -550 0 0 {name=l119 lab=high_stage}
C {lab_pin.sym} 4020 -550 0 1 {name=l120 lab=vss}
T {as MIHP} 4070 -590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -700 0 0 {name=MJHP L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -730 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 4420 -670 0 1 {name=l122 lab=high}
C {lab_pin.sym} 4380 -700 0 0 {name=l123 lab=high_n}
C {lab_pin.sym} 4420 -700 0 1 {name=l124 lab=vdd}
T {drives MHP} 4470 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -550 0 0 {name=MJHN L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -580 0 1 {name=l125 lab=high}
C {lab_pin.sym} 4420 -520 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 4380 -550 0 0 {name=l127 lab=high_n}
C {lab_pin.sym} 4420 -550 0 1 {name=l128 lab=vss}
T {as MJHP} 4470 -590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -300 0 0 {name=MILP L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -330 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 4020 -270 0 1 {name=l130 lab=low}
C {lab_pin.sym} 3980 -300 0 0 {name=l131 lab=low_stage}
C {lab_pin.sym} 4020 -300 0 1 {name=l132 lab=vdd}
T {as MIHP} 4070 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -150 0 0 {name=MILN L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -180 0 1 {name=l133 lab=low}
C {lab_pin.sym} 4020 -120 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 3980 -150 0 0 {name=l135 lab=low_stage}
C {lab_pin.sym} 4020 -150 0 1 {name=l136 lab=vss}
T {as MIHP} 4070 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -300 0 0 {name=MJLP L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -330 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 4420 -270 0 1 {name=l138 lab=low_n}
C {lab_pin.sym} 4380 -300 0 0 {name=l139 lab=low}
C {lab_pin.sym} 4420 -300 0 1 {name=l140 lab=vdd}
T {drives the NAND} 4470 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -150 0 0 {name=MJLN L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -180 0 1 {name=l141 lab=low_n}
C {lab_pin.sym} 4420 -120 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 4380 -150 0 0 {name=l143 lab=low}
C {lab_pin.sym} 4420 -150 0 1 {name=l144 lab=vss}
T {as MJLP} 4470 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 150 0 0 {name=MNP1 L=0.5 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 120 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 4020 180 0 1 {name=l146 lab=overload}
C {lab_pin.sym} 3980 150 0 0 {name=l147 lab=high_n}
C {lab_pin.sym} 4020 150 0 1 {name=l148 lab=vdd}
T {NAND: overload while either comparator has tripped, 0.84/0.5 for the logic input and its wire} 4070 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 150 0 0 {name=MNP2 L=0.5 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 120 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 4420 180 0 1 {name=l150 lab=overload}
C {lab_pin.sym} 4380 150 0 0 {name=l151 lab=low_n}
C {lab_pin.sym} 4420 150 0 1 {name=l152 lab=vdd}
T {as MNP1} 4470 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=MNN1 L=0.5 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l153 lab=overload}
C {lab_pin.sym} 4020 430 0 1 {name=l154 lab=nand_mid}
C {lab_pin.sym} 3980 400 0 0 {name=l155 lab=high_n}
C {lab_pin.sym} 4020 400 0 1 {name=l156 lab=vss}
T {as MNP1} 4070 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 650 0 0 {name=MNN2 L=0.5 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 620 0 1 {name=l157 lab=nand_mid}
C {lab_pin.sym} 4020 680 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 3980 650 0 0 {name=l159 lab=low_n}
C {lab_pin.sym} 4020 650 0 1 {name=l160 lab=vss}
T {as MNP1} 4070 610 0 0 0.25 0.25 {}
