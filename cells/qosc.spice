* Top level of the quadrature source. It only wires the blocks and adds the
* capacitance of the drawn straps between them on the integrator outputs and
* vgm. Each block's own wiring comes from its extracted layout, and the bias
* lines between blocks carry DC only.

.subckt qosc vdd vss iref vctrl en hi pd lo_ip lo_in lo_qp lo_qn

* BLOCKS
xbias vdd vss iref vbn ildo ibuf pd en pdb enc bias
xldo vdd vss vctrl vgm vgm vbn ildo pd pdb ldo
xcore vgm vss vdd enc hi ip in qp qn tio_core
xbuf vdd vss ibuf ip in qp qn lo_ip lo_in lo_qp lo_qn pd pdb lobuf

* WIRE LOADS BETWEEN BLOCKS
* Straps of the drawn macro, written by layout/strap_loads.py from
* signoff extract of the macro and its blocks on f109ec1.
cwbip ip vss 10.42f
cwbin in vss 10.42f
cwbqp qp vss 10.44f
cwbqn qn vss 10.44f
cwvgm vgm vss 11.69f

.ends qosc
