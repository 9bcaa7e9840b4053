* Capacitor bank of one integrator: a fixed half on each output, and a switched
* half three times the full high-range node capacitance for the low range.
* cap_mim_m3_1 is 2 fF/um2 on (w + 0.15)(l + 0.15) um.

.subckt cap_bank outp outn sw vgm vss

* FIXED PART (high range)
* 0.18 pF a side. With the transconductors, followers, clamp and wires the node
* holds about 0.6 pF, which puts the top of the high range near 480 MHz at
* ss_cold.
xcfp outp vss sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
xcfn outn vss sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3

* SWITCHED PART (low range)
* 1.8 pF a side, three times the high-range node including the off switch.
xcsp outp botp sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcsn outn botn sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* SWITCHES
* 100 um gives 11 ohm on at tt; R_on omega C stays under 0.02 up to 150 MHz.
* The off drain adds about 90 fF in series with the bank, carried in the
* high-range node.
xsp botp sw vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=21.6 ps=21.6
xsn botn sw vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=21.6 ps=21.6

* OFF-STATE BIAS
* An open switch would leave the bottom plate floating. 95 kOhm to vgm holds
* it at vgm, so the swing coupled through the bank can never take the drain
* junction below vss. Closed, each leg only draws vgm / 95 kOhm.
xrbp botp vgm vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbn botn vgm vss sky130_fd_pr__res_high_po w=0.35 l=100

.ends cap_bank
