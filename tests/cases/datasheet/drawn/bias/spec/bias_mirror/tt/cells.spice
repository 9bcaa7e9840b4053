* bias, extracted by Magic
.subckt bias vdd vss
.ends bias
