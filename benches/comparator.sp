Comparator trip point, kickback, decision time and disabled current
* ----------------------------------------------------------------------------
* comparator.sp : comparator trip point, kickback and timing
* ----------------------------------------------------------------------------

* ============================================================================
* Stimulus
* ============================================================================

.param rsource  = 10k
.param vinp_lo  = 0.25
.param vinp_hi  = 0.25
.param t_off    = 1

* The offset samples need the trip point alone.
.param trip_only = 0
.csparam trip_only = {trip_only}

vsupply   vdd      0  {vdd}
vground   vss      0  0

* 1 MHz clock, falling edges at 0.5 us + k us
vclock    clk_src  0  pulse({vdd} 0 0.5u 5n 5n 495n 1u)
rclock    clk_src  clk  1k

venable   en_src   0  pwl(0 {vdd} {t_off} {vdd} {t_off + 5n} 0)
renable   en_src   enable  1k

* sense through the sensor, vtarget through its source resistor
* (rsource = 1 mOhm in the stiff run)
vinp      inp_src  0  pulse({vinp_lo} {vinp_hi} 1.2u 1n 1n 999n 2u)
rinp      inp_src  inp  {rsource}
csensor   inp      0  2p
vinn      inn_src  0  0.25
rinn      inn_src  inn  {rsource}

xdut vdd vss inp inn clk enable decision comparator
cload     decision 0  1p

* ============================================================================
* Measurements
* ============================================================================

.control
save v(clk) v(decision) vsupply#branch
let half = @vsupply[dc] / 2
set vhalf = "$&half"
set ones = 0
set zeros = 0

* Trip point by bisection, with the real sources and then stiff ones. The
* third decision is read, so that the residue of earlier kicks is included.
set sources = ( 10e3 1e-3 )
if trip_only > 0
  set sources = ( 10e3 )
end
foreach rs $sources
  alterparam rsource = $rs
  set lo = -0.03
  set hi = 0.03
  let count = 0
  while count < 16
    let mid = ($lo + $hi) / 2
    let vin = 0.25 + mid
    set vin = "$&vin"
    set mid = "$&mid"
    alterparam vinp_lo = $vin
    alterparam vinp_hi = $vin
    reset
    tran 1n 3.5u
    meas tran dval find v(decision) at=3.45u
    if dval > $vhalf
      set hi = $mid
      let ones = $ones + 1
      set ones = "$&ones"
    else
      set lo = $mid
      let zeros = $zeros + 1
      set zeros = "$&zeros"
    end
    let count = count + 1
  end
  let trip = ($lo + $hi) / 2
  if $rs > 1
    set trip_real = "$&trip"
  else
    set trip_stiff = "$&trip"
  end
end

if trip_only > 0
  let trip_mv = $trip_real * 1000
  echo "trip_mv = $&trip_mv"
  quit
end

* Decision time at 1 mV overdrive about the real trip point
alterparam rsource = 10k
let vin = 0.25 + $trip_real - 1m
set vin = "$&vin"
alterparam vinp_lo = $vin
let vin = 0.25 + $trip_real + 1m
set vin = "$&vin"
alterparam vinp_hi = $vin
reset
tran 1n 5u
meas tran t_up trig v(clk) val=$vhalf fall=1 td=1.3u targ v(decision) val=$vhalf rise=1 td=1.3u
meas tran t_down trig v(clk) val=$vhalf fall=1 td=2.3u targ v(decision) val=$vhalf fall=1 td=2.3u
meas tran i_run avg vsupply#branch from=1.3u to=2.3u
let i_enabled = -i_run * 1e6
set i_enabled = "$&i_enabled"
let t_decide = 0
if t_up > t_down
  let t_decide = t_up * 1e9
else
  let t_decide = t_down * 1e9
end
set t_decide = "$&t_decide"

* Disabled at 3.2 us, after a low decision, while the input would set it high
alterparam t_off = 3.2u
reset
tran 1n 8u
meas tran held_max max v(decision) from=3.3u to=8u
meas tran i_avg avg vsupply#branch from=4u to=8u
let i_disabled = -i_avg * 1e9
let held = 0
if held_max < $vhalf
  let held = 1
end

* ============================================================================
* Figures
* ============================================================================

let polarities = 0
if $ones > 0
  let polarities = polarities + 1
end
if $zeros > 0
  let polarities = polarities + 1
end
let trip_mv = $trip_real * 1000
let kickback_mv = ($trip_real - $trip_stiff) * 1000
echo "trip_mv = $&trip_mv"
echo "kickback_mv = $&kickback_mv"
echo "t_decide_ns = $t_decide"
echo "i_enabled_ua = $i_enabled"
echo "i_disabled_na = $&i_disabled"
echo "polarities = $&polarities"
echo "held_while_disabled = $&held"
.endc

.end
