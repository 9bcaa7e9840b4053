* Capacitor bank of one integrator: a fixed half on each output, and a switched
* half three times the full high-range node capacitance for the low range.
* cap_mim_m3_1 is 2 fF/um2 on (w + 0.15)(l + 0.15) um.

.subckt cap_bank outp outn hi hib vdd vss

* FIXED PART (high range)
* 0.42 pF a side. With the transconductors, followers, clamp and wires the
* node holds about 0.73 pF, which puts the top of the high range near 460 MHz
* at ss_cold, cut from bank capacitance rather than bought with current.
xcfp outp vss sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
xcfn outn vss sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3

* SWITCHED PART (low range)
* 2.2 pF a side, three times the high-range node including the off switch.
xcsp outp botp sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcsn outn botn sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* SWITCHES
* 100 um gives 8.2 ohm on at tt (8.4 at ss_cold); R_on omega C stays under
* 0.02 up to 170 MHz, above the low range's top at ff_hot.
* The off drain adds about 90 fF to the high-range node, carried in its
* budget.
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
