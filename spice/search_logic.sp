* ----------------------------------------------------------------------------
* search_logic.sp : search logic, bridges and output buffers
* ----------------------------------------------------------------------------

.subckt search_logic vdd vss clk rst_n decision overload code4 code3 code2 code1
+ code0 fast cmp_enable done hold

* ============================================================================
* Input bridges
* ============================================================================

abridge_in [clk rst_n decision overload] [clk_d rst_n_d decision_d overload_d]
+ logic_in
.model logic_in adc_bridge (in_low = {vdd / 2} in_high = {vdd / 2}
+ rise_delay = 10p fall_delay = 10p)

* ============================================================================
* Search, run by Icarus
* ============================================================================

* Vectors go most significant bit first, as in search_cosim.
asearch [clk_d rst_n_d decision_d overload_d]
+ [code4_d code3_d code2_d code1_d code0_d fast_d cmp_enable_d done_d hold_d] search_rtl
.model search_rtl d_cosim (simulation = "ivlng"
+ sim_args = ["$ROOT/build/rtl/search.vvp"] delay = 100p)

* ============================================================================
* Output bridges and kit buffers
* ============================================================================

abridge_out [code4_d code3_d code2_d code1_d code0_d fast_d cmp_enable_d done_d hold_d]
+ [code4_a code3_a code2_a code1_a code0_a fast_a cmp_enable_a done_a hold_a] logic_out
.model logic_out dac_bridge (out_low = 0 out_high = {vdd} out_undef = {vdd / 2}
+ t_rise = 1n t_fall = 1n)

xbuf_code4      code4_a      vss vss vdd vdd code4      sky130_fd_sc_hd__buf_2
xbuf_code3      code3_a      vss vss vdd vdd code3      sky130_fd_sc_hd__buf_2
xbuf_code2      code2_a      vss vss vdd vdd code2      sky130_fd_sc_hd__buf_2
xbuf_code1      code1_a      vss vss vdd vdd code1      sky130_fd_sc_hd__buf_2
xbuf_code0      code0_a      vss vss vdd vdd code0      sky130_fd_sc_hd__buf_2
xbuf_fast       fast_a       vss vss vdd vdd fast       sky130_fd_sc_hd__buf_2
xbuf_cmp_enable cmp_enable_a vss vss vdd vdd cmp_enable sky130_fd_sc_hd__buf_2
xbuf_done       done_a       vss vss vdd vdd done       sky130_fd_sc_hd__buf_2
xbuf_hold       hold_a       vss vss vdd vdd hold       sky130_fd_sc_hd__buf_2

.ends search_logic
