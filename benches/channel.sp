Cacmar whole channel: calibration, then the 10 kHz tone
* ----------------------------------------------------------------------------
* channel.sp : calibration, tone gain and power
* ----------------------------------------------------------------------------

.include $ROOT/benches/system_bench.sp

.control
save v(vdd) v(sense) v(outp) v(outn) i(vdd) v(xsys.code4) v(xsys.code3)
+ v(xsys.code2) v(xsys.code1) v(xsys.code0) v(xsys.fast) v(xsys.done)
+ v(xsys.decision) v(xsys.xchan.xcore.xblocks.vop) v(xsys.xchan.xcore.xblocks.von)

* The fast loop tracks the tone, so the gate keeps the tone's value at the
* moment fast falls. The tone is phased to peak there (80.5 us), the worst
* case, so held_residue_mv is the largest offset that a 1 mV tone leaves.
alter @vtone[sin] = [ 0 1m 10k 0 0 160.2 ]
tran 20n 300u 0 200n

* sense at each decision, just before the comparator fires
let half = v(vdd)[0] / 2
foreach bit 4 3 2 1 0
  let fire = 4e-6 + 3e-6 * (4 - $bit) - 10e-9
  meas tran sense_at find v(sense) at = fire
  let sense_mv = sense_at * 1000
  echo "sense_bit$bit = $&sense_mv"
end

* search result
meas tran t_done when v(xsys.done) = half rise = 1
let done_cycle = (t_done - 0.5e-6) / 1e-6
echo "done_cycle = $&done_cycle"
meas tran c4 find v(xsys.code4) at = 250u
meas tran c3 find v(xsys.code3) at = 250u
meas tran c2 find v(xsys.code2) at = 250u
meas tran c1 find v(xsys.code1) at = 250u
meas tran c0 find v(xsys.code0) at = 250u
let code = 16 * (c4 gt half) + 8 * (c3 gt half) + 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
echo "code = $&code"

* sensor voltage, averaged over one tone period
meas tran sense_mean avg v(sense) from = 200u to = 300u
let vsensor = sense_mean * 1000
echo "vsensor = $&vsensor"

* tone gain from the 10 kHz Fourier component of 200 to 300 us
let out = v(outp) - v(outn)
let out_sin = out * sin(2 * pi * 1e4 * time)
let out_cos = out * cos(2 * pi * 1e4 * time)
meas tran a_sin integ out_sin from = 200u to = 300u
meas tran a_cos integ out_cos from = 200u to = 300u
let amplitude = 2 / 100e-6 * sqrt(a_sin^2 + a_cos^2)
let tone_gain = 20 * log10(amplitude / 1e-3)
echo "tone_gain = $&tone_gain"
meas tran out_mean avg out from = 200u to = 300u
let held_residue_mv = out_mean * 1000
echo "held_residue_mv = $&held_residue_mv"

* the largest vop - von after done, which the overload detector watches
let window = abs(v(xsys.xchan.xcore.xblocks.vop) - v(xsys.xchan.xcore.xblocks.von)) * 1000
meas tran window_peak_mv max window from = 100u to = 300u

* fast rises again after done only for an overload sequence; its own fall
* at done takes a few nanoseconds
let fast_after = v(xsys.fast) * (time gt t_done + 100n)
meas tran fast_peak max fast_after
let overload_after_done = fast_peak gt half
echo "overload_after_done = $&overload_after_done"

* supply power over the same period
let supply = -v(vdd) * i(vdd)
meas tran supply_mean avg supply from = 200u to = 300u
let power = supply_mean * 1e6
echo "power = $&power"

* waveforms for the report plot
linearize v(sense) v(outp) v(outn) v(xsys.code4) v(xsys.code3) v(xsys.code2) v(xsys.code1) v(xsys.code0) v(xsys.fast) v(xsys.done)
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(sense) v(outp) v(outn) v(xsys.code4) v(xsys.code3) v(xsys.code2) v(xsys.code1) v(xsys.code0) v(xsys.fast) v(xsys.done)
.endc
.end
