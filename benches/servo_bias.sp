Cacmar servo bias after a supply ramp, channel held in reset
* ----------------------------------------------------------------------------
* servo_bias.sp : normal-path tail current when the documented reset ends
* ----------------------------------------------------------------------------
* The supply and the reference current ramp from zero in 10 us. The channel
* is held in the search's reset state (fast high, done, hold, cmp_enable and
* the code low) and tail_ratio is the tail current of the normal
* transconductor 1 ms after the ramp, when rst_n may first rise, over its
* value at the operating point of the same state. The search is left out,
* because in reset its outputs are constant; the clock is held low, because
* it reaches only the comparator, which is disabled in reset.

.include $ROOT/spice/cacmar.sp
.option method = gear
* KLU: Sparse 1.3 factors the extracted core four times slower
.options klu
.param rsensor = 20k
.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Supplies and bench sources
* ----------------------------------------------------------------------------
vdd    vdd 0 pwl(0 0 10u {vdd})
iref   iref 0 pwl(0 0 10u 1u)
vtgt   vtarget_src 0 pwl(0 0 10u 0.25)
rtgt   vtarget_src vtarget 10k
vclk   clk 0 0
rsen   sense 0 {rsensor}
csen   sense 0 2p

* reset state of the search through its driver impedance
vfast  fast_src 0 pwl(0 0 10u {vdd})
rfast  fast_src fast 1k
vdone  done 0 0
vhold  hold 0 0
vcmp   cmp_enable 0 0
vc4    code4 0 0
vc3    code3 0 0
vc2    code2 0 0
vc1    code1 0 0
vc0    code0 0 0

xchan  vdd 0 sense outp outn iref vtarget clk code4 code3 code2 code1 code0
+ fast cmp_enable done hold decision overload cacmar
cloadp outp 0 1p
cloadn outn 0 1p

.control
save @m.xchan.xcore.xblocks.xota.xmct.msky130_fd_pr__nfet_01v8[id]
tran 1u 1.01m 0 5u
meas tran tail_end find @m.xchan.xcore.xblocks.xota.xmct.msky130_fd_pr__nfet_01v8[id] at = 1.01m
set tail_end = "$&tail_end"

* the same state at its operating point
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @iref[pwl] = [ 0 1u 1 1u ]
alter @vtgt[pwl] = [ 0 0.25 1 0.25 ]
alter @vfast[pwl] = [ 0 $&supply 1 $&supply ]
op
let tail_op = @m.xchan.xcore.xblocks.xota.xmct.msky130_fd_pr__nfet_01v8[id]
let tail_op_na = tail_op * 1e9
echo "tail_op_na = $&tail_op_na"
if tail_op gt 0
  let tail_ratio = $tail_end / tail_op
  echo "tail_ratio = $&tail_ratio"
end
.endc
.end
