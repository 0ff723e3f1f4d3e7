Cacmar search logic in Icarus around the channel model
* ----------------------------------------------------------------------------
* logic.sp : search logic around the channel model
* ----------------------------------------------------------------------------
* scripts/logic_bench.tcl sets rsensor, voff, shock and tstop for each run
* and fills in $ROOT. It also links search.vvp into the run folder, because ngspice lowers
* the case of a path in sim_args.

.param vdd     = 1.8
.param rsensor = 20k
.param voff    = 0
.param shock   = 0
.param tstop   = 90u
.csparam tstop = {tstop}

* ============================================================================
* Bench sources
* ============================================================================
vdd     vdd          0         {vdd}
iref    iref         0         1u
vtgt    vtarget_src  0         0.25
rtgt    vtarget_src  vtarget   10k
vclk    clk_src      0         pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk    clk_src      clk       1k

* The model starts at its operating point, so reset is held for two clock
* cycles only. It is released between clock edges.
vrst    rst_n        0         pwl(0 0 2.2u 0 2.205u {vdd})

* A shock steps the element's voltage 100 us after the start, once the
* search has finished.
rsensor sense        shock     {rsensor}
vshock  shock        0         pwl(0 0 100u 0 100.1u {shock})
csensor sense        0         2p

* ============================================================================
* Channel model
* ============================================================================
nchan vdd 0 sense outp outn iref vtarget clk code4 code3 code2 code1 code0
+ fast cmp_enable done hold decision overload cacmar_model
.model cacmar_model cacmar_model voff = {voff}

* ============================================================================
* Search, run by Icarus
* ============================================================================
abridge_in [clk rst_n decision overload] [clk_d rst_n_d decision_d overload_d]
+ logic_in
.model logic_in adc_bridge (in_low = {vdd / 2} in_high = {vdd / 2}
+ rise_delay = 10p fall_delay = 10p)

* Vectors go most significant bit first, as in search_cosim.
asearch [clk_d rst_n_d decision_d overload_d]
+ [code4_d code3_d code2_d code1_d code0_d fast_d cmp_enable_d done_d hold_d] search_rtl
.model search_rtl d_cosim (simulation = "ivlng"
+ sim_args = ["search.vvp"] delay = 100p)

abridge_out [code4_d code3_d code2_d code1_d code0_d fast_d cmp_enable_d done_d hold_d]
+ [code4 code3 code2 code1 code0 fast cmp_enable done hold] logic_out
.model logic_out dac_bridge (out_low = 0 out_high = {vdd} out_undef = {vdd / 2}
+ t_rise = 1n t_fall = 1n)

* ============================================================================
* Transient
* ============================================================================
.option method=gear

.control
set num_threads=1
pre_osdi $ROOT/build/model/cacmar.osdi
save v(clk) v(rst_n) v(code4) v(code3) v(code2) v(code1) v(code0) v(fast)
+ v(cmp_enable) v(done) v(hold) v(decision) v(overload) v(sense)
tran 10n $&tstop 0 50n

set wr_singlescale
set wr_vecnames
wrdata logic.data v(clk) v(rst_n) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(fast) v(cmp_enable) v(done) v(hold) v(decision) v(overload) v(sense)
.endc
.end
