* The cells of bench tune
* tio_core
.subckt tio_core vgm vss vdd en hi ip in qp qn
C0 ip vss 1f
.ends
* bias
.subckt bias vdd vss iref vbn ildo ibuf
R0 vdd iref 1k
.ends
