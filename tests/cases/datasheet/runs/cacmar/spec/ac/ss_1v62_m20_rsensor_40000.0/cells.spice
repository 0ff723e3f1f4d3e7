* The cells of bench ac
* dac_array, extracted by the project
.subckt dac_array a b
.ends
