# res_high_po placed as a plain resistor

The vbn filter resistor and the regulator's divider legs were first written with an `r` prefix. In the SKY130 ngspice models `sky130_fd_pr__res_high_po` is a subcircuit with a body terminal, so an `r` line reads the model name as a parameter and the deck stops with "unknown parameter" (seen on this machine with the same slip in another cell). Ours were corrected before their first run.

Fix: every res_high_po is an `x` instance with three nodes (both ends and the body at vss).
