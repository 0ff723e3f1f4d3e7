bias DAC technique: degenerated units against bare MOS sources at equal headroom
* ----------------------------------------------------------------------------
* dac_technique.sp : degenerated against bare current sources, 20 kHz noise
* ----------------------------------------------------------------------------
* Each bare unit has the 96 um2 of gate of a degenerated unit and spends the
* 0.70 V of degeneration as overdrive at 0.75 uA and typical (W/L 2.5/38.4).
* That length is beyond the last model bin (L = 20.2 um), so every bare source
* is two devices of half the length in series. Reference current, filter,
* cascode and sensor are the same as in the DAC.

.include $ROOT/spice/bias_dac.sp
.options sparse

.param wbare = 2.5
.param lbare = 19.2

* filter segment, matched to the DAC reference before the first analysis
.param wsegment = 1
.param lsegment = 100

* ----------------------------------------------------------------------------
* Bench-only bare array
* ----------------------------------------------------------------------------

.subckt bare_source drain gate vdd w=1
xa  mid   gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L={lbare} W={w} nf=1
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
+ nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0 mult=1 m=1
xb  drain gate mid vdd sky130_fd_pr__pfet_01v8_lvt L={lbare} W={w} nf=1
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
+ nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0 mult=1 m=1
.ends bare_source

.subckt filter_segment a b vss
xr a b vss sky130_fd_pr__res_high_po W={wsegment} L={lsegment} mult=1 m=1
.ends filter_segment

.subckt filter_cap gate vdd
xm vdd gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=100 nf=1
+ ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
.ends filter_cap

.subckt bare_array vdd vss iref out
* reference diode and gate filter
xref  iref iref vdd  bare_source w={wbare*4/3}
xf1   iref  f1   vss filter_segment
xf2   f1    f2   vss filter_segment
xf3   f2    f3   vss filter_segment
xf4   f3    f4   vss filter_segment
xf5   f4    f5   vss filter_segment
xf6   f5    f6   vss filter_segment
xf7   f6    f7   vss filter_segment
xf8   f7    f8   vss filter_segment
xf9   f8    f9   vss filter_segment
xf10  f9    f10  vss filter_segment
xf11  f10   f11  vss filter_segment
xf12  f11   f12  vss filter_segment
xf13  f12   gate vss filter_segment
xc1   gate vdd filter_cap
xc2   gate vdd filter_cap
xc3   gate vdd filter_cap
xc4   gate vdd filter_cap
xc5   gate vdd filter_cap
xc6   gate vdd filter_cap
xc7   gate vdd filter_cap
xc8   gate vdd filter_cap
xc9   gate vdd filter_cap
xc10  gate vdd filter_cap
xc11  gate vdd filter_cap
xc12  gate vdd filter_cap

* 28 units and the base, all on (code 28)
xu1   tail gate vdd bare_source w={wbare}
xu2   tail gate vdd bare_source w={wbare}
xu3   tail gate vdd bare_source w={wbare}
xu4   tail gate vdd bare_source w={wbare}
xu5   tail gate vdd bare_source w={wbare}
xu6   tail gate vdd bare_source w={wbare}
xu7   tail gate vdd bare_source w={wbare}
xu8   tail gate vdd bare_source w={wbare}
xu9   tail gate vdd bare_source w={wbare}
xu10  tail gate vdd bare_source w={wbare}
xu11  tail gate vdd bare_source w={wbare}
xu12  tail gate vdd bare_source w={wbare}
xu13  tail gate vdd bare_source w={wbare}
xu14  tail gate vdd bare_source w={wbare}
xu15  tail gate vdd bare_source w={wbare}
xu16  tail gate vdd bare_source w={wbare}
xu17  tail gate vdd bare_source w={wbare}
xu18  tail gate vdd bare_source w={wbare}
xu19  tail gate vdd bare_source w={wbare}
xu20  tail gate vdd bare_source w={wbare}
xu21  tail gate vdd bare_source w={wbare}
xu22  tail gate vdd bare_source w={wbare}
xu23  tail gate vdd bare_source w={wbare}
xu24  tail gate vdd bare_source w={wbare}
xu25  tail gate vdd bare_source w={wbare}
xu26  tail gate vdd bare_source w={wbare}
xu27  tail gate vdd bare_source w={wbare}
xu28  tail gate vdd bare_source w={wbare}
xbase tail gate vdd bare_source w={wbare*16/3}

* same cascode as the DAC, gate on the filtered gate line
xmc out gate tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=400 nf=20
+ ad=58 as=60.9 pd=425.8 ps=447.09 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 mult=1 m=1
.ends bare_array

* ----------------------------------------------------------------------------
* Degenerated DAC at code 28, filter in
* ----------------------------------------------------------------------------

Vdd     vdd     0       {vdd}
Iref    iref    0       dc 1u
Rref    iref    0       10g
Vhigh   high_s  0       {vdd}
Rdone   high_s  done    1k
Rhold   high_s  hold    1k
R4      high_s  code4   1k
R3      high_s  code3   1k
R2      high_s  code2   1k
R1      code1   0       1k
R0      code0   0       1k
xdac    vdd 0 iref done hold code4 code3 code2 code1 code0 out  bias_dac
Vout    out     sense   0
Rsensor sense   0       10k noisy=0
Csensor sense   0       2p
Itest   0       sense   dc 0 ac 1

* ----------------------------------------------------------------------------
* Bare array, same sensor
* ----------------------------------------------------------------------------

Iref_b  iref_b  0       dc 1u
Rref_b  iref_b  0       10g
xbare   vdd 0 iref_b out_b  bare_array
Vout_b  out_b   sense_b 0
Rsens_b sense_b 0       10k noisy=0
Csens_b sense_b 0       2p
Itest_b 0       sense_b dc 0 ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Filter segment from the DAC reference schematic
* ----------------------------------------------------------------------------
* The body of res_high_po is offset from the drawn size by a constant, so one
* correction by the difference of the bodies makes the drawn sizes equal. The
* first degeneration segment is read because @ cannot reach the bracketed
* names of the filter resistors, which have the same size.
op
let w_seg = 1 + 1e6*(@r.xdac.xref.xrra.rbody[w] - @r.xbare.xf1.xr.rbody[w])
let l_seg = 100 + 1e6*(@r.xdac.xref.xrra.rbody[l] - @r.xbare.xf1.xr.rbody[l])
set segment_w = "$&w_seg"
set segment_l = "$&l_seg"
alterparam wsegment = $&w_seg
alterparam lsegment = $&l_seg
reset

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let w_error = abs(@r.xbare.xf1.xr.rbody[w] - @r.xdac.xref.xrra.rbody[w])
let l_error = abs(@r.xbare.xf1.xr.rbody[l] - @r.xdac.xref.xrra.rbody[l])
let matched = (w_error lt 1e-9) & (l_error lt 1e-9)
set segment_matched = "$&matched"
let i_degenerated = i(Vout)*1e6
let i_bare        = i(Vout_b)*1e6
let vds_bare      = v(vdd) - v(xbare.tail)
let vov_bare      = v(vdd) - v(xbare.gate) - abs(@m.xbare.xu1.xa.msky130_fd_pr__pfet_01v8_lvt[vth])
if matched
  echo "segment_w_um = $segment_w"
  echo "segment_l_um = $segment_l"
end
echo "i_degenerated = $&i_degenerated"
echo "i_bare = $&i_bare"
echo "bare_vds = $&vds_bare"
echo "bare_vov = $&vov_bare"

* ----------------------------------------------------------------------------
* Noise at 20 kHz
* ----------------------------------------------------------------------------
* A single-point noise run leaves its spectrum as the current plot. Values
* cross plots as variables.
noise v(sense) Itest lin 1 20k 20k 1
let total = inoise_spectrum*1e12
set total_degenerated = "$&total"

* The bare array is split from its own devices. The flicker part is the sum
* of the 1/f parts of the units, the base and the cascode, and the thermal
* part is the rest, which also holds the reference flicker that the filter
* leaves below 0.01 pA/rtHz. The extracted DAC devices have no names that the
* deck can list, so the DAC total is not split here.
set plvt    = ".msky130_fd_pr__pfet_01v8_lvt"
set flicker = ".1overf"

noise v(sense_b) Itest_b lin 1 20k 20k 1
let z   = onoise_spectrum/inoise_spectrum
let sum = 0
let k = 1
while k <= 28
  set unit = "xu$&k"
  foreach half .xa .xb
    let t = "onoise.m.xbare.$unit$half$plvt$flicker"
    let sum = sum + t^2
  end
  let k = k + 1
end
foreach device xbase.xa xbase.xb xmc
  let t = "onoise.m.xbare.$device$plvt$flicker"
  let sum = sum + t^2
end
let total   = inoise_spectrum*1e12
let part_f  = sqrt(sum)/z*1e12
let part_t  = sqrt(onoise_spectrum^2 - sum)/z*1e12
set total_bare   = "$&total"
set flicker_bare = "$&part_f"
set thermal_bare = "$&part_t"

* ----------------------------------------------------------------------------
* Figures in pA/rtHz
* ----------------------------------------------------------------------------
setplot const
let matched        = $segment_matched
let in_degenerated = $total_degenerated
let in_bare        = $total_bare
if matched & in_degenerated > 0 & in_bare > 0
  let ratio = in_bare/in_degenerated
  echo "in_degenerated = $total_degenerated"
  echo "in_bare = $total_bare"
  echo "in_bare_thermal = $thermal_bare"
  echo "in_bare_flicker = $flicker_bare"
  echo "noise_ratio = $&ratio"
end
.endc

.end
