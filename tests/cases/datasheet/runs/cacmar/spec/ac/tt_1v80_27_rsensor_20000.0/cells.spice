* The cells of bench ac
* input_stage, extracted by the project
.subckt input_stage a b
.ends
