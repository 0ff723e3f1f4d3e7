Cacmar model parameters: input stage at its servoed operating point
* ----------------------------------------------------------------------------
* input_stage.sp : input stage gain, load, pole, Cin and gate noise
* ----------------------------------------------------------------------------

.param rsource = 1

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vdone  done_src 0 {vdd}
rdone  done_src done 1k
vfast  fast 0 0

xbias  vdd 0 irep iota iss vcasn vdd bias_core

* ----------------------------------------------------------------------------
* Input through C1, servo, and the second stage as load
* ----------------------------------------------------------------------------
vin    source 0 dc 0 ac 1
rin    source sense {rsource} noisy=0
xc1    c1_top sense sky130_fd_pr__cap_mim_m3_1 w=30 l=25 mult=40 m=40
cbot   sense 0 1.2p
vcin   c1_top gate dc 0

xin    vdd 0 gate vcasn vop input_stage
xota   vdd 0 vop gate von fast done irep iota vbr vbr 0 feedback_ota
xss    vdd 0 vop von outp outn iss second_stage
cvop   vop 0 100f
cloadp outp 0 1p
cloadn outn 0 1p

* ----------------------------------------------------------------------------
* Open-loop copy for the transfer curve
* ----------------------------------------------------------------------------
* The gate of the copy is driven at the servoed level and stepped by 10 mV.
xbias_copy vdd 0 irep_copy iota_copy iss_copy vcasn_copy vdd bias_core
vgate_copy gate_copy 0 dc 0.42
xin_copy   vdd 0 gate_copy vcasn_copy vop_copy input_stage
xss_copy   vdd 0 vop_copy vop_copy outp_copy outn_copy iss_copy second_stage
iout_copy  0 vop_copy dc 0 ac 0

.options sparse
.control
set noaskquit

* operating point of the servoed stage
op
let vg0 = v(gate)
let vop0 = v(vop)
let von0 = v(von)
let vos_ota = v(vop) - v(von)
echo "vg0 = $&vg0"
echo "vop0 = $&vop0"
echo "von0 = $&von0"
echo "vos_ota = $&vos_ota"
set vg0 = "$&vg0"

* ----------------------------------------------------------------------------
* Gain, coupling, Cin and C1 at 10 kHz
* ----------------------------------------------------------------------------
ac dec 20 100 100meg
let a1 = mag(v(vop) / v(gate))
let coupling = mag(v(gate) / v(source))
let cin_all = imag(i(vcin) / v(gate)) / (2 * pi * frequency)
let c1_all = imag(i(vcin) / (v(sense) - v(gate))) / (2 * pi * frequency)
meas ac a1_10k find a1 at = 10k
meas ac cin find cin_all at = 10k
meas ac c1 find c1_all at = 10k
meas ac coupling_1k find coupling at = 1k
meas ac coupling_10k find coupling at = 10k
meas ac coupling_100k find coupling at = 100k
meas ac a1_1k find a1 at = 1k
meas ac a1_100k find a1 at = 100k
let a1_edge = a1_10k / sqrt(2)
meas ac f1 when a1 = a1_edge fall = last
echo "a1_10k = $&a1_10k"
echo "a1_1k = $&a1_1k"
echo "a1_100k = $&a1_100k"
echo "cin = $&cin"
echo "c1 = $&c1"
echo "f1 = $&f1"
set coupling_1k = "$&coupling_1k"
set coupling_10k = "$&coupling_10k"
set coupling_100k = "$&coupling_100k"

* ----------------------------------------------------------------------------
* Noise of von, and of the output referred to the gate
* ----------------------------------------------------------------------------
* The replica level carries the bias core's noise below its filter corner,
* and enters the second stage against vop, so it is taken apart.
noise v(von) vin dec 1 1k 100k
setplot previous
let von_1k = onoise_spectrum[0]
let von_10k = onoise_spectrum[1]
let von_100k = onoise_spectrum[2]
echo "von_1k = $&von_1k"
echo "von_10k = $&von_10k"
echo "von_100k = $&von_100k"

noise v(outp, outn) vin dec 1 1k 100k
setplot previous
let en_1k = inoise_spectrum[0] * $coupling_1k
let en_10k = inoise_spectrum[1] * $coupling_10k
let en_100k = inoise_spectrum[2] * $coupling_100k
echo "en_1k = $&en_1k"
echo "en_10k = $&en_10k"
echo "en_100k = $&en_100k"

* ----------------------------------------------------------------------------
* Load and transfer curve of the open-loop copy
* ----------------------------------------------------------------------------
alter vgate_copy dc = $vg0
alter vin acmag = 0
alter iout_copy acmag = 1
ac lin 1 10k 10k
let rout1 = real(v(vop_copy))
echo "rout1 = $&rout1"
set rout1 = "$&rout1"

op
set vop_mid = "$&v(vop_copy)"
alter vgate_copy dc = $vg0 - 10m
op
set vop_low = "$&v(vop_copy)"
alter vgate_copy dc = $vg0 + 10m
op
set vop_high = "$&v(vop_copy)"
let gm1_dc = ($vop_low - $vop_high) / (2 * 10m * $rout1)
let gm1_2 = -($vop_low + $vop_high - 2 * $vop_mid) / (2 * $rout1 * 10m * 10m)
echo "gm1_dc = $&gm1_dc"
echo "gm1_2 = $&gm1_2"
.endc
.end
