Cacmar model parameters: second stage gain, compression and pole
* ----------------------------------------------------------------------------
* second_stage.sp : second stage transfer curve and bandwidth
* ----------------------------------------------------------------------------

.param von0 = 1.2
.param vd = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd 0 {vdd}
xbias  vdd 0 irep iota iss vcasn vdd bias_core

* ----------------------------------------------------------------------------
* Inputs about the replica level, 1 pF loads
* ----------------------------------------------------------------------------
vcommon common 0 {von0}
vdiff  vop common dc {vd} ac 1
vref   von common dc 0
xss    vdd 0 vop von outp outn iss second_stage
cloadp outp 0 1p
cloadn outn 0 1p

.options sparse
.control
set noaskquit
save v(outp) v(outn)

op
let vcm2 = (v(outp) + v(outn)) / 2
let offset = v(outp) - v(outn)
echo "vcm2 = $&vcm2"
set offset = "$&offset"

* small-signal gain and pole
ac dec 20 1k 1g
let gain = mag(v(outp) - v(outn))
meas ac a2 find gain at = 10k
let edge = a2 / sqrt(2)
meas ac f2 when gain = edge fall = 1
echo "a2 = $&a2"
echo "f2 = $&f2"

* large-signal transfer, offset removed, the stage inverting
dc vdiff -0.3 0.3 0.01
let transfer = -(v(outp) - v(outn) - $offset)
set wr_singlescale
set wr_vecnames
wrdata second_stage_curve.data transfer
.endc
.end
