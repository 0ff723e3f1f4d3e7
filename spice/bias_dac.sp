* ----------------------------------------------------------------------------
* bias_dac.sp : bias DAC, reference and unit array
* ----------------------------------------------------------------------------

.subckt bias_dac vdd vss iref done code4 code3 code2 code1 code0 out
xref   vdd vss iref done gate casc                              dac_reference
xarray vdd vss gate casc code4 code3 code2 code1 code0 out      dac_array

* Kick compensation: a unit that switches in pulls the gate line down through
* its gate-source capacitance as its source falls 0.7 V. Each code line puts
* the opposite charge back, 0.22 pF a unit, top plate on the gate line.
xk4    gate code4 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 m=16
xk3    gate code3 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 m=8
xk2    gate code2 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 m=4
xk1    gate code1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 m=2
xk0    gate code0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 m=1
.ends bias_dac
