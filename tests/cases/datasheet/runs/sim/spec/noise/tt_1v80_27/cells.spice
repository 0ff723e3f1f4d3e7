* The cells of bench noise
.subckt second_stage a b
.ends
