second stage gain, linearity, bandwidth and noise
* ----------------------------------------------------------------------------
* second_stage.sp : second stage gain, linearity, bandwidth and noise
* ----------------------------------------------------------------------------

.options sparse

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
vmeas_cell vdd vdd_cell 0
vbias_supply vdd_bias 0 {vdd}
iss_source vdd_bias iss 1u

* ----------------------------------------------------------------------------
* Inputs at the replica level, vdd - 0.6 V
* ----------------------------------------------------------------------------
vcommon common 0 {vdd - 0.6}
vdiff common vop_source dc 0 ac 1
rsource_p vop_source vop 60k noisy=0
rsource_n common von 1meg noisy=0
* filter capacitor of the replica reference, about 480 Hz with the 1 MOhm
cfilter von 0 330p

xstage vdd_cell 0 vop von outp outn iss second_stage

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
cload_p outp 0 1p
cload_n outn 0 1p

* ----------------------------------------------------------------------------
* Copy biased by bias_core as in the channel
* ----------------------------------------------------------------------------
* Its tail follows the core current, and its inputs sit at the drop of the
* core's replica current across a 1.2 MOhm replica resistor.
xbias vdd_bias 0 irep iota iss_core vcasn vdd_bias bias_core
xreplica vdd_bias irep 0 sky130_fd_pr__res_high_po W=0.35 L=1230 mult=1
xdiode_ota iota iota 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xcascode_gate 0 vcasn 0 0 sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
vdiff_core irep vop_core_source dc 0 ac 0
rsource_core_p vop_core_source vop_core 60k noisy=0
rsource_core_n irep von_core 1meg noisy=0
cfilter_core von_core 0 330p
xstage_core vdd 0 vop_core von_core outp_core outn_core iss_core second_stage
cload_core_p outp_core 0 1p
cload_core_n outn_core 0 1p

.control
set noaskquit

* ----------------------------------------------------------------------------
* Idle current and output level from a transient
* ----------------------------------------------------------------------------
save v(outp) v(outn) i(vmeas_cell) v(outp_core) v(outn_core) v(xstage_core.source_p)
tran 0.1u 20u
let i_cell = -1
let v_p = -1
let v_n = -1
meas tran i_cell find i(vmeas_cell) at=20u
meas tran v_p find v(outp) at=20u
meas tran v_n find v(outn) at=20u
if i_cell > 0
  let i_stage_ua = 1e6 * i_cell
  echo "i_stage_ua = $&i_stage_ua"
end
if v_p > 0 & v_n > 0
  let vout_cm = (v_p + v_n) / 2
  echo "vout_cm = $&vout_cm"
end
let v_p_core = -1
let v_n_core = -1
let v_s_core = -1
meas tran v_p_core find v(outp_core) at=20u
meas tran v_n_core find v(outn_core) at=20u
meas tran v_s_core find v(xstage_core.source_p) at=20u
if v_p_core > 0 & v_n_core > 0 & v_s_core > 0
  let vout_cm_core = (v_p_core + v_n_core) / 2
  let vds_pair_core = vout_cm_core - v_s_core
  echo "vout_cm_core = $&vout_cm_core"
  echo "vds_pair_core = $&vds_pair_core"
end
destroy all

* ----------------------------------------------------------------------------
* Small-signal gain and bandwidth
* ----------------------------------------------------------------------------
save v(outp) v(outn)
ac dec 40 1k 100meg
let gain = vdb(outp, outn)
let g10k = -1000
meas ac g10k find gain at=10k
if g10k > -1000
  let gain_db = g10k
  echo "gain_db = $&gain_db"
  let corner_level = g10k - 3
  let f3db = -1
  meas ac f3db when gain=$&corner_level fall=1
  if f3db > 0
    let f3db_mhz = f3db / 1e6
    echo "f3db_mhz = $&f3db_mhz"
  end
end
destroy all

* same, on the core-biased copy
alter vdiff ac = 0
alter vdiff_core ac = 1
save v(outp_core) v(outn_core)
ac lin 1 10k 10k
let gain_db_core = vdb(outp_core, outn_core)
echo "gain_db_core = $&gain_db_core"
alter vdiff_core ac = 0
alter vdiff ac = 1
destroy all

* ----------------------------------------------------------------------------
* Gain at a 25 mV input offset
* ----------------------------------------------------------------------------
* On the copy biased by bias_core, as in the channel. The tail of the first
* copy is a fixed current, which at a crossed corner (ff, high resistors) puts
* a larger drop on the loads than the channel ever sees and drives the pair
* into triode. Both gains are incremental, taken at 10 kHz about each
* operating point.
alter vdiff ac = 0
alter vdiff_core ac = 1
save v(outp_core) v(outn_core)
ac lin 1 10k 10k
let gain_zero = mag(v(outp_core) - v(outn_core))
set gain_zero = "$&gain_zero"
alter vdiff_core dc = 0.025
ac lin 1 10k 10k
let gain_error_25mv_pct = 100 * (mag(v(outp_core) - v(outn_core)) / $gain_zero - 1)
echo "gain_error_25mv_pct = $&gain_error_25mv_pct"
alter vdiff_core dc = -0.025
ac lin 1 10k 10k
let gain_error_m25mv_pct = 100 * (mag(v(outp_core) - v(outn_core)) / $gain_zero - 1)
echo "gain_error_m25mv_pct = $&gain_error_m25mv_pct"
alter vdiff_core dc = 0
alter vdiff_core ac = 0
alter vdiff ac = 1
destroy all
* ----------------------------------------------------------------------------
* Input-referred noise at 20 kHz
* ----------------------------------------------------------------------------
delete all
noise v(outp, outn) vdiff lin 1 20k 20k
setplot noise1
let vn_in_20k = 1e9 * inoise_spectrum
echo "vn_in_20k = $&vn_in_20k"
.endc

.end
