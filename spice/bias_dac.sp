* ----------------------------------------------------------------------------
* bias_dac.sp : bias DAC, reference and unit array
* ----------------------------------------------------------------------------

.subckt bias_dac vdd vss iref done hold code4 code3 code2 code1 code0 out
xref   vdd vss iref done gate casc                              dac_reference
xarray vdd vss gate casc code4 code3 code2 code1 code0 out      dac_array

* Kick compensation: a unit that switches in pulls the gate line down through
* its gate-source capacitance as its source falls 0.7 V. Each code line puts
* the opposite charge back, 0.22 pF a unit, top plate on the gate line.
xk4    gate plate4 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 m=16
xk3    gate plate3 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 m=8
xk2    gate plate2 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 m=4
xk1    gate plate1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 m=2
xk0    gate plate0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 m=1

* Plate drivers. Once the trials end, hold lifts every plate to vdd, so the
* plates of the 0 bits no longer tie the filtered gate line to ground and
* supply ripple reaches no unit. hold rises while the follower still drives
* the line, which takes up the kick.
xor4   code4 hold vss vss vdd vdd plate4 sky130_fd_sc_hd__or2_1
xor3   code3 hold vss vss vdd vdd plate3 sky130_fd_sc_hd__or2_1
xor2   code2 hold vss vss vdd vdd plate2 sky130_fd_sc_hd__or2_1
xor1   code1 hold vss vss vdd vdd plate1 sky130_fd_sc_hd__or2_1
xor0   code0 hold vss vss vdd vdd plate0 sky130_fd_sc_hd__or2_1
.ends bias_dac
