* The cells of bench channel
* bias_core
.subckt bias_core vdd vss
.ends
