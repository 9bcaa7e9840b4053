* The cells of bench vps
* vps
.subckt vps vdd vss ps_p ps_n
R0 vdd ps_p 1k
.ends
