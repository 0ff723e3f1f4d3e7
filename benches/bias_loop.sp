Cacmar OTA bias loop, phase margin after done and in reset
* ----------------------------------------------------------------------------
* bias_loop.sp : loop gain of the OTA's bias loop by double injection
* ----------------------------------------------------------------------------
* The loop is opened between the reference drain and the gate of the
* follower with a voltage and a current injection (Middlebrook), so the
* operating point stays closed. With fast high and done low, as in reset and
* the settle count, the follower also drives the 14 pF line of the P units,
* the loop's slowest case. The die is nominal unless the row runs samples.

.include $ROOT/spice/cacmar.sp
.param rsensor = 20k
.param fastmode = 0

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

* controls through their driver impedance
vfast  fast_src 0 {fastmode*vdd}
rfast  fast_src fast 1k
vdone  done_src 0 {(1-fastmode)*vdd}
rdone  done_src done 1k
vhold  hold_src 0 {vdd}
rhold  hold_src hold 1k
vcmp   cmp_enable 0 0
vc4    code4 0 0
vc3    code3 0 {vdd}
vc2    code2 0 0
vc1    code1 0 {vdd}
vc0    code0 0 {vdd}

* ----------------------------------------------------------------------------
* Channel with the probe in the bias loop
* ----------------------------------------------------------------------------
xchan  vdd 0 sense outp outn iref vtarget clk code4 code3 code2 code1 code0
+ fast cmp_enable done hold decision overload gate gate gate
+ vbr vbr_follower cacmar_core
cloadp outp 0 1p
cloadn outn 0 1p

vprobe vbr_follower vbr dc 0 ac 1
iinj   0 vbr dc 0 ac 0

.control
save v(vbr) v(vbr_follower) i(vprobe)
foreach fastrun 0 1
  if $fastrun = 1
    alterparam fastmode = 1
    reset
  end
  op

  * voltage injection
  ac dec 20 0.01 100meg
  set vplot = $curplot
  alter @vprobe[acmag] = 0
  alter @iinj[acmag] = 1

  * current injection
  ac dec 20 0.01 100meg
  let tv = -{$vplot}.v(vbr) / {$vplot}.v(vbr_follower)
  let iload = -i(vprobe)
  let ti = (1 - iload) / iload
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac f_unity when loop_db = 0 cross = last
  meas ac phase_unity find loop_deg at = f_unity
  let margin = 180 + phase_unity
  if $fastrun = 1
    echo "margin_reset = $&margin"
    echo "f_unity_reset_hz = $&f_unity"
  else
    echo "margin = $&margin"
    echo "f_unity_hz = $&f_unity"
  end
end
.endc
.end
