* lobuf, extracted by Magic
.subckt lobuf vdd vss
.ends lobuf
