* Top level of the quadrature source. It only wires the blocks and adds the
* estimated wire loads between them. The core's own wiring comes from its
* extracted layout.

.subckt qosc vdd vss iref vctrl en hi pd lo_ip lo_in lo_qp lo_qn

* BLOCKS
xbias vdd vss iref vbn ildo ibuf pd en pdb enc bias
xldo vdd vss vctrl vgm vgm vbn ildo pd pdb ldo
xcore vgm vss vdd enc hi ip in qp qn tio_core
xbuf vdd vss ibuf ip in qp qn lo_ip lo_in lo_qp lo_qn pd pdb lobuf

* WIRE LOADS BETWEEN BLOCKS
* Core to buffers about 40 um, regulator to core about 80 um. The route from
* the lo pins to the mixer is part of the mixer load.
cwbip ip vss 8f
cwbin in vss 8f
cwbqp qp vss 8f
cwbqn qn vss 8f
cwvgm vgm vss 16f

.ends qosc
