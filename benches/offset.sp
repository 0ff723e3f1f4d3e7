Cacmar servo hand-over with no signal: output offset after done
* ----------------------------------------------------------------------------
* offset.sp : servo residue after the release of fast, and settled null
* ----------------------------------------------------------------------------
* The channel starts settled in fast-settle mode at the end of the settle
* count, with the search's code for the sensor and no signal. fast falls and
* done rises together at 2 us, as the search sets them. out_offset_mv is the
* output over 120 to 220 us after done, the servo's own residue at the
* hand-over; settled_offset_mv is the output at the normal-mode operating
* point, which the residue decays to over a few milliseconds. Both judge
* mismatch where the row runs samples.

.include $ROOT/spice/cacmar.sp
.param rsensor = 20k
.csparam supply = {vdd}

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
rsen   sense 0 {rsensor}
csen   sense 0 2p

* controls through their driver impedance, 5 ns edges
vfast  fast_src 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rfast  fast_src fast 1k
vdone  done_src 0 pwl(0 0 2u 0 2.005u {vdd})
rdone  done_src done 1k
vhold  hold_src 0 {vdd}
rhold  hold_src hold 1k
vcmp   cmp_enable 0 0
vc4    code4 0 {bit4 * vdd}
vc3    code3 0 {bit3 * vdd}
vc2    code2 0 {bit2 * vdd}
vc1    code1 0 {bit1 * vdd}
vc0    code0 0 {bit0 * vdd}

xchan  vdd 0 sense outp outn iref vtarget clk code4 code3 code2 code1 code0
+ fast cmp_enable done hold decision overload cacmar
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(outp) v(outn)
tran 100n 222u 0 1u
let out = v(outp) - v(outn)
meas tran out_mean avg out from = 122u to = 222u
let out_offset_mv = out_mean * 1000
echo "out_offset_mv = $&out_offset_mv"

* normal mode, settled
alter @vfast[pwl] = [ 0 0 1 0 ]
alter @vdone[pwl] = [ 0 $&supply 1 $&supply ]
op
let settled_offset_mv = (v(outp) - v(outn)) * 1000
echo "settled_offset_mv = $&settled_offset_mv"
.endc
.end
