# Regulator PMOS bias diode not on the ildo port

The PMOS diode that sets the tail, the NMOS cascode bias and the fold currents was drawn on an internal net instead of the `ildo` port. The bias mirror's ildo sink pulled its own drain to vss, the diode gate floated to vdd and every PMOS current source was off. The pass gate sat at vdd less 0.1 V and vgm settled at 0 V, which the testbench's operating-point check reported as out of regulation.

Fix: the diode's drain and gate are the `ildo` port itself.
