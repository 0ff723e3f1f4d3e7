Cacmar calibration: DAC, sensor, comparator and logic on the loaded sense node
* ----------------------------------------------------------------------------
* calibration.sp : sensor voltage after the search
* ----------------------------------------------------------------------------
* The whole channel is simulated, so sense carries C1, the input stage and the
* OTA as in use. The sensor voltage is read after done, because the gate
* slewing back in fast mode draws current through C1 and lifts sense by about
* 13 mV until then.

.include $ROOT/benches/system_bench.sp

.control
save v(vdd) v(sense) v(tone) v(xsys.code4) v(xsys.code3) v(xsys.code2) v(xsys.code1)
+ v(xsys.code0)
tran 20n 100u 0 200n

let half = v(vdd)[0] / 2
meas tran c4 find v(xsys.code4) at = 99.9u
meas tran c3 find v(xsys.code3) at = 99.9u
meas tran c2 find v(xsys.code2) at = 99.9u
meas tran c1 find v(xsys.code1) at = 99.9u
meas tran c0 find v(xsys.code0) at = 99.9u
let code = 16 * (c4 gt half) + 8 * (c3 gt half) + 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
echo "code = $&code"

* across the sensor element, without the tone in series
let element = v(sense) - v(tone)
meas tran sense_mean avg element from = 90u to = 99.9u
let vsensor = sense_mean * 1000
echo "vsensor = $&vsensor"
.endc
.end
