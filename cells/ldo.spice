.subckt ldo vdd vss vctrl vgm vsense vbn ildo pd pdb

* POWER-DOWN SWITCHES
* ildo to vdd turns off every PMOS source fed from it (tail, sink and
* cascode references), the pass gate goes to vdd and vgm to vss, so no node
* of the core floats. All three are minimum devices off in normal operation.
xpdildo ildo pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdgate pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdvgm vgm pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 12 pF to vss in about 20 ns

* PMOS BIAS
* ildo sinks 20 uA from this diode. The lvt current sources run at L = 1 um
* and 0.66 uA per um, gm/ID 9 to 14. The tail keeps 0.27 V across it at
* vctrl 0.675 V and ss_cold, 1.62 V.
xpbias ildo ildo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=8.7 as=8.7 pd=31.74 ps=31.74
xtail tail ildo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=225 l=1 nf=15 ad=65.25 as=65.25 pd=233.7 ps=233.7  ; 150 uA

* INPUT PAIR
* 75 uA each at W/L = 640, gm/ID 14 to 18 (1.1 to 1.3 mS). The pair's share
* of vgm noise at 1 MHz is then 7 to 10 nV/sqrt(Hz). The n-well sits on the
* common source because body effect would not fit at vctrl 0.675 V and 1.62 V.
* L = 1 um for offset and drain conductance at the fold nodes.
xinfb foldl fb tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=185.6 as=185.6 pd=677.12 ps=677.12
xinct foldr vctrl tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=64 ad=185.6 as=185.6 pd=677.12 ps=677.12

* SINK REFERENCE
* The sinks get their own diode at their own L and current density, because
* vbn comes from an L = 2 um diode at gm/ID 10 to 13, too high for a quiet
* sink. Its noise reaches both fold nodes alike and cancels in the mirror.
xsnksrc snkref ildo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=2 ad=4.35 as=4.35 pd=16.16 ps=16.16  ; 10 uA
xsnkref snkref snkref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=6 nf=1 ad=2.18 as=2.18 pd=15.58 ps=15.58

* FOLDING SINKS AND NMOS CASCODES
* Sinks take 95 uA each, leaving about 20 uA in each cascode branch. They
* carry more current than the pair, so they run at gm/ID 6 to 9, and L = 6 um
* keeps their flicker noise small at 1 MHz. Even so they are the largest share
* of vgm noise (11 to 14 nV/sqrt(Hz)). They need 0.18 to 0.28 V, and the fold
* nodes sit at 0.24 V (ss_cold) to 0.31 V (ff_hot), so a denser sink would
* leave saturation at ff_hot.
xsinkl foldl snkref vss vss sky130_fd_pr__nfet_01v8 w=71.25 l=6 nf=5 ad=20.66 as=20.66 pd=74.15 ps=74.15
xsinkr foldr snkref vss vss sky130_fd_pr__nfet_01v8 w=71.25 l=6 nf=5 ad=20.66 as=20.66 pd=74.15 ps=74.15
xcasnl mirror vcn foldl vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16
xcasnr pgate vcn foldr vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=21.16 ps=21.16

* PMOS CASCODE LOAD
* Low-voltage cascode mirror. The pass gate must reach vdd less 0.35 V at
* ff_hot light load, so both devices are wide (saturation 0.12 to 0.17 V).
* The mirror devices stay at L = 0.5 um because their gate node is a pole.
xloadl cascl mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=31.74 ps=31.74
xloadr cascr mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=31.74 ps=31.74
xcaspl mirror vcp cascl vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64
xcaspr pgate vcp cascr vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64

* CASCODE BIAS
* Each diode runs at a higher current density than its cascode, so the device
* under the cascode keeps its saturation voltage. The PMOS diode leaves the
* mirror devices 0.10 to 0.17 V, which is their knee at ss_cold and a bit above
* it elsewhere.
xvcnsrc vcn ildo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=2 ad=4.35 as=4.35 pd=16.16 ps=16.16  ; 10 uA
xvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
xvcpsnk vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 10 uA
xvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 nf=1 ad=0.51 as=0.51 pd=4.08 ps=4.08

* PASS DEVICE
* Regular pfet_01v8, 400 um at L = 0.18 um, carries the clamped core's 5.5 mA
* at ss_cold, 1.62 V, with the gate at 0.36 V and 0.27 V dropout. At L = 0.15 um
* the kit's device leaks 44 nA/um at ff, 85 C with its gate at vdd (13 uA in
* power-down), against 0.14 nA/um here. The lightest load is the divider and
* the minimum-load sink, about 190 uA at ss.
xpass vgm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.18 nf=40 ad=116 as=116 pd=423.2 ps=423.2

* MILLER COMPENSATION
* Cc grows with the pair's gm, so the loop still crosses unity at 7 to 12 MHz.
* The zero resistor must stay above 1/gm of the pass device at the lightest
* load (0.6 to 0.9 kOhm), or the zero moves into the right half-plane and
* the gain margin at ss_hot falls below 13 dB. Bottom plate on vgm, the
* low-impedance side.
xcc zero vgm sky130_fd_pr__cap_mim_m3_1 w=55 l=55  ; 6.05 pF
xrzero pgate zero vss sky130_fd_pr__res_high_po w=2 l=6.5

* MINIMUM LOAD
* Below the control range the pass device carries almost nothing, and the
* first stage then drives vgm through Cc alone, a positive loop that relaxes
* at 1.6 to 2.3 MHz near vctrl 0 with the divider as the only load. In triode
* near 0 V this sink still gives vgm 0.66 to 1.28 mS, about half the pair's gm
* or more, so that loop stays under unity gain and vgm settles down to vctrl 0.
xminload vgm vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8  ; 100 uA

* DIVIDER
* Two identical legs of 7.1 squares, about 2.5 kOhm each, so the divider's
* noise at vgm stays at 8 to 11 nV/sqrt(Hz). The 5 kOhm string also carries
* 100 uA at vgm 0.5 V, half of the minimum load.
xrtop vsense fb vss sky130_fd_pr__res_high_po w=2 l=14.2
xrbot fb vss vss sky130_fd_pr__res_high_po w=2 l=14.2
.ends
