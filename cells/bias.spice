.subckt bias vdd vss iref vbn ildo ibuf pd en pdb enc

* POWER-DOWN LOGIC
* pdb serves the regulator and buffers. The core's enable is gated here
* (enc = en and not pd), so the drawn core keeps its pins and its clamp holds
* ip at vss whenever the source is powered down.
xnpd pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppd pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnen1 enn en enmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnen2 enmid pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpen1 enn en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpen2 enn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnenc enc enn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpenc enc enn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IREF SWITCH
* Opens the pin in power-down, so the reference that feeds it from vdd
* stops. A pfet gated by pd, because an nfet gated by pdb sits at its
* threshold one diode above vss at ss_cold. The pin then stays at least
* 0.47 V under vdd (ss_cold) for the chip's PMOS reference.
xsiref irefi pd iref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58

* REFERENCE DIODE
* 20 uA in 10 um at L = 2 um sets gm/ID near 10, so vbn is 0.69 to 0.78 V
* and every mirror output saturates from about 0.2 V.
xref irefi vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
xrfilt irefi vbn vss sky130_fd_pr__res_high_po w=1 l=10  ; 3.3 kOhm, vbn filter with the gates it feeds
xpdvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mirror gates off in power-down

* MIRROR OUTPUTS
* Both drains sit one PMOS source-gate voltage below vdd, down to 0.37 V at
* ss_cold, where a cascode (about 1 V) does not fit, so L = 2 um carries the
* accuracy instead.
xildo ildo vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16  ; 20 uA
xibuf ibuf vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8  ; 100 uA
.ends
