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
C {opin.sym} -360 -460 0 0 {name=p11 lab=vbr}
C {ipin.sym} -360 -420 0 0 {name=p12 lab=vbr_follower}
C {ipin.sym} -360 -380 0 0 {name=p13 lab=cmp_enable}
T {vbr and vbr_follower are joined one level up;
the bias_loop bench opens the loop there} -560 -400 0 0 0.25 0.25 {}
T {bias from the core} -400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=MB[4:0] L=4 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 1 {name=l301 lab=iota}
C {lab_pin.sym} -320 -400 0 0 {name=l302 lab=iota}
C {lab_pin.sym} -280 -370 0 1 {name=l303 lab=vss}
C {lab_pin.sym} -280 -400 0 1 {name=l304 lab=vss}
T {0.1 uA a unit} -260 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -240 0 0 {name=MTB L=4 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -270 0 1 {name=l305 lab=nb1}
C {lab_pin.sym} -320 -240 0 0 {name=l306 lab=iota}
C {lab_pin.sym} -280 -210 0 1 {name=l307 lab=vss}
C {lab_pin.sym} -280 -240 0 1 {name=l308 lab=vss}
T {0.1 uA for the normal tail} -260 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -80 0 0 {name=MPB L=0.5 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -110 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} -320 -80 0 0 {name=l310 lab=nb1}
C {lab_pin.sym} -280 -50 0 1 {name=l311 lab=nb1}
C {lab_pin.sym} -280 -80 0 1 {name=l312 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 -80 0 0 {name=MPT L=20 W=48 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -110 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} -120 -80 0 0 {name=l314 lab=nb1}
C {lab_pin.sym} -80 -50 0 1 {name=l315 lab=nb2}
C {lab_pin.sym} -80 -80 0 1 {name=l316 lab=vdd}
T {Short against long divides by about 60,
about 1.7 nA over the corners.} -60 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 80 0 0 {name=MND[5:0] L=5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 50 0 1 {name=l500 lab=nb2}
C {lab_pin.sym} -320 80 0 0 {name=l501 lab=nb2}
C {lab_pin.sym} -280 110 0 1 {name=l502 lab=vss}
C {lab_pin.sym} -280 80 0 1 {name=l503 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 80 0 0 {name=MNC L=5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 50 0 1 {name=l504 lab=vbr}
C {lab_pin.sym} -120 80 0 0 {name=l505 lab=nb2}
C {lab_pin.sym} -80 110 0 1 {name=l506 lab=vss}
C {lab_pin.sym} -80 80 0 1 {name=l507 lab=vss}
T {one sixth of the divided current, about
0.3 nA at tt; 1/5 units settle nb2 in 30 us} -60 40 0 0 0.25 0.25 {}
T {normal mode, folded, about 6 nS into gate} 0 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MBP[3:0] L=10 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l508 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l509 lab=vbm}
C {lab_pin.sym} 20 430 0 1 {name=l510 lab=vbr}
C {lab_pin.sym} 20 400 0 1 {name=l511 lab=vdd}
T {Reference: the W/L of the 12/20 P unit
on a quarter of its area, so a quarter
of its gate-drain charge reaches vbr} 40 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MSF[7:0] L=20 W=12 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l516 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l517 lab=vbp}
C {lab_pin.sym} 320 430 0 1 {name=l518 lab=ysf}
C {lab_pin.sym} 320 400 0 1 {name=l519 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 560 0 0 {name=MCF L=0.35 W=28 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l520 lab=ysf}
C {lab_pin.sym} 280 560 0 0 {name=l521 lab=vbp}
C {lab_pin.sym} 320 590 0 1 {name=l522 lab=ntf}
C {lab_pin.sym} 320 560 0 1 {name=l523 lab=vdd}
T {Tail fed from eight P units,
so the fold currents and the
tail share one reference.} 340 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 760 0 0 {name=MCN L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l524 lab=ntf}
C {lab_pin.sym} 280 760 0 0 {name=l525 lab=ntf}
C {lab_pin.sym} 320 790 0 1 {name=l526 lab=ynf}
C {lab_pin.sym} 320 760 0 1 {name=l527 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 920 0 0 {name=MNF[1:0] L=15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 890 0 1 {name=l528 lab=ynf}
C {lab_pin.sym} 280 920 0 0 {name=l529 lab=ntf}
C {lab_pin.sym} 320 950 0 1 {name=l530 lab=vss}
C {lab_pin.sym} 320 920 0 1 {name=l531 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=MCT L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l532 lab=tailn}
C {lab_pin.sym} 580 760 0 0 {name=l533 lab=ntf}
C {lab_pin.sym} 620 790 0 1 {name=l534 lab=ynt}
C {lab_pin.sym} 620 760 0 1 {name=l535 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 920 0 0 {name=MNT[1:0] L=15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 890 0 1 {name=l536 lab=ynt}
C {lab_pin.sym} 580 920 0 0 {name=l537 lab=ntf}
C {lab_pin.sym} 620 950 0 1 {name=l538 lab=vss}
C {lab_pin.sym} 620 920 0 1 {name=l539 lab=vss}
T {1:1, N unit 3/15} 640 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 760 0 0 {name=MN3 L=20 W=7 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=l540 lab=xa}
C {lab_pin.sym} 880 760 0 0 {name=l541 lab=vin}
C {lab_pin.sym} 920 790 0 1 {name=l542 lab=tailn}
C {lab_pin.sym} 920 760 0 1 {name=l543 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 760 0 0 {name=MN4 L=20 W=7 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 730 0 1 {name=l544 lab=xb}
C {lab_pin.sym} 1080 760 0 0 {name=l545 lab=von}
C {lab_pin.sym} 1120 790 0 1 {name=l546 lab=tailn}
C {lab_pin.sym} 1120 760 0 1 {name=l547 lab=vss}
T {140 um2 a side, 0.4 mV sigma} 1140 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 920 0 0 {name=MDX L=20 W=7 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 890 0 1 {name=l548 lab=xa}
C {lab_pin.sym} 880 920 0 0 {name=l549 lab=vss}
C {lab_pin.sym} 920 950 0 1 {name=l550 lab=vss}
C {lab_pin.sym} 920 920 0 1 {name=l551 lab=vss}
T {Off copy of MN3 on xa. Its drain junction
makes xa leak twice as much as xb, the
ratio of their currents, which halved
the null at ff_1v98_85.} 940 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MSA[7:0] L=20 W=12 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l552 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l553 lab=vbp}
C {lab_pin.sym} 920 430 0 1 {name=l554 lab=xa}
C {lab_pin.sym} 920 400 0 1 {name=l555 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 560 0 0 {name=MCA L=0.35 W=14 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l556 lab=xa}
C {lab_pin.sym} 880 560 0 0 {name=l557 lab=vbp}
C {lab_pin.sym} 920 590 0 1 {name=l558 lab=nd1}
C {lab_pin.sym} 920 560 0 1 {name=l559 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MSB[5:0] L=20 W=12 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l560 lab=vdd}
C {lab_pin.sym} 1080 400 0 0 {name=l561 lab=vbp}
C {lab_pin.sym} 1120 430 0 1 {name=l562 lab=xb}
C {lab_pin.sym} 1120 400 0 1 {name=l563 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 560 0 0 {name=MCB L=0.35 W=7 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 530 0 1 {name=l564 lab=xb}
C {lab_pin.sym} 1080 560 0 0 {name=l565 lab=vbp}
C {lab_pin.sym} 1120 590 0 1 {name=l566 lab=gate}
C {lab_pin.sym} 1120 560 0 1 {name=l567 lab=vdd}
T {Eight and six units against the tail's eight:
xa folds 0.3 nA and xb 0.15 nA at tt.} 1140 340 0 0 0.25 0.25 {}
T {Tops sized to their currents, so every
P unit sees the same drain voltage.} 1140 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 760 0 0 {name=MC9 L=0.5 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 730 0 1 {name=l568 lab=nd1}
C {lab_pin.sym} 1480 760 0 0 {name=l569 lab=nd1}
C {lab_pin.sym} 1520 790 0 1 {name=l570 lab=y9}
C {lab_pin.sym} 1520 760 0 1 {name=l571 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 920 0 0 {name=M9[1:0] L=15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 890 0 1 {name=l572 lab=y9}
C {lab_pin.sym} 1480 920 0 0 {name=l573 lab=nd1}
C {lab_pin.sym} 1520 950 0 1 {name=l574 lab=vss}
C {lab_pin.sym} 1520 920 0 1 {name=l575 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 760 0 0 {name=MC10 L=0.5 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 730 0 1 {name=l576 lab=gate}
C {lab_pin.sym} 1680 760 0 0 {name=l577 lab=nd1}
C {lab_pin.sym} 1720 790 0 1 {name=l578 lab=y10}
C {lab_pin.sym} 1720 760 0 1 {name=l579 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 920 0 0 {name=M10 L=15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 890 0 1 {name=l580 lab=y10}
C {lab_pin.sym} 1680 920 0 0 {name=l581 lab=nd1}
C {lab_pin.sym} 1720 950 0 1 {name=l582 lab=vss}
C {lab_pin.sym} 1720 920 0 1 {name=l583 lab=vss}
T {Diode at twice the output current, so nd1
(about 2 kHz) carries a third of the signal.
xb reaches the gate directly.} 1740 880 0 0 0.25 0.25 {}
T {fast-settle mode, about 6 uS} 1100 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -120 0 0 {name=MFT L=4 W=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l373 lab=ftail}
C {lab_pin.sym} 880 -120 0 0 {name=l374 lab=iota}
C {lab_pin.sym} 920 -90 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 920 -120 0 1 {name=l376 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MFS L=0.5 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l377 lab=tailf}
C {lab_pin.sym} 880 -260 0 0 {name=l378 lab=fast}
C {lab_pin.sym} 920 -230 0 1 {name=l379 lab=ftail}
C {lab_pin.sym} 920 -260 0 1 {name=l380 lab=vss}
T {2 uA, off in normal mode} 940 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -540 0 0 {name=M3 L=2 W=40 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -570 0 1 {name=l381 lab=pd1}
C {lab_pin.sym} 880 -540 0 0 {name=l382 lab=vop}
C {lab_pin.sym} 920 -510 0 1 {name=l383 lab=tailf}
C {lab_pin.sym} 920 -540 0 1 {name=l384 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -540 0 0 {name=M4 L=2 W=40 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -570 0 1 {name=l385 lab=pd2}
C {lab_pin.sym} 1280 -540 0 0 {name=l386 lab=von}
C {lab_pin.sym} 1320 -510 0 1 {name=l387 lab=tailf}
C {lab_pin.sym} 1320 -540 0 1 {name=l388 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -760 0 0 {name=M5 L=1.3 W=70 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -790 0 1 {name=l389 lab=vdd}
C {lab_pin.sym} 1080 -760 0 0 {name=l390 lab=pd1}
C {lab_pin.sym} 1120 -730 0 1 {name=l391 lab=pd1}
C {lab_pin.sym} 1120 -760 0 1 {name=l392 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -760 0 0 {name=M6 L=1.3 W=70 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -790 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 1280 -760 0 0 {name=l394 lab=pd2}
C {lab_pin.sym} 1320 -730 0 1 {name=l395 lab=pd2}
C {lab_pin.sym} 1320 -760 0 1 {name=l396 lab=vdd}
T {1 uA a side keeps pd1 and pd2 near 7 MHz
with devices large enough for a 1.5 mV null.} 1140 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -640 0 0 {name=M11 L=3.6 W=40 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -670 0 1 {name=l397 lab=vdd}
C {lab_pin.sym} 1080 -640 0 0 {name=l398 lab=pd1}
C {lab_pin.sym} 1120 -610 0 1 {name=l399 lab=fsrc}
C {lab_pin.sym} 1120 -640 0 1 {name=l400 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -640 0 0 {name=M12 L=3.6 W=40 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -670 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 1480 -640 0 0 {name=l402 lab=pd2}
C {lab_pin.sym} 1520 -610 0 1 {name=l403 lab=fmir}
C {lab_pin.sym} 1520 -640 0 1 {name=l404 lab=vdd}
T {1:5 of M5, 0.2 uA} 1540 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=M13 L=1.5 W=120 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l405 lab=nf1}
C {lab_pin.sym} 1480 -240 0 0 {name=l406 lab=nf1}
C {lab_pin.sym} 1520 -210 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 1520 -240 0 1 {name=l408 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -240 0 0 {name=M14 L=1.5 W=120 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l409 lab=fsnk}
C {lab_pin.sym} 1080 -240 0 0 {name=l410 lab=nf1}
C {lab_pin.sym} 1120 -210 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 1120 -240 0 1 {name=l412 lab=vss}
T {At the density of M1, nf1 sits at
the gate voltage, so M11 to M14 see
equal drains. Nine times the area of
40/0.5 took the fast null from 1.9 to
1.3 mV sigma at tt_1v80_27.} 1540 -280 0 0 0.25 0.25 {}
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
T {buffered line of the P units} -900 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 400 0 0 {name=MFL L=0.5 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l901 lab=vdd}
C {lab_pin.sym} -320 400 0 0 {name=l902 lab=vbr_follower}
C {lab_pin.sym} -280 430 0 1 {name=l903 lab=vbm}
C {lab_pin.sym} -280 400 0 1 {name=l904 lab=vbm}
T {Follower into the line, p-well on its
source: vbr sits 0.2 to 0.3 V under vdd} -260 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 560 0 0 {name=MSS L=4 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 530 0 1 {name=l905 lab=vbm}
C {lab_pin.sym} -320 560 0 0 {name=l906 lab=iota}
C {lab_pin.sym} -280 590 0 1 {name=l907 lab=vss}
C {lab_pin.sym} -280 560 0 1 {name=l908 lab=vss}
T {0.2 uA: the line falls at 14 mV/us and
its pole sits well above the loop's crossover} -260 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 400 0 0 {name=XCD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 370 0 1 {name=l909 lab=vbr}
C {lab_pin.sym} -500 430 0 1 {name=l910 lab=vdd}
T {200 fF to vdd: four times the reference's
gate-drain charge on vbr, for 70 deg of margin,
and vbr starts above its operating point} -720 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 760 0 0 {name=MBY L=0.35 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 730 0 1 {name=l911 lab=vbm}
C {lab_pin.sym} -320 760 0 0 {name=l912 lab=done}
C {lab_pin.sym} -280 790 0 1 {name=l913 lab=vbp}
C {lab_pin.sym} -280 760 0 1 {name=l914 lab=vdd}
T {bypass until done} -260 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -900 940 0 0 {name=RB0 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -900 910 0 1 {name=l915 lab=vbm}
C {lab_pin.sym} -900 970 0 1 {name=l916 lab=bf1}
C {lab_pin.sym} -920 940 0 0 {name=l917 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -780 940 0 0 {name=RB1 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -780 910 0 1 {name=l918 lab=bf1}
C {lab_pin.sym} -780 970 0 1 {name=l919 lab=bf2}
C {lab_pin.sym} -800 940 0 0 {name=l920 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -660 940 0 0 {name=RB2 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -660 910 0 1 {name=l921 lab=bf2}
C {lab_pin.sym} -660 970 0 1 {name=l922 lab=bf3}
C {lab_pin.sym} -680 940 0 0 {name=l923 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -540 940 0 0 {name=RB3 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -540 910 0 1 {name=l924 lab=bf3}
C {lab_pin.sym} -540 970 0 1 {name=l925 lab=bf4}
C {lab_pin.sym} -560 940 0 0 {name=l926 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -420 940 0 0 {name=RB4 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -420 910 0 1 {name=l927 lab=bf4}
C {lab_pin.sym} -420 970 0 1 {name=l928 lab=bf5}
C {lab_pin.sym} -440 940 0 0 {name=l929 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -300 940 0 0 {name=RB5 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 910 0 1 {name=l930 lab=bf5}
C {lab_pin.sym} -300 970 0 1 {name=l931 lab=bf6}
C {lab_pin.sym} -320 940 0 0 {name=l932 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -180 940 0 0 {name=RB6 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -180 910 0 1 {name=l933 lab=bf6}
C {lab_pin.sym} -180 970 0 1 {name=l934 lab=bf7}
C {lab_pin.sym} -200 940 0 0 {name=l935 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -60 940 0 0 {name=RB7 W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -60 910 0 1 {name=l936 lab=bf7}
C {lab_pin.sym} -60 970 0 1 {name=l937 lab=vbp}
C {lab_pin.sym} -80 940 0 0 {name=l938 lab=vdd}
T {8 MOhm with the 14 pF line after done: 1.4 kHz,
so the loop noise stays off the P units. Bodies on vdd.} -900 1000 0 0 0.25 0.25 {}
T {normal pair input} 800 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l939 lab=vop}
C {lab_pin.sym} 880 1200 0 0 {name=l940 lab=isolate}
C {lab_pin.sym} 920 1230 0 1 {name=l941 lab=vin}
C {lab_pin.sym} 920 1200 0 1 {name=l942 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l943 lab=von}
C {lab_pin.sym} 1080 1200 0 0 {name=l944 lab=connect}
C {lab_pin.sym} 1120 1230 0 1 {name=l945 lab=vin}
C {lab_pin.sym} 1120 1200 0 1 {name=l946 lab=vdd}
T {vin is von while the search runs, so the trials
and the settle count leave the folds at their
operating point. Standard threshold: an lvt switch leaks
0.1 uA at ff when a shock takes vop to vdd} 820 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1160 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1130 0 1 {name=l947 lab=vdd}
C {lab_pin.sym} 1380 1160 0 0 {name=l948 lab=isolate}
C {lab_pin.sym} 1420 1190 0 1 {name=l949 lab=connect}
C {lab_pin.sym} 1420 1160 0 1 {name=l950 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l951 lab=connect}
C {lab_pin.sym} 1380 1300 0 0 {name=l952 lab=isolate}
C {lab_pin.sym} 1420 1330 0 1 {name=l953 lab=vss}
C {lab_pin.sym} 1420 1300 0 1 {name=l954 lab=vss}
T {search active: fast or cmp_enable, before done} 1600 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1160 0 0 {name=MQ1 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1130 0 1 {name=l961 lab=vdd}
C {lab_pin.sym} 1680 1160 0 0 {name=l962 lab=fast}
C {lab_pin.sym} 1720 1190 0 1 {name=l963 lab=q1}
C {lab_pin.sym} 1720 1160 0 1 {name=l964 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1280 0 0 {name=MQ2 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1250 0 1 {name=l965 lab=q1}
C {lab_pin.sym} 1680 1280 0 0 {name=l966 lab=cmp_enable}
C {lab_pin.sym} 1720 1310 0 1 {name=l967 lab=idle}
C {lab_pin.sym} 1720 1280 0 1 {name=l968 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1400 0 0 {name=MQ3 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 1 {name=l969 lab=idle}
C {lab_pin.sym} 1680 1400 0 0 {name=l970 lab=fast}
C {lab_pin.sym} 1720 1430 0 1 {name=l971 lab=vss}
C {lab_pin.sym} 1720 1400 0 1 {name=l972 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1400 0 0 {name=MQ4 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 1370 0 1 {name=l973 lab=idle}
C {lab_pin.sym} 1840 1400 0 0 {name=l974 lab=cmp_enable}
C {lab_pin.sym} 1880 1430 0 1 {name=l975 lab=vss}
C {lab_pin.sym} 1880 1400 0 1 {name=l976 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1160 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 1 {name=l977 lab=vdd}
C {lab_pin.sym} 1980 1160 0 0 {name=l978 lab=done}
C {lab_pin.sym} 2020 1190 0 1 {name=l979 lab=r1}
C {lab_pin.sym} 2020 1160 0 1 {name=l980 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1280 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 1 {name=l981 lab=r1}
C {lab_pin.sym} 1980 1280 0 0 {name=l982 lab=idle}
C {lab_pin.sym} 2020 1310 0 1 {name=l983 lab=isolate}
C {lab_pin.sym} 2020 1280 0 1 {name=l984 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l985 lab=isolate}
C {lab_pin.sym} 1980 1400 0 0 {name=l986 lab=done}
C {lab_pin.sym} 2020 1430 0 1 {name=l987 lab=vss}
C {lab_pin.sym} 2020 1400 0 1 {name=l988 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1400 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1370 0 1 {name=l989 lab=isolate}
C {lab_pin.sym} 2140 1400 0 0 {name=l990 lab=idle}
C {lab_pin.sym} 2180 1430 0 1 {name=l991 lab=vss}
C {lab_pin.sym} 2180 1400 0 1 {name=l992 lab=vss}
T {idle = NOR(fast, cmp_enable), isolate = NOR(done, idle).
At the DC start of a simulation the search drives
all its outputs low, and the pair then sees vop.} 1640 1460 0 0 0.25 0.25 {}
