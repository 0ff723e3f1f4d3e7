bias core start-up from a supply ramp, loaded by the whole channel
* ----------------------------------------------------------------------------
* startup.sp : bias core start-up from a supply ramp
* ----------------------------------------------------------------------------

.include $ROOT/spice/cacmar.sp
.option method = gear
.options klu

.param tramp = 10u

* copy of R1, sized from the bias core before the first ramp
.param wcopy = 1
.param lcopy = 100

* ----------------------------------------------------------------------------
* Supply ramp from 0 V and bench sources
* ----------------------------------------------------------------------------
vsupply vsource     0 pwl(0 0 {tramp} {vdd})
rsupply vsource     vdd 2
iref    iref        0 pwl(0 0 {tramp} 1u)
vtgt    vtarget_src 0 pwl(0 0 {tramp} 0.25)
rtgt    vtarget_src vtarget 10k

* clock and search outputs held in their reset state, fast high
vlow    low         0 0
vhigh   high        0 pwl(0 0 {tramp} {vdd})
rclk    low         clk        1k
rfast   high        fast       1k
rcmp    low         cmp_enable 1k
rdone   low         done       1k
rhold   low         hold       1k
rc4     low         code4      1k
rc3     low         code3      1k
rc2     low         code2      1k
rc1     low         code1      1k
rc0     low         code0      1k

rsen    sense       0 20k
csen    sense       0 2p

xchan   vdd 0 sense outp outn iref vtarget clk code4 code3 code2 code1 code0
+ fast cmp_enable done hold decision overload cacmar
cloadp  outp        0 1p
cloadn  outn        0 1p

* ----------------------------------------------------------------------------
* Copy of the core resistor R1
* ----------------------------------------------------------------------------
* The core current is read as v(nr) over R1, with R1 measured on this copy
* at 1 uA.
icopy   0 rcopy 1u
xrcopy  rcopy 0 0 sky130_fd_pr__res_high_po W={wcopy} L={lcopy} mult=1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* R1 size from the bias core schematic
* ----------------------------------------------------------------------------
* The body of res_high_po is offset from the drawn size by a constant, so one
* correction by the difference of the bodies makes the drawn sizes equal.
op
let w_copy = 1 + 1e6*(@r.xchan.xcore.xblocks.xbias.xr1.rbody[w] - @r.xrcopy.rbody[w])
let l_copy = 100 + 1e6*(@r.xchan.xcore.xblocks.xbias.xr1.rbody[l] - @r.xrcopy.rbody[l])
alterparam wcopy = $&w_copy
alterparam lcopy = $&l_copy
reset

* ----------------------------------------------------------------------------
* 10 us ramp, read 50 us after its end
* ----------------------------------------------------------------------------
save v(xchan.xcore.xblocks.xbias.nr) v(rcopy) v(xchan.xcore.xblocks.vcasn) i(vsupply)
tran 0.1u 60u

let w_error = abs(@r.xchan.xcore.xblocks.xbias.xr1.rbody[w] - @r.xrcopy.rbody[w])
let l_error = abs(@r.xchan.xcore.xblocks.xbias.xr1.rbody[l] - @r.xrcopy.rbody[l])
let matched = (w_error lt 1e-9) & (l_error lt 1e-9)
set copy_matched = "$&matched"

let v_nr = -1
let v_copy = -1
let v_cas = -1
let i_supply = 1
meas tran v_nr find v(xchan.xcore.xblocks.xbias.nr) at=60u
meas tran v_copy find v(rcopy) at=60u
meas tran v_cas find v(xchan.xcore.xblocks.vcasn) at=60u
meas tran i_supply find i(vsupply) at=60u

if matched & v_nr > 0 & v_copy > 0
  let bias_current = 1e6 * v_nr / (v_copy / 1e-6)
  echo "bias_current = $&bias_current"
  let half = v_nr / 2
  let t_half = -1
  meas tran t_half when v(xchan.xcore.xblocks.xbias.nr)=$&half cross=1
  if t_half > 0
    let t_start_us = 1e6 * t_half
    echo "t_start_us = $&t_start_us"
  end
end
if v_cas > 0
  let vcasn = v_cas
  echo "vcasn = $&vcasn"
end
if i_supply < 0
  let i_supply_ua = -1e6 * i_supply
  echo "i_supply_ua = $&i_supply_ua"
end
destroy all

* ----------------------------------------------------------------------------
* 1 ms ramp, read 50 us after its end
* ----------------------------------------------------------------------------
alterparam tramp = 1m
reset
save v(xchan.xcore.xblocks.xbias.nr) v(rcopy) v(vdd)
tran 1u 1.05m

let matched = $copy_matched
let v_nr_slow = -1
let v_copy_slow = -1
let v_mid = -1
meas tran v_nr_slow find v(xchan.xcore.xblocks.xbias.nr) at=1.05m
meas tran v_copy_slow find v(rcopy) at=1.05m
meas tran v_mid find v(vdd) at=0.5m

* the mid-ramp supply shows that the slow ramp was applied
if matched & v_nr_slow > 0 & v_copy_slow > 0 & v_mid > 0
  let bias_current_slow = 1e6 * v_nr_slow / (v_copy_slow / 1e-6)
  let vdd_mid_ramp = v_mid
  echo "bias_current_slow = $&bias_current_slow"
  echo "vdd_mid_ramp = $&vdd_mid_ramp"
  let half = v_nr_slow / 2
  let t_half = -1
  meas tran t_half when v(xchan.xcore.xblocks.xbias.nr)=$&half cross=1
  if t_half > 0
    let t_start_slow_us = 1e6 * t_half
    echo "t_start_slow_us = $&t_start_slow_us"
  end
end
.endc

.end
