* ldo, extracted by Magic
.subckt ldo vdd vss
.ends ldo
