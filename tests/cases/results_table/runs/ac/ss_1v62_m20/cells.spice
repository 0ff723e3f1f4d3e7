* The cells of bench ac
* dac_array, extracted by the project
.subckt dac_array vdd vss
.ends
* input_stage, extracted by the project
.subckt input_stage vdd vss gate vcasn vop
.ends
