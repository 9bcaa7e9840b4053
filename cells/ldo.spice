.subckt ldo vdd vss vctrl vgm vsense vbn ildo

* PMOS BIAS
* ildo sinks 20 uA from this diode. The lvt current sources run at L = 1 um
* and 0.66 uA per um, gm/ID 12 to 14. The tail keeps 0.23 V across it at
* vctrl 0.675 V and ss_cold, 1.62 V.
xpbias ildo ildo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=8.7 as=8.7 pd=31.74 ps=31.74
xtail tail ildo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=17.4 as=17.4 pd=63.48 ps=63.48  ; 40 uA

* INPUT PAIR
* 20 uA each at W/L = 80, gm/ID about 14 (270 uS). With Cc = 1.5 pF and the
* divider's 1/2 the loop crosses unity near 10 MHz. The n-well sits on the
* common source because body effect would not fit at vctrl 0.675 V and 1.62 V.
* L = 1 um for offset and drain conductance at the fold nodes.
xinfb foldl fb tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64
xinct foldr vctrl tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64

* FOLDING SINKS AND NMOS CASCODES
* Sinks take 40 uA each (twice the bias diode), leaving about 18 uA in each
* cascode branch. Fold nodes sit near 0.27 V, above the sinks' 0.2 V.
xsinkl foldl vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xsinkr foldr vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xcasnl mirror vcn foldl vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16
xcasnr pgate vcn foldr vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16

* PMOS CASCODE LOAD
* Low-voltage cascode mirror. The pass gate must reach vdd less 0.38 V at
* ff_hot light load, so both devices are wide (saturation 0.12 to 0.14 V).
* The mirror devices stay at L = 0.5 um because their gate node is a pole.
xloadl cascl mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=31.74 ps=31.74
xloadr cascr mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=31.74 ps=31.74
xcaspl mirror vcp cascl vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64
xcaspr pgate vcp cascr vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64

* CASCODE BIAS
* Each diode runs at a higher current density than its cascode, so the device
* under the cascode keeps its saturation voltage. The PMOS diode leaves the
* mirror devices 0.12 to 0.18 V, which is their knee at ss_cold and a bit above
* it elsewhere.
xvcnsrc vcn ildo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=2 ad=4.35 as=4.35 pd=16.16 ps=16.16  ; 10 uA
xvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
xvcpsnk vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 10 uA
xvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 nf=1 ad=0.51 as=0.51 pd=4.08 ps=4.08

* PASS DEVICE
* Regular pfet_01v8 at L = 0.15 um. 300 um carries the clamped core's 5.5 mA at
* ss_cold, 1.62 V, with the gate at 0.36 V and 0.27 V dropout. At ff_hot light
* load it needs 0.38 V source-gate, still inside the load's reach.
xpass vgm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=87 as=87 pd=317.4 ps=317.4

* MILLER COMPENSATION
* The 2.6 kOhm in series turns the right-half-plane zero into a left-half-plane
* one near 40 MHz, above 1/gm of the pass device at light load (0.3 kOhm).
* Bottom plate on vgm, the low-impedance side.
xcc zero vgm sky130_fd_pr__cap_mim_m3_1 w=27 l=27  ; 1.5 pF
xrzero pgate zero vss sky130_fd_pr__res_high_po w=1 l=8

* MINIMUM LOAD
* Ten times the bias diode, 200 uA, so the pass device stays out of deep weak
* inversion at vgm 0.5 V and ss_cold.
xminload vgm vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=29 as=29 pd=105.8 ps=105.8

* DIVIDER
* Two identical legs of 154 squares, about 50 kOhm each.
xrtop vsense fb vss sky130_fd_pr__res_high_po w=1 l=154
xrbot fb vss vss sky130_fd_pr__res_high_po w=1 l=154
.ends
