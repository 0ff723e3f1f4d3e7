* ----------------------------------------------------------------------------
* cacmar_system.sp : channel with its search logic
* ----------------------------------------------------------------------------

.include $ROOT/spice/cacmar.sp
.include $ROOT/spice/search_logic.sp

.subckt cacmar_system vdd vss sense outp outn iref vtarget clk rst_n
xchan  vdd vss sense outp outn iref vtarget clk code4 code3 code2 code1 code0
+ fast cmp_enable done hold decision overload cacmar
xlogic vdd vss clk rst_n decision overload code4 code3 code2 code1 code0
+ fast cmp_enable done hold search_logic
.ends cacmar_system
