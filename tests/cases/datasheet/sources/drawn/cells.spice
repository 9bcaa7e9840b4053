* bias, extracted by the project
.subckt bias vdd vss iref vbn ildo ibuf pd en pdb enc
.ends bias
* ldo, extracted by the project
.subckt ldo vdd vss vctrl vgm vsense vbn ildo pd pdb
.ends ldo
* lobuf, extracted by the project
.subckt lobuf vdd vss ibuf ip in qp qn lo_ip lo_in lo_qp lo_qn pd pdb
.ends lobuf
* tio_core, extracted by Magic
.subckt tio_core vgm vss vdd en hi ip in qp qn
.ends tio_core
.subckt qosc vdd vss iref vctrl en hi pd lo_ip lo_in lo_qp lo_qn
xcore vgm vss vdd enc hi ip in qp qn tio_core
.ends qosc
