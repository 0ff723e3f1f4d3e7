* ----------------------------------------------------------------------------
* cacmar.sp : Cacmar channel, analog blocks and coupling capacitor
* ----------------------------------------------------------------------------

.include $ROOT/spice/bias_dac.sp

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
.subckt cacmar vdd vss sense outp outn iref vtarget clk
+ code4 code3 code2 code1 code0 fast cmp_enable done hold decision overload
xcore  vdd vss sense outp outn iref vtarget clk
+ code4 code3 code2 code1 code0 fast cmp_enable done hold decision overload
+ gate gate gate vbr vbr cacmar_core
.ends cacmar

* ----------------------------------------------------------------------------
* Core with the gate node in three pieces
* ----------------------------------------------------------------------------
* The gate node is brought out as the OTA output, the top plate of C1 and the
* gate of M1, and the OTA's bias loop as its reference drain and its
* follower's gate. The level above joins them. The stability, bias-loop and
* AC benches insert their probes there.
.subckt cacmar_core vdd vss sense outp outn iref vtarget clk
+ code4 code3 code2 code1 code0 fast cmp_enable done hold decision overload
+ ota_out c1_top gate vbr vbr_follower
xblocks vdd vdd vdd vdd vdd vdd vss sense outp outn iref vtarget clk
+ code4 code3 code2 code1 code0 fast cmp_enable done hold decision overload
+ ota_out c1_top gate vbr vbr_follower cacmar_blocks
.ends cacmar_core

* ----------------------------------------------------------------------------
* Blocks, each on a supply pin of its own
* ----------------------------------------------------------------------------
* The supply bench drives the pins apart to find each block's share of the
* supply coupling. Every other level joins them.
.subckt cacmar_blocks vdd_dac vdd_ota vdd_input vdd_second vdd_bias vdd_cmp vss
+ sense outp outn iref vtarget clk
+ code4 code3 code2 code1 code0 fast cmp_enable done hold decision overload
+ ota_out c1_top gate vbr vbr_follower

* sensor bias
xdac   vdd_dac vss iref done hold code4 code3 code2 code1 code0 sense bias_dac

* coupling capacitor C1, 60 pF
xc1    c1_top sense sky130_fd_pr__cap_mim_m3_1 w=30 l=25 mult=40 m=40
* bottom plate to substrate, wire estimate
cbot   sense vss 1.2p

* amplifier
xbias  vdd_bias vss irep iota iss vcasn idet bias_core
xin    vdd_input vss gate vcasn vop input_stage
xota   vdd_ota vss vop ota_out von fast done irep iota vbr vbr_follower cmp_enable
+ feedback_ota
xss    vdd_second vss vop von outp outn iss second_stage
* vop from the drawn input stage to the OTA and second stage, wire estimate
cvop   vop vss 100f

* calibration and overload
xcmp   vdd_cmp vss sense vtarget clk cmp_enable decision comparator
xdet   vdd_cmp vss vop von idet overload overload_detector
.ends cacmar_blocks
