* The cells of bench tune
* tio_core, extracted by Magic
.subckt tio_core vgm vss vdd en hi ip in qp qn
C0 ip vss 1f
.ends
* bias
.subckt bias vdd vss iref vbn ildo ibuf
R0 vdd iref 1k
.ends
* ldo
.subckt ldo vdd vss vctrl vgm vsense vbn ildo
R0 vctrl vgm 1k
.ends
* qosc
.subckt qosc vdd vss iref vctrl en hi lo_ip lo_in lo_qp lo_qn
xcore vgm vss vdd en hi ip in qp qn tio_core
.ends
