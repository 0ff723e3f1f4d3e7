bias DAC: code sweep into 10 kOhm and power-up settling
* ----------------------------------------------------------------------------
* dac.sp : bias DAC levels, headroom, steps and power-up
* ----------------------------------------------------------------------------

.include $ROOT/spice/bias_dac.sp

* ----------------------------------------------------------------------------
* Sources and load
* ----------------------------------------------------------------------------

Vdd     vdd     0       {vdd}
Iref    iref    0       dc 1u
Rref    iref    0       10g
Vdone   done_s  0       0
Rdone   done_s  done    1k
Rhold   done_s  hold    1k

V4      c4      0       0
V3      c3      0       0
V2      c2      0       0
V1      c1      0       0
V0      c0      0       0
R4      c4      code4   1k
R3      c3      code3   1k
R2      c2      code2   1k
R1      c1      code1   1k
R0      c0      code0   1k

xdac    vdd 0 iref done hold code4 code3 code2 code1 code0 out  bias_dac
Vout    out     sense   0
Rsensor sense   0       10k
Csensor sense   0       2p

* ----------------------------------------------------------------------------
* Power-up copy: supply ramp, code 31 tied high, done tied low
* ----------------------------------------------------------------------------

Vdd_r   vdd_r   0       pwl 0 0 10u {vdd}
Iref_r  iref_r  0       dc 1u
Rref_r  iref_r  0       10g
Rdone_r done_r  0       1k
Rhold_r hold_r  0       1k
R4_r    vdd_r   code4_r 1k
R3_r    vdd_r   code3_r 1k
R2_r    vdd_r   code2_r 1k
R1_r    vdd_r   code1_r 1k
R0_r    vdd_r   code0_r 1k
xdac_r  vdd_r 0 iref_r done_r hold_r code4_r code3_r code2_r code1_r code0_r out_r  bias_dac
Vout_r  out_r   sense_r 0
Rsens_r sense_r 0       10k
Csens_r sense_r 0       2p

.save i(Vout) i(Vdd) i(Vout_r) vdd sense xdac.gate xdac.casc xdac.xarray.u0s xdac.xarray.u0d xdac.xarray.tail

.control
set num_threads=1

* results live in the const plot, so they outlast each new op plot
let current              = vector(32)
let k                    = 0
let vgate                = 0
let vcasc                = 0
let sense31              = 0
let unit_vds             = 0
let unit_vr              = 0
let casc_vds             = 0
let current31_short      = 0
let overhead_calibrating = 0
let overhead_idle        = 0
op
setplot const
let vsupply = op1.vdd

* code sweep, done low
while k < 32
  let b4 = floor(k/16)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  alter V4 dc = b4*vsupply
  alter V3 dc = b3*vsupply
  alter V2 dc = b2*vsupply
  alter V1 dc = b1*vsupply
  alter V0 dc = b0*vsupply
  op
  let current[k] = i(Vout)*1e6
  if k = 31
    let vgate    = v(xdac.gate)
    let vcasc    = v(xdac.casc)
    let sense31  = v(sense)*1e3
    let unit_vr  = v(vdd) - v(xdac.xarray.u0s)
    let unit_vds = v(xdac.xarray.u0s) - v(xdac.xarray.u0d)
    let casc_vds = v(xdac.xarray.tail) - v(sense)
  end
  let k = k + 1
end

* code 31 into a short, to show the stack is saturated at 275 mV
alter Rsensor = 1
op
let current31_short = i(Vout)*1e6
alter Rsensor = 10k

* supply overhead at code 0, calibrating and then idle
alter V4 dc = 0
alter V3 dc = 0
alter V2 dc = 0
alter V1 dc = 0
alter V0 dc = 0
op
let overhead_calibrating = (-i(Vdd) - i(Vout))*1e6
alter Vdone dc = vsupply
op
let overhead_idle = (-i(Vdd) - i(Vout))*1e6
alter Vdone dc = 0

* step error against the straight line from code 0 to code 31
setplot const
let lsb   = (current[31] - current[0])/31
let worst = 0
let k     = 1
while k < 32
  let error = abs(current[k] - current[k-1] - lsb)/lsb
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let i_code0  = current[0]
let i_code28 = current[28]
let i_code31 = current[31]
let loss     = 100*(current31_short - i_code31)/current31_short
let offset   = (vgate - vcasc)*1e3

echo "vgate = $&vgate"
echo "vcasc = $&vcasc"
echo "buffer_offset_mv = $&offset"
echo "i_code0 = $&i_code0"
echo "i_code28 = $&i_code28"
echo "i_code31 = $&i_code31"
echo "sense_code31 = $&sense31"
echo "step_error_lsb = $&worst"
echo "unit_vr = $&unit_vr"
echo "unit_vds_code31 = $&unit_vds"
echo "casc_vds_code31 = $&casc_vds"
echo "code31_loss_pct = $&loss"
echo "idd_overhead_calibrating_ua = $&overhead_calibrating"
echo "idd_overhead_idle_ua = $&overhead_idle"

* power-up
tran 0.1u 150u 0 0.2u
let iramp = i(Vout_r)*1e6
meas tran final_current_ua find iramp at=150u
let settle_error  = abs(iramp/final_current_ua - 1)
let settle_time_s = -1
meas tran settle_time_s when settle_error=0.01 fall=last
if settle_time_s > 0
  let t_settle_us = settle_time_s*1e6
  echo "t_settle_us = $&t_settle_us"
else
  echo "error: code-31 current never settled within 1% in the power-up run"
end
.endc

.end
