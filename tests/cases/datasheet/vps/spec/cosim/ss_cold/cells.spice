* The cells of bench cosim
* tio_core, extracted by Magic
.subckt tio_core vgm vss vdd en hi ip in qp qn
C0 ip vss 1f
.ends
* vps
.subckt vps vdd vss ps_p ps_n
R0 vdd ps_p 1k
.ends
