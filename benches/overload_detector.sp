Overload detector: trip points, supply current, delay and load on von
* ----------------------------------------------------------------------------
* overload_detector.sp : window detector on vop - von, biased by the core
* ----------------------------------------------------------------------------

* Inputs sit 0.65 V below vdd, the lowest level that the load gives and the
* least headroom for the detector.
.param drop = 0.65

* ----------------------------------------------------------------------------
* Supplies and bias core
* ----------------------------------------------------------------------------
vsupply      vdd_source 0 {vdd}
rsupply      vdd_source vdd 2
vmeas_cell   vdd vdd_cell 0
vmeas_leg    idet ibias 0

* The core's other outputs are loaded as in the second-stage bench.
xbias        vdd 0 irep iota iss vcasn idet bias_core
xreplica     vdd irep 0 sky130_fd_pr__res_high_po W=0.35 L=1230 mult=1
xdiode_ota   iota iota 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xdiode_ss    iss iss 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xcascode     0 vcasn 0 0 sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725

* ----------------------------------------------------------------------------
* vop and von
* ----------------------------------------------------------------------------
* vop comes through the 30 kOhm load from a level that rides on vdd. von comes
* through the replica filter's 8 MOhm and 50 pF, and vprobe reads the current
* into the detector's von input.
*
* Stimulus of vop - von:
*   0 to 80 us           inside the window
*   100 to 2970 us       ramp 15 to 50 mV in 1.4 ms, hold, ramp back
*   3100 to 5970 us      the same, negative
*   6100 and 6200 us     50 mV steps, up and down, held 50 us
*   6300 and 6400 us     shocks: vop to vdd, then vop 0.6 V down, held 50 us
*   6600 to 7100 us      10 kHz tone of 26 mV peak: a 1 mV tone at the sensor
*                        at its peak over the residue it left at the hand-over
vlevel       vdd level {drop}
vstep        vop_source level pwl(0 0 80u 0 100u 15m 1500u 50m 1550u 50m
+ 2950u 15m 2970u 0 3080u 0 3100u -15m 4500u -50m 4550u -50m 5950u -15m
+ 5970u 0 6100u 0 6100.01u 50m 6150u 50m 6150.01u 0 6200u 0 6200.01u -50m
+ 6250u -50m 6250.01u 0 6300u 0 6300.01u {drop} 6350u {drop} 6350.01u 0
+ 6400u 0 6400.01u -0.6 6450u -0.6 6450.01u 0)
vtone        vop_tone vop_source sin(0 26m 10k 6600u)
rsource_p    vop_tone vop 30k
* input stage drain, servo and second-stage gates, estimate
cvop         vop 0 0.3p

rsource_n    level von_filter 8meg
cfilter      von_filter 0 50p
vprobe       von_filter von dc 0 ac 1

xdetector    vdd_cell 0 vop von ibias overload overload_detector

* ----------------------------------------------------------------------------
* Load: a kit buffer stands in for the logic's input
* ----------------------------------------------------------------------------
vlogic       vdd_logic 0 {vdd}
xinput       overload 0 0 vdd_logic vdd_logic logic_in sky130_fd_sc_hd__buf_2
* wire estimate
cwire        overload 0 10f

.control
set num_threads=1
let half = @vsupply[dc] / 2
set half = "$&half"

* ============================================================================
* Transient
* ============================================================================
save v(vop) v(von) v(overload) i(vmeas_cell) i(vmeas_leg) i(vprobe)
* 1 us steps keep the ramps and the tone resolved to well under 0.1 mV
tran 0.25u 7150u 0 1u
let dv = 1000 * (v(vop) - v(von))

* ----------------------------------------------------------------------------
* Edges of the ramps
* ----------------------------------------------------------------------------
* Each ramp must give exactly one edge, and the next edge must be the one of
* the 50 mV steps. A missing edge voids the run.
meas tran t_trip_high    when v(overload)=$half rise=1
meas tran t_release_high when v(overload)=$half fall=1
meas tran t_trip_low     when v(overload)=$half rise=2
meas tran t_release_low  when v(overload)=$half fall=2
meas tran t_next_rise    when v(overload)=$half rise=3
meas tran t_next_fall    when v(overload)=$half fall=3

let clean = (t_trip_high gt 100u) & (t_trip_high lt 1550u)
let clean = clean & (t_release_high gt 1550u) & (t_release_high lt 2970u)
let clean = clean & (t_trip_low gt 3100u) & (t_trip_low lt 4550u)
let clean = clean & (t_release_low gt 4550u) & (t_release_low lt 5970u)
let clean = clean & (t_next_rise gt 6100u) & (t_next_fall gt 6100u)
echo "ramp_edges_clean = $&clean"

if clean
  meas tran trip_high_mv    find dv at=$&t_trip_high
  meas tran release_high_mv find dv at=$&t_release_high
  meas tran trip_low_mv     find dv at=$&t_trip_low
  meas tran release_low_mv  find dv at=$&t_release_low
  let trip_mv = trip_high_mv
  echo "trip_mv = $&trip_mv"
  let trip_mv = -trip_low_mv
  echo "trip_mv = $&trip_mv"
  let hysteresis_mv = trip_high_mv - release_high_mv
  echo "hysteresis_mv = $&hysteresis_mv"
  let hysteresis_mv = release_low_mv - trip_low_mv
  echo "hysteresis_mv = $&hysteresis_mv"
end

* ----------------------------------------------------------------------------
* Supply current with the bias leg, inside the window and tripped both ways
* ----------------------------------------------------------------------------
meas tran i_inside     avg i(vmeas_cell) from=40u to=80u
meas tran leg_inside   avg i(vmeas_leg)  from=40u to=80u
meas tran i_high       avg i(vmeas_cell) from=1510u to=1550u
meas tran leg_high     avg i(vmeas_leg)  from=1510u to=1550u
meas tran i_low        avg i(vmeas_cell) from=4510u to=4550u
meas tran leg_low      avg i(vmeas_leg)  from=4510u to=4550u
meas tran out_inside   find v(overload) at=80u
meas tran out_high     find v(overload) at=1550u
meas tran out_low      find v(overload) at=4550u

if out_inside < $half
  let supply_ua = 1e6 * (i_inside + leg_inside)
  echo "supply_ua = $&supply_ua"
  let bias_na = 1e9 * leg_inside
  echo "bias_na = $&bias_na"
end
if out_high > $half
  let supply_ua = 1e6 * (i_high + leg_high)
  echo "supply_ua = $&supply_ua"
end
if out_low > $half
  let supply_ua = 1e6 * (i_low + leg_low)
  echo "supply_ua = $&supply_ua"
end

* ----------------------------------------------------------------------------
* Delays after the 50 mV steps and the shocks
* ----------------------------------------------------------------------------
meas tran t_step_up    when v(overload)=$half rise=1 td=6100u
meas tran t_step_down  when v(overload)=$half rise=1 td=6200u
meas tran t_shock_up   when v(overload)=$half rise=1 td=6300u
meas tran t_shock_down when v(overload)=$half rise=1 td=6400u

if t_step_up < 6150u
  let delay_window_us = 1e6 * (t_step_up - 6100u)
  echo "delay_window_us = $&delay_window_us"
end
if t_step_down < 6250u
  let delay_window_us = 1e6 * (t_step_down - 6200u)
  echo "delay_window_us = $&delay_window_us"
end
if t_shock_up < 6350u
  let delay_us = 1e6 * (t_shock_up - 6300u)
  echo "delay_us = $&delay_us"
end
if t_shock_down < 6450u
  let delay_us = 1e6 * (t_shock_down - 6400u)
  echo "delay_us = $&delay_us"
end

* ----------------------------------------------------------------------------
* Tone inside the window
* ----------------------------------------------------------------------------
meas tran tone_peak_mv max dv from=6600u to=7100u
meas tran tone_out     max v(overload) from=6600u to=7100u
let tone_trips = tone_out gt $half
echo "tone_trips = $&tone_trips"

* ----------------------------------------------------------------------------
* Charge into von during each shock, per volt of the shock
* ----------------------------------------------------------------------------
meas tran q_up      integ i(vprobe) from=6299u to=6349u
meas tran q_down    integ i(vprobe) from=6399u to=6449u
meas tran vop_rest  find v(vop) at=6299u
meas tran vop_up    find v(vop) at=6349u
meas tran vop_down  find v(vop) at=6449u
let von_kick_ff = 1e15 * abs(q_up / (vop_up - vop_rest))
echo "von_kick_ff = $&von_kick_ff"
let von_kick_ff = 1e15 * abs(q_down / (vop_down - vop_rest))
echo "von_kick_ff = $&von_kick_ff"
destroy all

* ============================================================================
* Capacitance at von, inside the window
* ============================================================================
ac lin 1 100 100
let von_load_ff = 1e15 * imag(i(vprobe) / v(von)) / (2 * pi * 100)
echo "von_load_ff = $&von_load_ff"
.endc

.end
