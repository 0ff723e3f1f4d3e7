Input stage gate-referred noise, loaded by its servo and second stage
* ----------------------------------------------------------------------------
* input_stage_noise.sp : drawn input stage noise at the gate
* ----------------------------------------------------------------------------

.include $ROOT/build/xschem/bias_core.spice
.include $ROOT/build/xschem/feedback_ota.spice
.include $ROOT/build/xschem/second_stage.spice
.options sparse

* ----------------------------------------------------------------------------
* Supply and controls in normal mode, through their driver impedance
* ----------------------------------------------------------------------------
Vdd     vdd      0        {vdd}
Vdone   done_src 0        {vdd}
Rdone   done_src done     1k
Vfast   fast_src 0        0
Rfast   fast_src fast     1k

* ----------------------------------------------------------------------------
* Stage with its bias, servo and load
* ----------------------------------------------------------------------------
* The ammeter reads the stage current that the servo sets through the load.
Vstage  vdd      vdd_in   0
xbias   vdd 0 irep iota iss vcasn vdd                bias_core
xin     vdd_in 0 gate vcasn vop                      input_stage
xota    vdd 0 vop c1_top von fast done irep iota vbr vbr 0 feedback_ota
xss     vdd 0 vop von outp outn iss                  second_stage
Cloadp  outp     0        1p
Cloadn  outn     0        1p

* C1 as in the channel, with the sensor side shorted to ground, so its bottom
* plate estimate drops out
xc1     c1_top   0        sky130_fd_pr__cap_mim_m3_1 w=30 l=25 mult=40 m=40

* noise input in series with the gate of M1
Vn      gate     c1_top   dc 0 ac 1

.control
op
let stage = i(Vstage) * 1e6
echo "stage_current_ua = $&stage"

ac lin 1 20k 20k
let gain = mag(v(vop)) / mag(v(gate))
echo "gain_vop = $&gain"

noise v(vop) Vn lin 1 20k 20k 1
setplot noise1
let vn = inoise_spectrum * 1e9
echo "vn_20k = $&vn"

* device spectra for the group shares
set filetype = ascii
write noise.raw
.endc

.end
