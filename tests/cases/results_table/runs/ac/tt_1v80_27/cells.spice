* The cells of bench ac
* input_stage, extracted by the project
* input_stage
.subckt input_stage vdd vss gate vcasn vop
.ends
* dac_array, extracted by the project
* dac_array
.subckt dac_array vdd vss
.ends
* bias_core
.subckt bias_core vdd vss
.ends
