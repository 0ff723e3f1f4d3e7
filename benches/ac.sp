Cacmar small-signal gain, band edges and gate capacitance
* ----------------------------------------------------------------------------
* ac.sp : gain at 10 kHz, band edges and Cin
* ----------------------------------------------------------------------------

.include $ROOT/spice/cacmar.sp
.param rsensor = 20k

* DAC code that the search would find for this sensor at the typical corner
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

* sensor with the test tone in series
rsen   sense tone {rsensor}
csen   sense 0 2p
vtone  tone 0 dc 0 ac 1

* controls in normal mode, done through its driver impedance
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

* ----------------------------------------------------------------------------
* Channel, with an ammeter between C1 and the gate
* ----------------------------------------------------------------------------
xchan  vdd 0 sense outp outn iref vtarget clk code4 code3 code2 code1 code0
+ fast cmp_enable done hold decision overload gate c1_top gate vbr vbr cacmar_core
vcin   c1_top gate dc 0
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(outp) v(outn) v(gate) i(vcin)
op
ac dec 40 1 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_10k find gain at = 10k
meas ac gain_peak max gain
let edge = gain_peak - 3
meas ac f_high_hz when gain = edge rise = 1
meas ac f_low_hz when gain = edge fall = last
let f_high = f_high_hz
let f_low = f_low_hz / 1k

* gate capacitance without C1, from the charge drawn at 10 kHz
let admittance = i(vcin) / v(gate)
let cin_all = imag(admittance) / (2 * pi * frequency)
meas ac cin_f find cin_all at = 10k
let cin_pf = cin_f * 1e12

echo "gain_10k = $&gain_10k"
echo "f_high = $&f_high"
echo "f_low = $&f_low"
echo "cin_pf = $&cin_pf"

* differential output for the datasheet plot
set wr_vecnames
wrdata ac.dat v(outp)-v(outn)
.endc
.end
