Cacmar calibration: DAC, sensor, comparator and logic on the loaded sense node
* ----------------------------------------------------------------------------
* calibration.sp : sensor voltage after the search
* ----------------------------------------------------------------------------
* The search runs with the DAC, the comparator and its logic, and sense
* carries C1 with the input stage and the OTA on its far plate, as in use.
* The search ignores the overload detector during the trials and the settle
* count, so the bench holds its input low instead.
* The second stage, which nothing here reaches, is left out. The sensor
* voltage is read just after done, because the gate slewing back in fast
* mode draws current through C1 and lifts sense until then.

.include $ROOT/spice/cacmar.sp
.include $ROOT/spice/search_logic.sp
.param rsensor = 20k
.option method = gear
* KLU: Sparse 1.3 factors the extracted core four times slower
.options klu

* ----------------------------------------------------------------------------
* Supplies and bench sources
* ----------------------------------------------------------------------------
vdd    vdd 0 {vdd}
iref   iref 0 1u
vtgt   vtarget_src 0 0.25
rtgt   vtarget_src vtarget 10k

* 1 MHz clock, 5 ns edges, rising edges at 0.5 us + n us
vclk   clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk   clk_src clk 1k
vrst   rst_src 0 pulse(0 {vdd} 1u 5n 5n 1 2)
rrst   rst_src rst_n 1k

* sensor with a 1 mV, 10 kHz tone in series from t = 0
rsen   sense tone {rsensor}
csen   sense 0 2p
vtone  tone 0 sin(0 1m 10k)

* ----------------------------------------------------------------------------
* DAC, comparator and logic; C1 into the input stage and the OTA
* ----------------------------------------------------------------------------
xdac   vdd 0 iref done hold code4 code3 code2 code1 code0 sense bias_dac
xc1    gate sense sky130_fd_pr__cap_mim_m3_1 w=30 l=25 mult=40 m=40
cbot   sense 0 1.2p
xbias  vdd 0 irep iota iss vcasn vdd bias_core
xin    vdd 0 gate vcasn vop input_stage
xota   vdd 0 vop gate von fast done irep iota vbr vbr cmp_enable feedback_ota
cvop   vop 0 100f
xcmp   vdd 0 sense vtarget clk cmp_enable decision comparator
roverload overload 0 1meg
xlogic vdd 0 clk rst_n decision overload code4 code3 code2 code1 code0
+ fast cmp_enable done hold search_logic

.control
save v(vdd) v(sense) v(tone) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
tran 20n 84u 0 1u

let half = v(vdd)[0] / 2
meas tran t_done when v(done) = half rise = 1
meas tran c4 find v(code4) at = 83.9u
meas tran c3 find v(code3) at = 83.9u
meas tran c2 find v(code2) at = 83.9u
meas tran c1 find v(code1) at = 83.9u
meas tran c0 find v(code0) at = 83.9u
let code = 16 * (c4 gt half) + 8 * (c3 gt half) + 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
echo "code = $&code"

* across the sensor element, without the tone in series, after done
let element = v(sense) - v(tone)
meas tran sense_mean avg element from = 82u to = 83.9u
let vsensor = sense_mean * 1000
if t_done < 82u
  echo "vsensor = $&vsensor"
end
.endc
.end
