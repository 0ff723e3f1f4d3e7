* ----------------------------------------------------------------------------
* cacmar.sp : Cacmar channel, analog blocks and coupling capacitor
* ----------------------------------------------------------------------------

.include $ROOT/spice/bias_dac.sp

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
.subckt cacmar vdd vss sense outp outn iref vtarget clk
+ code4 code3 code2 code1 code0 fast cmp_enable done decision
xcore  vdd vss sense outp outn iref vtarget clk
+ code4 code3 code2 code1 code0 fast cmp_enable done decision
+ gate gate gate cacmar_core
.ends cacmar

* ----------------------------------------------------------------------------
* Core with the gate node in three pieces
* ----------------------------------------------------------------------------
* The gate node is brought out as the OTA output, the top plate of C1 and the
* gate of M1, which the level above joins. The stability and AC benches
* insert their probes there.
.subckt cacmar_core vdd vss sense outp outn iref vtarget clk
+ code4 code3 code2 code1 code0 fast cmp_enable done decision
+ ota_out c1_top gate

* sensor bias
xdac   vdd vss iref done code4 code3 code2 code1 code0 sense bias_dac

* coupling capacitor C1, 60 pF
xc1    c1_top sense sky130_fd_pr__cap_mim_m3_1 w=30 l=25 mult=40 m=40
* bottom plate to substrate, wire estimate
cbot   sense vss 1.2p

* amplifier, with the overload detector's leg idle at vdd
xbias  vdd vss irep iota iss vcasn vdd bias_core
xin    vdd vss gate vcasn vop input_stage
xota   vdd vss vop ota_out von fast done irep iota feedback_ota
xss    vdd vss vop von outp outn iss second_stage
* vop from the drawn input stage to the OTA and second stage, wire estimate
cvop   vop vss 100f

* calibration
xcmp   vdd vss sense vtarget clk cmp_enable decision comparator
.ends cacmar_core
