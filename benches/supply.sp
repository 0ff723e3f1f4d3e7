Cacmar supply rejection in normal mode, referred to the input
* ----------------------------------------------------------------------------
* supply.sp : supply coupling at 10 and 100 kHz, and each block's share
* ----------------------------------------------------------------------------
* The channel sits in normal mode after calibration, tone off, with 1 V of AC
* on vdd. The output is divided by the channel's gain from the sensor at the
* same frequency. Each share is the same figure with the ripple on one
* block's supply pin alone. Control lines that sit high follow the ripple, as
* they would from buffers on vdd.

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
* Supply, one ripple source for each block
* ----------------------------------------------------------------------------
vdd    vdd        0   {vdd}
vsdac  vdd_dac    vdd dc 0 ac 0
vsota  vdd_ota    vdd dc 0 ac 0
vsin   vdd_input  vdd dc 0 ac 0
vsss   vdd_second vdd dc 0 ac 0
vsbias vdd_bias   vdd dc 0 ac 0
vscmp  vdd_cmp    vdd dc 0 ac 0

* ----------------------------------------------------------------------------
* Bench sources
* ----------------------------------------------------------------------------
iref   iref 0 1u
vtgt   vtarget_src 0 0.25
rtgt   vtarget_src vtarget 10k
vclk   clk 0 0

* sensor with the test tone in series
rsen   sense tone {rsensor}
csen   sense 0 2p
vtone  tone 0 dc 0 ac 0

* controls in normal mode after calibration, through their driver impedance
vhigh  high 0 dc {vdd} ac 0
rdone  high done 1k
rhold  high hold 1k
vfast  fast 0 0
vcmp   cmp_enable 0 0
vc4    code4_src 0 dc {bit4 * vdd} ac 0
vc3    code3_src 0 dc {bit3 * vdd} ac 0
vc2    code2_src 0 dc {bit2 * vdd} ac 0
vc1    code1_src 0 dc {bit1 * vdd} ac 0
vc0    code0_src 0 dc {bit0 * vdd} ac 0
rc4    code4_src code4 1k
rc3    code3_src code3 1k
rc2    code2_src code2 1k
rc1    code1_src code1 1k
rc0    code0_src code0 1k

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
xchan  vdd_dac vdd_ota vdd_input vdd_second vdd_bias vdd_cmp 0
+ sense outp outn iref vtarget clk code4 code3 code2 code1 code0
+ fast cmp_enable done hold decision overload gate gate gate vbr vbr cacmar_blocks
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(outp) v(outn) v(vdd)

* results live in the const plot, so they outlast each new plot
let gain_magnitude = vector(2)
let share_10k      = vector(7)
let share_100k     = vector(7)
let path           = 0
let frequency_index = 0
op
setplot const
let supply = op1.vdd

* gain from the sensor
alter vtone acmag = 1
ac lin 10 10k 100k
let out = v(outp) - v(outn)
let gain_magnitude[0] = abs(out[0])
let gain_magnitude[1] = abs(out[9])
if abs(frequency[0] - 10k) > 1 or abs(frequency[9] - 100k) > 1
  echo "Error: the sweep does not hold 10 kHz and 100 kHz"
end
alter vtone acmag = 0

* Each path is one run: the supply pins of its blocks, or the control lines
* that sit high. Path 0 is all of them. The input stage's load and its
* replica in the OTA are one path, because vop and von cancel only together.
while path < 7
  if path = 0 or path = 1
    alter vsdac acmag = 1
  end
  if path = 0 or path = 2
    alter vsota acmag = 1
  end
  if path = 0 or path = 2
    alter vsin acmag = 1
  end
  if path = 0 or path = 3
    alter vsss acmag = 1
  end
  if path = 0 or path = 4
    alter vsbias acmag = 1
  end
  if path = 0 or path = 5
    alter vscmp acmag = 1
  end
  if path = 0 or path = 6
    alter vhigh acmag = 1
    alter vc4 acmag = {@vc4[dc] / supply}
    alter vc3 acmag = {@vc3[dc] / supply}
    alter vc2 acmag = {@vc2[dc] / supply}
    alter vc1 acmag = {@vc1[dc] / supply}
    alter vc0 acmag = {@vc0[dc] / supply}
  end

  ac lin 10 10k 100k
  let out = v(outp) - v(outn)
  let share_10k[path] = abs(out[0]) / gain_magnitude[0] * 1000
  let share_100k[path] = abs(out[9]) / gain_magnitude[1] * 1000
  let path = path + 1

  foreach source vsdac vsota vsin vsss vsbias vscmp vhigh vc4 vc3 vc2 vc1 vc0
    alter $source acmag = 0
  end
end

* coupling in mV/V at the input, total first
let coupling_10k = share_10k[0]
let coupling_100k = share_100k[0]
echo "coupling_10k = $&coupling_10k"
echo "coupling_100k = $&coupling_100k"
let path = 1
foreach name dac_10k dac_100k replica_10k replica_100k second_stage_10k second_stage_100k
+ bias_10k bias_100k comparator_10k comparator_100k controls_10k controls_100k
  if frequency_index = 0
    let value = share_10k[path]
    let frequency_index = 1
  else
    let value = share_100k[path]
    let frequency_index = 0
    let path = path + 1
  end
  echo "$name = $&value"
end
.endc
.end
