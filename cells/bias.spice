.subckt bias vdd vss iref vbn ildo ibuf

* REFERENCE DIODE
* 20 uA in 10 um at L = 2 um sets gm/ID near 10, so vbn is 0.69 to 0.78 V
* and every mirror output saturates from about 0.2 V.
xref iref vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
xrfilt iref vbn vss sky130_fd_pr__res_high_po w=1 l=10  ; 3.3 kOhm, vbn filter with the gates it feeds

* MIRROR OUTPUTS
* Both drains sit one PMOS source-gate voltage below vdd, down to 0.37 V at
* ss_cold, where a cascode (about 1 V) does not fit, so L = 2 um carries the
* accuracy instead.
xildo ildo vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16  ; 20 uA
xibuf ibuf vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8  ; 100 uA
.ends
