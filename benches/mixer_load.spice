* Load on the four outputs: the passive mixer's gates at the end of their
* route, and the phase shifter's inputs.

.subckt mixer_load lo_ip lo_in lo_qp lo_qn vss
xgates lo_ip lo_in lo_qp lo_qn vss mixer_gates

* PHASE SHIFTER INPUTS
* The coupling capacitor in series with the arrays' gate lines. The phase
* shifter's bench measures 168 to 171 fF at every corner at 75 and 300 MHz,
* and its row input_load holds that figure to the 175 fF given here.
cvpsip lo_ip vss 175f
cvpsin lo_in vss 175f
cvpsqp lo_qp vss 175f
cvpsqn lo_qn vss 175f
.ends mixer_load

* Two nfet_01v8 switches on each output, sources and drains held at 0.45 V
* through 50 ohm, at the end of the route from the source's pins.
.subckt mixer_gates lo_ip lo_in lo_qp lo_qn vss
vcm cm vss dc 0.45
xmip lo_ip cm vss mixer_pair
xmin lo_in cm vss mixer_pair
xmqp lo_qp cm vss mixer_pair
xmqn lo_qn cm vss mixer_pair

* ROUTE FROM THE PINS
* About 100 um to the mixer gates. It lies outside the drawn macro, so it
* stays an estimate.
cwlip lo_ip vss 20f
cwlin lo_in vss 20f
cwlqp lo_qp vss 20f
cwlqn lo_qn vss 20f
.ends mixer_gates

.subckt mixer_pair gate cm vss
r1s cm s1 50
r1d cm d1 50
xm1 d1 gate s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
r2s cm s2 50
r2d cm d2 50
xm2 d2 gate s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends mixer_pair

* A single-balanced passive mixer of the same two switches, for the benches
* that measure the phase a mixer applies. The RF tone comes through its own
* 50 ohm into the common node, and each switch feeds a 1 kOhm IF load at the
* same 0.45 V, so the IF average is the RF tone times the switches'
* differential conductance.
.subckt mixer_if lo_p lo_n rf if_p if_n vss
vcm cm vss dc 0.45
xmp if_p lo_p rf vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn if_n lo_n rf vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
rlp if_p cm 1k
rln if_n cm 1k
.ends mixer_if
