v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
input_stage.sch : common-source input, cascode and load
----------------------------------------------------------------------------} -400 -720 0 0 0.4 0.4 {}
C {iopin.sym} -360 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 -440 0 0 {name=p3 lab=gate}
C {ipin.sym} -360 -400 0 0 {name=p4 lab=vcasn}
C {opin.sym} -320 -360 0 0 {name=p5 lab=vop}
C {sky130_fd_pr/res_high_po.sym} 100 -480 0 0 {name=RL[3:0] W=1.42 L=522.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -510 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 100 -450 0 1 {name=l2 lab=vop}
C {lab_pin.sym} 80 -480 0 0 {name=l3 lab=vdd}
T {4 x 120k in parallel, 30k:
same 120k segment as the replica,
so the load drop tracks it. 1.42 um,
off the 1.41 um bin, extracts as the
generic res_high_po that is simulated} 160 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -300 0 0 {name=M2 L=1 W=80 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -330 0 1 {name=l4 lab=vop}
C {lab_pin.sym} 60 -300 0 0 {name=l5 lab=vcasn}
C {lab_pin.sym} 100 -270 0 1 {name=l6 lab=drain}
C {lab_pin.sym} 100 -300 0 1 {name=l7 lab=vss}
T {80/1 at 20 uA: density of the
bias diode, holds M1 drain near 0.3 V} 160 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -120 0 0 {name=M1 L=0.5 W=4000 nf=40 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -150 0 1 {name=l8 lab=drain}
C {lab_pin.sym} 60 -120 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 100 -90 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 100 -120 0 1 {name=l11 lab=vss}
T {4000/0.5 at 20 uA: weak inversion, gm/ID
near 25. Current and area from a .noise
sweep at ff against Cin with 60 pF of C1} 160 -150 0 0 0.3 0.3 {}
T {Body on vdd, over an n-well, as
in the replica of the feedback OTA:
the load capacitance then moves vop
with vdd, and von moves with it.} -400 -280 0 0 0.3 0.3 {}
