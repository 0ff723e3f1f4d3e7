Cacmar model parameters: servo OTA in normal and fast-settle modes
* ----------------------------------------------------------------------------
* feedback_ota.sp : servo transconductance, current limit, replica filter
* ----------------------------------------------------------------------------

.param vg0 = 0.6
.param von0 = 1.2
.param fastmode = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vfast  fast_src 0 {fastmode * vdd}
rfast  fast_src fast 1k
vdone  done_src 0 {(1 - fastmode) * vdd}
rdone  done_src done 1k

xbias  vdd 0 irep iota iss vcasn vdd bias_core

* ----------------------------------------------------------------------------
* OTA with vop driven about the replica level and the gate held
* ----------------------------------------------------------------------------
vop    vop 0 dc {von0} ac 1
vgate  gate_sense 0 dc {vg0}
rsense gate_held gate_sense 1 noisy=0
vout   gate gate_held dc 0
ivon   0 von dc 0 ac 0
xota   vdd 0 vop gate von fast done irep iota vbr vbr 0 feedback_ota
xss    vdd 0 vop von outp outn iss second_stage
cloadp outp 0 1p
cloadn outn 0 1p

.options sparse
.control
set noaskquit


foreach fastrun 0 1
  if $fastrun = 1
    alterparam fastmode = 1
    reset
    set mode = "fast"
  else
    set mode = "normal"
  end

  * replica level, and vop put on it
  op
  set von_level = "$&v(von)"
  alter vop dc = $von_level
  op
  set current_zero = "$&i(vout)"

  * transconductance at 10 Hz, into the held gate
  ac lin 1 10 10
  let gm = real(i(vout))
  echo "gm_$mode = $&gm"

  * lag of the normal path at 1 kHz, as one pole
  if $fastrun = 0
    ac lin 1 1k 1k
    let lag = -cph(i(vout))
    if lag > 1e-3
      let fota = 1e3 / tan(lag)
    else
      let fota = 1e9
    end
    echo "fota = $&fota"
  end

  * current limit, 200 mV either side
  alter vop dc = $von_level + 0.2
  op
  let imax_high = i(vout) - $current_zero
  echo "imax_high_$mode = $&imax_high"
  alter vop dc = $von_level - 0.2
  op
  let imax_low = $current_zero - i(vout)
  echo "imax_low_$mode = $&imax_low"
  alter vop dc = $von_level
end

* ----------------------------------------------------------------------------
* Replica filter and output noise current, normal mode
* ----------------------------------------------------------------------------
alterparam fastmode = 0
reset
op
echo "von0 = $&v(von)"

* the noiseless 1 Ohm turns the current into the held gate into volts
noise v(gate_held, gate_sense) vop dec 1 1k 100k
setplot previous
let inota_1k = onoise_spectrum[0]
let inota_10k = onoise_spectrum[1]
let inota_100k = onoise_spectrum[2]
echo "inota_1k = $&inota_1k"
echo "inota_10k = $&inota_10k"
echo "inota_100k = $&inota_100k"

alter vop acmag = 0
alter ivon acmag = 1
ac dec 20 1 100k
let zvon = mag(v(von))
meas ac zvon_low find zvon at = 1
let zvon_edge = zvon_low / sqrt(2)
meas ac fvon when zvon = zvon_edge fall = 1
echo "fvon = $&fvon"
.endc
.end
