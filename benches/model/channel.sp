Cacmar model against transistors: channel gain at 1, 10 and 150 kHz
* ----------------------------------------------------------------------------
* channel.sp : sensor-to-output gain in the band, transistors or model
* ----------------------------------------------------------------------------
* The model bench writes channel_instance.sp in the run folder, with either
* the transistor channel or the model under the instance name xchan.

.param rsensor = 20k

* DAC code that the search finds for this sensor at the typical corner
.param code = {max(0, min(31, floor((0.25 / rsensor - 4u) / 0.75u + 1e-6)))}
.param bit4 = {floor(code / 16)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}

* ----------------------------------------------------------------------------
* Supplies and bench sources
* ----------------------------------------------------------------------------
vdd    vdd 0 {vdd}
iref   iref 0 1u
vtgt   vtarget_src 0 0.25
rtgt   vtarget_src vtarget 10k
vclk   clk 0 0

rsen   sense tone {rsensor}
csen   sense 0 2p
vtone  tone 0 dc 0 ac 1

* normal mode after calibration, done through its driver impedance
vdone  done_src 0 {vdd}
rdone  done_src done 1k
rhold  done_src hold 1k
vfast  fast 0 0
vcmp   cmp_enable 0 0
vc4    code4 0 {bit4 * vdd}
vc3    code3 0 {bit3 * vdd}
vc2    code2 0 {bit2 * vdd}
vc1    code1 0 {bit1 * vdd}
vc0    code0 0 {bit0 * vdd}

.include channel_instance.sp
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(outp) v(outn)
op
ac dec 20 500 200k
let gain = db(v(outp) - v(outn))
meas ac gain_1k find gain at = 1k
meas ac gain_10k find gain at = 10k
meas ac gain_150k find gain at = 150k
echo "gain_1k = $&gain_1k"
echo "gain_10k = $&gain_10k"
echo "gain_150k = $&gain_150k"
.endc
.end
