* Capacitor bank of one integrator: a fixed part on each output, and a switched
* part three times the whole high-range node for the low range. Every part is
* made of one unit, a 7 um by 7 um cap_mim_m3_1 of about 0.1 pF, repeated as it
* is drawn in the common-centroid array, so fringe and wiring keep the ratio
* of the areas.

.subckt cap_bank outp outn hi hib vdd vss

* FIXED PART (high range)
* Two units, 0.20 pF a side. On the schematic the transconductors,
* followers, clamp, off switch and wires add about 0.36 pF, and the top of the
* high range is 557 MHz at ss_hot, the slower slow corner at vgm 1.35 V
* (632 MHz at ss_cold). Three units gave about 475 MHz there. The drawn core
* adds about 0.2 pF more (switched bottom plates and output wiring) and runs
* at 438 MHz at ss_hot.
xcfp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* SWITCHED PART (low range)
* Sixteen units, 1.64 pF a side. The device share of the high-range node
* shrinks at ss_cold, where the inverters run near threshold, so on the
* schematic the ratio of the two ranges at vctrl 0.675 V is 3.77 at tt, 3.94
* at ss_hot and 4.14 at ss_cold (cap high). Seventeen units gave 4.35 at
* ss_cold. The drawn core's heavier high-range node brings it to 3.24 at
* ss_hot and 3.36 at ss_cold.
xcsp1 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp2 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp3 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp4 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp5 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp6 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp7 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp8 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp9 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp10 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp11 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp12 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp13 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp14 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp15 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp16 outp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn1 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn2 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn3 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn4 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn5 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn6 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn7 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn8 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn9 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn10 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn11 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn12 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn13 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn14 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn15 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn16 outn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* SWITCHES
* 100 um gives 7.7 ohm on at tt and 9.5 ohm at ff, 85 C, 1.62 V
* (review/switch_ron.py), so R_on omega C is at most 0.020 at the low
* range's real top, near 240 MHz at ff_hot. The off drain adds about 90 fF
* to the high-range node, carried in its budget.
xsp botp hib vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=21.6 ps=21.6
xsn botn hib vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=29 as=29 pd=21.6 ps=21.6

* OFF-STATE SHORT
* An open switch leaves the bottom plate floating. A transmission gate closes
* across the switched plate in the high range, so the bottom plate follows the
* output with a DC path and never leaves the range vss to vgm. A resistor to a
* fixed level would not do: with the plate in series it is a lossy branch
* whose loss peaks at 1/(2 pi R C), and the high range sweeps from kHz at
* ss_cold to 600 MHz, so some corner always lands on that peak.
* Closed, the gate only loads the node through the off switch's 90 fF.
xtnp botp hi outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpp botp hib outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnn botn hi outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpn botn hib outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cap_bank
