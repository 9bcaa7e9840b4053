* qosc, extracted by Magic
.subckt qosc vdd vss
.ends qosc
