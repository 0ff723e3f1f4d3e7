Cacmar model parameters: bias DAC currents and output capacitance
* ----------------------------------------------------------------------------
* dac.sp : base and step currents at 250 mV, reference drop
* ----------------------------------------------------------------------------

.include $ROOT/spice/bias_dac.sp

vdd    vdd 0 {vdd}
iref   iref 0 1u
vdone  done_src 0 0
rdone  done_src done 1k
rhold  done_src hold 1k
vc4    code4 0 0
vc3    code3 0 0
vc2    code2 0 0
vc1    code1 0 0
vc0    code0 0 0

xdac   vdd 0 iref done hold code4 code3 code2 code1 code0 out bias_dac
vsense out sense_held dc 0
vheld  sense_held 0 dc 0.25 ac 1

.options sparse
.control
set noaskquit
save i(vsense) v(iref) v(vdd)

op
let ibase = i(vsense)
let vref_drop = v(vdd) - v(iref)
set supply = "$&v(vdd)"
echo "ibase = $&ibase"
echo "vref_drop = $&vref_drop"
set ibase = "$&ibase"

ac lin 1 10k 10k
let cdac = -imag(i(vsense)) / (2 * pi * 10k)
echo "cdac = $&cdac"

alter vc4 dc = $supply
alter vc3 dc = $supply
alter vc2 dc = $supply
alter vc1 dc = $supply
alter vc0 dc = $supply
op
let istep = (i(vsense) - $ibase) / 31
echo "istep = $&istep"
.endc
.end
