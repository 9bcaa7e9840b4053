bias mirror output currents against iref, drains at the regulator's and the followers' diode voltages

* SUPPLY AND PINS
vsupply vdd 0 {vdd}
iiref vdd iref 20u
vpd pd 0 0
ven en 0 {vdd}

xbias vdd 0 iref vbn ildo ibuf pd en pdb enc bias

* DRAIN VOLTAGES
* In operation ildo sits on the regulator's PMOS diode (xpbias) at 20 uA and
* ibuf on the followers' diode (xpd) at 100 uA. Each drain is held by a
* source that copies a replica of its diode at the nominal current, so the
* voltage follows the corner. They come to 1.19 V (ildo) and 0.92 V (ibuf)
* at tt, 0.83 V and 0.60 V at ss_cold and 1.54 V and 1.23 V at ff_hot, the
* same as ibuf in the whole source (0.603 V at ss_cold, ldo_loop).
ireplildo replildo 0 20u
xreplildo replildo replildo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=8.7 as=8.7 pd=31.74 ps=31.74
ireplibuf replibuf 0 100u
xreplibuf replibuf replibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
eildo holdildo 0 replildo 0 1
vildo holdildo ildo 0
eibuf holdibuf 0 replibuf 0 1
vibuf holdibuf ibuf 0

.control
op
let ildo_ua = 1e6*i(vildo)
let ibuf_ua = 1e6*i(vibuf)
let ildo_err = 100*abs(ildo_ua/20 - 1)
let ibuf_err = 100*abs(ibuf_ua/100 - 1)
let worst = ildo_err
if ibuf_err > ildo_err
  let worst = ibuf_err
end
echo "drains: ildo $&v(ildo) V, ibuf $&v(ibuf) V, vbn $&v(vbn) V"
* The chip's reference feeds iref from vdd through a PMOS mirror, which
* needs about 0.3 V. A pin above that voids the run, because an ideal source
* would hide a switch or diode that starves the reference.
let headroom = v(vdd) - v(iref)
echo "iref pin $&v(iref) V, $&headroom V under vdd"
if headroom < 0.3
  echo "Error: the iref pin leaves the reference less than 0.3 V"
  quit 1
end
echo "ildo_ua = $&ildo_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "mirror_err_pct = $&worst"
.endc

.end
